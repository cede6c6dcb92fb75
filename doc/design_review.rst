Design review
=============

The plan was reviewed before design work by reviewers who had only the specification, the plan and the
locked rows. Their nine findings are kept below with the fix taken and the run that covers each. A second
review of the plan added four cases on the sequencer and the trim array. Unless a line says otherwise, a
figure in the first two tables comes from the ``signoff run signoff/javal.toml`` that ``.ci/run`` made in
a clean clone when the macro first landed, on the schematic (transistors with estimated wire loads and
estimated cap_cmim bottom plates), and "(droop, fast_hot)" names the testbench and the corner. The later
tables give figures from the extracted core, and X4, D3 and D4 from all four blocks drawn and extracted.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 26 8 26 20 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - First figure
   * - R1
     - Guard off in sleep: at 70 C with VOUT pulled to 0 V, the inner NMOS of S_b sees 1.6 V across it
       and the channel leakage moves fb by 0.12 to 3.6 mV/ms.
     - high
     - A 1 pF cap_cmim on each middle node (S_s, S_b and the t reset switch). The guard switches open
       before the follower turns off, so the middle nodes keep VG through sleep at no current. CS is made
       equal to CF plus the Cc path, so equal leakage on fs and fb cancels in VOUT.
     - droop bench at 70 C, every corner, VOUT floating and pulled to AVSS, middle nodes printed
     - 0.0125 mV/ms at fast_hot and 70 C with VOUT pulled to AVSS; the middle nodes stay within 4.4
       mV of fs (droop, fast_hot)
   * - R2
     - fb − fs is not the held output: matched leakage reads 1.2 mV/ms while VOUT does not move.
     - high
     - droop_mv_per_ms is the change of the settled output after wake between a short sleep and one
       1.1 ms long, per ms. fb − fs is printed as a diagnostic only.
     - droop bench; tests/test_post.py (matched shift reads 0, known drift read with its sign in both
       orders)
     - matched leakage reads 0 and known drifts read with their sign (tests/test_post.py); fb − fs is
       −100 mV while the output moves 0.0125 mV/ms (droop, fast_hot)
   * - R3
     - A 6 uA output stage gives at most 55 degrees at 50 pF, about 42 degrees with a high bias at fast_hot.
     - high
     - Output stage quiescent 10 uA, an extra Miller capacitor during sampling, rppd in the bias, margin
       budgeted at fast_hot and 50 pF.
     - stability bench, read and sampling loops, 0, 20 and 50 pF, every corner, with S_b as transistors
     - 66.9 degrees, read loop at fast_hot and 50 pF; sampling loop at least 71.7 degrees (stability,
       every corner)
   * - R4
     - A weak-inversion input pair cannot slew 1 V/us at a 600 kHz loop bandwidth: 5.7 us wake.
     - high
     - Input pair in strong inversion (gm/ID at most 8), Miller capacitor about 2 pF, no wake boost.
     - wake bench at slow_cold from the EN pin, 20 to 80% slope printed beside the settling time
     - 1.60 us to 0.5 mV with a 20 to 80% slope of 4.1 V/us at slow_cold (wake, slow_cold)
   * - R5
     - The wake budget started at bias_on, not at EN; the synchroniser and shifter left 50 ns of margin.
     - medium
     - bias_on, buf_on and read follow EN through gates once a refresh has completed; budget lines for EN
       to the enables and for the wake residual.
     - cycle bench, EN 1 ns after and 1 ns before a clock edge, both printed
     - READY 4.75 us after an EN edge 1 ns after a clock edge and 4.50 us after one 1 ns before;
       errors 5 us after EN of 0.013 and 0.011 mV (cycle, tt)
   * - R6
     - With AVDD up and DVDD at 0 V every cross-coupled shifter ends where mismatch puts it.
     - medium
     - Each shifter rests in its off state while DVDD is absent. RST_N is held low until both supplies are
       in range (a stated requirement of the macro).
     - startup bench, AVDD ramped with DVDD at 0 V, every shifted control and the AVDD current printed
     - no shifted control away from its off state and 0.03 to 2.0 nA from AVDD with DVDD at 0 V, at
       every corner (startup)
   * - R7
     - Sampled noise on fb was taken as kT/CF; it is the buffer's integrated output noise, about 76 uV rms.
     - medium
     - The noise testbench takes the noise of the voltage across CF against fs, above half the refresh
       rate, because fs noise inside the loop's band is carried onto fb and the next read cancels the
       buffer noise below. The sampling Miller pair grew to 5.8 pF a side, parked near its sampling
       levels while open, and the mirror mn3/mn4 was narrowed. An own row holds it to the plan's 80 uV
       rms, and the model draws it once a refresh.
     - noise testbench, row sampled_noise; model testbench and records
     - 71.7, 66.3 and 79.5 uV rms at tt, slow_cold and fast_hot (noise, CI), against 28.8 uV of kT/C
       for 5 pF
   * - R8
     - The active budget left out the sequencer, 3 to 5 uA free running.
     - medium
     - The sequencer clock is gated while idle; the supply bench simulates the synthesised sequencer on
       the kit's transistor-level cells.
     - supply bench at tt
     - 16.1 uA awake, of which 0.45 uA is the idle sequencer on DVDD (supply, tt)
   * - R9
     - CI time stated as 80 CPU minutes, reported as 143.
     - medium, partly rejected
     - Mismatch samples run at the typical corner only, so the count stands near 85 CPU minutes. The trim
       bench uses two transients, faults aim at short benches, the cycle run was timed first.
     - wall time of the whole ``signoff run`` in CI, in the README
     - 811 s for .ci/run in a clean clone on 8 cores, 807 s and 74 CPU minutes of it in signoff run

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 26 8 23 20 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - First figure
   * - S1
     - EN falls during a refresh. A part-charged CS and CF with the old completed flag would let the next
       wake raise READY on a wrong output, and the flag would keep read high through a second refresh.
     - high
     - The completed flag is cleared when a refresh starts and set only when one completes. EN falling
       aborts the refresh and READY stays low until another completes.
     - Icarus testbench (logic bench), EN falling 8 us into sampling
     - no failure: READY stays low through the next wake and read stays 0 through a second refresh
       (logic)
   * - S2
     - Unset trim plates resting on VTGT turn into code 31 when VTGT is removed, 3.75 mV off.
     - high
     - Unset plates stay at AVSS in every phase; only set bits rest on VTGT, and only while trim_apply is
       low. The cycle and droop benches remove VCM and VTGT after the refresh and before the error is read.
     - cycle bench, droop bench
     - 0.013 mV 5 us after EN with VCM and VTGT at 0 V through the sleep (cycle, tt); code 0 and
       code 31 move the output by −4.04 and +3.81 mV, a step of 0.253 mV (``javal.trim.held_output`` at
       codes 0 and 31 at tt, run once outside signoff)
   * - S3
     - READY count not tied to the output: READY could rise before VOUT is valid or after 5 us.
     - medium
     - READY rises 17 clocks after the synchronised EN, 4.5 to 4.75 us after the EN pin. The cycle bench
       fails a READY later than 5 us and reports the worst error from READY onward.
     - cycle bench (ready_a_us, ready_b_us, after_ready_a_mv, after_ready_b_mv); Icarus testbench
     - READY 4.501 to 4.749 us after EN over six EN phases (logic); worst error from READY onward
       0.0174 mV (cycle, tt)
   * - S4
     - A REFRESH edge captured one clock before EN is lost, and READY then rises on the old charge.
     - medium
     - A detected REFRESH edge stays pending for two clocks, so an EN captured a clock later still takes it.
     - Icarus testbench, both capture orders
     - no failure; the edge is taken in both orders (logic)

