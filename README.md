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

A refresh samples for 16 us with the buffer closed on fb through S_b, then the hold edge opens S_s and
S_b, closes the guards, moves the trim plates, opens S_tgt and closes S_read, one 250 ns clock apart.
In sleep the bias, buffer and guard follower are off and VCM and VTGT may be removed. On wake the enables
and S_read follow EN through gates, the guards close 3.5 to 3.75 us after EN, once the follower has
settled, and READY rises a microsecond later, 4.5 to 4.75 us after EN, when the kick of the guards has
died out. Going to sleep, the guards open once EN has passed the synchroniser, and S_read opens with the
enables one clock later, so the buffer never runs with its loop open. EN falling in a wake after the
guards have closed takes the same order.

## Results

All four analog blocks (core, buffer, bias and drive) are drawn in Magic, and every testbench simulates
their extractions as `javal/extracted.py` gives them (below), with gear integration and a largest time
step of 0.25 us in every transient. The kit's phase buffers in the deck testbenches are simulated from
the kit's own layout, extracted, so signoff judges every row on layout. The figures below come from
`.ci/run` in a clean clone of commit bb15ea2; the worst value over the loads is given where a row sweeps
them. Every row of the specification is met at every corner. Of the project's own
rows, the sampled noise misses at fast_hot and stands in signoff/pending, beside two hazards of the
sampling Miller pair and the model's small margin at fast_hot. doc/datasheet.rst gives the same table with the limits' wording, the model beside
the transistors, the error budget and the plots.

| Row | Limit | tt | slow_cold | fast_hot | Testbench |
|---|---|---|---|---|---|
| cycle error, 1 ms asleep, 5 us after wake | 1.5 mV | 0.0348 mV | 0.0245 mV | 0.0341 mV | cycle |
| held error after trim | 1 mV | 0.0344 mV | 0.0097 mV | 0.0262 mV | trim |
| held error after trim, 10 mismatch samples at tt | 1 mV | 0.0755 mV |  |  | trim |
| wake from EN into 20 pF, to 0.5 mV | 5 us | 2.15 us | 3.04 us | 1.52 us | wake |
| wake from EN unloaded and into 50 pF (own row) | 5 us | 3.78 us | 3.79 us | 3.78 us | wake |
| unloaded output in the 0.5 us after READY (own row) | 0.5 mV | 0.0013 mV | 0.0034 mV | 0.0015 mV | wake |
| last departure over 0.5 mV to READY, 20 pF (own row) | ≥ 0 us | 2.60 us | 1.71 us | 3.23 us | wake |
| the same, unloaded and into 50 pF (own row) | ≥ 0 us | 0.97 us | 0.96 us | 0.97 us | wake |
| model wake against transistors | 15% | 3.6% | 3.8% | 13.6% | model |
| wake kick, VOUT from its held value until READY | 50 mV | 14.9 mV | 21.7 mV | 28.4 mV | cycle |
| bias start | 5 us | 0.42 us | 0.48 us | 0.38 us | startup |
| shifted controls not off with DVDD absent | 0 | 0 | 0 | 0 | startup |
| droop at 70 C | 0.5 mV/ms | 0.0070 mV/ms | 0.0041 mV/ms | 0.0152 mV/ms | droop |
| hold drift at 0 C, the simulation's own (own row) | 0.01 mV/ms | 0.0064 mV/ms | 0.0039 mV/ms | 0.0005 mV/ms | droop |
| phase margin, 0 to 50 pF, both loops | 55 deg | 68.0 deg | 68.9 deg | 66.2 deg | stability |
| guard follower phase margin, guard closed and open | 55 deg | 88.5 deg | 89.3 deg | 88.0 deg | stability |
| PSRR at 1 kHz | 50 dB | 62.9 dB | 61.7 dB | 60.8 dB | psrr |
| active current, both rails | 20 uA | 18.5 uA |  |  | supply |
| sleep current from AVDD at 70 C | 100 nA | 0.51 nA |  |  | supply |
| sampled noise frozen by a refresh, from .noise (own row, missed) | 80 uV rms | 76.7 uV rms | 71.5 uV rms | 84.5 uV rms | noise |
| 0.1 to 10 Hz noise, refreshed every 1.02 ms (stretch, from .noise) | 20 uV rms | 10.2 uV rms | 9.5 uV rms | 11.3 uV rms | noise |
| trim step, code 0 to 31 | 0.2375 to 0.2625 mV | 0.2482 mV | 0.2484 mV | 0.2479 mV | transfer |
| code 0 from code 16 | -16.5 to -15.5 steps | -15.89 steps | -15.89 steps | -15.87 steps | transfer |
| code 31 from code 16 | 14.5 to 15.5 steps | 15.11 steps | 15.11 steps | 15.13 steps | transfer |
| codes out of order | 0 | 0 | 0 | 0 | transfer |
| residual of a trim against VTGT ± 3 mV | 0.2 mV | 0.0426 mV | 0.0680 mV | 0.0535 mV | offset |
| sequencer testbench failures | 0 | 0 |  |  | logic |
| unknown outputs after reset | 0 | 0 |  |  | logic |
| setup slack, slow and fast Liberty, 5% derate | 0 ns | 148.58 ns |  |  | flow |
| hold slack, slow and fast Liberty, 5% derate | 0 ns | 0.118 ns |  |  | flow |
| routing and DRC violations | 0 | 0 |  |  | flow |

