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
and S_read follow EN through gates, and READY rises 4.5 to 4.75 us after EN. Going to sleep, the guards
open once EN has passed the synchroniser, and S_read opens with the enables one clock later, so the
buffer never runs with its loop open.

## Results

The core (storage pair, switches, trim array and input pairs) is drawn in Magic and every testbench
simulates its extraction, with javal_bias, javal_drive and javal_buffer as schematics. signoff reports
such a mix as "met on the schematic". The figures below come from `.ci/run` in a clean clone of commit
455bc83; the worst value over the loads is given where a row sweeps them. Every row of the
specification is met at every corner. Of the project's own rows, the sampled noise misses at fast_hot
and stands in signoff/pending, beside two hazards of the sampling Miller pair. doc/datasheet.rst gives the
same table with the limits' wording, the model beside the transistors, the error budget and the plots.

| Row | Limit | tt | slow_cold | fast_hot | Testbench |
|---|---|---|---|---|---|
| cycle error, 1 ms asleep, 5 us after wake | 1.5 mV | 0.0386 mV | 0.1178 mV | 0.0822 mV | cycle |
| held error after trim | 1 mV | 0.0075 mV | 0.0185 mV | 0.0078 mV | trim |
| held error after trim, 10 mismatch samples at tt | 1 mV | 0.0279 mV |  |  | trim |
| wake from EN into 20 pF, to 0.5 mV | 5 us | 2.26 us | 3.07 us | 1.68 us | wake |
| model wake against transistors | 15% | 3.8% | 7.9% | 4.8% | model |
| wake kick, VOUT from its held value until READY | 50 mV | 4.0 mV | 6.3 mV | 27.3 mV | cycle |
| bias start | 5 us | 0.22 us | 0.25 us | 0.20 us | startup |
| shifted controls not off with DVDD absent | 0 | 0 | 0 | 0 | startup |
| droop at 70 C | 0.5 mV/ms | 0.029 mV/ms | 0.076 mV/ms | 0.047 mV/ms | droop |
| phase margin, 0 to 50 pF, both loops | 55 deg | 66.8 deg | 67.1 deg | 65.9 deg | stability |
| guard follower phase margin, guard closed and open | 55 deg | 88.7 deg | 89.6 deg | 88.3 deg | stability |
| PSRR at 1 kHz | 50 dB | 63.7 dB | 51.4 dB | 53.1 dB | psrr |
| active current, both rails | 20 uA | 16.2 uA |  |  | supply |
| sleep current from AVDD at 70 C | 100 nA | 0.43 nA |  |  | supply |
| sampled noise frozen by a refresh, from .noise (own row, missed) | 80 uV rms | 76.6 uV rms | 71.5 uV rms | 84.4 uV rms | noise |
| 0.1 to 10 Hz noise, refreshed every 1.02 ms (stretch, from .noise) | 20 uV rms | 10.2 uV rms | 9.5 uV rms | 11.3 uV rms | noise |
| trim step, code 0 to 31 | 0.2375 to 0.2625 mV | 0.2484 mV | 0.2486 mV | 0.2482 mV | transfer |
| code 0 from code 16 | -16.5 to -15.5 steps | -15.88 steps | -15.89 steps | -15.87 steps | transfer |
| code 31 from code 16 | 14.5 to 15.5 steps | 15.12 steps | 15.11 steps | 15.13 steps | transfer |
| codes out of order | 0 | 0 | 0 | 0 | transfer |
| residual of a trim against VTGT ± 3 mV | 0.2 mV | 0.0675 mV | 0.0813 mV | 0.0698 mV | offset |
| sequencer testbench failures | 0 | 0 |  |  | logic |
| unknown outputs after reset | 0 | 0 |  |  | logic |
| setup slack, slow and fast Liberty, 5% derate | 0 ns | 148.55 ns |  |  | flow |
| hold slack, slow and fast Liberty, 5% derate | 0 ns | 0.108 ns |  |  | flow |
| routing and DRC violations | 0 | 0 |  |  | flow |

At the typical corner the macro draws 16.2 uA awake and 0.43 nA from AVDD asleep at 70 C. It wakes to
within 0.5 mV in 2.26 us, and its held error after trim is 0.0075 mV.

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

The model (javal/model.py) takes every parameter from block runs on the extracted core at the same
corner, in the model testbench, and is compared there with the transistor wake from EN:

| Corner | Model wake | Transistor wake | Difference |
|---|---|---|---|
| tt | 2.17 us | 2.26 us | 3.8% |
| slow_cold | 2.82 us | 3.07 us | 7.9% |
| fast_hot | 1.76 us | 1.68 us | 4.8% |