Review of the landed macro and of the changed plan
--------------------------------------------------

The macro as first landed was reviewed from its netlists, testbenches and waveforms, with ``.ci/run``
rerun in a clean clone and some testbenches run at corners outside the locked three (L1 to L5). A
review of the changed plan (core layout, wake order and model) found C1 to C5; C3 and C4 concern the
model and were closed when it was built. Figures marked extracted come from the core as
drawn by ``layout/javal_core.tcl`` and extracted by signoff, with the other three blocks as schematics.

.. list-table::
   :header-rows: 1
   :widths: 5 26 8 26 20 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Figure
   * - L1
     - The trim array was never exercised. Every corner and every mismatch sample chose code 16, so a
       wrong step, a swapped bit order or a dead plate switch passed every row.
     - high
     - A transfer testbench programs codes 0, 15, 16, 17 and 31 at the corner, with rows for the step
       (0.25 mV within 5%), both ends (−16 and +15 steps within half a step) and monotonic codes. An
       offset testbench runs the production trim against targets 3 mV above and below VTGT, with its
       own row (0.2 mV). Where the first code lands 4 or more codes from 16, the procedure measures the
       step from its two reads and computes the code again.
     - transfer and offset testbenches at every corner; tests/test_procedure.py and
       tests/test_transfer.py; planted fault ``drive_trim_bits_swapped`` (trim_monotonic)
     - step 0.2482 to 0.2486 mV, ends −15.87 to −15.89 and +15.11 to +15.13 steps, no code out of
       order; offset residual at most 0.062 mV with codes 28 and 4 (transfer, offset, every corner,
       extracted); the planted fault reads one code out of order and ends at −8 and +23 steps
       (transfer, tt, run once outside CI)
   * - L2
     - A 0.7 V kick on VOUT at every wake: the output stage conducted before the folded cascode and its
       class-AB control carried current.
     - medium
     - The bias start-up moves charge from pb into nb through a long device, so both mirror rails rise
       together with no overshoot, and 0.15 pF on gn balances the output gate charges (see C1).
     - cycle testbench, ``wake_kick_mv`` at every corner; 0 and 50 pF once in a scratch deck
     - wake_kick 4.0, 6.4 and 29.9 mV at tt, slow_cold and fast_hot, against 688 mV at tt before
       (cycle, extracted); 35.1 mV at 0 pF and 13.8 mV at 50 pF at tt (scratch deck with the earlier
       sleep order, schematic, run once). At fast_hot most of it is the leakage of mpo lifting the
       floating VOUT by about 30 mV over 1 ms.
   * - L3
     - The startup testbench did not simulate at sf, 3.6 V, 0 C (timestep too small) and at ff,
       3.0 V, 0 C (no initial point).
     - medium
     - The cause was the testbench, which drove VCM and VTGT while AVDD was at 0 V and powered the macro
       through the switch PMOS junctions. The references now ramp with AVDD, the integration notes
       forbid driving them above AVDD, and the start-up measurement fails a cut-off record.
     - startup testbench at every corner and at the crossed corners (doc/corners.rst);
       tests/test_post.py
     - bias start 0.20 to 0.25 us, no control away from its off state (startup, every corner,
       extracted); 0.19 to 0.25 us at the eight crossed corners (doc/corners.rst)
   * - L4
     - cfb floats in sleep, so the inner S_b devices see fb − fs across them while the guard holds only
       the middle node.
     - low
     - No change. The figure is recorded from the extracted core.
     - droop testbench, ``fb_minus_fs_*_mv``
     - fb − fs at the end of a 1.1 ms sleep at 70 C: +15 to +29 mV floating, −107 to −150 mV pulled
       (droop, every corner, extracted); the droop itself is at most 0.077 mV/ms
   * - L5
     - The guard follower's stability was not shown.
     - medium
     - The stability testbench takes the guard loop gain from the follower's closed-loop response in
       both states (guard closed and open), because no port carries the whole loop. Row
       guard_phase_margin, at least 55 degrees.
     - stability testbench at every corner and load
     - 88.1 to 89.2 degrees, worst at fast_hot and 50 pF (stability, every corner, extracted)
   * - C1
     - Holding the output gates at the rails and releasing them keeps the kick: the overdriven
       class-AB pair moves the charge of one gate onto the other.
     - high
     - The output gates still park at the rails in sleep. The bias now starts without overshoot and
       0.15 pF on gn balances the gate charges, so both gates reach their quiescent levels together and
       the loop takes over an output that its load held. Holding the buffer off until the bias settled
       and a soft-started class-AB bias were tried and failed (doc/failures.rst).
     - cycle testbench, ``wake_kick_mv``
     - as L2
   * - C2
     - The trim-range row as first worded sat on its limit, and the floorplan showed a one-unit offset
       plate.
     - medium
     - Rows for the step within 5% and the ends within half a step, the offset plate is 16 units, and
       the procedure measures the step far from code 16.
     - transfer and offset testbenches
     - as L1
   * - C3
     - The model's wake left out intervals that the transistors have (EN to the shifted enables, the
       hold-off of the cascode and output gates), and a slew rate read from the wake record would make
       the comparison circular.
     - medium
     - Each interval comes from its own block run in the model testbench: the enable delay, bias start
       and gate hold-off from a wake of bias, buffer and S_read with the output held (no slew), the slew
       rate from a 0.8 V step of the awake buffer, and the settling from the read loop's crossover and
       phase margin at 20 pF. The transistor wake runs in the same testbench and gives the model
       nothing.
     - model testbench, row model_wake, each interval printed beside both wake times
     - model wake within 3.8, 7.9 and 4.8% of the transistors at tt, slow_cold and fast_hot (model, CI)
   * - C4
     - The model's droop cannot be built from node leakage, because the output droop is the small
       remainder after fs and fb cancel.
     - medium
     - The model's droop is the output's drift between a 20 us and a 320 us sleep at 70 C, referred to
       the output as the droop testbench does. The drifts of fs and fb are printed as diagnostics only.
     - model testbench (droop_mv_per_ms) beside the droop row, in the datasheet
     - model droop 0.027, 0.076 and 0.045 mV/ms against the droop row's 0.029, 0.076 and 0.047 (model,
       droop, CI)
   * - C5
     - The core's analog configuration could not run its droop deck, which includes the whole macro,
       and under a layout fault the probes would miss their nets.
     - low
     - signoff/javal_core.toml lists the other three leaf cells with no layout, and the layout labels
       fs, fb, cfb, t, ms, mb and mt on metal in the top cell. signoff's kind analog still fails the row
       as met on the schematic, because those three cells are not drawn yet. It was first listed in
       signoff/pending as a tool item, which X4 below corrects.
     - droop row of signoff/javal_core.toml; planted fault ``layout_guard_on_vout`` (LVS)
     - DRC clean, LVS matched, droop 0.029 to 0.076 mV/ms on the extraction
       (signoff/javal_core.toml); the layout fault fails LVS

