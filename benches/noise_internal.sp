noise_internal

.include ../cells/javal.spice

* SUPPLIES
vdd AVDD 0 {vdd}
vdvdd DVDD 0 {dvdd}
vhi hi 0 {dvdd}

* SAMPLING LOOP FROM THE BANDGAP
* the fine part of an internal refresh: bandgap on, R_f in, sources from the taps, pins held at 0 V
vcm_s vcm_src_s 0 dc 0 ac 1
rcm_s vcm_src_s VCM_s 1k
ccm_s VCM_s 0 10p
vtgt_s vtgt_src_s 0 0
rtgt_s vtgt_src_s VTGT_s 1k
ctgt_s VTGT_s 0 10p
xdrive_s AVDD 0 DVDD hi hi hi 0 hi 0 0 0 0 0 0 hi hi 0 hi 0 0 0 0 0 hi
+ bias_on_h_s bias_on_hb_s buf_on_h_s buf_on_hb_s samp_h_s samp_hb_s guard_h_s guard_hb_s tgt_h_s tgt_hb_s
+ apply_h_s apply_hb_s read_h_s read_hb_s sel0_h_s sel0_hb_s sel1_h_s sel1_hb_s sel2_h_s sel2_hb_s
+ sel3_h_s sel3_hb_s sel4_h_s sel4_hb_s
+ bg_on_h_s bg_on_hb_s bg_fast_h_s bg_fast_hb_s internal_h_s internal_hb_s bgt0_h_s bgt0_hb_s bgt1_h_s bgt1_hb_s bgt2_h_s bgt2_hb_s bgt3_h_s bgt3_hb_s bgt4_h_s bgt4_hb_s bgt5_h_s bgt5_hb_s javal_drive
xbias_s AVDD 0 bias_on_h_s bias_on_hb_s nb_s pb_s javal_bias
xbuf_s AVDD 0 buf_on_h_s buf_on_hb_s samp_h_s samp_hb_s nb_s pb_s tail_s dp_s dn_s gtail_s gdrain_s VG_s VOUT_s
+ javal_buffer
xbandgap_s AVDD 0 bg_on_h_s bg_on_hb_s bg_fast_h_s bg_fast_hb_s internal_h_s internal_hb_s
+ bgt0_h_s bgt0_hb_s bgt1_h_s bgt1_hb_s bgt2_h_s bgt2_hb_s bgt3_h_s bgt3_hb_s bgt4_h_s bgt4_hb_s bgt5_h_s bgt5_hb_s
+ VTGT_s VCM_s vtgt_sel_s vcm_sel_s javal_bandgap
xcore_s AVDD 0 vcm_sel_s vtgt_sel_s VOUT_s VG_s samp_h_s samp_hb_s guard_h_s guard_hb_s tgt_h_s tgt_hb_s read_h_s read_hb_s
+ apply_h_s apply_hb_s sel0_h_s sel0_hb_s sel1_h_s sel1_hb_s sel2_h_s sel2_hb_s sel3_h_s sel3_hb_s sel4_h_s sel4_hb_s
+ tail_s dp_s dn_s gtail_s gdrain_s javal_core
cl_s VOUT_s 0 20p