The sequencer went through the stock OpenROAD flow on ihp-sg13g2 (`make flow`, flow/run_flow.sh). It
holds 271 cells in 3336.7 um2 with its clock gate kept as one sg13g2_lgcp_1. Setup slack is 148.55 ns at
the slow corner and 149.25 ns at the fast one, and hold slack 0.344 and 0.108 ns, with a 5% derate at a
250 ns clock. The route has no DRC, antenna or overflow violation.

Stretch rows are printed by `signoff run` and gate nothing. The parts that are not finished, and the
check that signoff cannot serve, are listed in `signoff/pending` with their reasons.

### Schematic against extracted core

Each row at its worst corner on the extracted core, beside the same testbench on the schematic core
(`signoff sim signoff/javal.toml BENCH --corner CORNER --schematic`, run once outside CI on the design
before the sampling Miller pair was enlarged; it was not run again). The schematic core has no wiring and no bottom-plate capacitance at all, because its estimated
loads were removed when the layout replaced them.

| Figure | Corner | Schematic | Extracted |
|---|---|---|---|
| held error after trim | tt | 0.0095 mV | 0.0145 mV |
| droop at 70 C | slow_cold | 0.0030 mV/ms | 0.077 mV/ms |
| wake into 20 pF | slow_cold | 3.06 us | 3.06 us |
| phase margin at 50 pF | fast_hot | 65.4 deg | 65.1 deg |
| PSRR at 1 kHz | slow_cold | 62.3 dB | 51.1 dB |

- The held error at code 16 moves by 0.024 mV. The net coupling of the control lines onto fb against fs
  accounts for about 0.001 mV of it (below). The extracted devices also carry the kit's post-layout
  overlap capacitance, smaller than the schematic's, which changes the charge that the switches inject,
  but that share was not separated. The trim takes the whole shift out.
- The droop rises from 0.003 to 0.077 mV/ms, still inside its stretch row. Removing the extracted
  wiring, the cfb coupling or the fs and fb wiring did not bring it back, and neither did the schematic's
  junction areas, so it comes from the extracted devices. Its cause is not found (doc/failures.rst).
- PSRR at slow_cold falls by 11 dB. The ripple between fs and fb is the same 7.5 uV in both runs, while
  VOUT carries 27.9 uV against 7.7 uV, so something on the extracted core moves fb against VOUT at
  1 kHz. Its cause is not found either. The row still holds with 1.1 dB to spare.
- Wake and phase margin hardly move.

## Planted faults

Each is a patch in tests/faults/ that signoff applies to a copy of the project, as a [[fault]] entry, and
each must fail its check.

| Patch | Slip | Check that fails |
|---|---|---|
| drive_trim_bits_swapped | trim bits 3 and 4 drive each other's plate switches | trim_monotonic (javal.toml) |
| buffer_miller_caps_quarter | the read loop's Miller capacitors drawn at half their side, a quarter of their value | phase_margin (javal.toml); the model prints the higher crossover and lower margin |
| seq_read_closes_with_tgt | S_read closes on the clock that opens S_tgt | logic_bench (javal.toml) |
| layout_guard_on_vout | S_b's guard source drawn on the VOUT track | lvs (javal_core.toml) |

## Layout

`layout/javal_core.tcl` draws the core from the kit's device generators, and `make layout` runs it in
Magic. signoff/javal_core.toml checks it: the kit's KLayout DRC finds no error, and netgen matches it
to cells/javal_core.spice. Its droop row is simulated on the extraction and reads 0.029 to 0.076 mV/ms,
but signoff fails it as "met on the schematic", because the droop testbench includes the three blocks
that stay schematic by design. That row is listed in signoff/pending as a tool item, and the droop row
of signoff/javal.toml, on the same extraction, stands in. The core measures 246 um by 175 um
(javal_core.area_um2 = 43134).

![core layout](doc/javal_core_layout.png)

- CS and CF are four 1.25 pF units each, interleaved as CS CF CF CS over CF CS CS CF around the small CS
  unit, inside a ring of dummy units on AVSS. fs runs on TopMetal1 and fb on TopMetal2, and both leave the
  array at its axis.
- S_s and S_b are mirror images about the array's axis, under a Metal5 sheet on AVSS. fs and fb reach
  their switches and the input pairs between grounded tracks, and cross no control line.
- The trim row is a dummy, 16, 8, 4, 2, 1 and the 16-unit offset plate, a dummy, then Cc.
- The input pair and the guard device with its dummy are split into halves in common centroid, each
  pair in its own substrate ring.
