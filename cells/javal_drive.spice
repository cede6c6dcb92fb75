* javal_drive: level shifters and switch gate drivers

.subckt javal_drive AVDD AVSS DVDD bias_on buf_on samp guard tgt trim_apply read trim0 trim1 trim2 trim3 trim4
+ bg_on bg_fast internal bg_trim0 bg_trim1 bg_trim2 bg_trim3 bg_trim4 bg_trim5
+ bias_on_h bias_on_hb buf_on_h buf_on_hb samp_h samp_hb guard_h guard_hb tgt_h tgt_hb
+ apply_h apply_hb read_h read_hb sel0_h sel0_hb sel1_h sel1_hb sel2_h sel2_hb sel3_h sel3_hb sel4_h sel4_hb
+ bg_on_h bg_on_hb bg_fast_h bg_fast_hb internal_h internal_hb
+ bgt0_h bgt0_hb bgt1_h bgt1_hb bgt2_h bgt2_hb bgt3_h bgt3_hb bgt4_h bgt4_hb bgt5_h bgt5_hb

* DVDD DETECTOR
* dvdd_low is a latch node that rests high while DVDD is absent and holds every shifter in its
* off state through rest. DVDD itself pulls it low, so only leakage flows in either state.
* The capacitor to AVDD makes it follow an AVDD ramp when DVDD is still at 0 V. mdet_hold is long,
* so DVDD takes over at 0.75 to 0.95 V, below its 1.08 V minimum and above where the shifters work.
mdet_sense dvdd_low DVDD AVSS AVSS sg13_hv_nmos w=2u l=2u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
mdet_hold dvdd_low dvdd_ok AVDD AVDD sg13_hv_pmos w=0.3u l=8u ng=1 as=0.11p ad=0.11p ps=1.36u pd=1.36u
xdet_couple dvdd_low AVDD cap_cmim w=8u l=8u
* leakage only, 40 times that of mdet_sense at 27 C and above, so dvdd_low drifts high if DVDD is lost
* while AVDD stays up (in milliseconds at 70 C, far slower when cold)
mdet_leak dvdd_low AVDD AVDD AVDD sg13_hv_pmos w=8u l=0.4u ng=1 as=3.04p ad=3.04p ps=16.8u pd=16.8u

mdet_on dvdd_ok dvdd_low AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.11p ad=0.11p ps=1.36u pd=1.36u
mdet_op dvdd_ok dvdd_low AVDD AVDD sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
mdet_rn rest dvdd_ok AVSS AVSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
mdet_rp rest dvdd_ok AVDD AVDD sg13_hv_pmos w=1u l=0.4u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u

