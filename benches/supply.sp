JAVAL supply currents, awake and asleep, with the synthesised sequencer on the kit's cells
.include ../cells/javal.spice
.include ../build/seq/javal_seq_gates.spice
.include rig.spice
.include rig_phase.spice
.param code=16 cload=20p

* SUPPLIES
* Both rails ramp up from zero as on the chip. The sequencer sits on a DVDD source of its own so
* that its share is read apart from the drive's.
vavdd AVDD 0 PWL(0 0 1u {vdd})
vdvdd DVDD 0 PWL(0 0 1u {dvdd})
vdvdd_seq DVDD_SEQ 0 PWL(0 0 1u {dvdd})

* MACRO PHASES
* one refresh in the sequencer's order and spacing, awake to 30 us, then asleep
vph_bias_on ph_bias_on 0 PWL(0 0 1.998u 0 2u {dvdd} 30.248u {dvdd} 30.25u 0)
vph_buf_on ph_buf_on 0 PWL(0 0 1.998u 0 2u {dvdd} 30.248u {dvdd} 30.25u 0)
vph_samp ph_samp 0 PWL(0 0 1.998u 0 2u {dvdd} 17.998u {dvdd} 18u 0)
vph_guard ph_guard 0 PWL(0 0 18.248u 0 18.25u {dvdd} 29.998u {dvdd} 30u 0)
vph_trim_apply ph_trim_apply 0 PWL(0 {dvdd} 1.998u {dvdd} 2u 0 18.498u 0 18.5u {dvdd})
vph_tgt ph_tgt 0 PWL(0 0 1.998u 0 2u {dvdd} 18.748u {dvdd} 18.75u 0)
vph_read ph_read 0 PWL(0 0 18.998u 0 19u {dvdd} 30.248u {dvdd} 30.25u 0)
vvcm vcm_src 0 {1.6}
vvtgt vtgt_src 0 {1.2}

* SEQUENCER
* Awake and settled, the sequencer idles with EN high and its register clock gated, so only the
* synchronisers and the clock gate see the 4 MHz clock. Reset, then EN, then 16 clocks of that
* idle are simulated; the gate netlist costs too much to clock through a whole refresh.
xseq DVDD_SEQ CLK RST_N EN REFRESH READY seq_bias_on seq_buf_on seq_samp seq_guard seq_tgt seq_trim_apply seq_read
+ javal_seq_gates
vclk CLK 0 PULSE(0 {dvdd} 10n 2n 2n 123n 250n 28)
vrst RST_N 0 PWL(0 0 1.498u 0 1.5u {dvdd})
ven EN 0 PWL(0 0 1.998u 0 2u {dvdd})
vrefresh REFRESH 0 0

.tran 1u 60u 0 0.25u uic
.control
save i(vavdd) i(vdvdd) i(vdvdd_seq)
run
meas tran avdd_active avg i(vavdd) from=26u to=28u
meas tran dvdd_active avg i(vdvdd) from=26u to=28u
meas tran seq_idle avg i(vdvdd_seq) from=3u to=7u
meas tran avdd_sleep avg i(vavdd) from=50u to=60u
let active_avdd_ua = -avdd_active * 1e6
let active_dvdd_ua = -dvdd_active * 1e6
let sequencer_ua = -seq_idle * 1e6
let active_ua = active_avdd_ua + active_dvdd_ua + sequencer_ua
let sleep_na = -avdd_sleep * 1e9
echo "active_ua = $&active_ua"
echo "active_avdd_ua = $&active_avdd_ua"
echo "active_dvdd_ua = $&active_dvdd_ua"
echo "sequencer_ua = $&sequencer_ua"
echo "sleep_na = $&sleep_na"
.endc
.end