At the typical corner the macro draws 18.5 uA awake and 0.51 nA from AVDD asleep at 70 C. It wakes to
within 0.5 mV in 2.15 us into 20 pF, and its held error after trim is 0.0344 mV. Unloaded, the wake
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
corner, in the model testbench, and is compared there with the transistor wake from EN:

| Corner | Model wake | Transistor wake | Difference |
|---|---|---|---|
| tt | 2.23 us | 2.15 us | 3.6% |
| slow_cold | 2.92 us | 3.04 us | 3.8% |
| fast_hot | 1.73 us | 1.52 us | 13.6% |

At fast_hot the model's margin to its 15% row is small. The transistor wake there became 0.16 us shorter
when the buffer was drawn, and the model's terms did not follow (Schematic against drawn blocks, below).
The cause is not traced, and the row stands in signoff/pending.

The sequencer went through the stock OpenROAD flow on ihp-sg13g2 (`make flow`, flow/run_flow.sh). It
holds 288 cells in 3487.3 um2 with its clock gate kept as one sg13g2_lgcp_1. Setup slack is 148.58 ns at
the slow corner and 149.26 ns at the fast one, and hold slack 0.353 and 0.118 ns, with a 5% derate at a
250 ns clock. The route has no DRC, antenna or overflow violation.

Stretch rows are printed by `signoff run` and gate nothing. The figures not met and the parts that are
not finished are listed in `signoff/pending` with their reasons.

### Held charge in simulation

Magic extracts the trim array as 47 separate 2 um cap_cmim units on t, and each kit cap_cmim is a
55 mOhm resistor in series with its plate. On that netlist ngspice does not keep the charge of a
floating node: in a hold at slow_cold and 0 C, where nothing leaks measurably, t ramped 6.9 mV/ms and the
output 0.079 mV/ms, and the ramp moved with the integration method and the largest step but not with
abstol, chgtol or reltol. `make netlists` therefore writes the netlists that the testbenches simulate
(`javal/extracted.py`, given to signoff through the `extracted` key): the parallel units merged per plate
into one instance with m, every MOS with pre_layout = 1 because the kit's Magic rules add no
gate-to-diffusion capacitance, and the guard dummy's junctions computed from its drawn diffusion. Every
transient runs gear integration with a largest step of 0.25 us (`tests/test_settings.py` holds the decks
and command benches to it).

The hold row at 0 C (hold_drift) checks the result: at 0 C the leakage is too small to move the output,
so what remains is the simulation's own error, which every held figure carries too. At slow_cold and
0 C, in the 1.1 ms sleeps with VOUT floating and pulled to AVSS (droop testbench, extracted core):

| Drift, floating / pulled | Before: 47 units, 1 us largest step | CI of 59780ce |
|---|---|---|
| output (droop measure) | −0.079 / −0.062 mV/ms | +0.0017 / +0.0039 mV/ms |
| t | +6.94 / +5.52 mV/ms | +0.25 / +0.22 mV/ms |
| fs | +0.015 / +0.010 mV/ms | +0.023 / +0.019 mV/ms |
| fb | +2.38 / +1.98 mV/ms | +0.61 / +0.66 mV/ms |
| ms, mb, mt | −0.001, +0.004, +0.003 / −0.008, +0.005, +0.004 mV/ms | −0.009, −0.007, 0.000 / −0.003, −0.011, 0.000 mV/ms |

