JAVAL sequencer supply current, idle and awake, on its synthesised gate netlist and the kit's cells
.include ../build/seq/javal_seq_gates.spice
* A 0.01 fF shunt on every node keeps the time step from collapsing as the flops switch, which stopped
* these runs with "timestep too small" at clock edges. It is far below the wiring that it leaves out.
.option cshunt=1e-17

vdvdd_seq DVDD_SEQ 0 PWL(0 0 1u {dvdd})

* Awake and settled, the sequencer idles with EN high and its register clock gated, so only the
* synchronisers and the clock gate see the 4 MHz clock. Reset, then EN, then eight clocks of that
* idle are simulated.
xseq DVDD_SEQ CLK RST_N EN REFRESH MODE READY seq_bias_on seq_buf_on seq_samp seq_guard seq_tgt seq_trim_apply
+ seq_read seq_bg_on seq_bg_fast seq_internal javal_seq_gates
vclk CLK 0 PULSE(0 {dvdd} 10n 2n 2n 123n 250n 20)
vrst RST_N 0 PWL(0 0 1.498u 0 1.5u {dvdd})
ven EN 0 PWL(0 0 1.998u 0 2u {dvdd})
vrefresh REFRESH 0 0
vmode MODE 0 0

.tran 1u 5.1u 0 0.25u uic
.control
save i(vdvdd_seq)
run
meas tran seq_idle avg i(vdvdd_seq) from=3u to=5u
let sequencer_ua = -seq_idle * 1e6
echo "sequencer_ua = $&sequencer_ua"
.endc
.end
