JAVAL stored-charge voltage reference
=====================================

JAVAL is a voltage reference macro for the always-on domain, on IHP SG13G2. It holds a production-trimmed
1.2 V on two 5 pF cap_cmim capacitors at the inputs of a unity-gain buffer, and the buffer sleeps between
refreshes. Through 1 ms of sleep the output stays within 1.5 mV of its target, and it is valid again
5 us after EN rises.

CS holds the common-mode voltage VCM and CF holds VCM − VREF. With both on the buffer's inputs the output
is VREF whatever the common mode, and the buffer's offset lies inside the loop that programs CF, so it
cancels. The hold switches are thick-oxide T-switches whose middle nodes are driven by a guard follower
of fs while the buffer runs, and keep that level on their own capacitance in sleep.

Blocks
------

::

    VCM ──[S_s]─┬─ fs ─────────────(+)\
                CS                     javal_buffer ──┬── VOUT ── load
               AVSS     ┌── fb ───────(−)/            │
                        CF       [S_b: fb ← VOUT, sampling only]
    VTGT ─[S_tgt]─ cfb ─┘                              │
                  cfb ──────────[S_read]───────────────┘
    trim array ── t ──Cc── fb        guard VG ── middle nodes of S_s, S_b and the t reset
    javal_seq (DVDD) ─→ javal_drive ─→ switches, javal_bias, javal_buffer

.. list-table::
   :header-rows: 1
   :widths: 16 54 16 14

   * - Block
     - Function
     - View
     - Area (um2)
   * - javal_seq
     - phase sequencer on DVDD at 4 MHz, its long counts stepped on every fourth clock and its clock gated off when idle
     - SystemVerilog, 403 cells after the stock flow
     - 4,993
   * - javal_drive
     - twenty-one cross-coupled 1.2 V to 3.3 V level shifters and switch gate drivers, off while DVDD is absent
     - drawn in Magic, extracted
     - 9,895
   * - javal_bandgap
     - current-mode bandgap with 1.2 V and 1.6 V taps, their filters and the mode switches, on during an internal refresh only
     - schematic, not drawn
     - 25,000 budgeted
   * - javal_bias
     - subthreshold beta-multiplier with start-up, switched by bias_on
     - drawn in Magic, extracted
     - 4,096
   * - javal_buffer
     - folded-cascode buffer with a translinear class-AB output, switched Miller compensation and the guard follower
     - drawn in Magic, extracted
     - 30,580
   * - javal_core
     - CS and CF, hold switches, five-bit capacitive trim array, input pairs
     - drawn in Magic, extracted
     - 43,134

The areas are those of the drawn blocks (signoff's area_um2 in the CI run of bb15ea2, the drive's from
a drc, lvs and pex run of the tree of this landing) and the sequencer's placed cells after the stock flow.
The drawn blocks add up to 92,698 um2; with the bandgap's budget of 25,000 um2 the 0.12 mm2 planned for the
macro leaves little to the spacing and wiring between the blocks. The blocks are drawn and checked one by one, and the macro's own layout is
not drawn. The extraction of each block is capacitance only.

