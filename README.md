# JAVAL

JAVAL is a stored-charge voltage reference macro for the always-on domain of an AI accelerator, on IHP
SG13G2. Two 5 pF cap_cmim capacitors hold the reference on the inputs of a unity-gain buffer: CS holds
the common-mode voltage VCM, and CF holds VCM − VREF. The output is therefore VREF whatever the common
mode, and the buffer's offset lies inside the loop that programs CF. The buffer sleeps between
refreshes, holds a trimmed 1.2 V through 1 ms of sleep and is valid again 5 us after EN rises.

```
 VCM ──[S_s]─┬─ fs ─────────────(+)\
             CS                     BUFFER ──┬── VOUT ── load
            AVSS     ┌── fb ───────(−)/      │
                     CF       [S_b: fb ← VOUT, sampling only]
 VTGT ─[S_tgt]─ cfb ─┘                       │
               cfb ──────────[S_read]────────┘
 trim array ── t ──Cc── fb        guard VG ── middle nodes of S_s, S_b and the t reset
 javal_seq (1.2 V) ─→ javal_drive (level shifters, gate drivers) ─→ switches, javal_bias, javal_buffer
```

A refresh samples for 16 us (32 us on the first after reset, which starts from a cold output) with the
buffer closed on fb through S_b, then the hold edge opens S_s and
S_b, closes the guards, moves the trim plates, opens S_tgt and closes S_read, one 250 ns clock apart.
In sleep the bias, buffer and guard follower are off and VCM and VTGT may be removed. On wake the enables
and S_read follow EN through gates, the guards close 3.5 to 3.75 us after EN, once the follower has
settled, and READY rises a microsecond later, 4.5 to 4.75 us after EN, when the kick of the guards has
died out. Going to sleep, the guards open once EN has passed the synchroniser, and S_read opens with the
enables one clock later, so the buffer never runs with its loop open. EN falling in a wake after the
guards have closed takes the same order.

## Refresh from the on-chip bandgap

With MODE at 1 a refresh takes VTGT and VCM from javal_bandgap inside the macro, so the pins may be left
open and no precise source outside the macro has to stay alive. The bandgap runs only for the refresh.
REFRESH raises bg_on and bg_fast, the sequencer counts the bandgap's start-up (16 us), samples with R_f
shorted (16 us, 160 us on the first refresh after reset) and then through R_f (250 us), and bg_on falls
one clock after S_tgt opens. A later refresh takes 282 us from bg_on to the hold edge. What the bandgap
gives at that moment, its drift and its noise, is held with the rest of the reference until the next
refresh. MODE is read at the start of each refresh. The internal mode gives 1.2 V only.

```
 VTGT pin ──[S_xt]────────────────────────┐
                                          ├── vtgt_sel ── core VTGT ── [S_tgt] ── cfb
 1.2 V tap ─[S_hold]─[R_f ∥ S_fast]─ ft ─[S_it]─┘      4 pF on ft
 VCM pin ───[S_xc]────────────────────────┐
                                          ├── vcm_sel ─── core VCM ─── [S_s] ──── fs
 1.6 V tap ──[R_v]────────────────────[S_ic]─┘
```

javal_bandgap is a current-mode (Banba) core on two pnpMPA emitters in a 1:8 ratio, an NMOS-input
amplifier and rppd resistors, whose summed current feeds one string with the 1.2 V and 1.6 V taps. Its
start-up lets go only once the emitter node is past diode turn-on, so an amplifier offset of either sign
cannot hold the core in its dead state. BG_TRIM[5:0] trims R0, the PTAT share, in steps of 0.98 mV at
the tap; 32 is no correction. The production procedure trims BG_TRIM from reads at codes 32 and 16, then
the charge trim at the chosen bandgap code, then verifies, all at 27 C and nominal supplies.

