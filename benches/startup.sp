startup: bias start from enable and from an AVDD ramp, controls with DVDD absent
.include ../cells/javal.spice

* SUPPLIES
* first run: AVDD ramps with DVDD at 0 V, then DVDD ramps, then bias_on rises
* second run: AVDD ramps with DVDD present and bias_on already high
.param ramp=100u
.param avdd_start=1u
.param dvdd_start=140u
.param dvdd_level=0
.param enable_start=180u
.param enable_level=0
vavdd AVDD 0 PWL(0 0 {avdd_start} 0 {avdd_start+ramp} {vdd})
vdvdd DVDD 0 PWL(0 {dvdd_level*dvdd} {dvdd_start} {dvdd_level*dvdd} {dvdd_start+10u} {dvdd})

* REFERENCES, LOAD, TRIM TIES AND MACRO
.include rig.spice
.param code=16 bgcode=32 cload=20p
* The references ramp with AVDD, because the drains of the PMOS switches on VCM and VTGT sit in
* n-wells on AVDD, and a reference driven ahead of AVDD powers the macro through those junctions.
vvcm vcm_src 0 PWL(0 0 {avdd_start} 0 {avdd_start+ramp} 1.6)
vvtgt vtgt_src 0 PWL(0 0 {avdd_start} 0 {avdd_start+ramp} 1.2)

* LOGIC INPUTS
vbias_on bias_on_source 0 PWL(0 {enable_level*dvdd} {enable_start} {enable_level*dvdd} {enable_start+1n} {dvdd})
xbias_on bias_on bias_on_source DVDD 0 sg13g2_buf_1
xbuf_on buf_on 0 DVDD 0 sg13g2_buf_1
xsamp samp 0 DVDD 0 sg13g2_buf_1
xguard guard 0 DVDD 0 sg13g2_buf_1
xtgt tgt 0 DVDD 0 sg13g2_buf_1
xapply trim_apply 0 DVDD 0 sg13g2_buf_1
xread read 0 DVDD 0 sg13g2_buf_1
xbg_on bg_on 0 DVDD 0 sg13g2_buf_1
xbg_fast bg_fast 0 DVDD 0 sg13g2_buf_1
xinternal internal 0 DVDD 0 sg13g2_buf_1

.control
set controls = ( bias_on buf_on samp guard tgt apply read sel0 sel1 sel2 sel3 sel4 bg_on bg_fast internal bgt0 bgt1 bgt2 bgt3 bgt4 bgt5 )
save i(vavdd) v(AVDD)
foreach name $controls
  save v(xdut.{$name}_h) v(xdut.{$name}_hb)
end

* RUN 1: AVDD WITHOUT DVDD, THEN DVDD, THEN ENABLE
* The step is held to 20 ns because the DVDD detector and the shifters regenerate together as
* DVDD passes 0.7 to 0.9 V, and with longer steps the solver lost that edge (timestep too small).
* Both runs start from zero without an operating point, as the chip does: at zero supply the bandgap's
* pnpMPA devices made the operating point fail.
tran 100n 200u 0 20n uic

* shifted controls with DVDD absent, all expected off
let mid = v(AVDD)[length(v(AVDD))-1] / 2
let not_off = 0
let highest = 0
let lowest = 10
foreach name $controls
  meas tran level_h find v(xdut.{$name}_h) at=140u
  meas tran level_hb find v(xdut.{$name}_hb) at=140u
  let not_off = not_off + ((level_h gt mid) | (level_hb lt mid))
  let highest = max(highest, level_h)
  let lowest = min(lowest, level_hb)
end
meas tran current_nodvdd avg i(vavdd) from=135u to=140u
let avdd_nodvdd = -1e9 * current_nodvdd
echo "controls_not_off_nodvdd = $&not_off"
echo "max_h_nodvdd_v = $&highest"
echo "min_hb_nodvdd_v = $&lowest"
echo "avdd_nodvdd_na = $&avdd_nodvdd"

* the same with DVDD up: only sel4 and bgt5 are on, because trim4 and BG_TRIM5 are set and trim_apply
* is low
let wrong = 0
let highest = 0
let lowest = 10
foreach name $controls
  meas tran level_h find v(xdut.{$name}_h) at=180u
  meas tran level_hb find v(xdut.{$name}_hb) at=180u
  strcmp trim_bit $name sel4
  strcmp bandgap_bit $name bgt5
  let expected_on = ($trim_bit eq 0) + ($bandgap_bit eq 0)
  if expected_on > 0
    let wrong = wrong + ((level_h lt mid) | (level_hb gt mid))
  else
    let wrong = wrong + ((level_h gt mid) | (level_hb lt mid))
    let highest = max(highest, level_h)
    let lowest = min(lowest, level_hb)
  end
end
meas tran current_dvdd avg i(vavdd) from=175u to=180u
let avdd_dvdd = -1e9 * current_dvdd
echo "controls_wrong_dvdd = $&wrong"
echo "max_h_dvdd_v = $&highest"
echo "min_hb_dvdd_v = $&lowest"
echo "avdd_dvdd_na = $&avdd_dvdd"

* BIAS START FROM ENABLE
* The bias current is the AVDD current with buf_on low, so only the bias and the drive draw.
wrdata startup_enable.txt i(vavdd)

* RUN 2: AVDD RAMP WITH DVDD PRESENT AND BIAS_ON HIGH
alterparam dvdd_level=1
alterparam enable_level=1
reset
tran 100n 121u 0 0.25u uic

wrdata startup_ramp.txt i(vavdd)
.endc
.end