.. image:: layout.png
   :alt: the four drawn blocks side by side: core, buffer, bias and drive

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 8 16 60

   * - Pin
     - Dir
     - Domain
     - Function
   * - AVDD, AVSS
     - supply
     - 3.0 to 3.6 V
     - analog supply and ground
   * - DVDD
     - supply
     - 1.08 to 1.32 V
     - logic supply, its ground joined to AVSS
   * - VOUT
     - out
     - analog
     - reference output, 0 to 50 pF, undriven in sleep
   * - VCM
     - in
     - analog
     - common-mode source (VREF + 0.4 V), needed during a refresh only
   * - VTGT
     - in
     - analog
     - target source (VREF), needed during a refresh only
   * - CLK
     - in
     - DVDD
     - 4 MHz always-on clock
   * - RST_N
     - in
     - DVDD
     - asynchronous reset, active low
   * - EN
     - in
     - DVDD
     - 1 wakes the buffer, 0 puts it to sleep
   * - REFRESH
     - in
     - DVDD
     - a rising edge starts a refresh while EN is 1
   * - TRIM[4:0]
     - in
     - DVDD
     - static trim code, 16 is no correction, one step is 0.25 mV at 1.2 V
   * - MODE
     - in
     - DVDD
     - 0 refreshes from the VTGT and VCM pins, 1 from the on-chip bandgap; read at the start of each refresh
   * - BG_TRIM[5:0]
     - in
     - DVDD
     - static bandgap trim, 32 is no correction, one step is 0.98 mV at the 1.2 V tap
   * - READY
     - out
     - DVDD
     - output valid

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Min
     - Typ
     - Max
   * - AVDD
     - 3.0 V
     - 3.3 V
     - 3.6 V
   * - DVDD
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - Temperature
     - 0 C
     - 27 C
     - 70 C
   * - VREF (VTGT during a refresh)
     - 0.8 V
     - 1.2 V
     - 2.0 V
   * - VCM during a refresh
     - VREF + 0.4 V
     -
     -
   * - Load on VOUT
     - 0 pF
     - 20 pF
     - 50 pF
   * - Sleep between refreshes (for the error and 0.1 to 10 Hz rows)
     -
     -
     - 1 ms
   * - VCM and VTGT source impedance (as simulated)
     -
     - 1 kOhm, 10 pF
     -

The rows of the specification apply at VREF = 1.2 V and at the corners tt (3.3 V, 1.2 V, 27 C), slow_cold
(ss, 3.0 V, 1.08 V, 0 C, passives wcs) and fast_hot (ff, 3.6 V, 1.32 V, 70 C, passives bcs). Crossed
corners are in doc/corners.rst.

Timing
------

A refresh starts on a rising edge of REFRESH while EN is 1. The sequencer samples for 64 clocks (16 us),
or 128 clocks on the first refresh after reset, with the buffer closed on fb through S_b. The hold edge then opens S_s and S_b, closes the guards, moves
the trim plates, opens S_tgt and closes S_read, one clock apart, and READY rises after 16 more clocks
of settling. READY falls at once when a refresh starts or EN falls.

On wake the enables and S_read follow EN through gates, so the bias and the buffer start at once. The
guards close 14 clocks after EN is captured, once the guard follower has settled, and READY rises four
clocks later, when the kick that their closing gives an unloaded output has died out. Going to sleep, the
guards open once EN has passed the synchroniser, and S_read opens with the enables one clock later, so
the buffer never runs with its loop open. EN falling in a wake after the guards have closed takes the
same order. A refresh aborted by EN opens the guards, S_read and the enables on the same clock, because its
charge is discarded, and READY then stays low until another refresh completes.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Interval
     - Min
     - Max
   * - REFRESH rise to sampling start (synchroniser and start)
     - 4 clocks
     - 5 clocks
   * - Sampling
     - 16 us
     - 32 us (first refresh after reset)
   * - Hold edge, samp falling to S_read closing
     - 1 us
     - 1 us
   * - S_read closing to READY
     - 4 us
     - 4 us
   * - EN rise to the guards closing
     - 3.5 us
     - 3.75 us
   * - EN rise to READY
     - 4.5 us
     - 4.75 us
   * - EN fall to the guards opening
     - 2 clocks
     - 3 clocks
   * - EN fall to the enables and S_read opening
     - 3 clocks
     - 4 clocks

Supply current
--------------

The macro is active from EN rising to EN falling, and the 20 uA of the active row holds in each state
of that time, with the sequencer counting where it counts. The long counts of the sequencer step on every
fourth clock from a prescaler, and its flags are clocked only on the edges that move them, so it draws
1.62 uA while it counts and 0.47 uA while its clock is gated.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - State at tt, both rails
     - Macro
     - Sequencer
     - Total
   * - awake, settled
     - 15.70 uA
     - 0.47 uA
     - 16.17 uA
   * - refresh from the pins, sampling
     - 17.15 uA
     - 1.62 uA
     - 18.77 uA
   * - refresh from the pins, hold edge to READY
     - 16.60 uA
     - 1.62 uA
     - 18.22 uA
   * - wake, EN to READY
     - 16.62 uA
     - 1.62 uA
     - 18.24 uA
   * - asleep at 70 C, AVDD
     - 0.70 nA
     -
     -

