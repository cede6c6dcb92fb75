JAVAL sequencer supply current while it counts the bandgap start-up of an internal refresh, on its synthesised gate netlist
.include ../build/seq/javal_seq_gates.spice
* A 0.01 fF shunt on every node keeps the time step from collapsing as the flops switch, which stopped
* these runs with "timestep too small" at clock edges. It is far below the wiring that it leaves out.
.option cshunt=1e-17

vdvdd_seq DVDD_SEQ 0 PWL(0 0 1u {dvdd})

* Reset, EN and MODE high, then REFRESH starts an internal refresh, and eight clocks of the bandgap
* start-up count are read, with the sequencer counting as it does through the whole refresh. The
* gate netlist costs about two CPU minutes a simulated microsecond, so the run stops there.
xseq DVDD_SEQ CLK RST_N EN REFRESH MODE READY seq_bias_on seq_buf_on seq_samp seq_guard seq_tgt seq_trim_apply
+ seq_read seq_bg_on seq_bg_fast seq_internal javal_seq_gates
vclk CLK 0 PULSE(0 {dvdd} 10n 2n 2n 123n 250n 40)
vrst RST_N 0 PWL(0 0 1.498u 0 1.5u {dvdd})
ven EN 0 PWL(0 0 1.998u 0 2u {dvdd})
vmode MODE 0 PWL(0 0 1.998u 0 2u {dvdd})
vrefresh REFRESH 0 PWL(0 0 2.648u 0 2.65u {dvdd})

.tran 1u 6.1u 0 0.25u uic
.control
save i(vdvdd_seq) seq_bg_on seq_samp
run
meas tran seq_refresh avg i(vdvdd_seq) from=4u to=6u
let sequencer_refresh_ua = -seq_refresh * 1e6

* still counting the start-up
meas tran bandgap_level find v(seq_bg_on) at=6u
meas tran sample_level find v(seq_samp) at=6u
if (bandgap_level > 0.5) & (sample_level < 0.5)
  echo "sequencer_refresh_ua = $&sequencer_refresh_ua"
else
  echo "error: the sequencer is not counting the bandgap start-up at 6 us"
end
.endc
.end