* INPUT STAGES ON DVDD
xbias_on_1 DVDD AVSS bias_on bias_on_b javal_drive_inverter
xbias_on_2 DVDD AVSS bias_on_b bias_on_t javal_drive_inverter
xbuf_on_1 DVDD AVSS buf_on buf_on_b javal_drive_inverter
xbuf_on_2 DVDD AVSS buf_on_b buf_on_t javal_drive_inverter
xsamp_1 DVDD AVSS samp samp_b javal_drive_inverter
xsamp_2 DVDD AVSS samp_b samp_t javal_drive_inverter
xguard_1 DVDD AVSS guard guard_b javal_drive_inverter
xguard_2 DVDD AVSS guard_b guard_t javal_drive_inverter
xtgt_1 DVDD AVSS tgt tgt_b javal_drive_inverter
xtgt_2 DVDD AVSS tgt_b tgt_t javal_drive_inverter
xread_1 DVDD AVSS read read_b javal_drive_inverter
xread_2 DVDD AVSS read_b read_t javal_drive_inverter
xapply_1 DVDD AVSS trim_apply apply_b javal_drive_inverter
xapply_2 DVDD AVSS apply_b apply_t javal_drive_inverter
xbg_on_1 DVDD AVSS bg_on bg_on_b javal_drive_inverter
xbg_on_2 DVDD AVSS bg_on_b bg_on_t javal_drive_inverter
xbg_fast_1 DVDD AVSS bg_fast bg_fast_b javal_drive_inverter
xbg_fast_2 DVDD AVSS bg_fast_b bg_fast_t javal_drive_inverter
xinternal_1 DVDD AVSS internal internal_b javal_drive_inverter
xinternal_2 DVDD AVSS internal_b internal_t javal_drive_inverter
xbgt0_1 DVDD AVSS bg_trim0 bgt0_b javal_drive_inverter
xbgt0_2 DVDD AVSS bgt0_b bgt0_t javal_drive_inverter
xbgt1_1 DVDD AVSS bg_trim1 bgt1_b javal_drive_inverter
xbgt1_2 DVDD AVSS bgt1_b bgt1_t javal_drive_inverter
xbgt2_1 DVDD AVSS bg_trim2 bgt2_b javal_drive_inverter
xbgt2_2 DVDD AVSS bgt2_b bgt2_t javal_drive_inverter
xbgt3_1 DVDD AVSS bg_trim3 bgt3_b javal_drive_inverter
xbgt3_2 DVDD AVSS bgt3_b bgt3_t javal_drive_inverter
xbgt4_1 DVDD AVSS bg_trim4 bgt4_b javal_drive_inverter
xbgt4_2 DVDD AVSS bgt4_b bgt4_t javal_drive_inverter
xbgt5_1 DVDD AVSS bg_trim5 bgt5_b javal_drive_inverter
xbgt5_2 DVDD AVSS bgt5_b bgt5_t javal_drive_inverter

* TRIM BIT LOGIC
* sel is trim AND NOT trim_apply
xsel0_1 DVDD AVSS trim0 apply_b sel0_b javal_drive_nand
xsel0_2 DVDD AVSS sel0_b sel0_t javal_drive_inverter
xsel1_1 DVDD AVSS trim1 apply_b sel1_b javal_drive_nand
xsel1_2 DVDD AVSS sel1_b sel1_t javal_drive_inverter
xsel2_1 DVDD AVSS trim2 apply_b sel2_b javal_drive_nand
xsel2_2 DVDD AVSS sel2_b sel2_t javal_drive_inverter
xsel3_1 DVDD AVSS trim3 apply_b sel3_b javal_drive_nand
xsel3_2 DVDD AVSS sel3_b sel3_t javal_drive_inverter
xsel4_1 DVDD AVSS trim4 apply_b sel4_b javal_drive_nand
xsel4_2 DVDD AVSS sel4_b sel4_t javal_drive_inverter

