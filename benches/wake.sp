JAVAL wake from the EN pin, output and bias from off, into 20 pF
.include ../cells/javal.spice
.include javal_seq_cosim.spice
.include rig.spice
.param code=16 cload=20p
* supplies ramp up from zero with RST_N low, as on the chip
vavdd AVDD 0 PWL(0 0 1u {vdd})
vdvdd DVDD 0 PWL(0 0 1u {dvdd})
* EN rises 1 ns after a clock edge, 20 us after the buffer went to sleep
.param t_wake=50.012u

xseq DVDD CLK RST_N EN REFRESH READY bias_on buf_on samp guard tgt trim_apply read javal_seq_cosim

* 4 MHz clock in two bursts, held low through the sleep to save run time
vclk0 CLK clk1 PULSE(0 {dvdd} 10n 2n 2n 123n 250n 140)
vclk1 clk1 0 PULSE(0 {dvdd} 45.010u 2n 2n 123n 250n 77)
vrst RST_N 0 PWL(0 0 1.498u 0 1.5u {dvdd})
ven EN 0 PWL(0 0 1.998u 0 2u {dvdd} 29.998u {dvdd} 30u 0 {t_wake-1.5n} 0 {t_wake+1.5n} {dvdd})
vrefresh REFRESH 0 PWL(0 0 2.998u 0 3u {dvdd} 3.498u {dvdd} 3.5u 0)
vvcm vcm_src 0 {1.6}
vvtgt vtgt_src 0 {1.2}

* output discharge while asleep, part of the testbench only
xdischarge VOUT discharge 0 0 sg13_hv_nmos w=2u l=0.45u ng=1 as=0.76p ad=0.76p ps=4.8u pd=4.8u
vdischarge discharge 0 PWL(0 0 32u 0 32.1u {vdd} {t_wake-2u} {vdd} {t_wake-1.9u} 0)

.tran 1u {t_wake+14u} 0 0.25u uic
.control
save v(VOUT) v(EN) v(READY)
run
wrdata wake.txt v(VOUT) v(EN)
wrdata wake_ready.txt v(READY)
.endc
.end