* READ LOOP
* gives the feedback factor that scales the input-referred noise to the held output
vcm_r vcm_src_r 0 1.6
rcm_r vcm_src_r VCM_r 1k
ccm_r VCM_r 0 10p
vtgt_r vtgt_src_r 0 1.2
rtgt_r vtgt_src_r VTGT_r 1k
ctgt_r VTGT_r 0 10p
xdrive_r AVDD 0 DVDD hi hi 0 hi 0 hi hi 0 0 0 0 hi 0 0 0 0 0 0 0 0 0
+ bias_on_h_r bias_on_hb_r buf_on_h_r buf_on_hb_r samp_h_r samp_hb_r guard_h_r guard_hb_r tgt_h_r tgt_hb_r
+ apply_h_r apply_hb_r read_h_r read_hb_r sel0_h_r sel0_hb_r sel1_h_r sel1_hb_r sel2_h_r sel2_hb_r
+ sel3_h_r sel3_hb_r sel4_h_r sel4_hb_r
+ bg_on_h_r bg_on_hb_r bg_fast_h_r bg_fast_hb_r internal_h_r internal_hb_r bgt0_h_r bgt0_hb_r bgt1_h_r bgt1_hb_r bgt2_h_r bgt2_hb_r bgt3_h_r bgt3_hb_r bgt4_h_r bgt4_hb_r bgt5_h_r bgt5_hb_r javal_drive
xbias_r AVDD 0 bias_on_h_r bias_on_hb_r nb_r pb_r javal_bias
xbuf_r AVDD 0 buf_on_h_r buf_on_hb_r samp_h_r samp_hb_r nb_r pb_r tail_r dp_r dn_r gtail_r gdrain_r VG_r VOUT_r
+ javal_buffer
xbandgap_r AVDD 0 bg_on_h_r bg_on_hb_r bg_fast_h_r bg_fast_hb_r internal_h_r internal_hb_r
+ bgt0_h_r bgt0_hb_r bgt1_h_r bgt1_hb_r bgt2_h_r bgt2_hb_r bgt3_h_r bgt3_hb_r bgt4_h_r bgt4_hb_r bgt5_h_r bgt5_hb_r
+ VTGT_r VCM_r vtgt_sel_r vcm_sel_r javal_bandgap
xcore_r AVDD 0 vcm_sel_r vtgt_sel_r VOUT_r VG_r samp_h_r samp_hb_r guard_h_r guard_hb_r tgt_h_r tgt_hb_r read_h_r read_hb_r
+ apply_h_r apply_hb_r sel0_h_r sel0_hb_r sel1_h_r sel1_hb_r sel2_h_r sel2_hb_r sel3_h_r sel3_hb_r sel4_h_r sel4_hb_r
+ tail_r dp_r dn_r gtail_r gdrain_r javal_core
cl_r VOUT_r 0 20p

* Bench-only paths for the held charge, as in the stability testbench; their corners lie near 30 Hz.
* They are noiseless, so that the read loop gives the output noise from 1 kHz up.
rfs_r xcore_r.fs VCM_r 1G noisy=0
rt_r xcore_r.t VG_r 1G noisy=0
rfb_r xcore_r.fb xcore_r.cfb 2G noisy=0
rfbt_r xcore_r.fb fbdc_r 2G noisy=0
vfbdc_r fbdc_r 0 2.0

* test signal coupled onto fs
vprobe_r probe_r 0 dc 0 ac 1
cprobe_r probe_r xcore_r.fs 1p

* Charge held by a refresh, read as VOUT will see it: the voltage across CF less the one on CS. fs
* noise that the loop carries onto fb cancels here, as it does in the held output.
bheld held_s 0 v=v(xcore_s.fb) - v(xcore_s.cfb) - v(xcore_s.fs)

* The bandgap core has a second, dead operating point; these guesses start Newton's method from the
* live one, and the check below stops the run if it still lands dead.
.nodeset v(xbandgap_s.pg)={vdd-1.5} v(xbandgap_s.ea)=0.71 v(xbandgap_s.eb)=0.71 v(xbandgap_s.v12)=1.2
+ v(xbandgap_s.v16)=1.6 v(xbandgap_s.hold)={vdd} v(xbandgap_s.hr)={vdd}

.control
op

* a failed operating point falls back to a transient one that leaves the held nodes unsettled
let vout_read = v(VOUT_r)
let vout_samp = v(VOUT_s)
let emitter = v(xbandgap_s.ea)
if abs(vout_read - 1.2) > 0.05 | abs(vout_samp - 1.6) > 0.05 | emitter < 0.5
  echo "operating point not settled: read $&vout_read V, sampling $&vout_samp V, bandgap emitter $&emitter V"
  quit 1
end

* read-loop feedback factor from fs/VOUT at 1 kHz
ac lin 1 1k 1k
let beta_vec = abs(v(xcore_r.fs)/v(VOUT_r))
echo "$&beta_vec" > noise_internal_beta.txt

* SAMPLED NOISE
* Every device's share of the charge held across CF against CS, written for the post script, which
* weights and sums them by block. The input source only names the analysis; the pins carry no signal.
noise v(held_s) vcm_s dec 20 0.1 1g 1
setplot noise1
set filetype = ascii
write noise_internal.raw
.endc
.end