| Port | Dir | Domain | Function |
|---|---|---|---|
| MODE | in | DVDD | 0 refreshes from the VTGT and VCM pins, 1 from the bandgap, read at each refresh |
| BG_TRIM[5:0] | in | DVDD | static bandgap trim, 32 is no correction |

javal_bandgap is a schematic: it is drawn in a later step, and signoff/pending lists its layout.

## Results

The core, buffer, bias and drive are drawn in Magic, and every testbench simulates their extractions as
`javal/extracted.py` gives them, with gear integration and a largest time step of 0.25 us in every
transient. javal_bandgap is a schematic, so every row of the macro is judged on its schematic for now
("met on the schematic"). The table below is the external mode as a clean-clone `.ci/run` of commit
5e1fffa read it. Every row of the specification is met at every corner. Of the project's own rows, the
sampled noise misses at fast_hot and stands in signoff/pending, beside the sampling Miller pair's
undershoot, the model's margin at fast_hot and the rows of the internal mode listed below. doc/datasheet.rst gives the same table
with the limits' wording, the model beside the transistors, the error budget and the plots.

| Row | Limit | tt | slow_cold | fast_hot | Testbench |
|---|---|---|---|---|---|
| cycle error, 1 ms asleep, 5 us after wake | 1.5 mV | 0.0772 mV | 0.0769 mV | 0.0884 mV | cycle |
| held error after trim | 1 mV | 0.0845 mV | 0.0781 mV | 0.0806 mV | trim |
| held error after trim, 10 mismatch samples at tt | 1 mV | 0.1078 mV |  |  | trim |
| wake from EN into 20 pF, to 0.5 mV | 5 us | 2.09 us | 2.96 us | 1.48 us | wake |
| wake from EN unloaded and into 50 pF (own row) | 5 us | 3.78 us | 3.79 us | 3.78 us | wake |
| unloaded output in the 0.5 us after READY (own row) | 0.5 mV | 0.0013 mV | 0.0032 mV | 0.0016 mV | wake |
| last departure over 0.5 mV to READY, 20 pF (own row) | ≥ 0 us | 2.66 us | 1.79 us | 3.27 us | wake |
| the same, unloaded and into 50 pF (own row) | ≥ 0 us | 0.97 us | 0.96 us | 0.97 us | wake |
| model wake against transistors | 15% | 2.8% | 4.3% | 11.2% | model |
| wake kick, VOUT from its held value until READY | 50 mV | 11.3 mV | 18.4 mV | 24.9 mV | cycle |
| bias start | 5 us | 0.42 us | 0.48 us | 0.38 us | startup |
| shifted controls not off with DVDD absent | 0 | 0 | 0 | 0 | startup |
| droop at 70 C | 0.5 mV/ms | 0.0076 mV/ms | 0.0069 mV/ms | 0.0151 mV/ms | droop |
| hold drift at 0 C, the simulation's own (own row) | 0.01 mV/ms | 0.0025 mV/ms | 0.0069 mV/ms | 0.0016 mV/ms | droop |
| phase margin, 0 to 50 pF, both loops | 55 deg | 63.5 deg | 64.3 deg | 61.7 deg | stability |
| guard follower phase margin, guard closed and open | 55 deg | 88.4 deg | 89.3 deg | 88.0 deg | stability |
| PSRR at 1 kHz | 50 dB | 62.9 dB | 61.7 dB | 60.2 dB | psrr |
| active current, both rails, awake and settled | 20 uA | 16.2 uA |  |  | supply |
| the same, refreshing from the pins, sequencer counting (own row) | 20 uA | 18.8 uA |  |  | supply |
| the same, EN to READY, sequencer counting (own row) | 20 uA | 18.2 uA |  |  | supply |
| sleep current from AVDD at 70 C | 100 nA | 0.70 nA |  |  | supply |
| sampled noise frozen by a refresh, from .noise (own row, missed) | 80 uV rms | 76.7 uV rms | 71.5 uV rms | 84.5 uV rms | noise |
| 0.1 to 10 Hz noise, refreshed every 1.02 ms (stretch, from .noise) | 20 uV rms | 10.2 uV rms | 9.5 uV rms | 11.3 uV rms | noise |
| trim step, code 0 to 31 | 0.2375 to 0.2625 mV | 0.2480 mV | 0.2483 mV | 0.2477 mV | transfer |
| code 0 from code 16 | -16.5 to -15.5 steps | -15.89 steps | -15.90 steps | -15.88 steps | transfer |
| code 31 from code 16 | 14.5 to 15.5 steps | 15.11 steps | 15.10 steps | 15.12 steps | transfer |
| codes out of order | 0 | 0 | 0 | 0 | transfer |
| residual of a trim against VTGT ± 3 mV | 0.2 mV | 0.0882 mV | 0.0640 mV | 0.1133 mV | offset |
| sequencer testbench failures | 0 | 0 |  |  | logic |
| unknown outputs after reset | 0 | 0 |  |  | logic |
| setup slack, slow and fast Liberty, 5% derate | 0 ns | 148.38 ns |  |  | flow |
| hold slack, slow and fast Liberty, 5% derate | 0 ns | 0.112 ns |  |  | flow |
| routing and DRC violations | 0 | 0 |  |  | flow |