- Every port is labelled on Metal4 along the bottom edge, and fs, fb, cfb, t, ms, mb and mt are labelled
  in the top cell so that the testbenches probe them on the extraction.

Extraction adds 1136 fF of wiring capacitance in all (javal_core.wiring_fF). fs carries 67 fF to AVSS
and fb 46 fF, and the two couple by 9.5 fF. The control lines couple as below (fF, read from the netlist that
`signoff extract signoff/javal_core.toml javal_core` writes); a line not listed is under Magic's threshold
on both nodes. At about 0.65 mV a femtofarad, the largest net coupling moves the held output by about
0.001 mV, against the plan's budget of 1 fF. The error at code 16 moves from +0.0095 mV on the schematic
to −0.0145 mV on the extraction at tt (trim testbench).

| Line | to fs | to fb | fb − fs |
|---|---|---|---|
| samp_h | 0.0138 | 0.0126 | −0.0013 |
| samp_hb | 0.0120 | 0.0118 | −0.0002 |
| guard_hb | 0.0062 | 0.0062 | 0.0000 |
| guard_h, tgt_h/hb, read_h/hb, apply_h/hb, sel0 to sel4 | 0 | 0 | 0 |

The trim step on the extraction is 0.248 mV. The step from code 15 to 16 reads 0.19 mV against 0.25 mV
elsewhere, so the ends land at −15.9 and +15.1 steps from code 16, inside their rows (transfer
testbench at tt, the CI run above, `step_15_16_mv`).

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

`make` alone builds the sequencer for d_cosim, its gate netlist and the core layout (`make layout`).
`make test` ends by printing `signoff/pending`. Other targets run outside CI:

| Target | What it does |
|---|---|
| `make flow` | the sequencer through the stock OpenROAD flow into build/flow, printing slack, violations, area and cells |
| `make records` | the model testbench at the three corners, then 1000 duty cycles a corner into doc/records.rst |
| `make plots` | the testbenches behind the datasheet's plots, then doc/plots.py |
| `make corners` | crossed corners and the VREF range into doc/corners.rst |
| `make layout_png` | doc/javal_core_layout.png from the GDS that signoff's extraction writes |
| `make logic_gates` | the sequencer testbench on the synthesised gate netlist |

The datasheet's tables (doc/results.rst, doc/model_results.rst), its records (doc/records.rst) and
its plots were made from the records of the CI run named in each, by `python3 doc/results.py`,
`python3 -m javal.records` and `python3 doc/plots.py --signoff` on that run's build/signoff/javal.

`.ci/run` took 981 s in a clean clone of commit 455bc83 on this machine's 8 cores. Of that, the `signoff
run` on signoff/javal.toml took 754 s for its rows and 160 s for the planted faults, and the one on
signoff/javal_core.toml about a minute. The cycle testbench is the longest single run, about 10 minutes a
corner, and the model testbench takes about 6.

`signoff run --release` was tried on both configurations in the clean clone of commit 455bc83. On
signoff/javal.toml it ends SIGNOFF FAIL: the 26 rows ran, 25 passed and the sampled-noise row missed at
fast_hot, which a release does not accept as open, and the three planted faults were caught. On
signoff/javal_core.toml it ends SIGNOFF FAIL on the droop row that signoff's kind analog reads as "met on
the schematic" (the tool item in signoff/pending), with DRC, LVS, extraction and the layout fault passing.
The same on signoff/javal.toml at commit c0ff533, before the sampled-noise figure counted the band under
half the refresh rate, ended SIGNOFF PASS.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a block: javal_bias, javal_core, javal_drive, javal_buffer, and the macro javal.spice |
| rtl/ | the sequencer javal_seq.sv |
| benches/ | ngspice testbenches named after their figure's prefix, and the shared testbench circuits |
| javal/ | the production trim procedure, the model and its block runs, the duty-cycled records, the cycle, trim, transfer and offset command benches, the measurements, and the crossed-corner runs |
| layout/ | the core's Magic script and the script that renders its picture |
| flow/ | the ORFS configuration and script for the sequencer, and its synthesis to the kit's cells for the co-simulation |
| signoff/ | javal.toml (the whole macro), javal_core.toml (the drawn core), the locked limits, and the pending list |
| tests/ | pytest tests of the procedure, model and measurements, the sequencer's Icarus testbench, test cases, and the four planted faults |
| doc/ | datasheet with its tables, records and plots and the scripts that make them, design review, design failures, crossed corners |