Changes made while the findings were fixed
------------------------------------------

Two changes of the plan came out of the work on L2. They were reviewed apart from the work that made
them, from the specification, the plan and the changed netlists and RTL, with sequences worked by hand
and in the Icarus testbench (EN edges at every clock phase, short EN pulses both ways, EN falling in a
wake, in sampling and in the settling time, a refresh from the awake state, start-up from enable and
from a supply ramp at the slow and fast corners). The review showed no fault. It left one case open:
the gate-charge balance of W2 is steep (0.15 pF gave a 15.6 mV kick, 0.2 pF gave +39 mV), so the wake
kick was run once at the sf and fs crossings as well: 18.5 mV at sf, 3.6 V, 0 C and 21.9 mV at fs,
3.0 V, 70 C, with cycle errors of 0.058 and 0.080 mV (``signoff sim benches/crossed.toml cycle
--corner sf_cold_high``, and ``fs_hot_low``, extracted, outside CI).

.. list-table::
   :header-rows: 1
   :widths: 5 26 8 26 20 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Figure
   * - W1
     - S_read opened at the EN pin, while the enables dropped only after the EN synchroniser and two
       clocks. For 0.75 to 1 us the buffer ran with its loop open and integrated the charge that S_read
       puts on cfb (fb moves 7 to 13 mV), so VOUT stepped 28 to 57 mV above its target at sleep entry,
       and the loop pulled it back after the next wake (wake_kick 86 mV at fast_hot on the extracted
       core, cycle testbench).
     - high
     - The sequencer opens S_read with the enables, one clock after the guards. The plan's sleep order
       (guards and S_read first, enables a clock later) changes to guards first, then S_read and the
       enables together. The droop and supply testbenches drive read in the same order.
     - logic testbench (read falls with bias_on at every sleep); cycle testbench ``wake_kick_mv``
     - step at sleep entry −2.8 to −3.8 mV against +16 to +44 mV before (scratch deck, three corners,
       run once); wake_kick 29.9 mV at fast_hot against 86.3 mV before (cycle, extracted)
   * - W2
     - The bias start-up pulled pb towards AVSS, which overdrove every PMOS mirror of the buffer at
       wake.
     - medium
     - The start-up device is long (0.3 um by 10 um) and moves charge from pb into nb, so both mirror
       rails rise together. The wake slews at the fold current and takes longer (3.06 us at
       slow_cold against 1.60 us before).
     - startup testbench (bias start), wake testbench
     - bias start 0.20 to 0.25 us, wake 1.65 to 3.06 us (startup, wake, every corner, extracted)