The internal mode's rows are the project's own. Figures marked `make internal` come from that target
(doc/internal.rst); the others from the same CI run.

| Row, internal mode | Limit | tt | slow_cold | fast_hot | Testbench |
|---|---|---|---|---|---|
| held error after both trims at 27 C | 2 mV (1 mV stretch) | 0.098 mV | 0.682 mV | 0.982 mV | trim_internal |
| the same at 0 and 70 C | 2 mV | 0.419 and 0.519 mV |  |  | trim_internal, `make internal` |
| the same on 10 mismatch samples | 2 mV | 4 of 10 ran, 0.042 to 0.115 mV |  |  | trim_internal, `make internal` |
| cycle from the bandgap, 1 ms asleep, against the tap | 1.5 mV | 0.275 mV | 0.158 mV | 0.457 mV | cycle_internal, `make internal` |
| bandgap start-up to 1 mV | 10 us | 8.65 us | 9.46 us | 9.10 us | bandgap |
| the same on 10 mismatch samples | 10 us | 8.62 to 8.95 us |  |  | bandgap |
| bandgap loop phase margin | 55 deg | 63.6 deg | 61.7 deg | 66.6 deg | bandgap |
| bandgap current while on | 3.5 uA | 3.28 uA |  |  | bandgap |
| current refreshing, both rails (missed) | 20 uA | 21.6 uA |  |  | supply_internal |
| average at a 10 ms refresh interval (missed) | 1 uA | 1.065 uA |  |  | supply_internal |
| sampled noise from the bandgap, from .noise (missed) | 100 uV rms | 128.0 uV rms | 116.2 uV rms | not measured | noise_internal |
| output drift from DC leakage at 70 C | 0.01 mV/ms | 0.00039 mV/ms | 0.00026 mV/ms | 0.0030 mV/ms | leakage |

At fast_hot the noise testbench's operating point with the bandgap on fails, and the row is not
measured there. signoff then keeps none of the row's figures, so the tt and slow_cold figures above are
read from the run's logs. The bandgap's 1.2 V tap reads 1.1999, 1.1968 and 1.2015 V at code 32 and moves by 0.37, 0.58 and 0.55 mV
over 0 to 70 C. Its spot noise is 1.27, 0.61 and 0.40 uV/rtHz at 1, 10 and 100 kHz at tt, twice its
budget at 1 kHz, and that sets the internal mode's sampled noise. On the ten mismatch samples the
untrimmed tap spreads by 9.2 mV rms and, once trimmed at 27 C, moves by 0.59 to 4.0 mV over 0 to 70 C,
because the amplifier's offset (about 0.4 mV rms) leaves drift behind the trim. Six of the ten samples
stopped with "timestep too small" as S_hold closed on the empty filter in the first refresh (signoff/pending).
One refresh from the bandgap takes 6.1 nC, and the macro draws 21.6 uA while it refreshes: 3.3 uA in
the bandgap and 1.6 uA in the sequencer, which counts through the 282 us.

