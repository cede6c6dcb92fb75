* javal: stored-charge reference macro, analog blocks and their drive

* The sequencer stands beside this subcircuit in each testbench, as RTL through d_cosim or as its
* synthesised netlist, and drives the ten 1.2 V phase inputs. MODE reaches the macro through the
* sequencer's internal output, read at each refresh; TRIM and BG_TRIM are static pins.
.subckt javal AVDD AVSS DVDD VOUT VCM VTGT
+ bias_on buf_on samp guard tgt trim_apply read bg_on bg_fast internal TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ BG_TRIM0 BG_TRIM1 BG_TRIM2 BG_TRIM3 BG_TRIM4 BG_TRIM5

xdrive AVDD AVSS DVDD bias_on buf_on samp guard tgt trim_apply read TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ bg_on bg_fast internal BG_TRIM0 BG_TRIM1 BG_TRIM2 BG_TRIM3 BG_TRIM4 BG_TRIM5
+ bias_on_h bias_on_hb buf_on_h buf_on_hb samp_h samp_hb guard_h guard_hb tgt_h tgt_hb
+ apply_h apply_hb read_h read_hb sel0_h sel0_hb sel1_h sel1_hb sel2_h sel2_hb sel3_h sel3_hb sel4_h sel4_hb
+ bg_on_h bg_on_hb bg_fast_h bg_fast_hb internal_h internal_hb
+ bgt0_h bgt0_hb bgt1_h bgt1_hb bgt2_h bgt2_hb bgt3_h bgt3_hb bgt4_h bgt4_hb bgt5_h bgt5_hb
+ javal_drive

xbandgap AVDD AVSS bg_on_h bg_on_hb bg_fast_h bg_fast_hb internal_h internal_hb
+ bgt0_h bgt0_hb bgt1_h bgt1_hb bgt2_h bgt2_hb bgt3_h bgt3_hb bgt4_h bgt4_hb bgt5_h bgt5_hb
+ VTGT VCM vtgt_sel vcm_sel javal_bandgap

xbias AVDD AVSS bias_on_h bias_on_hb nb pb javal_bias

xbuf AVDD AVSS buf_on_h buf_on_hb samp_h samp_hb nb pb tail dp dn gtail gdrain VG VOUT javal_buffer

xcore AVDD AVSS vcm_sel vtgt_sel VOUT VG samp_h samp_hb guard_h guard_hb tgt_h tgt_hb read_h read_hb apply_h apply_hb
+ sel0_h sel0_hb sel1_h sel1_hb sel2_h sel2_hb sel3_h sel3_hb sel4_h sel4_hb tail dp dn gtail gdrain javal_core
.ends javal
