stability

.include ../cells/javal.spice
.param cload=20p

* SUPPLIES
vdd AVDD 0 {vdd}
vdvdd DVDD 0 {dvdd}
vhi hi 0 {dvdd}

* READ LOOP
* VOUT -> S_read -> cfb -> CF -> fb, held charge on CS and CF, trim applied at code 16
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
xbuf_r AVDD 0 buf_on_h_r buf_on_hb_r samp_h_r samp_hb_r nb_r pb_r tail_r dp_r dn_r gtail_r gdrain_r VG_r xo_r
+ javal_buffer
xbandgap_r AVDD 0 bg_on_h_r bg_on_hb_r bg_fast_h_r bg_fast_hb_r internal_h_r internal_hb_r
+ bgt0_h_r bgt0_hb_r bgt1_h_r bgt1_hb_r bgt2_h_r bgt2_hb_r bgt3_h_r bgt3_hb_r bgt4_h_r bgt4_hb_r bgt5_h_r bgt5_hb_r
+ VTGT_r VCM_r vtgt_sel_r vcm_sel_r javal_bandgap
xcore_r AVDD 0 vcm_sel_r vtgt_sel_r VOUT_r VG_r samp_h_r samp_hb_r guard_h_r guard_hb_r tgt_h_r tgt_hb_r read_h_r read_hb_r
+ apply_h_r apply_hb_r sel0_h_r sel0_hb_r sel1_h_r sel1_hb_r sel2_h_r sel2_hb_r sel3_h_r sel3_hb_r sel4_h_r sel4_hb_r
+ tail_r dp_r dn_r gtail_r gdrain_r javal_core
cl_r VOUT_r 0 {cload}
vinj_r VOUT_r xo_r dc 0 ac 1
iinj_r 0 VOUT_r dc 0 ac 0
ifs_r 0 xcore_r.fs dc 0 ac 0

* The held charge has no DC path, so these bench-only resistors set the operating point of the read
* phase: fs at VCM, t at VG, and fb halfway between cfb and 2 VCM - VTGT, which puts VOUT at VTGT. They are
* GOhm rather than TOhm because with TOhm the operating point fails over to a transient one that
* leaves the held nodes unsettled. Their corners lie near 30 Hz, four decades under the crossover.
rfs_r xcore_r.fs VCM_r 1G
rt_r xcore_r.t VG_r 1G
rfb_r xcore_r.fb xcore_r.cfb 2G
rfbt_r xcore_r.fb fbdc_r 2G
vfbdc_r fbdc_r 0 2.0

* SAMPLING LOOP
* VOUT -> S_b -> fb, S_s and S_tgt closed, extra Miller capacitor in
vcm_s vcm_src_s 0 1.6
rcm_s vcm_src_s VCM_s 1k
ccm_s VCM_s 0 10p
vtgt_s vtgt_src_s 0 1.2
rtgt_s vtgt_src_s VTGT_s 1k
ctgt_s VTGT_s 0 10p
xdrive_s AVDD 0 DVDD hi hi hi 0 hi 0 0 0 0 0 0 hi 0 0 0 0 0 0 0 0 0
+ bias_on_h_s bias_on_hb_s buf_on_h_s buf_on_hb_s samp_h_s samp_hb_s guard_h_s guard_hb_s tgt_h_s tgt_hb_s
+ apply_h_s apply_hb_s read_h_s read_hb_s sel0_h_s sel0_hb_s sel1_h_s sel1_hb_s sel2_h_s sel2_hb_s
+ sel3_h_s sel3_hb_s sel4_h_s sel4_hb_s
+ bg_on_h_s bg_on_hb_s bg_fast_h_s bg_fast_hb_s internal_h_s internal_hb_s bgt0_h_s bgt0_hb_s bgt1_h_s bgt1_hb_s bgt2_h_s bgt2_hb_s bgt3_h_s bgt3_hb_s bgt4_h_s bgt4_hb_s bgt5_h_s bgt5_hb_s javal_drive
xbias_s AVDD 0 bias_on_h_s bias_on_hb_s nb_s pb_s javal_bias
xbuf_s AVDD 0 buf_on_h_s buf_on_hb_s samp_h_s samp_hb_s nb_s pb_s tail_s dp_s dn_s gtail_s gdrain_s VG_s xo_s
+ javal_buffer
xbandgap_s AVDD 0 bg_on_h_s bg_on_hb_s bg_fast_h_s bg_fast_hb_s internal_h_s internal_hb_s
+ bgt0_h_s bgt0_hb_s bgt1_h_s bgt1_hb_s bgt2_h_s bgt2_hb_s bgt3_h_s bgt3_hb_s bgt4_h_s bgt4_hb_s bgt5_h_s bgt5_hb_s
+ VTGT_s VCM_s vtgt_sel_s vcm_sel_s javal_bandgap
xcore_s AVDD 0 vcm_sel_s vtgt_sel_s VOUT_s VG_s samp_h_s samp_hb_s guard_h_s guard_hb_s tgt_h_s tgt_hb_s read_h_s read_hb_s
+ apply_h_s apply_hb_s sel0_h_s sel0_hb_s sel1_h_s sel1_hb_s sel2_h_s sel2_hb_s sel3_h_s sel3_hb_s sel4_h_s sel4_hb_s
+ tail_s dp_s dn_s gtail_s gdrain_s javal_core
cl_s VOUT_s 0 {cload}
vinj_s VOUT_s xo_s dc 0 ac 1
iinj_s 0 VOUT_s dc 0 ac 0
ifs_s 0 xcore_s.fs dc 0 ac 0