At the typical corner the macro draws 16.2 uA awake and settled, 18.8 uA while it refreshes from the
pins, 18.2 uA from EN to READY and 0.70 nA from AVDD asleep at 70 C (supply testbench, `signoff sim` at
tt on the tree of this change; the datasheet's Supply current section gives each share). It wakes to
within 0.5 mV in 2.09 us into 20 pF, and its held error after trim is 0.0845 mV. Unloaded, the wake
ends with the kick of the guards at 3.78 us, and READY follows a microsecond later.

The noise that a refresh freezes is 2.5 to 2.9 times the kT/C of 28.8 uV rms that 5 pF allows. The
sampling Miller pair was enlarged from 2.35 pF to 5.8 pF a side to narrow the sampling loop, which
brought it from 99 uV rms at tt on the first measure to 76.6 uV rms on the present one, which also counts
the band under half the refresh rate with the weight that the next read leaves. It still misses its row
of 80 uV rms at fast_hot. Most of what is left there comes from the input pair and the switches in the
drawn core, so a further cut needs the core changed rather than the buffer. The enlarged pair closes
with samp, so on the first refresh after reset it drives gn to −0.56 to −1.05 V for 10 to 30 ns, and at
slow_cold with VREF 1.6 V or more that refresh does not settle in its 16 us (design review M1 and M2).
A delayed closing of the pair cured both in single runs, but made ngspice fail in CI and was taken out.

The 0.1 to 10 Hz figure accounts for the refresh. Each refresh stores the buffer's low-frequency noise on
CF, so between refreshes the output carries that noise less its value at the last refresh, and the noise
frozen by each refresh appears as a new step every interval. The testbench assumes the longest interval
that the datasheet allows, 1 ms of sleep plus a refresh (1.0215 ms). Without the refresh the estimate is
37.2, 36.4 and 39.2 uV rms, dominated by the flicker noise of the thick-oxide input pair. Both are
estimates from .noise, because ngspice's devices are silent in transient.

The model (javal/model.py) takes every parameter from block runs on the extracted blocks at the same
corner, in the model testbench, and is compared there with the transistor wake from EN (clean-clone
`.ci/run` of 5e1fffa, extracted blocks):

| Corner | Model wake | Transistor wake | Difference |
|---|---|---|---|
| tt | 2.15 us | 2.09 us | 2.8% |
| slow_cold | 2.83 us | 2.96 us | 4.3% |
| fast_hot | 1.65 us | 1.48 us | 11.2% |

At fast_hot the model lies furthest from the transistors. The transistor wake there became 0.16 us
shorter when the buffer was drawn, and the model's terms did not follow (Schematic against drawn blocks,
below). The cause is not traced, and it stands in signoff/pending.

The sequencer went through the stock OpenROAD flow on ihp-sg13g2 (flow testbench, flow/run_flow.sh, with
`signoff sim` on the tree of this change, outside CI). It holds 403 cells in 4993.2 um2, its three clock
gates kept as sg13g2_lgcp_1 cells: one steps a prescaler whenever the sequencer is busy, one takes state
and count on every fourth clock of a long count, and one takes the flags only on the edges that move
them. Setup slack is 148.38 ns at the slow corner and 149.17 ns at the fast one, and hold slack 0.339
and 0.112 ns, with a 5% derate at a 250 ns clock. The route has no DRC, antenna or overflow violation.

Stretch rows are printed by `signoff run` and gate nothing. The figures not met and the parts that are
not finished are listed in `signoff/pending` with their reasons.

### Held charge and drawn blocks

