JAVAL hold droop: settled output after short and 1.1 ms sleeps, VOUT floating then pulled to AVSS
.include ../cells/javal.spice
.include rig.spice
.include rig_phase.spice
.param code=16 bgcode=32 cload=20p

* supplies ramp up from zero as on the chip
vavdd AVDD 0 PWL(0 0 1u {vdd})
vdvdd DVDD 0 PWL(0 0 1u {dvdd})

* PHASES
* The sequencer's order and spacing, from bench sources. A refresh samples from 2 us to 18 us and closes
* read at 19 us. Sleeps of 20 us and 1.1 ms follow, first with VOUT floating, then pulled to AVSS:
* guard opens at each sleep, read and the enables one clock later, guard closes 3.5 us after a wake.
vph_bias_on ph_bias_on 0 PWL(0 0 1.998u 0 2u {dvdd} 30.248u {dvdd} 30.25u 0 49.998u 0 50u {dvdd}
+ 60.248u {dvdd} 60.25u 0 1159.998u 0 1160u {dvdd} 1170.248u {dvdd} 1170.25u 0 1189.998u 0 1190u {dvdd}
+ 1200.248u {dvdd} 1200.25u 0 2299.998u 0 2300u {dvdd})
vph_buf_on ph_buf_on 0 PWL(0 0 1.998u 0 2u {dvdd} 30.248u {dvdd} 30.25u 0 49.998u 0 50u {dvdd}
+ 60.248u {dvdd} 60.25u 0 1159.998u 0 1160u {dvdd} 1170.248u {dvdd} 1170.25u 0 1189.998u 0 1190u {dvdd}
+ 1200.248u {dvdd} 1200.25u 0 2299.998u 0 2300u {dvdd})
vph_samp ph_samp 0 PWL(0 0 1.998u 0 2u {dvdd} 17.998u {dvdd} 18u 0)
vph_trim_apply ph_trim_apply 0 PWL(0 {dvdd} 1.998u {dvdd} 2u 0 18.498u 0 18.5u {dvdd})
vph_tgt ph_tgt 0 PWL(0 0 1.998u 0 2u {dvdd} 18.748u {dvdd} 18.75u 0)
vph_read ph_read 0 PWL(0 0 18.998u 0 19u {dvdd} 30.248u {dvdd} 30.25u 0 49.998u 0 50u {dvdd}
+ 60.248u {dvdd} 60.25u 0 1159.998u 0 1160u {dvdd} 1170.248u {dvdd} 1170.25u 0 1189.998u 0 1190u {dvdd}
+ 1200.248u {dvdd} 1200.25u 0 2299.998u 0 2300u {dvdd})
vph_bg_on ph_bg_on 0 0
vph_bg_fast ph_bg_fast 0 0
vph_internal ph_internal 0 0
vph_guard ph_guard 0 PWL(0 0 18.248u 0 18.25u {dvdd} 29.998u {dvdd} 30u 0 53.498u 0 53.5u {dvdd}
+ 59.998u {dvdd} 60u 0 1163.498u 0 1163.5u {dvdd} 1169.998u {dvdd} 1170u 0 1193.498u 0 1193.5u {dvdd}
+ 1199.998u {dvdd} 1200u 0 2303.498u 0 2303.5u {dvdd})

* VCM and VTGT are removed after the refresh and stay away
vvcm vcm_src 0 PWL(0 1.6 31u 1.6 32u 0)
vvtgt vtgt_src 0 PWL(0 1.2 31u 1.2 32u 0)

* output pull-down in the last two sleeps, part of the testbench only
xdischarge VOUT discharge 0 0 sg13_hv_nmos w=2u l=0.45u ng=1 as=0.76p ad=0.76p ps=4.8u pd=4.8u
vdischarge discharge 0 PWL(0 0 1172u 0 1172.1u {vdd} 1188u {vdd} 1188.1u 0
+ 1202u 0 1202.1u {vdd} 2298u {vdd} 2298.1u 0)

.tran 1u 2310u 0 0.25u uic
.control
save v(VOUT) v(read) v(xdut.xcore.fb) v(xdut.xcore.fs) v(xdut.xcore.ms) v(xdut.xcore.mb) v(xdut.xcore.mt) v(xdut.xcore.t)
run
let fbfs = v(xdut.xcore.fb) - v(xdut.xcore.fs)
wrdata droop.txt v(VOUT) v(read) fbfs v(xdut.xcore.fs) v(xdut.xcore.ms) v(xdut.xcore.mb) v(xdut.xcore.mt) v(xdut.xcore.t) v(xdut.xcore.fb)
.endc
.end