* SHIFTERS
xbias_on_shift AVDD AVSS bias_on_t bias_on_b rest dvdd_ok bias_on_h bias_on_hb javal_drive_shifter
xbuf_on_shift AVDD AVSS buf_on_t buf_on_b rest dvdd_ok buf_on_h buf_on_hb javal_drive_shifter
xsamp_shift AVDD AVSS samp_t samp_b rest dvdd_ok samp_h samp_hb javal_drive_shifter
xguard_shift AVDD AVSS guard_t guard_b rest dvdd_ok guard_h guard_hb javal_drive_shifter
xtgt_shift AVDD AVSS tgt_t tgt_b rest dvdd_ok tgt_h tgt_hb javal_drive_shifter
xapply_shift AVDD AVSS apply_t apply_b rest dvdd_ok apply_h apply_hb javal_drive_shifter
xread_shift AVDD AVSS read_t read_b rest dvdd_ok read_h read_hb javal_drive_shifter
xsel0_shift AVDD AVSS sel0_t sel0_b rest dvdd_ok sel0_h sel0_hb javal_drive_shifter
xsel1_shift AVDD AVSS sel1_t sel1_b rest dvdd_ok sel1_h sel1_hb javal_drive_shifter
xsel2_shift AVDD AVSS sel2_t sel2_b rest dvdd_ok sel2_h sel2_hb javal_drive_shifter
xsel3_shift AVDD AVSS sel3_t sel3_b rest dvdd_ok sel3_h sel3_hb javal_drive_shifter
xsel4_shift AVDD AVSS sel4_t sel4_b rest dvdd_ok sel4_h sel4_hb javal_drive_shifter
xbg_on_shift AVDD AVSS bg_on_t bg_on_b rest dvdd_ok bg_on_h bg_on_hb javal_drive_shifter
xbg_fast_shift AVDD AVSS bg_fast_t bg_fast_b rest dvdd_ok bg_fast_h bg_fast_hb javal_drive_shifter
xinternal_shift AVDD AVSS internal_t internal_b rest dvdd_ok internal_h internal_hb javal_drive_shifter
xbgt0_shift AVDD AVSS bgt0_t bgt0_b rest dvdd_ok bgt0_h bgt0_hb javal_drive_shifter
xbgt1_shift AVDD AVSS bgt1_t bgt1_b rest dvdd_ok bgt1_h bgt1_hb javal_drive_shifter
xbgt2_shift AVDD AVSS bgt2_t bgt2_b rest dvdd_ok bgt2_h bgt2_hb javal_drive_shifter
xbgt3_shift AVDD AVSS bgt3_t bgt3_b rest dvdd_ok bgt3_h bgt3_hb javal_drive_shifter
xbgt4_shift AVDD AVSS bgt4_t bgt4_b rest dvdd_ok bgt4_h bgt4_hb javal_drive_shifter
xbgt5_shift AVDD AVSS bgt5_t bgt5_b rest dvdd_ok bgt5_h bgt5_hb javal_drive_shifter

.ends javal_drive

* set and clear are complementary 1.2 V levels, rest high forces the off state (out low), ready is its complement
.subckt javal_drive_shifter AVDD AVSS set clear rest ready out out_b

* LATCH
* pull-downs flip the long PMOS loads with DVDD at 1.08 V at the slow corner and 0 C
* The set path is cut while rest is high, so set and rest never fight as DVDD ramps up.
mset comp set armed AVSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
marm armed ready AVSS AVSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
mclear true clear AVSS AVSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
mload_true true comp AVDD AVDD sg13_hv_pmos w=0.3u l=3u ng=1 as=0.11p ad=0.11p ps=1.36u pd=1.36u
mload_comp comp true AVDD AVDD sg13_hv_pmos w=0.3u l=3u ng=1 as=0.11p ad=0.11p ps=1.36u pd=1.36u
mrest true rest AVSS AVSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u

* DRIVERS
mtrue_n1 true_inv true AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.11p ad=0.11p ps=1.36u pd=1.36u
mtrue_p1 true_inv true AVDD AVDD sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
mtrue_n2 out true_inv AVSS AVSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
mtrue_p2 out true_inv AVDD AVDD sg13_hv_pmos w=1u l=0.4u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
mcomp_n1 comp_inv comp AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.11p ad=0.11p ps=1.36u pd=1.36u
mcomp_p1 comp_inv comp AVDD AVDD sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
mcomp_n2 out_b comp_inv AVSS AVSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
mcomp_p2 out_b comp_inv AVDD AVDD sg13_hv_pmos w=1u l=0.4u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
.ends javal_drive_shifter

.subckt javal_drive_inverter DVDD AVSS in out
mn out in AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.11p ad=0.11p ps=1.36u pd=1.36u
mp out in DVDD DVDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
.ends javal_drive_inverter

.subckt javal_drive_nand DVDD AVSS a b out
mna out a stack AVSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
mnb stack b AVSS AVSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
mpa out a DVDD DVDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
mpb out b DVDD DVDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.23p ad=0.23p ps=1.96u pd=1.96u
.ends javal_drive_nand