Every held figure is read on the netlists that `make netlists` writes (cap_cmim units merged per plate,
full gate overlap) with gear integration and a largest step of 0.25 us, because ngspice does not keep
the charge of a floating node on Magic's raw extraction. The hold row at 0 C (hold_drift) bounds the
simulation's own charge error, and the leakage testbench reads the models' leakage at DC and the drift
that it alone gives (0.0003 to 0.0030 mV/ms at 70 C). doc/failures.rst (Held charge in simulation) tells
how the netlists and options were chosen, and doc/design_review.rst (Schematic against drawn blocks)
gives each figure before and after the buffer, bias and drive were drawn.

## Planted faults

Each is a patch in tests/faults/ that signoff applies to a copy of the project, as a [[fault]] entry, and
each must fail its check.

| Patch | Slip | Check that fails |
|---|---|---|
| drive_trim_bits_swapped | the output stems of trim bits 3 and 4 crossed, in the drive's layout and schematic alike | trim_monotonic (javal.toml) |
| buffer_miller_caps_quarter | the read loop's Miller capacitors drawn at half their side, a quarter of their value, in the buffer's layout and schematic alike | phase_margin (javal.toml) |
| seq_read_closes_with_tgt | S_read closes on the clock that opens S_tgt | logic_bench (javal.toml) |
| layout_guard_on_vout | S_b's guard source drawn on the VOUT track | lvs (javal_core.toml) |

The buffer and drive faults patch the layout script and the schematic together, so that the block still
passes LVS and the testbenches simulate the faulty extraction. Their build remakes the netlists
(`make netlists`).

## Layout

Each block is drawn by a short Magic script from the kit's device generators: layout/javal_core.tcl,
javal_buffer.tcl, javal_bias.tcl and javal_drive.tcl. They share the shapes, vias, labels and the band
placement of layout/draw.tcl, where each device terminal drops on Metal2 to its net's Metal3 track
beside its row. `make layout` runs them in Magic, and adds EXTBlock over the rppd bodies of the GDS
that Magic writes for the buffer and the bias (`layout/extblock.py`), because Magic leaves it out.
`make netlists` writes the netlists that the testbenches simulate from signoff's extraction of each
block (`javal/extracted.py`). signoff/javal_core.toml checks all four: the kit's KLayout DRC finds no
error, and netgen matches each to its schematic, both as Magic extracts it and as `javal/extracted.py`
gives it. Its droop row is judged on layout, 0.0041 to 0.0152 mV/ms at 70 C (CI of bb15ea2).

![the four blocks](doc/layout.png)

Areas and the extracted wiring capacitance are signoff's figures from the CI run of bb15ea2, and for the
drive with its nine new shifters from `signoff run` with only drc, lvs and pex on the tree of this landing.

| Block | Size | Area (area_um2) | Budget | Wiring (wiring_fF) |
|---|---|---|---|---|
| javal_core | 246 um × 175 um | 43,134 um2 | 43,134 um2 (drawn first) | 1136 fF |
| javal_buffer | 160 um × 191 um | 30,580 um2 | 35,000 um2 | 1184 fF |
| javal_bias | 108 um × 38 um | 4,096 um2 | 5,000 um2 | 276 fF |
| javal_drive | 323 um × 31 um | 9,895 um2 | 10,500 um2 (twenty-one shifters) | 1227 fF |

With the sequencer's 4,551 um2 from the stock flow the drawn blocks add up to 92,256 um2. javal_bandgap,
not drawn, is budgeted at 25,000 um2, so the 0.12 mm2 planned for the macro leaves little to the spacing
and wiring between the blocks. That wiring is
not drawn, and no testbench carries it.

The core:

- CS and CF are four 1.25 pF units each, interleaved as CS CF CF CS over CF CS CS CF around the small CS
  unit, inside a ring of dummy units on AVSS. fs runs on TopMetal1 and fb on TopMetal2, and both leave the
  array at its axis.
