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
such a mix as "met on the schematic". The figures below come from one `signoff run
signoff/javal.toml` through `.ci/run` in a clean clone of the committed design; the worst value over
the loads is given where a row sweeps them. Every row is met except the noise stretch row, and the
model and flow rows, which are not built yet.

| Row | Limit | tt | slow_cold | fast_hot | Testbench |
|---|---|---|---|---|---|
| cycle error, 1 ms asleep, 5 us after wake | 1.5 mV | 0.0482 mV | 0.1258 mV | 0.1058 mV | cycle |
| held error after trim | 1 mV | 0.0145 mV | 0.0114 mV | 0.0140 mV | trim |
| held error after trim, 10 mismatch samples at tt | 1 mV | 0.0225 mV |  |  | trim |
| wake from EN into 20 pF, to 0.5 mV | 5 us | 2.25 us | 3.06 us | 1.65 us | wake |
| wake kick, VOUT from its held value until READY | 50 mV | 4.0 mV | 6.4 mV | 29.9 mV | cycle |
| bias start | 5 us | 0.22 us | 0.25 us | 0.20 us | startup |
| shifted controls not off with DVDD absent | 0 | 0 | 0 | 0 | startup |
| droop at 70 C | 0.5 mV/ms | 0.030 mV/ms | 0.077 mV/ms | 0.048 mV/ms | droop |
| phase margin, 0 to 50 pF, both loops | 55 deg | 66.2 deg | 66.5 deg | 65.1 deg | stability |
| guard follower phase margin, guard closed and open | 55 deg | 88.5 deg | 89.2 deg | 88.1 deg | stability |
| PSRR at 1 kHz | 50 dB | 63.8 dB | 51.1 dB | 53.1 dB | psrr |
| active current, both rails | 20 uA | 16.1 uA |  |  | supply |
| sleep current from AVDD at 70 C | 100 nA | 0.43 nA |  |  | supply |
| trim step, code 0 to 31 | 0.2375 to 0.2625 mV | 0.2484 mV | 0.2486 mV | 0.2482 mV | transfer |
| code 0 from code 16 | -16.5 to -15.5 steps | -15.88 steps | -15.89 steps | -15.87 steps | transfer |
| code 31 from code 16 | 14.5 to 15.5 steps | 15.12 steps | 15.11 steps | 15.13 steps | transfer |
| codes out of order | 0 | 0 | 0 | 0 | transfer |
| residual of a trim against VTGT ± 3 mV | 0.2 mV | 0.0605 mV | 0.0609 mV | 0.0624 mV | offset |
| 0.1 to 10 Hz noise (stretch, from .noise) | 20 uV rms | 36.7 uV rms | 35.9 uV rms | 38.8 uV rms | noise |
| sequencer testbench failures | 0 | 0 |  |  | logic |
| unknown outputs after reset | 0 | 0 |  |  | logic |

At the typical corner the macro draws 16.1 uA awake and 0.43 nA from AVDD asleep at 70 C. It
wakes to within 0.5 mV in 2.25 us, and its held error after trim is 0.0145 mV. The 0.1 to 10 Hz
noise misses its stretch goal, because the flicker noise of the thick-oxide input pair dominates. The
noise sampled onto fb in a refresh was 99 uV rms at tt on the schematic with estimated parasitics
(noise testbench, `sampled_uv_rms`, in the CI run of the first landing), above the plan's budget of
80 uV rms; it is random from refresh to refresh and no transient shows it.

Stretch rows are printed by `signoff run` and gate nothing. The figures that are not met yet, and the
parts that are not built yet, are listed in `signoff/pending` with their reasons.

### Schematic against extracted core

Each row at its worst corner on the extracted core, beside the same testbench on the schematic core
(`signoff sim signoff/javal.toml BENCH --corner CORNER --schematic`, run once outside CI on the committed
design). The schematic core has no wiring and no bottom-plate capacitance at all, because its estimated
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

## Layout

`layout/javal_core.tcl` draws the core from the kit's device generators, and `make layout` runs it in
Magic. signoff/javal_core.toml checks it: the kit's KLayout DRC finds no error, and netgen matches it
to cells/javal_core.spice. Its droop row is simulated on the extraction and reads 0.030 to 0.077 mV/ms,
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