.control
save VOUT_r xo_r VOUT_s xo_s vinj_r#branch vinj_s#branch VG_r VG_s xcore_r.fs xcore_s.fs
op

* a failed operating point falls back to a transient one that leaves the held nodes unsettled
let vout_read = v(VOUT_r)
let vout_samp = v(VOUT_s)
if abs(vout_read - 1.2) > 0.05 | abs(vout_samp - 1.6) > 0.05
  echo "operating point not settled: read $&vout_read V, sampling $&vout_samp V"
  quit 1
end

* voltage injection
ac dec 40 10 100meg
let tv_r = -v(xo_r)/v(VOUT_r)
let tv_s = -v(xo_s)/v(VOUT_s)

* current injection
alter @vinj_r[acmag] = 0
alter @vinj_s[acmag] = 0
alter @iinj_r[acmag] = 1
alter @iinj_s[acmag] = 1
ac dec 40 10 100meg
let ti_r = i(vinj_r)/(1 - i(vinj_r))
let ti_s = i(vinj_s)/(1 - i(vinj_s))

* Middlebrook's combination of the two injections
let t_r = (ac1.tv_r*ti_r - 1)/(ac1.tv_r + ti_r + 2)
let t_s = (ac1.tv_s*ti_s - 1)/(ac1.tv_s + ti_s + 2)
let mag_r = abs(t_r)
let mag_s = abs(t_s)
let ph_r = 180 + cph(t_r)*180/pi
let ph_s = 180 + cph(t_s)*180/pi
let db_r = db(t_r)
meas ac read_ugf_hz when mag_r=1 fall=1
meas ac samp_ugf_hz when mag_s=1 fall=1
meas ac read_pm_deg find ph_r at=read_ugf_hz
meas ac samp_pm_deg find ph_s at=samp_ugf_hz
meas ac read_gain_1k_db find db_r at=1k
let worst = min(read_pm_deg, samp_pm_deg)
echo "phase_margin_deg = $&worst"
wrdata loop_gain.txt mag_r ph_r mag_s ph_s

* GUARD FOLLOWER
* mg2's gate and drain both sit on VG inside javal_buffer, so no port between the blocks carries the
* whole loop, and a double injection at gdrain or gtail stays under 0 dB at every frequency. The loop
* gain is taken from the follower's closed-loop response instead, T = H/(1 - H) with H = VG/fs, driven
* by a current into fs. In sampling this reads 2 to 3 degrees above a break at mg2's gate.
alter @iinj_r[acmag] = 0
alter @iinj_s[acmag] = 0
alter @ifs_r[acmag] = 1
alter @ifs_s[acmag] = 1
ac dec 40 10 100meg
let follow_r = v(VG_r)/v(xcore_r.fs)
let follow_s = v(VG_s)/v(xcore_s.fs)
let guard_r = follow_r/(1 - follow_r)
let guard_s = follow_s/(1 - follow_s)
let guard_mag_r = abs(guard_r)
let guard_mag_s = abs(guard_s)
let guard_ph_r = 180 + cph(guard_r)*180/pi
let guard_ph_s = 180 + cph(guard_s)*180/pi
meas ac guard_read_ugf_hz when guard_mag_r=1 fall=1
meas ac guard_samp_ugf_hz when guard_mag_s=1 fall=1
meas ac guard_read_pm_deg find guard_ph_r at=guard_read_ugf_hz
meas ac guard_samp_pm_deg find guard_ph_s at=guard_samp_ugf_hz
let guard_worst = min(guard_read_pm_deg, guard_samp_pm_deg)
echo "guard_pm_deg = $&guard_worst"
.endc
.end