The figures come from the supply testbench on the extracted blocks (``signoff sim`` at tt on the tree
of this change, outside CI). The sequencer's share is read on its gate netlist in runs of its own, and a
wake is counted on the same clocks as a refresh's sampling, so the sampling run stands for both.

Internal mode
-------------

With MODE at 1 a refresh takes its sources from javal_bandgap, and the VTGT and VCM pins may be left
open. The bandgap starts on the REFRESH edge and the sequencer counts 64 clocks for its start-up (at most
10 us). S_s and S_tgt then close with R_f shorted for 64 clocks (640 on the first refresh after reset,
which recharges CS, CF and the filter from 0 V), and the sampling goes on through R_f for 1000 clocks.
The hold edge follows as in the external mode, and the bandgap turns off one clock after S_tgt opens. A
refresh therefore takes 282 us from REFRESH to the hold edge, 426 us the first time after reset, and
READY rises 4 us later. EN falling at any point aborts the refresh, and the bandgap turns off at the pin.

The production trim in the internal mode sets BG_TRIM first, from reads at codes 32 and 16, then TRIM
from a read at the chosen BG_TRIM, and verifies both, at 27 C and nominal supplies.

The locked held-error row of the specification (1 mV) is met in the external mode. The internal mode has
rows of its own: its held error after both trims is held to 2 mV over the corners, with 1 mV as a
stretch, because the bandgap's curvature and the drift that its amplifier's offset leaves once trimmed
add to the external mode's budget. Its current while refreshing (21.6 uA at tt, from both rails, with the
sequencer counting, supply_internal testbench in the CI run below) exceeds the 20 uA of the active row, which the external mode meets, and its sampled
noise (128 uV rms at tt) exceeds its own 100 uV row. Both are open items in signoff/pending. javal_bandgap
is simulated as a schematic; it is not drawn yet.

Power-up order
--------------

RST_N must be held low until both supplies are in range. The level shifters rest in their off state
while DVDD is absent. If DVDD is lost while AVDD stays up, the shifters are forced off only at leakage
speed, so RST_N must bring every control low before DVDD is removed. VCM and VTGT must never be driven
above AVDD: they stay at 0 V or undriven while AVDD is absent and rise with it or after it, because the
drains of the S_s, S_tgt and plate-switch PMOS sit in n-wells on AVDD. READY stays low after reset until
the first refresh completes.

VOUT is undriven in sleep. At fast_hot the leakage of the output PMOS lifts a floating 20 pF load by
about 30 mV over 1 ms, and the loop pulls it back after EN, before READY rises (wake kick row).

The trim code is found once in production by ``javal.procedure`` at 27 C and 3.3 V, and tied at TRIM.
The procedure programs at code 16, reads the held output, and programs the code that cancels the error.
Where that code lands 4 or more codes from 16, it measures the step from its two reads and programs a
third time.
An EN pulse shorter than about three clocks wakes the bias and buffer briefly: the enables follow EN at
once, and the sequencer, which sees EN only after its synchroniser, holds them for up to two clocks
after EN has fallen. READY does not rise.

Performance
-----------

Every row of the specification at the three corners, from ``.ci/run`` in a clean clone of commit
5e1fffa (``signoff run signoff/javal.toml``). All four analog blocks are their extractions, with the
cap_cmim units merged per plate, and the kit's phase buffers in the deck testbenches are extracted from
the kit's layout. Every transient runs gear integration with a largest step of 0.25 us, and the hold row at 0 C shows the charge
that the simulation itself loses on the floating nodes: 0.0016 to 0.0069 mV/ms at the output, a floor
under every droop figure. Where a row sweeps the load, the worst value
over 0, 20 and 50 pF is given.

