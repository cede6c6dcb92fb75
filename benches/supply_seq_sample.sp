JAVAL sequencer supply current while it counts the sampling of an external refresh, on its synthesised gate netlist
.include ../build/seq/javal_seq_gates.spice
* A 0.01 fF shunt on every node keeps the time step from collapsing as the flops switch, which stopped
* these runs with "timestep too small" at clock edges. It is far below the wiring that it leaves out.
.option cshunt=1e-17

vdvdd_seq DVDD_SEQ 0 PWL(0 0 1u {dvdd})

* Reset, EN, then REFRESH with MODE low, and eight clocks of the sampling count are read. A wake
* counts on the same gated clocks, so this figure stands for the sequencer in a wake as well: a wake
* on the gate netlist needs a whole refresh first, about seventy CPU minutes.
xseq DVDD_SEQ CLK RST_N EN REFRESH MODE READY seq_bias_on seq_buf_on seq_samp seq_guard seq_tgt seq_trim_apply
+ seq_read seq_bg_on seq_bg_fast seq_internal javal_seq_gates
vclk CLK 0 PULSE(0 {dvdd} 10n 2n 2n 123n 250n 40)
vrst RST_N 0 PWL(0 0 1.498u 0 1.5u {dvdd})
ven EN 0 PWL(0 0 1.998u 0 2u {dvdd})
vmode MODE 0 0
vrefresh REFRESH 0 PWL(0 0 2.648u 0 2.65u {dvdd})

.tran 1u 6.1u 0 0.25u uic
.control
save i(vdvdd_seq) seq_samp seq_read
run
meas tran seq_sampling avg i(vdvdd_seq) from=4u to=6u
let sequencer_sampling_ua = -seq_sampling * 1e6

* sampling throughout the window read
meas tran sample_start find v(seq_samp) at=4u
meas tran sample_end find v(seq_samp) at=6u
if (sample_start > 0.5) & (sample_end > 0.5)
  echo "sequencer_sampling_ua = $&sequencer_sampling_ua"
else
  echo "error: the sequencer is not sampling from 4 to 6 us"
end
.endc
.end