- S_s and S_b are mirror images about the array's axis, under a Metal5 sheet on AVSS. fs and fb reach
  their switches and the input pairs between grounded tracks, and cross no control line.
- The trim row is a dummy, 16, 8, 4, 2, 1 and the 16-unit offset plate, a dummy, then Cc.
- The input pair and the guard device with its dummy are split into halves in common centroid, each
  pair in its own substrate ring.
- fs carries 67 fF to AVSS and fb 46 fF, and the two couple by 9.5 fF. The control lines' largest net
  coupling onto fb against fs is 0.0013 fF (samp_h), about 0.001 mV of held output, against the plan's
  budget of 1 fF.
- The trim step on the extraction is 0.248 mV. The step from code 15 to 16 reads 0.19 mV, so the ends
  land at −15.9 and +15.1 steps from code 16, inside their rows (transfer testbench at tt, CI of
  bb15ea2, `step_15_16_mv`).

Every port of each block is labelled on metal in its top cell, at the edge where the macro joins it, and
so are the inner nets that the testbenches probe (fs, fb, cfb, t, ms, mb and mt in the core, gp and gn in
the buffer).

The buffer faces the core with its bottom edge and the load with its top edge:

- The guard follower, the tails and the cascode bias sit in the row nearest the core, the tail units
  around the guard tail. The folding sources mp1a and mp1b are interleaved ABBA ABBA, and the mirror
  mn3 and mn4 are 0.5 um halves, ABBA.
- The sampling pair xcxp and xcxn are two 2 by 1 blocks of 31 um units mirrored about the block's axis,
  on one Metal5 sheet for xq. The read-loop Miller capacitors xcmp and xcmn are mirrored beside the two
  zero resistors, which are identical meanders of ten straight 30 um rppd segments joined in Metal1.
- The class-AB control pair mabp and mabn are 1 um halves in common centroid with their replicas mrp2
  and mrn2, in their own wells as the schematic asks.
- At the load edge mpo's ten 20 um fingers and mno's eight 10 um fingers hold their replicas mrp1 and
  mrn1 in the middle, all facing one way at 0.5 um length. VOUT leaves at the top.
- gp and gn are routed alike, each channel line between two static lines and the tracks in mirrored
  order, and carry 116 and 132 fF. xcgn is an array of twelve 3.5 um units, eight on gn and four spares
  with both plates on AVSS, which LVS drops as shorted dummies. The count is one number in the script
  and the schematic's m (design review D3).

The bias is one row of nine 4 um units, mnb's eight around mna at the centre with a shorted dummy at
each end, beside the start-up and disable devices; above it mpa and mpb are mirrored in one well, and
the 680 um resistor is a 48-finger meander from the kit's snake generator, extracted as one rppd of
680.08 um. The generator leaves the far end's poly out, so the script paints it in the generated cell
(doc/failures.rst).

The drive is one shifter cell, drawn once and placed twenty-one times in a row, the twelve of the core's
control lines followed by bg_on, bg_fast, the mode select and the six BG_TRIM bits, whose outputs leave
on Metal4 at the top edge. The thin-oxide input stages on DVDD form their own
row below, clear of the thick-oxide marker, and the DVDD detector sits at the row's end. Each of the twelve
core control outputs carried 4.8 to 6.2 fF of wiring (CI of bb15ea2), against the 20 fF that the schematic estimated, and the
estimates are gone from cells/javal_drive.spice.

## Integration

doc/datasheet.rst gives the pins, operating conditions, timing of a refresh and a wake, power-up order and
VREF range, with the error budget and what was not simulated.

## Using it

The project needs the `signoff` command: it is the project's sign-off, and only a `signoff run` whose
last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the
pending list. The other tools are ngspice 45 with its Icarus bridge (`ivlng`), Icarus Verilog, Yosys,
Magic, netgen, KLayout and OpenROAD-flow-scripts under `$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT`, and
Python 3 with pytest and numpy (matplotlib too for `make plots`, which installs it).