Review of the sampling Miller pair and the model
------------------------------------------------

The sampling Miller pair grew from 2.35 pF to 5.8 pF a side to lower the noise that a refresh freezes,
and the model was built. Both were reviewed from their netlists and runs, with the VREF range run again
on the new buffer (trim testbench, crossed corners) and scratch decks of a cold refresh (M1 to M6). M1
and M2 are open: the delayed closing tried for them failed in CI (doc/failures.rst) and was taken out.

.. list-table::
   :header-rows: 1
   :widths: 5 26 8 26 20 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Figure
   * - M1
     - A cold refresh (the first after reset, VOUT near 0 V) slews at 0.11 V/us at slow_cold with the
       large pair in, and is 0.59 mV from settled at the hold edge with VREF 2.0 V. The production
       trim programs from a cold refresh, so its code can be off by one there.
     - high
     - The first refresh after reset samples for 128 clocks (32 us) in the external mode and keeps R_f
       shorted for 160 us in the internal mode; later refreshes keep 16 us. Closing the pair 2.3 to 4 us
       after samp fixed it in single runs but made ngspice fail in CI, and was taken out.
     - sequencer testbench (first refresh in both modes, an aborted first refresh); trim testbench,
       which now programs a first refresh; ``make corners`` at the VREF corners
     - held error after trim 0.43 mV at slow_cold with VREF 2.0 V (trim, crossed corners, run once
       outside CI)
   * - M2
     - Closing the pair steps xq from VG to VOUT, and through xcxn that step drives gn to −0.56 V
       (slow_cold, VREF 2.0 V) and −1.05 V (fast_hot, VREF 0.8 V) for 10 to 30 ns on a cold refresh,
       and to −0.17 to −0.26 V on a refresh from read.
     - medium
     - Open. Moving xq to VOUT before the pair closes held gn within 5 mV in single runs. It needs xq's
       switch on a phase of its own, which the drive could take from buf_on and not read; not built.
     - signoff/pending: sampling_pair_hazards
     - gn at −0.56 and −1.05 V (scratch decks, run once outside CI)
   * - M3
     - The sampled-noise figure left out the frozen noise under half the refresh rate, which the next
       read removes only in part (weight 4 sin²(πfT), about 2 from 10 to 490 Hz).
     - medium
     - The noise testbench counts that band with that weight. The row then misses at fast_hot and is
       listed in signoff/pending with its figure.
     - noise testbench, row sampled_noise
     - 76.6, 71.5 and 84.4 uV rms at tt, slow_cold and fast_hot against 80 (noise, CI)
   * - M4
     - The 0.1 to 10 Hz row passes because its estimate now assumes a refresh every 1.02 ms, which
       nothing required; with EN held and no refresh there is no high-pass.
     - medium
     - The datasheet makes a refresh at least every 1 ms of sleep an operating condition and states
       the estimate without the refresh beside it.
     - noise testbench (both estimates printed)
     - 9.5 to 11.3 uV rms refreshed, 36.4 to 39.2 uV rms without (noise, CI)
   * - M5
     - The model's held step, Δfs + Δ(fb − fs) − ΔV_CF from the same block run, is an identity of the
       run's own output shift, so its agreement proves nothing.
     - low
     - None in the model: the held step is stated as measured in a block run and split into its
       parts, not predicted from switch charge. It is compared with the trim testbench, a different
       run with the sequencer's timing.
     - model testbench beside the trim testbench (datasheet)
     - see the datasheet's model table
   * - M6
     - The parked pair loads VG, so after the hold-edge glitch VG recovers slowly and the guards close
       on a VG 19 mV below fs at fast_hot with VREF 0.8 V (4.6 mV with the old pair).
     - low
     - None. The effect on the held charge was estimated at about 1 uV and not measured.
     - none
     - none