.. include:: results.rst

Every row of the specification is met at every corner. Of the project's own rows, the sampled noise
misses at fast_hot (84.5 against 80 uV rms) and stands in signoff/pending, beside the two hazards of the
sampling Miller pair (design review M1 and M2). The internal mode's sampled noise has no figure in the
table because its run at fast_hot found no operating point, and signoff then keeps none of the row's
figures; the run's logs read 128.0 uV rms at tt and 116.2 at slow_cold. The 0.1 to 10 Hz figure assumes a refresh every
1.0215 ms (1 ms of sleep and the refresh), the longest interval this datasheet allows. Without refreshes
it is 37.2, 36.4 and 39.2 uV rms at tt, slow_cold and fast_hot, dominated by the flicker noise of the
thick-oxide input pair. Both come from .noise, because ngspice's devices are silent in transient, and
they apply while READY is high (VOUT follows VCM for the 16 us of sampling).

The sequencer holds 403 cells in 4993.2 um2 after the stock OpenROAD flow, with its three clock gates kept
as sg13g2_lgcp_1 cells. Its worst setup slack is 148.38 ns and its worst hold slack 0.112 ns over the slow
and fast Liberty corners with a 5% derate, at the 250 ns clock, and the route has no violation (flow
testbench, ``signoff sim`` on the tree of this change, outside CI).

.. image:: javal_wake.png
   :alt: wake from EN at the three corners

.. image:: javal_loop_gain.png
   :alt: read and sampling loop gain and phase at 0, 20 and 50 pF

.. image:: javal_transfer.png
   :alt: trim transfer at the three corners

.. image:: javal_hold.png
   :alt: held output over the short and long sleeps at 70 C

.. image:: javal_noise.png
   :alt: output noise density at tt

Model
-----

javal/model.py predicts what a transient cannot show: the spread of the held error from the noise that
each refresh freezes, the error after long sleeps, and records of many refreshes. The model testbench
(``python3 -m javal.model_runs``, the model row) takes every parameter from block runs at the same corner
on the extracted blocks, and never from the wake that it is compared with.

.. list-table::
   :header-rows: 1
   :widths: 26 40 34

   * - Term
     - Equation
     - Parameter run
   * - EN to the shifted enables
     - measured
     - phase input to buf_on_h, in a wake of bias, buffer and S_read with the output held
   * - Bias start and gate hold-off
     - measured
     - the same run: nb, then gp and gn, within 10% of their swing
   * - Slew
     - (VOUT − e_lin)/SR, with e_lin = SR/ω_c
     - SR from a 0.8 V step of the awake buffer through a bench capacitor on fs
   * - Settling
     - ln(e_lin/(ε √(1 − ζ²)))/(ζω_n), ζ and ω_n from ω_c and the phase margin of a two-pole loop
     - read loop at 20 pF, stability testbench
   * - Held step
     - Δfs + Δ(fb − fs) − ΔV_CF across the hold edge
     - a refresh with phase sources, fs, fb and cfb before samp falls and 4 us after S_read closes
   * - Trim residual
     - held step less the nearest whole number of 0.25 mV steps
     - held step
   * - Sampled noise
     - one Gaussian draw a refresh
     - noise testbench, sampled_uv_rms
   * - Droop
     - output-referred drift, (shift after 320 us − shift after 20 us)/300 us
     - a 20 us and a 320 us sleep at 70 C; fs and fb drifts printed as diagnostics
   * - Wake residual 5 us after EN
     - e_lin e^(−ζω_n t)/√(1 − ζ²), t counted from the end of the slew, for a wake from 0 V
     - all of the above

The model's wake agrees with the transistors within 2.8% at tt, 4.3% at slow_cold and 11.2% at fast_hot, against the 15% of its row.
Beside it, the model and the transistors on the held error at code 16, the droop and the slew rate:

.. include:: model_results.rst

