JAVAL supply currents of the analog blocks and the drive, awake and asleep
.include ../cells/javal.spice
.include rig.spice
.include rig_phase.spice
.param code=16 bgcode=32 cload=20p

* SUPPLIES
* Both rails ramp up from zero as on the chip. The sequencer draws from DVDD too, and its share comes
* from supply_seq.sp, a run of its own, because its gate netlist costs about seventy times as much
* a simulated microsecond as the macro.
vavdd AVDD 0 PWL(0 0 1u {vdd})
vdvdd DVDD 0 PWL(0 0 1u {dvdd})

* MACRO PHASES
* one refresh in the sequencer's order and spacing, awake to 30 us, then asleep
vph_bias_on ph_bias_on 0 PWL(0 0 1.998u 0 2u {dvdd} 30.248u {dvdd} 30.25u 0)
vph_buf_on ph_buf_on 0 PWL(0 0 1.998u 0 2u {dvdd} 30.248u {dvdd} 30.25u 0)
vph_samp ph_samp 0 PWL(0 0 1.998u 0 2u {dvdd} 17.998u {dvdd} 18u 0)
vph_guard ph_guard 0 PWL(0 0 18.248u 0 18.25u {dvdd} 29.998u {dvdd} 30u 0)
vph_trim_apply ph_trim_apply 0 PWL(0 {dvdd} 1.998u {dvdd} 2u 0 18.498u 0 18.5u {dvdd})
vph_tgt ph_tgt 0 PWL(0 0 1.998u 0 2u {dvdd} 18.748u {dvdd} 18.75u 0)
vph_read ph_read 0 PWL(0 0 18.998u 0 19u {dvdd} 30.248u {dvdd} 30.25u 0)
vph_bg_on ph_bg_on 0 0
vph_bg_fast ph_bg_fast 0 0
vph_internal ph_internal 0 0
vvcm vcm_src 0 {1.6}
vvtgt vtgt_src 0 {1.2}

.tran 1u 60u 0 0.25u uic
.control
save i(vavdd) i(vdvdd)
run
meas tran avdd_active avg i(vavdd) from=26u to=28u
meas tran dvdd_active avg i(vdvdd) from=26u to=28u
meas tran avdd_sleep avg i(vavdd) from=50u to=60u
let active_avdd_ua = -avdd_active * 1e6
let active_dvdd_ua = -dvdd_active * 1e6
let sleep_na = -avdd_sleep * 1e9
echo "active_avdd_ua = $&active_avdd_ua"
echo "active_dvdd_ua = $&active_dvdd_ua"
echo "sleep_na = $&sleep_na"
.endc
.end
