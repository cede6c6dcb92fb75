JAVAL supply rejection: programmed output, 10 mV at 1 kHz on AVDD
.include ../cells/javal.spice
.include rig.spice
.include rig_phase.spice
.param code=16 bgcode=32 cload=20p

* supplies ramp up from zero as on the chip; 10 mV of ripple on AVDD from 30 us
vavdd AVDD ripple PWL(0 0 1u {vdd})
vripple ripple 0 SIN(0 10m 1k 30u)
vdvdd DVDD 0 PWL(0 0 1u {dvdd})

* PHASES
* one refresh in the sequencer's order and spacing, then the output is held
vph_bias_on ph_bias_on 0 PWL(0 0 1.998u 0 2u {dvdd})
vph_buf_on ph_buf_on 0 PWL(0 0 1.998u 0 2u {dvdd})
vph_samp ph_samp 0 PWL(0 0 1.998u 0 2u {dvdd} 17.998u {dvdd} 18u 0)
vph_guard ph_guard 0 PWL(0 0 18.248u 0 18.25u {dvdd})
vph_trim_apply ph_trim_apply 0 PWL(0 {dvdd} 1.998u {dvdd} 2u 0 18.498u 0 18.5u {dvdd})
vph_tgt ph_tgt 0 PWL(0 0 1.998u 0 2u {dvdd} 18.748u {dvdd} 18.75u 0)
vph_read ph_read 0 PWL(0 0 18.998u 0 19u {dvdd})
vph_bg_on ph_bg_on 0 0
vph_bg_fast ph_bg_fast 0 0
vph_internal ph_internal 0 0
vvcm vcm_src 0 {1.6}
vvtgt vtgt_src 0 {1.2}

* the second ripple period is analysed
.tran 1u 2.03m 0 0.25u uic
.control
save v(VOUT) v(AVDD)
run
wrdata psrr.txt v(VOUT) v(AVDD)
.endc
.end