- The wake intervals at tt are 0.008 us to the shifted enables, 0.081 us of bias start, 0.181 us of
  hold-off, 0.806 us of slew and 1.070 us of settling, 2.147 us in all against 2.088 us on transistors.
  At slow_cold the model is 0.13 us short, most likely because the bias and the gates start together in the chip
  while the model adds their intervals from a run where they overlap less.
- The held step is measured in a block run and split into the step of fs, the change of the buffer's
  input difference and the step across CF; it is not predicted from the switch charge (design review
  M5). The trim testbench programs at 27 C and 3.3 V, as production does, while the model's runs are at
  the corner's own temperature and supplies, so the two compare like for like only at tt.
- The droop comes from a 20 us and a 320 us sleep at 70 C, against the droop testbench's 20 us and
  1.1 ms. Both sit at the simulation's floor of a few thousandths of a mV/ms (hold row at 0 C), so they
  agree only to within that floor, not in proportion.
- The model's slew rate comes from a 0.8 V step of the awake buffer, the wake testbench's slope from a
  wake from 0 V, so the two differ most where the output stage is slowest to start (fast_hot).

Error budget
------------

The error 5 us after a wake that follows 1 ms of sleep, at the worst corner of the model's records, with
the sampled noise at 3 sigma:

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Term
     - mV
     - Source
   * - Trim quantisation and held step after trim
     - 0.080
     - model, fast_hot
   * - Sampled noise at 3 sigma (84.5 uV rms)
     - 0.253
     - model from .noise, fast_hot
   * - Droop over 1 ms at 70 C
     - 0.003
     - model, fast_hot (0.015 on the droop testbench)
   * - Wake residual 5 us after EN, from 0 V
     - 0.000
     - model, fast_hot
   * - Mismatch, worst of 10 samples with trim reapplied
     - 0.108
     - trim testbench, tt, CI
   * - Sum
     - 0.444
     - against 1.5 mV

The worst single error of the model's 1000 cycles at fast_hot is −0.41 mV. The longest sleep whose
budget stays within 1.5 mV is 128 ms at tt and over 410 ms at the other two corners, but those figures
rest on a droop at the simulation's floor, so the refresh interval of the operating conditions stays
the limit. The budget, the records and the mismatch row come from a clean-clone ``.ci/run`` of 5e1fffa.

The transient of the whole macro with its sequencer (cycle row) reads 0.077, 0.077 and 0.088 mV at tt,
slow_cold and fast_hot for the same case, with
the sampled noise absent because ngspice's devices are silent in transient.

.. include:: records.rst

VREF range
----------

VREF may be set from 0.8 to 2.0 V with VCM at VREF + 0.4 V. The trim step scales with VREF (0.17 mV at
0.8 V, 0.43 mV at 2.0 V) and the production procedure scales its designed step the same way. The held
error after trim at the VREF corners is read by ``make corners`` (``signoff sim benches/crossed.toml
trim``), outside CI, and no figure of it is given here for the present design. At slow_cold with VREF 1.6 V or more the
first refresh after reset does not settle in its 16 us, because the loop slews from 0 V with the pair
in (design review M1). A second refresh settles, so the first refresh after reset must be followed by
another before the output is used or trimmed at such a VREF.

What was not simulated
----------------------

- The noise of the clocked circuit in transient. ngspice has no periodic noise analysis and its devices
  are silent in transient, so every noise figure is an estimate from .noise.
- Mismatch beyond the ten-sample trim row at tt. The other rows are run without mismatch.
- Wire resistance, and the wiring between the blocks. Each block is drawn and extracted for
  capacitance only, and the sequencer's routed layout is not simulated.
- The sequencer's gate delays in the analog runs. The co-simulation runs the RTL in Icarus behind ideal
  bridges and the kit's buffers (on every pin but CLK); the gate netlist runs the same testbench without
  timing.
- Leakage of the cap_cmim dielectric and its dielectric absorption, which the kit's model lacks.
- Temperatures outside 0 to 70 C, supply ramps other than the startup testbench's, ESD and substrate
  coupling from the rest of the chip.
- The records of many refreshes, which come from the model alone.