```
make cycle    # whole macro with its sequencer at the typical corner: programmed, woken and error figures
make test     # what CI runs: unit tests, then signoff run on signoff/javal.toml and signoff/javal_core.toml
```

`make` alone builds the sequencer for d_cosim, its gate netlist, the four blocks' layouts (`make layout`)
and their netlists for the testbenches (`make netlists`).
`make test` ends by printing `signoff/pending`. Other targets run outside CI:

| Target | What it does |
|---|---|
| `make flow` | the sequencer through the stock OpenROAD flow into build/flow, printing slack, violations, area and cells |
| `make records` | the model testbench at the three corners, then 1000 duty cycles a corner into doc/records.rst |
| `make plots` | the testbenches behind the datasheet's plots, then doc/plots.py |
| `make corners` | crossed corners, with the whole cycle at each, and the VREF range into doc/corners.rst |
| `make internal` | the whole internal cycle at the three corners, the internal held error at 0 and 70 C and on the mismatch draw, into doc/internal.rst |
| `make layout_png` | doc/layout.png, the four blocks side by side, from their GDS |
| `make logic_gates` | the sequencer testbench on the synthesised gate netlist |
| `make cost` | CPU minutes by testbench and planted fault of the last `signoff run` on both configurations |

The datasheet's tables (doc/results.rst, doc/model_results.rst), its records (doc/records.rst) and
its plots were made from the records of the CI run of bb15ea2, by `python3 doc/results.py`,
`python3 -m javal.records` and `python3 doc/plots.py --signoff` on that run's build/signoff/javal.

`make cost` prints the CPU minutes of each testbench and planted fault from the run folders of the last
`signoff run` on both configurations, and `.ci/run` ends with the same table, its wall time and its CPU
time. See "CI time" below.

`signoff run --release` was not run on commit bb15ea2. signoff/javal.toml would end SIGNOFF FAIL on
the sampled-noise row, because a release accepts no open item. signoff/javal_core.toml ends SIGNOFF PASS
in CI, and its release bars were not run.

## CI time

CI must finish within 120 minutes on a machine of two cores, which leaves about 200 CPU minutes. Each
run is one single-threaded ngspice (or Icarus) process in a folder of its own, and signoff runs no more
of them at once than there are cores, so a run's time from the command file that signoff writes as it
starts it to the last file that it leaves is its CPU time. `javal/cost.py` adds those times up by
testbench. On 8 cores the table's total agrees with the CPU time of `.ci/run` itself within 0.3%, and
the testbenches that did not change read up to a minute apart between the two runs below, which is the
spread of the measure on a loaded machine. On 2 cores the reruns of the planted faults overlap, and the
table gave them 9.4 and 7.8 minutes for about 4.6 and 4.2 of CPU. The flow's OpenROAD steps run on two
threads, so its CPU time may be up to twice what the table gives.

| Testbench or planted fault | Runs | 06043a0 | a7ccbe4 | ed79b95 |
|---|---|---|---|---|
| wake | 9 | 38.7 | 10.0 | 12.0 |
| cycle | 3 | 24.1 | 11.2 | 9.6 |
| model | 3 | 22.0 | 12.9 | 18.9 |
| droop | 6 | 11.5 | 9.8 | 11.8 |
| supply | 2 | 11.3 | 4.2 | 5.6 |
| trim | 13 | 9.4 | 10.2 | 9.2 |
| droop (javal_core) | 3 | 5.1 | 5.3 | 6.2 |
| stability | 9 | 5.0 | 4.3 | 6.5 |
| buffer_miller_caps_quarter (stability) | 9 | 4.6 | 4.6 | 6.9 |
| transfer | 3 | 4.4 | 5.4 | 4.7 |
| startup | 3 | 4.4 | 4.5 | 5.1 |
| drive_trim_bits_swapped (transfer) | 3 | 4.3 | 4.2 | 4.9 |
| psrr | 3 | 3.3 | 2.6 | 3.6 |
| noise | 3 | 3.3 | 2.6 | 6.0 |
| offset | 3 | 2.5 | 3.1 | 2.4 |
| flow | 1 | 2.2 | 2.0 | 2.4 |
| layout_guard_on_vout, logic, seq_read_closes_with_tgt | 3 | 0.1 | 0.1 | 0.1 |
| all, from the run folders | 79 | 156.0 | 97.0 | 115.9 |
| `.ci/run`, CPU minutes | | 156.3 | 97.2 | 117.3 |
| `.ci/run` on 8 cores, wall | | 1512 s | 957 s | 1251 s |
| `.ci/run` on 2 cores (`taskset -c 0,1`), wall | | | 2832 s | not run |
| `.ci/run` on 2 cores, CPU minutes | | | 91.8 | not run |