Review of the landed macro: held charge and READY
-------------------------------------------------

The landed macro (commit be77a0a) was reviewed from a clean-clone ``.ci/run``, its netlists and
waveforms, and reruns with parts of the extracted netlist changed or at other loads (X1 to X6). X7 was
found while X5 was settled. A review of the changed plan (drawn blocks, held charge, READY) found D1 to
D5, of which D1, D2 and D5 bear on this work; D3 and D4 concern the buffer's layout and were settled when
the buffer, bias and drive were drawn (CI of bb15ea2). Unless a line says otherwise, figures come from
``signoff run signoff/javal.toml`` in ``.ci/run`` on the extracted core, with the other three blocks as
schematics (CI, named in the README).

.. list-table::
   :header-rows: 1
   :widths: 5 26 8 26 20 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Figure
   * - X1
     - The droop and PSRR figures were an artifact of the floating trim node. Magic gives t 47 separate
       2 um cap_cmim units, each a kit subcircuit with a 55 mOhm series resistor, and on that netlist
       ngspice does not keep t's charge: at slow_cold and 0 C t ramped 6.9 mV/ms and the output
       0.079 mV/ms. The ramp moved with the method and the largest step, not with the tolerances.
     - high
     - The testbenches simulate the extraction with the parallel units merged per plate
       (``javal/extracted.py`` through signoff's ``extracted`` key, built by ``make layout``), with gear
       integration and a largest step of 0.25 us in every transient. The schematic's 0.003 mV/ms was
       not this effect, because its trim units are already single instances with m.
     - own row hold_drift (droop testbench at 0 C, every corner, at most 0.01 mV/ms) with t, fs and fb
       drifts printed; ``tests/test_settings.py`` holds every transient to the step and both
       configurations to gear and the merged netlist
     - output drift at 0 C 0.0090, 0.0039 and 0.0030 mV/ms at tt, slow_cold and fast_hot against
       0.079 mV/ms at slow_cold before; droop at 70 C 0.0076, 0.0040 and 0.0140 mV/ms against 0.029,
       0.076 and 0.047 (droop, CI)
   * - X2
     - The PSRR measure took one Fourier bin over one period with no ramp removed, so a slope a read as
       a·T/π (25.3 of the 27.0 uV at slow_cold, 51.4 dB).
     - medium
     - The level, a ramp and the window's harmonics up to the eighth of the tone are fitted in one
       least-squares solve, on the supply and on the output.
     - ``tests/test_post.py``: a tone in both phases on a ramp of both signs, with a harmonic, within
       2%; a ramp alone reads no tone; a known ratio; a garbled record fails
     - 63.5, 62.3 and 61.0 dB at tt, slow_cold and fast_hot against 63.7, 51.4 and 53.1; the mended
       measure alone on the landed netlist reads 63.6, 62.3 and 61.7 dB (psrr, outside CI)
   * - X3
     - READY rose on the clock that closed the guards. Their kick moved an unloaded VOUT by −1.35 and
       +0.85 mV at slow_cold, 4.752 us after EN, after READY.
     - medium
     - The guards close 14 clocks after EN is captured (3.5 to 3.75 us after EN), four clocks before
       READY, once the follower has settled. Their kick is back within 0.5 mV in about 8 ns. EN falling
       after they have closed opens them first, then S_read and the enables a clock later.
     - logic testbench (guards close once, 3.5 to 3.75 us after EN and at least 1 us before READY, at
       every EN phase tried, and three wake aborts); own rows wake_load_range, wake_after_ready,
       ready_after_settling and ready_after_settling_load_range
     - unloaded wake 3.76 us at every corner against 4.76 us before; 0.0012 to 0.0050 mV in the 0.5 us
       after READY against 1.35 to 1.60 mV; READY 0.99 us after the last departure over 0.5 mV at 0
       and 50 pF and 1.68 us or more at 20 pF (wake, CI)
   * - X4
     - The 'tool:' row on javal_core:spec:droop was not true. signoff holds a row to layout only when
       every cell its testbench holds has a layout, and the droop testbench holds javal_bias,
       javal_drive and javal_buffer, which are not drawn.
     - high
     - The three blocks are drawn and listed with their layouts in both configurations, so the row is
       judged on layout and has left signoff/pending. The deck testbenches' kit buffers are simulated
       from the kit's own layout in signoff/javal.toml, so its rows are judged on layout too.
     - droop row of signoff/javal_core.toml
     - 0.0041 to 0.0152 mV/ms at 70 C over the three corners, met on layout (signoff/javal_core.toml,
       CI of bb15ea2)
   * - X5
     - The extracted MOS run with pre_layout = 0, which shortens the modelled gate overlap on the
       assumption that the extraction adds the gate-to-diffusion capacitance.
     - medium
     - Magic's rules for the kit have no capacitance between poly and diffusion: a switch's gate gets
       0.005 to 0.09 fF to each side from contacts and Metal1, against 0.04 to 0.47 fF a side that
       pre_layout = 0 removes. ``javal/extracted.py`` runs every extracted MOS with pre_layout = 1.
     - ``tests/test_extracted.py``; trim testbench
     - error at code 16 moved by −1.3, −0.3 and −2.3 uV at tt, slow_cold and fast_hot (trim, scratch
       configuration, run once outside CI); the extraction's fs and fb hold steps grow by about 5 uV
   * - X6
     - The guard dummy's half X38 was extracted with as = 0 and ps = 0, and the kit replaced them by its
       own, while X20 took gtail's Metal1 area as its source junction (1.10 um², 10.9 um).
     - low
     - No drawing avoids it: Magic extracts a device with both sides on one net as one merged terminal
       and gives the net's Metal1 area to the first copy. ``javal/extracted.py`` clears the junctions of
       such a device, so the kit computes the drawn diffusion, 0.34 um a side.
     - ``tests/test_extracted.py``
     - mgd's junctions on gtail 1.02 um² and 8.72 um against 1.86 um² before; the schematic's estimate
       (0.38 um a side) gives 1.14 um², so gtail is 10% under the schematic, as every drawn device is;
       guard margin moved by 0.001 degree (stability, tt and fast_hot, outside CI)
   * - X7
     - samp_h ran beside VG in the core's Metal4 channel, 17.45 fF, so the hold edge kicked VG while
       the guards take it onto the middle nodes (t's hold step −695 uV, −517 uV without it).
     - low
     - VG's channel line now lies between AVSS and AVDD; samp_h runs beside VTGT, which S_tgt holds for
       two more clocks from a 1 kOhm source.
     - extraction; trim testbench
     - 0.078 fF from samp_h to VG; control-line coupling onto fs and fb unchanged; error at code 16
       −0.0135 mV at tt against −0.0085 mV before the move (trim, run before CI)
   * - D1
     - A hold check that bounds fb at 0 C would fail a clean netlist, because fb follows the floating
       cfb, which S_read and S_tgt really leak.
     - high
     - The row bounds the output-referred drift. The drifts of t, fs and fb are printed beside it, and
       a drift is called an artifact only if it moves with the largest step or the method.
     - hold_drift row
     - at slow_cold and 0 C, floating and pulled: output +0.0017 and +0.0039, t +0.25 and +0.22, fs
       +0.023 and +0.019, fb +0.61 and +0.66 mV/ms (droop, CI); t moved between −0.57 and +0.49 mV/ms
       with the largest step, so part of it is the integration's
   * - D2
     - Removing the ramp before taking the tone absorbs 61% of a sine that is odd about the window's
       centre, and PSRR reads up to 8 dB wrong.
     - high
     - Joint fit, as X2.
     - as X2
     - as X2
   * - D3
     - With pre_layout = 0 the extraction takes about 48 fF of overlap off gp and 7 fF off gn, so the
       wake kick, tuned on the schematic with xcgn, may rise from 27 mV toward the 50 mV row once the
       buffer is drawn.
     - medium
     - The buffer's extraction runs pre_layout = 1 (X5), so no overlap is taken off. gp and gn are routed
       alike, on the same layers with mirrored track orders, and carry 116 and 132 fF of wiring. xcgn is
       twelve 3.5 um units, of which a number set at the top of layout/javal_buffer.tcl (and the
       schematic's m) are wired to gn and the rest lie on AVSS as spares. It was retuned from the
       extracted wake at the three corners. Eight units gave the lowest worst case, as on the schematic.
     - wake_kick row on the extracted buffer (cycle, CI of bb15ea2); six, eight and ten units at the
       three corners (cycle on the extracted blocks, runs outside CI)
     - kick at tt, slow_cold and fast_hot with 6, 8 and 10 units: 17.7, 12.1 and 36.1 mV; 14.9, 21.7
       and 28.4 mV; 25.9, 35.8 and 23.2 mV. The schematic buffer gave 3.9, 6.3 and 27.5 mV (CI of
       f02b0a0), and 5.2 and 5.9 mV at tt and slow_cold once written with the drawn class-AB units, so
       the rise there is the extraction's (cycle, runs outside CI)
   * - D4
     - The buffer's area budget assumed 8.5 pF of cap_cmim where the netlist holds 13.3 pF, about
       20,600 um2 of plates at the core's density.
     - low
     - The buffer's budget is 35,000 um2 and the macro's 0.12 mm2 (architecture, Area).
     - signoff's area_um2 of each drawn block (signoff/javal_core.toml, CI of bb15ea2)
     - javal_buffer 30,580 um2 (budget 35,000), javal_bias 4,096 (5,000), javal_drive 5,929 (8,000),
       javal_core 43,134; with the sequencer's 3,487 they add up to 87,226 um2, which leaves about
       33,000 um2 of the 0.12 mm2 to the spacing and wiring between blocks
   * - D5
     - The plan still gave the old sleep order (S_read before the enables).
     - low
     - The sleep order stays as landed: the guards open first, then S_read opens as the enables drop,
       on one clock.
     - logic testbench (read falls with bias_on at every sleep)
     - no failure (logic, CI)

Schematic against drawn blocks
------------------------------

Each figure at the three corners with javal_buffer, javal_bias and javal_drive as schematics and the
core extracted (CI of f02b0a0), beside the same testbenches with all four blocks extracted (CI of
bb15ea2). Where a row moved by more than a tenth of its margin, the cause was found by running the
testbench again with one block back on its schematic (build/check configurations with that block's
layout key emptied, ``signoff sim ... --corner CORNER``, outside CI).

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Schematic blocks
     - Drawn blocks
   * - wake kick
     - tt
     - 3.9 mV
     - 14.9 mV
   * - 
     - slow_cold
     - 6.3 mV
     - 21.7 mV
   * - 
     - fast_hot
     - 27.5 mV
     - 28.4 mV
   * - wake into 20 pF
     - tt
     - 2.26 us
     - 2.15 us
   * - 
     - slow_cold
     - 3.07 us
     - 3.04 us
   * - 
     - fast_hot
     - 1.68 us
     - 1.52 us
   * - phase margin, worst load
     - tt
     - 66.8 deg
     - 68.0 deg
   * - 
     - slow_cold
     - 67.1 deg
     - 68.9 deg
   * - 
     - fast_hot
     - 65.9 deg
     - 66.2 deg
   * - PSRR at 1 kHz
     - tt
     - 63.5 dB
     - 62.9 dB
   * - 
     - slow_cold
     - 62.2 dB
     - 61.7 dB
   * - 
     - fast_hot
     - 61.0 dB
     - 60.8 dB
   * - active current, both rails
     - tt
     - 16.2 uA
     - 18.5 uA
   * - model wake against transistors
     - fast_hot
     - 4.8%
     - 13.6%
   * - hold drift at 0 C
     - tt
     - 0.0090 mV/ms
     - 0.0064 mV/ms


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

Review of the planned refresh from the on-chip bandgap
------------------------------------------------------

The plan's refresh from an on-chip sampled bandgap was reviewed before any of it was built, and found B1
to B5. The internal mode is now built on transistors, with javal_bandgap as a schematic and the other
blocks extracted. Figures below come from ``signoff sim signoff/javal.toml BENCH --corner CORNER`` on the
tree of this landing, outside CI, unless they name another run. The CI run of the landing reports the
same testbenches in its own table.

.. list-table::
   :header-rows: 1
   :widths: 5 26 8 26 20 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Figure
   * - B1
     - The unfiltered 1.6 V tap puts its noise on fs up to about 140 kHz while fb follows it only below
       the sampling loop's crossover, so the held fs − fb keeps 57 to 72 uV of it.
     - high
     - The tap reaches vcm through R_v (615 um of rhigh, about 25 us with CS and the tap's own
       resistance), and the noise testbench of the internal mode prints the shares apart.
     - noise_internal testbench, row internal_sampled_noise (100 uV rms), in signoff/pending
     - at tt: 128.0 uV rms in all, bandgap 116.6, R_f 19.3, R_v 8.1, buffer and switches 48.4 (116.2 at
       slow_cold; no operating point at fast_hot, CI of 5e1fffa). The VCM term is within its 15 uV; the bandgap's spot
       noise (1.27 uV/rtHz at 1 kHz against 0.6) is not
   * - B2
     - Below the emitters' turn-on the core's branch nodes differ by less than 3 sigma of the
       amplifier's offset, so a start-up that lets go early can leave the core dead on an adverse sample.
     - high
     - The start-up lets go only once the emitter node ea is past diode turn-on, through msd. The
       start-up row also runs on the ten-sample mismatch draw at tt.
     - bandgap testbench, rows bandgap_startup and bandgap_startup_mismatch
     - 8.65, 9.46 and 9.10 us at the three corners; 8.62 to 8.95 us on the ten samples at tt, all
       started
   * - B3
     - The plan's sleep table split the 100 nA row exactly, so new shifters and the bandgap would take
       it to about 125 nA.
     - medium
     - The table was a split, not an estimate. The new shifters and the bandgap add to the sleep row
       of the supply testbench, and the internal supply testbench prints the bandgap's share at 70 C.
     - supply testbench, row sleep_current at 70 C, with the 21-shifter drive and the bandgap in
       the macro; supply_internal testbench, figure bandgap_sleep_70c_na
     - see the README's results; bandgap off 0.13 nA at tt and 27 C, 0.54 nA at fast_hot
   * - B4
     - A bandgap at 40 uA during a refresh breaks the 20 uA active row, and the internal mode's held
       error over temperature is about 1.8 mV against the specification's 1 mV.
     - medium
     - The bandgap draws 3.28 uA at tt. The internal held error is its own row at 2 mV with 1 mV as its
       stretch, and the locked held-error row stays in the external mode. The internal refresh current
       row misses: the macro draws 20.0 uA refreshing with the bandgap on, and the counting sequencer
       adds 1.6 uA.
     - rows bandgap_on_current, internal_refresh_current and internal_held_error
     - 21.6 uA refreshing at tt (in signoff/pending); held error after both trims 0.098, 0.681 and
       0.986 mV at tt, slow_cold and fast_hot
   * - B5
     - The internal testbenches had no CPU line, and need at least 165 CPU minutes.
     - medium
     - Each internal testbench was timed before it joined CI. The whole internal cycle (about 25 CPU
       minutes a corner), the held error at 0 and 70 C and the ten-sample draw of the internal held error
       run in ``make internal``, which writes doc/internal.rst.
     - the CPU table that ``.ci/run`` prints; ``make internal``
     - trim_internal about 10 CPU minutes a corner, supply_internal 12, noise_internal 3, bandgap 0.7 a run

Review of the landed held charge and READY
------------------------------------------

A clean-clone ``.ci/run`` of 06043a0 was read with its netlists and waveforms, and some runs repeated
with parts changed, which found F1 to F4.

.. list-table::
   :header-rows: 1
   :widths: 5 26 8 26 20 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Figure
   * - F1
     - The README took fs's 0.02 mV/ms drift at 0 C for the models' leakage, which an operating point
       with the held nodes pinned and the cap_cmim lines left out puts at 0.04 fA.
     - low
     - A leakage testbench pins fs, fb, t, cfb and the middle nodes at their sleep levels in an operating
       point of the extracted core, buffer and bias, without the cap_cmim lines, prints each node's
       leakage and the output drift that it alone gives from the node capacitances of a small-signal run,
       and refuses a transient operating point. Its measure is tested on pinned nodes of known leakage of
       either sign and on a missing node. The README's sentence is corrected.
     - leakage testbench, row leakage_droop (0.01 mV/ms at 70 C); tests/test_leakage.py
     - 0.00039, 0.00026 and 0.0030 mV/ms at 70 C; 12.3, 9.2 and 86.0 fA into fs, within 0.2% of fb
   * - F2
     - At sf, 3.6 V, 70 C the whole-cycle testbench ran to its end, but Icarus's shim printed a time
       reversal of 5 ps, more than the sequencer's 1 ps precision, and the testbench refused the run.
     - medium
     - The sequencer's precision is 100 ps. The shim reports a step back only when it exceeds one tick,
       and the clock and pins stay 1 ns or more apart, ten ticks. The corner sf_hot_high joins
       benches/crossed.toml, and ``make corners`` runs the whole cycle at every crossed corner.
     - the cycle testbench at sf_hot_high on 5fe1b23, built with 1 ps and with 100 ps; ``make corners``
       with the whole cycle at every crossed corner was stopped after three corners (signoff/pending)
     - the reversal did not recur on 5fe1b23 with either precision (cycle error 0.0329 mV both); the wake
       kick reads 51.2 mV there, over the 50 mV row (signoff/pending)
   * - F3
     - At sf, 3.6 V and 0 C the hold row read 0.0131 mV/ms with VOUT floating, more than leakage and
       more than its limit.
     - low
     - The corner was run again on 5fe1b23 with the largest step halved and with the short sleeps
       lengthened, and hold_drift's text and the record in doc/failures.rst say what the row bounds.
     - droop testbench and two scratch copies at sf_cold_high (doc/failures.rst, Held charge in
       simulation)
     - 0.0024 / 0.0026 mV/ms; 0.0050 / −0.0010 with the step halved; 0.0022 / 0.0017 with 100 us short
       sleeps
   * - F4
     - The README had become a notebook of before and after.
     - low
     - The held-charge history and the schematic-against-drawn comparison moved to doc/failures.rst and
       to this file, and the CI cost history to doc/failures.rst. The README keeps the design, the
       results and the views, and points to them.
     - this file and doc/failures.rst
     - none

Changes made while the internal mode was built
----------------------------------------------

These depart from the plan, or were found while it was built.

- S_hold, a switch between the 1.2 V tap and R_f, keeps the 4 pF filter capacitor off the tap until 10
  to 15 us after bg_on, so the bandgap starts within 10 us.
- The filter's time constant is about 74 us, not 60, because the tap sources through 1.5 MOhm. With
  the start-up and coarse counts, 4.5 time constants would not fit in 300 us, so the fine part is 1000
  clocks (250 us), and a later internal refresh takes 282 us from bg_on to the hold edge.
- The first internal refresh after reset keeps R_f shorted for 160 us and takes 426 us, because its taps
  must recharge CS, CF and the filter from 0 V (doc/failures.rst). This extends design review M1 to the
  internal mode, past the 300 us budget of a later refresh.
- The external-mode first refresh samples for 32 us (M1). A cold refresh at slow_cold with VREF 2.0 V is
  read by ``make corners``.
- The bandgap's filter node is tied to AVSS in the external mode, or every operating point of the macro
  failed.
- The production procedure reads the part four times in the internal mode: at BG_TRIM 32 and 16, at
  the chosen bandgap code (the charge trim's read), and to verify. The bandgap step is not linear enough
  to predict the charge code from the first two reads (0.43 mV off at tt).
- The sequencer counts an internal refresh on every fourth clock, and its gate netlist draws 1.60 uA
  while it counts, against 0.47 uA idle (supply_internal testbench, signoff sim at tt).

Active current of the landed macro
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 26 8 26 20 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Figure
   * - A1
     - At tt the macro drew 23.4 uA sampling and 22.8 uA waking, with every sequencer flop clocked.
     - high
     - Counts on every fourth clock, and the output stage near 9.5 uA.
     - supply testbench, rows refresh_current and wake_current
     - 18.77 and 18.24 uA (signoff sim, tt)