- The output's drift at 0 C was 0.002 to 0.009 mV/ms at the three corners (CI of 59780ce), and it moved
  by a few thousandths of a mV/ms between largest steps of 0.1, 0.25, 0.3 and 1 us. With all blocks
  drawn it reads 0.0005 to 0.0064 mV/ms (CI of bb15ea2). That is the floor under every droop figure, so
  the droop at tt and slow_cold (0.0070 and 0.0041 mV/ms at 70 C) cannot be told from zero. At fast_hot
  the pulled sleep reads 0.0152 mV/ms, above the floor.
- t still moves with the step (−0.57 to +0.49 mV/ms between the runs), so its drift is partly the
  integration's. Cc passes about 1.2% of it to the output, within the floor above.
- fs rises about 0.02 mV/ms at every corner and did not move with the step, the method or gmin. Its
  cause is not settled: the droop figures are not yet read beside the models' leakage at DC (an
  operating point with the held nodes pinned at their sleep levels), which stands in signoff/pending, so
  this drift is not taken as leakage. fb follows the floating cfb, which S_read and S_tgt really leak,
  and is not bounded.
- The middle nodes ms, mb and mt move by at most 0.011 mV/ms at slow_cold and 0 C, and by at most
  0.006 mV/ms at tt (droop measure on the droop records of the CI run; the guards hold them by design,
  and at 70 C the outer devices' leakage moves them by up to 3.8 mV/ms at fast_hot).
- The schematic's 0.003 mV/ms was not this effect: its trim units are single instances with m.

The PSRR measure fitted its tone over one period with nothing removed, so the same ramp read as ripple.
It now fits the level, a ramp and the window's harmonics up to the eighth of the tone in one solve.
Droop at 70 C, PSRR at 1 kHz and the error at code 16 before and after both changes. Before is the CI
run of 455bc83 for droop and PSRR, and the trim testbench at be77a0a (run outside CI) for the error at
code 16; after is the CI run of 59780ce. The two middle columns come from psrr runs outside CI: the
landed netlist and step read with the mended measure, and the merged netlist at 0.25 us (before the
overlap and VG changes) read with the old one.

| Figure | Corner | Before | Mended PSRR measure on the 47 units, 1 us | Merged netlist, old measure | After |
|---|---|---|---|---|---|
| droop at 70 C | tt | 0.029 mV/ms | | | 0.0076 mV/ms |
| | slow_cold | 0.076 mV/ms | | | 0.0040 mV/ms |
| | fast_hot | 0.047 mV/ms | | | 0.0140 mV/ms |
| PSRR at 1 kHz | tt | 63.7 dB | 63.6 dB | 64.0 dB | 63.5 dB |
| | slow_cold | 51.4 dB | 62.3 dB | 62.4 dB | 62.3 dB |
| | fast_hot | 53.1 dB | 61.7 dB | 61.3 dB | 61.0 dB |
| error at code 16 | tt | −0.0075 mV | | | −0.0135 mV |
| | slow_cold | +0.0125 mV | | | +0.0096 mV |
| | fast_hot | −0.0133 mV | | | −0.0222 mV |

The error at code 16 moves by up to 9 uV: the switches' full gate overlap adds about 5 uV to each hold
step, and VG's channel line, moved away from samp_h (17.45 to 0.08 fF), changes the kick that the
middle nodes take at the hold edge. The trim takes both out.

### Schematic against drawn blocks

Each figure at the three corners with javal_buffer, javal_bias and javal_drive as schematics and the
core extracted (CI of f02b0a0), beside the same testbenches with all four blocks extracted (CI of
bb15ea2). Where a row moved by more than a tenth of its margin, the cause was found by running the
testbench again with one block back on its schematic (build/check configurations with that block's
layout key emptied, `signoff sim ... --corner CORNER`, outside CI).

| Figure | Corner | Schematic blocks | Drawn blocks |
|---|---|---|---|
| wake kick | tt | 3.9 mV | 14.9 mV |
| | slow_cold | 6.3 mV | 21.7 mV |
| | fast_hot | 27.5 mV | 28.4 mV |
| wake into 20 pF | tt | 2.26 us | 2.15 us |
| | slow_cold | 3.07 us | 3.04 us |
| | fast_hot | 1.68 us | 1.52 us |
| phase margin, worst load | tt | 66.8 deg | 68.0 deg |
| | slow_cold | 67.1 deg | 68.9 deg |
| | fast_hot | 65.9 deg | 66.2 deg |
| PSRR at 1 kHz | tt | 63.5 dB | 62.9 dB |
| | slow_cold | 62.2 dB | 61.7 dB |
| | fast_hot | 61.0 dB | 60.8 dB |
| active current, both rails | tt | 16.2 uA | 18.5 uA |
| model wake against transistors | fast_hot | 4.8% | 13.6% |
| hold drift at 0 C | tt | 0.0090 mV/ms | 0.0064 mV/ms |

- The active current rose by 2.4 uA, all of it in the buffer's output stage. The class-AB control pair
  mabp and mabn is drawn as two 1 um halves, in common centroid with its 1 um replicas, where the
  schematic had one 2 um device. Through the narrow-width effect that sets 2.4 uA more quiescent
  current. The schematic written with the drawn halves draws 18.52 uA, and with javal_bias or
  javal_drive back on their schematics the macro still draws 18.54 uA (supply, tt). The schematic now
  holds the drawn halves, so both views agree.
- The same halves make the wake into 20 pF faster (1.44 us at fast_hot on the schematic with the
  halves) and raise the phase margin at 50 pF (72.0 deg at slow_cold), and the extraction's wiring takes
  part of both back. The model's wake terms moved by less than 0.03 us, apart from the split between
  its bias and hold-off terms, so its error against the transistors rose to 13.6% at fast_hot, inside
  the 15% row. On the schematic with the halves it is 19.1%. The cause is not traced, and the row stands
  in signoff/pending as an open risk.
- The wake kick rose at tt and slow_cold through the buffer's extraction: the schematic with the drawn
  halves reads 5.2 and 5.9 mV there. gp and gn carry 116 and 132 fF of wiring. xcgn was retuned over
  six, eight and ten units at the three corners, and eight units, its schematic value, still give the
  lowest worst case (design review D3). The worst kick over the corners moved from 27.5 to 28.4 mV.
- The hold drift at 0 C is the simulation's own floor, and it moves by thousandths of a mV/ms with any
  change of the netlist, as it did with the largest step (Held charge in simulation, above).
- Every other row moved by less than a tenth of its margin. The bias start doubled (0.22 to 0.42 us at
  tt) with the wiring on nb and pb, and stays far inside its 5 us row.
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

Areas and the extracted wiring capacitance are signoff's figures from the CI run of bb15ea2.

| Block | Size | Area (area_um2) | Budget | Wiring (wiring_fF) |
|---|---|---|---|---|
| javal_core | 246 um × 175 um | 43,134 um2 | 43,134 um2 (drawn first) | 1136 fF |
| javal_buffer | 160 um × 191 um | 30,580 um2 | 35,000 um2 | 1184 fF |
| javal_bias | 108 um × 38 um | 4,096 um2 | 5,000 um2 | 276 fF |
| javal_drive | 194 um × 31 um | 5,929 um2 | 8,000 um2 | 726 fF |

With the sequencer's 3,487 um2 from the stock flow the blocks add up to 87,226 um2, which leaves about
33,000 um2 of the 0.12 mm2 planned for the macro to the spacing and wiring between them. That wiring is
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

The drive is one shifter cell, drawn once and placed twelve times in a row in the order of the core's
control lines, which leave on Metal4 at the top edge. The thin-oxide input stages on DVDD form their own
row below, clear of the thick-oxide marker, and the DVDD detector sits at the row's end. Each control
output carries 4.8 to 6.2 fF of wiring, against the 20 fF that the schematic estimated, and the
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
| `make corners` | crossed corners and the VREF range into doc/corners.rst |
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

From 06043a0 to a7ccbe4 every row, corner, mismatch sample and planted fault still ran, and no limit or
gate changed. Three changes made the difference:

- **The clock.** A 4 MHz clock in the kit's cells cost about 60 accepted and 20 rejected time points a
  clock, more than half of every wake, cycle and model run, and a wake run took 4.5 minutes. The clock
  ran from PULSE sources delayed to each burst, and a PULSE delayed by tens of microseconds loses the
  breakpoints at the ends of its edges after its first pulse, so only the fast edges of the kit's buffer
  on CLK kept the step control on the clock. The clock is now one PWL source with every corner of every
  edge, and it drives the sequencer's bridge directly: CLK reaches nothing but the RTL in Icarus, so that
  buffer loaded no circuit of the macro. A clock now costs about 30 time points (doc/failures.rst).
- **The clock runs only where the sequencer acts**: through a refresh and into sleep, and from two
  clocks before each wake until READY. The wake testbench ran 217 clocks and now runs 149, the cycle
  testbench 306 and now 263. The wake testbench moved onto the shared rig (`javal/wake.py`), which the
  model testbench's transistor wake also uses, so that both build the clock the same way.
- **The sequencer's supply current from a run of its own.** Its gate netlist costs about 92 ms a time
  point against 8 ms for the macro, and it ran through all 60 us of the supply testbench for the 4 us of
  idle that are read. It now runs alone through reset, EN and eight clocks of idle (benches/supply_seq.sp),
  and `javal/supply.py` adds its share to the macro's.

The 0.25 us largest step stays in every transient. Each one reads an output that the buffer drives from
the held nodes, except the supply runs, whose step the clock and the gate netlist set anyway. The decks
already saved only the nodes that their measures read, and the matrix load takes 85% of a wake run.

Every figure of the changed testbenches moved by less than a tenth of its margin; the rows of the other
testbenches read the same to the last digit. At the three corners (tt, slow_cold, fast_hot):

| Row | 06043a0 | a7ccbe4 |
|---|---|---|
| cycle error (mV) | 0.0079, 0.0185, 0.0071 | 0.0076, 0.0189, 0.0071 |
| wake kick (mV) | 3.9473, 6.2579, 27.4998 | 3.9441, 6.2616, 27.5059 |
| wake into 20 pF (us) | 2.2592, 3.0677, 1.6776 | 2.2599, 3.0674, 1.6786 |
| wake unloaded and into 50 pF, worse (us) | 3.7584, 3.7574, 3.7577 | 3.7585, 3.7574, 3.7664 |
| unloaded output after READY (mV) | 0.00115, 0.00499, 0.00151 | 0.00114, 0.00494, 0.00150 |
| last departure to READY, 20 pF (us) | 2.4912, 1.6829, 3.0727 | 2.4907, 1.6832, 3.0720 |
| the same, 0 and 50 pF, worse (us) | 0.9920, 0.9932, 0.9926 | 0.9921, 0.9932, 0.9842 |
| model wake against transistors (%) | 3.822, 7.925, 4.824 | 3.851, 7.915, 4.762 |
| active current at tt (uA) | 16.1506 | 16.1523 |
| sleep current at tt and 70 C (nA) | 0.428606 | 0.428589 |

The largest move is the unloaded wake at fast_hot, 8.7 ns against a margin of 1.24 us. The guards' kick
ends that wake, and its tail crosses the 0.5 mV band at a shallow slope, so a shift of a fraction of a
nanosecond in the guards' closing and a different time grid move the crossing by some nanoseconds. READY
moved by 0.3 ns at most, and now comes 4.7506 us after EN at every corner: the clock's event reaches the
sequencer at the bridge's threshold on the source's ramp, no longer behind a buffer whose delay follows
the corner. The cycle error's moves of 0.3 and 0.4 uV are below the simulation's own floor (the hold row
at 0 C).

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a block: javal_bias, javal_core, javal_drive, javal_buffer, and the macro javal.spice |
| rtl/ | the sequencer javal_seq.sv |
| benches/ | ngspice testbenches named after their figure's prefix, and the shared testbench circuits |
| javal/ | the production trim procedure, the model and its block runs, the duty-cycled records, the cycle, wake, supply, trim, transfer and offset command benches, the measurements, the crossed-corner runs, and the CPU table of a run |
| layout/ | one Magic script a drawn block, the drawing procs they share, the EXTBlock step and the script that renders the blocks' picture |
| flow/ | the ORFS configuration and script for the sequencer, and its synthesis to the kit's cells for the co-simulation |
| signoff/ | javal.toml (the whole macro), javal_core.toml (the drawn blocks and the droop on the drawn core), the locked limits, and the pending list |
| tests/ | pytest tests of the procedure, model and measurements, the sequencer's Icarus testbench, test cases, and the four planted faults |
| doc/ | datasheet with its tables, records and plots and the scripts that make them, design review, design failures, crossed corners |