CPU minutes of clean clones on this machine (AMD EPYC, 8 cores); the run on 2 cores is a clean clone of
920b5a4, which differs from a7ccbe4 only in tests and failure notes.

With all four blocks extracted CI took 117.3 CPU minutes and 1251 s on 8 cores in a clean clone of
ed79b95, the table's last column. A clean clone of bb15ea2, the same design with the same figures to the
last digit, took 160.5 CPU minutes and 1626 s forty minutes earlier, so the measure moves by that much
between runs on this machine. Both lie within the 200 CPU minutes, and within the 30 minutes aimed at on
8 cores. The same testbenches and runs cost 21 to 65% more than with three blocks as schematics. The
extractions add a coupling capacitor between nearby nets (about 1,060 in the drive and 530 in the
buffer), and the deck testbenches now also simulate the kit's phase buffers from their extracted layout.
How the cost splits between the two was not measured. The run on 2 cores was not repeated. At the 2-core
run's ratio of wall to CPU time it would take 60 to 82 minutes of the 120.

With the internal mode, CI of 882493e in a clean clone took 375.8 CPU minutes and 3792 s on 8 cores, over
the 200 CPU minutes. The internal mode's own testbenches take 57 of them (trim_internal 24.9, supply_internal
12.7, noise_internal 10.2, bandgap 8.8, leakage 0.4), and the macro testbenches cost 2 to 3.7 times what
they did in ed79b95, with the bandgap and the nine new shifters in every macro netlist. A clean clone
of 5e1fffa took 293.4 CPU minutes and 3513 s on 8 cores, still over the 200 CPU minutes, with the supply
testbench at 12.5 minutes and the model at 38.1 the largest. That is an open item in signoff/pending.

doc/failures.rst (CI cost of the co-simulated clock) tells how the clock and the sequencer's supply run
were made cheaper between 06043a0 and a7ccbe4.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a block: javal_bias, javal_core, javal_drive, javal_buffer, javal_bandgap, and the macro javal.spice |
| rtl/ | the sequencer javal_seq.sv |
| benches/ | ngspice testbenches named after their figure's prefix, and the shared testbench circuits |
| javal/ | the production trim procedure, the model and its block runs, the duty-cycled records, the cycle, wake, supply, trim, transfer and offset command benches and those of the internal mode, the leakage bench, the measurements, the crossed-corner and internal-mode runs outside CI, and the CPU table of a run |
| layout/ | one Magic script a drawn block, the drawing procs they share, the EXTBlock step and the script that renders the blocks' picture |
| flow/ | the ORFS configuration and script for the sequencer, and its synthesis to the kit's cells for the co-simulation |
| signoff/ | javal.toml (the whole macro), javal_core.toml (the drawn blocks and the droop on the drawn core), the locked limits, and the pending list |
| tests/ | pytest tests of the procedure, model and measurements, the sequencer's Icarus testbench, test cases, and the four planted faults |
| doc/ | datasheet with its tables, records and plots and the scripts that make them, design review, design failures, crossed corners, the internal mode's runs outside CI |
