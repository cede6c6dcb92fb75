JAVAL supply currents of the analog blocks and the drive, refreshing, awake, asleep and waking
.include ../cells/javal.spice
.include rig.spice
.include rig_phase.spice
.param code=16 bgcode=32 cload=20p

* SUPPLIES
* Both rails ramp up from zero as on the chip. The sequencer draws from DVDD too, and its share comes
* from supply_seq.sp and supply_seq_sample.sp, runs of their own, because its gate netlist costs about
* seventy times as much a simulated microsecond as the macro.
vavdd AVDD 0 PWL(0 0 1u {vdd})
vdvdd DVDD 0 PWL(0 0 1u {dvdd})

* MACRO PHASES
* In the sequencer's order and spacing: the first refresh after reset (32 us of sampling), awake, asleep
* from 46.25 us, a wake at 76 us with READY at 80.5 us, then a refresh from the awake state at 84 us
* (sampling from 84.5 to 100.5 us) with READY at 105.5 us.
vph_bias_on ph_bias_on 0 PWL(0 0 1.998u 0 2u {dvdd} 46.248u {dvdd} 46.25u 0 75.998u 0 76u {dvdd})
vph_buf_on ph_buf_on 0 PWL(0 0 1.998u 0 2u {dvdd} 46.248u {dvdd} 46.25u 0 75.998u 0 76u {dvdd})
vph_samp ph_samp 0 PWL(0 0 1.998u 0 2u {dvdd} 33.998u {dvdd} 34u 0 84.498u 0 84.5u {dvdd} 100.498u {dvdd} 100.5u 0)
vph_guard ph_guard 0 PWL(0 0 34.248u 0 34.25u {dvdd} 45.998u {dvdd} 46u 0 79.498u 0 79.5u {dvdd}
+ 83.998u {dvdd} 84u 0 100.748u 0 100.75u {dvdd})
vph_trim_apply ph_trim_apply 0 PWL(0 {dvdd} 1.998u {dvdd} 2u 0 34.498u 0 34.5u {dvdd} 84.498u {dvdd} 84.5u 0
+ 100.998u 0 101u {dvdd})
vph_tgt ph_tgt 0 PWL(0 0 1.998u 0 2u {dvdd} 34.748u {dvdd} 34.75u 0 84.498u 0 84.5u {dvdd} 101.248u {dvdd} 101.25u 0)
vph_read ph_read 0 PWL(0 0 34.998u 0 35u {dvdd} 46.248u {dvdd} 46.25u 0 75.998u 0 76u {dvdd} 84.248u {dvdd}
+ 84.25u 0 101.498u 0 101.5u {dvdd})
vph_bg_on ph_bg_on 0 0
vph_bg_fast ph_bg_fast 0 0
vph_internal ph_internal 0 0
vvcm vcm_src 0 {1.6}
vvtgt vtgt_src 0 {1.2}

.tran 1u 106u 0 0.25u uic
.control
save i(vavdd) i(vdvdd)
run

* awake and settled, asleep
meas tran avdd_active avg i(vavdd) from=42u to=44u
meas tran dvdd_active avg i(vdvdd) from=42u to=44u
meas tran avdd_sleep avg i(vavdd) from=65u to=75u
let active_avdd_ua = -avdd_active * 1e6
let active_dvdd_ua = -dvdd_active * 1e6
let sleep_na = -avdd_sleep * 1e9
echo "active_avdd_ua = $&active_avdd_ua"
echo "active_dvdd_ua = $&active_dvdd_ua"
echo "sleep_na = $&sleep_na"

* wake from EN to READY, then the second refresh in two parts: sampling, and the hold edge to READY
meas tran avdd_wake avg i(vavdd) from=76u to=80.5u
meas tran dvdd_wake avg i(vdvdd) from=76u to=80.5u
meas tran avdd_sampling avg i(vavdd) from=84.5u to=100.5u
meas tran dvdd_sampling avg i(vdvdd) from=84.5u to=100.5u
meas tran avdd_settling avg i(vavdd) from=100.5u to=105.5u
meas tran dvdd_settling avg i(vdvdd) from=100.5u to=105.5u
let wake_macro_ua = -(avdd_wake + dvdd_wake) * 1e6
let sampling_macro_ua = -(avdd_sampling + dvdd_sampling) * 1e6
let settling_macro_ua = -(avdd_settling + dvdd_settling) * 1e6
echo "wake_macro_ua = $&wake_macro_ua"
echo "sampling_macro_ua = $&sampling_macro_ua"
echo "settling_macro_ua = $&settling_macro_ua"
.endc
.end