| Port | Dir | Domain | Function |
|---|---|---|---|
| AVDD, AVSS | supply | 3.0 to 3.6 V | analog supply and ground |
| DVDD | supply | 1.08 to 1.32 V | logic supply, its ground joined to AVSS |
| VOUT | out | analog | reference output, 0 to 50 pF, undriven in sleep |
| VCM | in | analog | 1.6 V common-mode source, needed during a refresh only |
| VTGT | in | analog | 1.2 V target source, needed during a refresh only |
| CLK | in | 1.2 V | 4 MHz always-on clock |
| RST_N | in | 1.2 V | asynchronous reset, active low |
| EN | in | 1.2 V | 1 wakes the buffer, 0 puts it to sleep |
| REFRESH | in | 1.2 V | a rising edge starts a refresh while EN is 1 |
| TRIM[4:0] | in | 1.2 V | static trim code, 16 is no correction, 0.25 mV a step |
| READY | out | 1.2 V | output valid |

- RST_N must be held low until both supplies are in range. The level shifters rest in their off state
  while DVDD is absent, but if DVDD is lost while AVDD stays up the shifters are forced off only at
  leakage speed, so RST_N must bring every control low before DVDD is removed.
- READY stays low after reset until the first refresh completes, and falls at once when a refresh
  starts or EN falls. EN falling during a refresh aborts it, and READY then stays low until another
  refresh completes.
- VCM and VTGT must never be driven above AVDD, so they stay at 0 V or undriven while AVDD is absent and
  rise with it or after it. The drains of the S_s, S_tgt and plate-switch PMOS sit in n-wells on AVDD,
  and a reference driven ahead of AVDD powers the macro through those junctions and charges the storage
  nodes. VCM and VTGT may be removed in sleep.
- VREF may be set from 0.8 to 2.0 V with VCM at VREF + 0.4 V. The trim step scales with VREF (0.17 mV at
  0.8 V, 0.43 mV at 2.0 V, transfer testbench at slow_cold and fast_hot on the schematic core, run once
  outside CI), and the production procedure scales its designed step the same way. The held error after
  trim over that range is in doc/corners.rst.
- VOUT is undriven in sleep. At fast_hot the leakage of the output PMOS lifts a floating 20 pF load by
  about 30 mV over 1 ms, and the loop pulls it back after EN, before READY rises (cycle testbench at
  fast_hot on the extracted core, the wake-kick row above).
- The trim code is found once in production by `javal.procedure` and tied at TRIM. Where the first code
  lands 4 or more codes from 16, the procedure measures the step from its two reads and programs a third
  time.

## Using it

The project needs the `signoff` command: it is the project's sign-off, and only a `signoff run` whose
last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the
pending list. The other tools are ngspice 45 with its Icarus bridge (`ivlng`), Icarus Verilog, Yosys,
Magic, netgen and KLayout, the IHP SG13G2 kit under `$PDK_ROOT`, and Python 3 with pytest and numpy.

```
make cycle    # whole macro with its sequencer at the typical corner: programmed, woken and error figures
make test     # what CI runs: unit tests, then signoff run on signoff/javal.toml and signoff/javal_core.toml
```

`make` alone builds the sequencer for d_cosim, its gate netlist and the core layout (`make layout`).
`make test` ends by printing `signoff/pending`. `make corners` runs the crossed corners and the VREF
range once, outside CI, and rewrites doc/corners.rst. `make layout_png` renders doc/javal_core_layout.png
from the GDS that signoff's extraction writes. `.ci/run` took 1597 s in a clean clone on this machine's
8 cores, while two cycle runs at crossed corners shared the machine for its last 18 minutes. Of that, the
`signoff run` on signoff/javal.toml took 1306 s for its rows and 160 s for the planted fault, and the one on
signoff/javal_core.toml about 2.5 minutes. The cycle testbench is the longest single run, about 10 minutes
a corner.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a block: javal_bias, javal_core, javal_drive, javal_buffer, and the macro javal.spice |
| rtl/ | the sequencer javal_seq.sv |
| benches/ | ngspice testbenches named after their figure's prefix, and the shared testbench circuits |
| javal/ | the production trim procedure, the cycle, trim, transfer and offset command benches, the measurements, and the crossed-corner runs |
| layout/ | the core's Magic script and the script that renders its picture |
| flow/ | synthesis of the sequencer to the kit's cells |
| signoff/ | javal.toml (the whole macro), javal_core.toml (the drawn core), the locked limits, and the pending list |
| tests/ | pytest tests of the procedure and measurements, the sequencer's Icarus testbench, test cases, and the planted faults |
| doc/ | design review, design failures, crossed corners, the layout picture |
