Design failures
===============

Each entry is a failure met while the macro was designed, with its cause and the fix taken. Unless an
entry says otherwise, it was seen in ngspice on the schematic, in the block testbenches and scratch decks
run during design. Those runs are not kept, so their figures are not reproduced by CI.

Buffer and bias
---------------

Phase margin at 50 pF
   Plain Miller compensation gave 56 to 57 degrees at 50 pF at every corner, too close to the 55 degree
   limit. The output pole and the right-half-plane zero both sat near the crossover. A 78 kOhm rppd
   resistor in series with each Miller capacitor moves the zero into the left half plane, and the margin
   rose to 67 to 68 degrees.

Floating Miller plates broke the operating point
   The plates of the extra sampling Miller capacitors floated while open. The read-phase operating point
   then failed over to a transient one, which left the read loop unsettled, and the stability testbench
   printed a passing 90 degrees. The open plates are now shorted to VOUT, and the stability and noise
   testbenches stop with an error when VOUT is not where the loop puts it.

Open Miller plates parked on the class-AB stack
   Parking the open plates on the class-AB stack nodes let the wake slew drive a stack node above AVDD
   through the 2.35 pF plate. The output kept a 0.4 mV tail for about 15 us and the wake took 3.15 us at
   tt. Shorting the open plates to VOUT removed the tail, and the wake takes 1.25 us.

Start-up pull-up current
   A plain long PMOS pull-up on the start node drew 0.4 to 1.4 uA all the time. A start node precharged
   while the bias is disabled, with a diode-limited pull-up, draws 62 nA.

Sampled noise measured on fb alone
   The noise of S_tgt on cfb couples through CF up to about 100 MHz without moving charge onto fb, so the
   noise of fb against ground read 165 uV rms. The noise testbench now takes the noise across CF.

Kick at wake
   The start-up device pulled pb to 0.54 V and nb rose to 1.2 V, so every mirror of the buffer ran at
   many times its current. vabn reached 2.1 V, gn rose to 1.0 V and mno pulled the held VOUT to 0.53 V
   within 30 ns. The start-up device is now long (0.3 um by 10 um) and moves charge from pb into nb
   rather than to AVSS, so both mirror rails rise together with no overshoot. That alone cut the kick
   to 38 mV at tt in a scratch deck.

Slow kick to AVSS only
   A long start-up device that still pulled pb towards AVSS let pb lead nb by 0.2 us. vabn came up with
   the PMOS mirrors while vabp and the cascode gate waited for nb, so mabn alone moved charge from gp to
   gn, and VOUT still fell 102 mV.

Buffer enabled after the bias
   With the buffer enabled 2 us after the bias, VOUT still dipped 121 mV. The buffer's discharged mirror
   gates shared charge with pb and nb and overshot the class-AB bias, and gn, with less gate charge than
   gp, reached its quiescent level first.

Soft-started class-AB bias
   0.2 pF on vabp and vabn let the folded cascode come up first, but with the class-AB pair off it drove
   gp and gn towards the rails, and the output stage came up 1.4 us late with a 42 mV dip.

Gate charge balance
   gn has less capacitance than gp, so at wake it reached its quiescent level first and mno pulled VOUT
   down. 0.15 pF on gn (xcgn) evens the two, and with the new start-up the kick fell to 15.6 mV at tt in
   a scratch deck with a short sleep. 0.2 pF and 0.4 pF pushed it the other way, to +39 and +110 mV.

Step at sleep entry
   In the cycle testbench VOUT steps from 1.200 V to about 1.242 V when the macro goes to sleep, and the
   loop pulls it back to 1.2 V after the next EN. The wake-kick figure counts that return, so it read
   43 and 51.7 mV at tt (cycle testbench) while the wake itself left the band between the held value and
   the target by only 3.5 mV. The sequencer opened S_read at the EN pin but dropped the enables only
   after the EN synchroniser and two clocks, so for 0.75 to 1 us the buffer ran open loop and integrated
   the charge that S_read puts on cfb (fb moved 7 to 13 mV). A scratch deck that dropped the enables
   250 ns after S_read had shown only 15 mV, because it did not follow the sequencer's timing. S_read
   now opens with the enables, and the step at sleep entry is −2.8 to −3.8 mV (scratch deck with the
   sequencer's timing, three corners).

Sampling Miller pair, larger
   Four units of the sampling Miller pair on the old parking, both plates shorted to VOUT while open,
   took 16.9 us at tt to settle the refresh to 1 uV, past the 16 us window. Closing the pair dumped about
   1.1 V of missing plate charge onto gp and gn, which the 1 uA folding current restored slowly. The open
   plates now rest on AVDD and AVSS and the shared inner plate on VG, near their sampling levels.

Unequal sampling Miller plates
   Extra capacitance on the gn side alone, and re-parking the gp side alone, left the sampled noise at 81
   to 93 uV rms and brought the bias cell's noise into the output at 15 to 17 uV. Unequal plates turn the
   common-mode noise of the folding sources into output noise. The two plates stay equal.

Mirror length against margin
   Lengthening mn3 and mn4 to 16 um saved 1.4 uV of sampled noise but took 3 degrees from the read loop's
   margin at 50 pF. They were narrowed to 1 um instead, which lowers their current noise and raised the
   margin by 0.5 to 0.8 degrees.

Sampling pair pulled gn below AVSS
   With the enlarged pair closing on samp, xq steps from VG to VOUT and the step reaches gn through
   xcxn. On a cold refresh gn falls to −0.56 V at slow_cold with VREF 2.0 V and to −1.05 V at fast_hot
   with VREF 0.8 V, for 10 to 30 ns (scratch decks, run once outside CI). This is still open (design
   review M2), because the fix below was taken out.

Cold refresh unsettled at high VREF
   With the enlarged pair in from the start of sampling, the loop slews at 0.11 V/us at slow_cold, so a
   cold refresh at VREF 2.0 V is 0.59 mV from settled when samp falls, and the trim testbench at that
   corner reads a held error of 0.43 mV. This is still open (design review M1).

Delayed closing of the sampling pair
   The fix tried for both: xq leaves VG on samp and creeps to VOUT through about 20 kOhm while xp and xn
   stay on their rails, and a ramp of one bias unit into 1.1 pF closes the pair 2.3 to 4 us after samp.
   In scratch decks and single testbenches it held gn within 5 mV of AVSS and brought the held error
   after trim at slow_cold with VREF 2.0 V to 0.041 mV. In CI, ngspice stopped with "timestep too
   small" at the instant the pair closed in 13 runs of the trim, transfer, offset, cycle and model
   testbenches (trouble with node vcm), although softer inverter edges had cured it in the wake
   testbench. It was taken out, and the buffer is back to closing the pair with samp.

Sampled noise over its row at fast_hot
   The row holds the noise frozen by a refresh to the plan's 80 uV rms. The 2.35 pF pair gave 99 uV at
   tt on the first measure, which also counted fs on its own and the band that the next read cancels.
   The 5.8 pF pair, parked near its sampling levels, with the mirror narrowed, gave 71.7 to 79.5 uV.
   Counting the band under half the refresh rate with the weight that the next read leaves, as it must
   be, raises that to 71.5 to 84.4 uV, over the row at fast_hot. What is left there comes mostly from
   the input pair and the switches in the drawn core, so a further cut needs the core changed.

Level shifters
--------------

Set fought rest during the DVDD ramp
   With an input high while DVDD ramped, the set path and the rest pull-down pulled both latch nodes low
   and drew about 140 uA for 10 us. An NMOS in series with each set pull-down, gated by the DVDD-present
   signal, cuts the set path until DVDD is good. The contention now lasts about 15 ns.

Weak leaker at the cold corner
   The PMOS that holds the DVDD-absent detector up was barely stronger than the detector NMOS at ss and
   0 C (1.5 times). It was widened to 8 um, which gives about 40 times at 27 C and above.

Testbenches
-----------

Sleep window over the wake edge
   The longer supply testbench first read the sleep current up to the wake at 76 us, and read 8.9 nA at
   27 C against 0.26 nA before. The level shifters' switching current at the wake edge fell inside the
   10 us average. The window now ends 1 us before the wake, and the sleep current at 70 C reads 0.70 nA.

Operating point of the whole macro
   The storage nodes fs, fb, cfb and t have no DC path in the hold and read phases, and the operating
   point of the whole macro with the sequencer's bridges did not converge (timestep too small at the
   first time point, on VCM and VTGT). Every transient testbench now starts from zero with the supplies
   ramping up over 1 us and RST_N held low, as the chip powers up.

Run time of the clock
   Each 4 MHz clock edge costs about 60 time points in the kit's cells, at 25 to 40 ms each, and the
   default maximum step of a ``.tran 10n`` added 20 more a cycle. A 1 ms sleep with the clock running
   would take more than an hour. The transient step is now 1 us, the XSPICE tolerance ``xtrtol`` is
   kept at ngspice's usual 7, and the clock runs in bursts around the refreshes and wakes and is held
   low through each long sleep. The trim, droop and supply rejection testbenches drive the seven phase
   inputs from bench sources in the sequencer's order and spacing, and run no clock at all.

Clock edges lost behind a long PULSE delay
   The clock ran in bursts from PULSE sources in series, one a burst, each delayed to its burst's start.
   A PULSE whose delay is tens of microseconds sets the breakpoint at the start of each edge but, after
   its first pulse, not the one at the end, so ngspice stepped 8 ns past the edge. The kit's buffer on
   CLK hid that: its fast output edge made the step control cut back, at about 60 time points and 20
   rejected ones a clock, more than half of a wake or cycle run. Without that buffer the event reached
   the sequencer 7 ns late. The clock is now one PWL source with every corner of every edge (one run
   of a scratch deck on a resistor showed the PULSE's lost breakpoints, and one wake run at tt READY
   7 ns late), and it meets the bridge directly. A clock now costs about 30 time points. The wake at tt
   reads 2.2599 us against 2.2592 us, and READY moved by 0.2 ns.

Clock as a digital source
   Before the PWL clock, the clock was tried as an XSPICE d_source of events fed straight to the
   sequencer, with no analog edge at all. The Icarus shim printed "time reversal" at the first clock
   edges (11 ns and 4.011 us) in a scratch wake deck at tt: ngspice stepped back after the events had
   reached Icarus, which cannot step back. The run was stopped, and the clock stays an analog source
   on the bridge's threshold.

Time reversal behind the Icarus bridge
   The cycle testbench at fast_hot stopped with "time reversal in Icarus Shim VPI" at the second wake,
   where EN rises 1 ns before a clock edge. The corners of the EN ramp fell on the clock's 50% point, and
   ngspice stepped back 13 fs after the bridge had moved on. Pin edges are now 3 ns, centred on their
   time, so no corner of a pin ramp falls on a corner or a 50% point of the clock.

Startup testbench drove the references ahead of AVDD
   The testbench held VCM at 1.6 V and VTGT at 1.2 V from the first time point while AVDD was at 0 V.
   The unpowered S_s and S_tgt PMOS and their drain junctions fed AVDD (279 uA at sf) and charged fs, ms
   and VG. At ff, 3.0 V, 0 C the second run then found no initial point, and at sf, 3.6 V, 0 C the time
   step collapsed as the DVDD detector switched over. The references now ramp with AVDD, the integration
   notes forbid driving them above AVDD, and the start-up measurement fails a record that ends before its
   run.

Guard loop cannot be broken at a port
   mg2's gate and drain both sit on VG inside javal_buffer, so half of the guard loop stays closed around
   any port between the blocks. A double injection at gdrain read −0.04 dB at DC and never crossed 0 dB.
   The stability testbench now takes the loop gain from the follower's closed-loop response VG/fs
   (T = H/(1 − H)). A break at mg2's gate in a scratch copy of the cell agreed within 0.1 degrees with
   the guard closed and read 2 to 2.5 degrees lower in sampling.

Wall-clock limit in the command testbenches
   The command testbenches stopped any ngspice run after 20 minutes of wall time. With sixteen runs on
   eight cores, the cycle runs at sf and fs passed that limit and failed on it alone. The limit is gone,
   and signoff's own time-out for each testbench ends a run that hangs.

Noise deck referred to a source with no AC value
   The first read-loop .noise was referred to vcm_r, which carries no AC value, and ngspice aborted with
   "no such vector onoise_spectrum". It is referred to the probe source vprobe_r.

Model hold-off from the buffer alone
   The first model testbench started the buffer with the bias already running and read a hold-off of
   0.93 us against about 0.25 us in the wake, so the model wake missed the transistors by 43% at tt. The
   buffer's parked mirror gates share charge with the bias gates, which then recover at the bias's small
   current. In the chip both start together. The hold-off run now starts bias, buffer and S_read together
   with the output held, and the slew comes from a separate step of the awake buffer.

Readings across a step edge
   The model's held readings averaged fs up to the time of the buffer step, so half of the step source's
   3 ns edge fell inside the window and moved fs by 1.1 mV. Every reading window now ends 20 ns before an
   edge.

Model droop read too soon after S_read
   With the hold run's first sleep 6 us after S_read closed, the model's droop at tt read 0.018 mV/ms
   against the droop testbench's 0.029 mV/ms, because the tail of the read loop's settling entered the
   first shift. The run now reads the output 9 us after S_read, as the droop testbench does.

Logic testbench's exit status hid its figure
   The sequencer testbench exits 1 when it counts failures, and signoff took that exit as a run with no
   value, so the planted RTL fault was reported as not caught (CI of cba207c). The logic command now
   fails only on another status (a compile error, a crash), and the failure count is read as the figure.

Planted compensation fault that stopped the model
   A first compensation fault drew the read loop's Miller capacitors at a hundredth of their value. The
   stability row failed, but the loop oscillated and the model testbench stopped at its block run, so no
   model figure moved. The planted fault draws them at a quarter, where the loop still settles and the
   model prints the higher crossover and the lower margin.

Sequencer
---------

Clock gate lost in synthesis
   ``read_slang --keep-hierarchy`` renamed the clock-gate module, so the mapping onto ``sg13g2_lgcp_1``
   did nothing and a plain latch and AND gate were synthesised. The module is now read as a black box
   (``--blackboxed-module javal_clock_gate``) and mapped by ``flow/clock_gate_map.v``.

Capture-order test on the gate netlist
   The testbench forced the first EN synchroniser flop to set the capture order. That works on the RTL,
   but on the gate netlist the net returns to the flop's output on release. The testbench now holds the
   EN pin across the clock edge that it straddles, which both views follow.

Gate netlist through a whole refresh
   The synthesised sequencer is about 3400 transistors. Clocked through a whole refresh beside the macro
   it simulated about 1.3 us a CPU minute and stopped with "timestep too small" at clock edges where
   its flops changed state. The supply testbench now simulates the gate netlist through reset, EN and
   16 clocks of its gated idle, which is the state it is in while the macro is awake, and drives the
   macro's phase inputs from bench sources.

Gate netlist beside the macro in the supply testbench
   The sequencer's gate netlist took 92 ms a time point against about 8 ms for the macro, and it was
   evaluated through all 60 us of the supply testbench although only 4 us of its idle were read. The
   run took 5.6 minutes. The sequencer now runs alone in supply_seq.sp through reset, EN and eight clocks
   of its gated idle, the macro runs without it, and javal/supply.py adds the shares. The pair takes
   about two minutes, and the active current at tt moved from 16.1506 to 16.1523 uA.

Guards closed with READY
   The wake handed over to the awake state with the guards and READY set on one clock. Closing the
   guards kicks an unloaded VOUT by about 1.5 mV for some nanoseconds, so at 0 pF the output left its
   0.5 mV band 4.75 us after EN, after READY, and the wake read 4.76 us. The guards now close four
   clocks before READY, and EN falling after that opens them first. The unloaded output is within
   0.005 mV of settled in the 0.5 us after READY (wake testbench at 0 pF, CI of 59780ce).

Sequencer testbench gaps
   Planted slips in copies of the RTL showed what the sequencer testbench let through: READY one clock
   late on wake (it accepted 4.5 to 5.0 us), a REFRESH edge kept pending for one clock instead of two, and
   EN dropped during the wake count, the hold moves or the settling clocks. The testbench now holds READY
   to 4.5 to 4.75 us at seven EN phases, tries REFRESH and EN two and three clocks apart, and drops EN at
   points of the wake, hold and settling. An abort that goes to SLEEP instead of IDLE still passes,
   because the outputs are the same.

Active current while refreshing
   The supply testbench read the macro only in its settled read state, and the sequencer only with its
   register clock gated, so the active row passed at 18.5 uA while the macro drew 23.4 uA sampling and
   22.8 uA from EN to READY at tt. Two causes added up. The sequencer's clock gate was open in every state
   but IDLE and AWAKE, so all of its flops ran at 4 MHz through each refresh and wake count (3.70 uA on
   the gate netlist). The output stage, with its drawn class-AB halves, drew 11.8 uA instead of the
   planned 10 uA, and about 1.3 uA more while VOUT sits at VCM in sampling. The long counts now advance
   on every fourth clock, from a prescaler on a gate of its own, and the flags take a third gate that
   opens only on an edge that moves one of them (1.62 uA counting). The replica sources mrps and mrns went
   from 2 to 1.8 um, which sets the output stage near 9.5 uA. The testbench now reads the sampling, the
   hold edge to READY and EN to READY as rows of their own: 18.77 uA refreshing, 18.24 uA waking and
   16.17 uA awake (supply testbench, signoff sim at tt). The internal mode's refresh current fell from
   26.3 to 21.6 uA with the same change, still over its row (second attempt on that row).

REFRESH low for one clock in a wake
   The first cut of the quarter-rate counting clocked refresh_last only on the register ticks, so a
   REFRESH that fell for one clock during a wake count and rose again was never seen as an edge, where
   the full-rate sequencer started a refresh. refresh_last now takes every edge on which it differs from
   the synchroniser, and the sequencer testbench drops REFRESH for one clock in a wake (4 failures on the
   first cut, none now).

Layout
------

These were seen in the kit's KLayout DRC and in Magic's extraction of the core, run through
``signoff run signoff/javal_core.toml --only drc,lvs,pex`` while the core was drawn.

Gate contact too close
   The kit's Magic generator places the poly contact of a 0.3 um by 0.45 um sg13_hv device so that its
   Metal1 comes 0.168 um from the drain contact's. KLayout flagged 128 M1.b errors that Magic's own DRC
   does not see. ``gate_to_polycont 0.26`` moves the contact 40 nm out and clears them.

Well around the n-tap
   The generator's PMOS well is only 1.24 um taller than the device, which left the painted hvntap beside
   it short of its 0.62 um enclosure (NW.e1). The well is now drawn at least 2 um tall.

Metal1 shield slits
   One Metal1 shield plate under the 163 um by 95 um array failed Slt.c, because Metal1 wider than 30 um
   needs slits. It is four strips on two spines now.

fb beside VG
   In the first track order fb's Metal3 track ran beside VG's, giving 4.4 fF from fb to VG against
   0.55 fF on fs, and VG moves when the guard follower sleeps. Grounded tracks on both sides of fs and fb
   brought it to 0.012 and 0.002 fF.

mt beside po
   mt's track ran 1.6 um from po's for about 60 um (5.8 fF), and po moves at the hold edge. mt now runs
   between the static rails, at 0.5 fF.

samp_h beside VG
   In the Metal4 channel VG's line ran beside samp_h's for the channel's whole height, 17.45 fF. The
   hold edge kicked VG just before the guards close onto the middle nodes (t's hold step −695 uV, and
   −517 uV with that capacitor removed, trim testbench deck outside CI). VG's line now runs between AVSS
   and AVDD, at 0.08 fF from samp_h.

Droop on the extracted core was the integration's
   The droop testbench read 0.032 mV/ms at tt and 70 C on the extracted core against 0.0066 mV/ms on
   the schematic, and removing wiring, junction areas or tightening reltol did not move it. The cause
   was the netlist. Magic extracts the trim array as 47 separate 2 um cap_cmim units on t, and each kit
   cap_cmim is a 55 mOhm resistor in series with its plate. On that netlist ngspice's integration does
   not keep the charge of the floating node t: at slow_cold and 0 C, where nothing leaks measurably, t
   ramped 6.9 mV/ms, and the output, which sees 1.2% of t through Cc, 0.079 mV/ms. The ramp did not move
   with abstol, chgtol or reltol, but it moved with the method and the largest step. The benches now
   simulate the extraction with the parallel units merged per plate (javal/extracted.py, signoff's
   extracted key), with gear integration and a largest step of 0.25 us in every transient. The hold
   row at 0 C (hold_drift) now reads at most 0.0090 mV/ms, and droop at 70 C reads 0.0040 to 0.0140
   mV/ms (droop testbench, extracted core, CI of 59780ce). Trapezoidal integration was tried and kept a
   floor twice as high (up to 0.0094 mV/ms at slow_cold and 0 C), and gear with maxord=1 stopped with
   "timestep too small" at the first edge.

Layout fault built through the extraction
   ``make layout`` first also wrote the merged core netlist through ``signoff extract``, which refuses a
   layout that does not match its schematic. The planted layout fault's build then failed, which signoff
   counts as no catch. The merged netlists are now their own target (``make netlists``), and the fault's
   build remakes only the layout, so LVS is what refuses it.

Supply rejection read a ramp as ripple
   The PSRR measure took one Fourier bin over one ripple period with nothing removed, so a slope of the
   held output read as ripple. At slow_cold the extracted core's ramp gave 27.0 uV of output "ripple"
   and 51.4 dB. Taking the ramp out first is no cure, because over one period the fitted ramp absorbs
   61% of a sine that is odd about the window's centre. The measure now fits the level, a ramp and the
   window's harmonics up to the eighth of the tone in one least-squares solve. On the same records it
   reads 62.3 dB at slow_cold.

Layout of the buffer, bias and drive
------------------------------------

These were seen in the kit's KLayout DRC and in Magic's extraction, run through
``signoff run`` on a configuration of the one block with ``--only drc,lvs,pex`` while it was drawn.

Open far end of the rppd meander
   LVS found the bias resistor with one terminal ("needs 2 nodes"). The kit's Magic snake generator
   leaves out the poly between the far end's contact and the body, a 0.13 um gap. Painting the poly in
   the parent cell was not enough, because SalBlock and pSD are derived per cell and the end then
   failed Sal.e. The script paints it inside the generated cell, and the finger count is even so that
   both ends sit on one side. The buffer's two 300 um resistors are ten straight segments joined by
   Metal1 instead, because its first try with the snake generator failed the same way.

EXTBlock notches between fingers
   The EXTBlock that the Makefile adds around each resistor body left 0.12 um notches between the
   fingers of a meander, against 0.31 um (EXTB.b). ``layout/extblock.py`` now grows the cover by 0.155 um
   more and shrinks it back, as Magic's own rules do, which fills the notches.

Capacitor sides clamped at 30 um
   Magic's cap_cmim generator silently clamps a side to 30 um, and LVS read the sampling pair's 31 um
   units as 3600 um2 against 3844. The units are drawn with ``wmax 31 lmax 31``. The deck allows a MIM
   of up to 5625 um2.

Gate via beside a drain line
   With gate and drain drops on one side of a row, the gate's via of a device shorter than 0.64 um came
   0.115 um from the passing drain line (84 M2.b errors in the buffer). Those devices take their gates
   on tracks on the far side of their row, as the core's do, and facing rows have tracks of their own.

TopMetal1 between xcgn units
   The gn buses and the spare units' straps sat closer than TopMetal1's 1.64 um spacing to other units'
   top plates (22 TM1.b errors). The rows of the xcgn array are 8.1 um apart and the buses 1.7 um out.

Long PMOS far from its tap
   The bias start-up's 40 um PMOS had p+ more than 20 um from its end tap (LU.a). Each has a tap strip
   along its length, with 0.65 um of well around it (NW.e1).

Thin PMOS read as pnpMPA
   LVS found pnpMPA devices where the drive's thin-oxide PMOS are. Magic writes nBuLay over every well
   that holds an n-tap, and on reading the GDS back it takes a well narrower than 2.28 um with p+ inside
   for a pnpMPA. The thin wells were 1.8 um tall and are 2.7 um now.

Metal2 stubs under minimum area
   Terminals tied by Metal1 into a tap strip kept only the generator's Metal2 via stub, 0.06 um2
   against 0.144 (M2.d). Each now has a 0.75 um Metal2 tail.

Quiescent current of the drawn class-AB pair
   With the buffer extracted the macro drew 18.5 uA awake at tt against 16.2 uA with the buffer a
   schematic. The class-AB control pair mabp and mabn is drawn as two 1 um halves, in common centroid
   with its 1 um replicas, where the schematic had one 2 um device, and the narrow-width effect of the
   halves sets 2.4 uA more quiescent current in the output stage. The schematic written with the halves
   draws 18.52 uA, and with the bias or the drive on its schematic the macro still draws 18.54 uA (supply
   testbench, tt, outside CI). The halves keep the loop's ratio a ratio of drawn units, so they stay, and
   the schematic now holds them. The row has 1.5 uA left.

Model wake at fast_hot
   With the buffer drawn the model's wake lies 13.6% over the transistor wake at fast_hot, against 4.8%
   before and a 15% row. The transistor wake fell from 1.68 to 1.52 us, 1.44 us on the schematic with the
   class-AB halves, while the model's slew and settle terms moved by less than 0.03 us. The cause is not
   traced and the margin stands in signoff/pending.

Metal3 notch between close via pads
   Two 0.4 um via pads on one 0.3 um Metal3 track less than 0.62 um apart left a notch between them
   (M3.b) in the drive, whose thin devices sit 0.63 um apart. The shared ``tracks`` step now fills the
   track to the pads' width between such pads. Of the other blocks only the bias has such a pair, and
   its extraction moved by 3 aF on nb.

Held charge in simulation
-------------------------

Magic extracts the trim array as 47 separate 2 um cap_cmim units on t, and each kit cap_cmim is a
55 mOhm resistor in series with its plate. On that netlist ngspice does not keep the charge of a
floating node: in a hold at slow_cold and 0 C, where nothing leaks measurably, t ramped 6.9 mV/ms and the
output 0.079 mV/ms, and the ramp moved with the integration method and the largest step but not with
abstol, chgtol or reltol. ``make netlists`` therefore writes the netlists that the testbenches simulate
(``javal/extracted.py``, given to signoff through the ``extracted`` key): the parallel units merged per plate
into one instance with m, every MOS with pre_layout = 1 because the kit's Magic rules add no
gate-to-diffusion capacitance, and the guard dummy's junctions computed from its drawn diffusion. Every
transient runs gear integration with a largest step of 0.25 us (``tests/test_settings.py`` holds the decks
and command benches to it).

The hold row at 0 C (hold_drift) checks the result: at 0 C the leakage is too small to move the output,
so what remains is the simulation's own error, which every held figure carries too. At slow_cold and
0 C, in the 1.1 ms sleeps with VOUT floating and pulled to AVSS (droop testbench, extracted core):

.. list-table::
   :header-rows: 1

   * - Drift, floating / pulled
     - Before: 47 units, 1 us largest step
     - CI of 59780ce
   * - output (droop measure)
     - −0.079 / −0.062 mV/ms
     - +0.0017 / +0.0039 mV/ms
   * - t
     - +6.94 / +5.52 mV/ms
     - +0.25 / +0.22 mV/ms
   * - fs
     - +0.015 / +0.010 mV/ms
     - +0.023 / +0.019 mV/ms
   * - fb
     - +2.38 / +1.98 mV/ms
     - +0.61 / +0.66 mV/ms
   * - ms, mb, mt
     - −0.001, +0.004, +0.003 / −0.008, +0.005, +0.004 mV/ms
     - −0.009, −0.007, 0.000 / −0.003, −0.011, 0.000 mV/ms

- The output's drift at 0 C was 0.002 to 0.009 mV/ms at the three corners (CI of 59780ce), and it moved
  by a few thousandths of a mV/ms between largest steps of 0.1, 0.25, 0.3 and 1 us. With all blocks
  drawn it reads 0.0005 to 0.0064 mV/ms (CI of bb15ea2). That is the floor under every droop figure, so
  the droop at tt and slow_cold (0.0070 and 0.0041 mV/ms at 70 C) cannot be told from zero. At fast_hot
  the pulled sleep reads 0.0152 mV/ms, above the floor.
- t still moves with the step (−0.57 to +0.49 mV/ms between the runs), so its drift is partly the
  integration's. Cc passes about 1.2% of it to the output, within the floor above.
- fs rises about 0.02 mV/ms at every corner and did not move with the step, the method or gmin. It is not
  the models' leakage. The leakage testbench pins the held nodes at their sleep levels in an operating
  point of the extracted core, buffer and bias, with the cap_cmim lines left out, and reads 0.04 to
  0.10 fA out of fs at 0 C at tt and slow_cold, or 0.00001 mV/ms on 5.1 pF (run at 0 and 70 C outside
  CI, on the tree that became this landing). fb, which follows the leaking cfb, couples onto fs through
  9.5 fF of wiring and explains about a quarter of it; the rest is the simulation's. fb is not bounded.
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

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Before
     - Mended PSRR measure on the 47 units, 1 us
     - Merged netlist, old measure
     - After
   * - droop at 70 C
     - tt
     - 0.029 mV/ms
     - 
     - 
     - 0.0076 mV/ms
   * - 
     - slow_cold
     - 0.076 mV/ms
     - 
     - 
     - 0.0040 mV/ms
   * - 
     - fast_hot
     - 0.047 mV/ms
     - 
     - 
     - 0.0140 mV/ms
   * - PSRR at 1 kHz
     - tt
     - 63.7 dB
     - 63.6 dB
     - 64.0 dB
     - 63.5 dB
   * - 
     - slow_cold
     - 51.4 dB
     - 62.3 dB
     - 62.4 dB
     - 62.3 dB
   * - 
     - fast_hot
     - 53.1 dB
     - 61.7 dB
     - 61.3 dB
     - 61.0 dB
   * - error at code 16
     - tt
     - −0.0075 mV
     - 
     - 
     - −0.0135 mV
   * - 
     - slow_cold
     - +0.0125 mV
     - 
     - 
     - +0.0096 mV
   * - 
     - fast_hot
     - −0.0133 mV
     - 
     - 
     - −0.0222 mV


The error at code 16 moves by up to 9 uV: the switches' full gate overlap adds about 5 uV to each hold
step, and VG's channel line, moved away from samp_h (17.45 to 0.08 fF), changes the kick that the
middle nodes take at the hold edge. The trim takes both out.

What the hold row at 0 C bounds was tested at the crossed corner sf, 3.6 V, DVDD 1.32 V and 0 C, where
an older tree (06043a0) read 0.0131 mV/ms with VOUT floating. On the drawn blocks of 5fe1b23 the droop
testbench reads 0.0024 mV/ms floating and 0.0026 pulled there. Run again with the largest step halved
to 0.125 us, it reads 0.0050 and −0.0010, so the figure moves with the step by up to 0.004 mV/ms. With
the short sleeps lengthened from 20 to 100 us it reads 0.0022 and 0.0017, within 0.001 of the first run,
so the buffer's state at wake after a short sleep adds less than that. The row therefore bounds the
simulation's own charge error together with whatever differs between a wake after a short and after a
long sleep, and its 0.01 mV/ms limit holds at that corner. These three runs used scratch copies of the
droop testbench (benches/crossed.toml with build/check configurations, outside CI).

Bandgap and internal mode
-------------------------

These were met while javal_bandgap, the internal refresh and their testbenches were designed, in the
bandgap testbench at the three corners and in scratch runs of the macro, none of them kept.

Ports joined by case
   The bandgap's ports were first planned as VTGT and VCM for the pins and vtgt and vcm for the core's
   inputs. SPICE folds case, so ngspice joined each pair and left the core's inputs on the pins. The
   core-side ports are named vtgt_sel and vcm_sel.

Dead operating point of the core
   The first sizing left the amplifier's tail at 3 mV at slow_cold, where the amplifier could not work,
   and plain operating points landed in the core's second, dead state. The pair and the tail were widened,
   the start-up's kick node is parked at AVDD once the core runs, and the bandgap testbench sweeps a
   bench current into the emitter node down to zero at each operating point.

Bandgap loop without compensation
   The emitter node eb (about 165 kOhm) and the pair's gate capacitance made a pole near 200 kHz, and the
   loop had 42 to 52 degrees. A 0.5 pF capacitor from the amplifier output to AVDD gives 61.7 to 66.6
   degrees. A capacitor to the emitter node was faster but dragged it negative at start-up, and slow_cold
   then took 13 us to start.

Start-up kick
   The first kick pulled the mirror gate to 0.2 V and the tap to 2 V, and NMOS switches in its path could
   not pass 1.5 to 2 V from a 3.0 V gate at slow_cold. A 20-unit replica of a mirror device fed through a
   resistor, switched by PMOS devices from an inverted start-up node, sets the gate near its working level.

Filter capacitor recharged at every start
   Connected to the tap from the start, the 4 pF filter capacitor loaded the tap's 2 MOhm, and start-up
   took over 30 us. S_hold keeps the capacitor off the tap until 10 to 15 us after bg_on, set by a mirror
   unit charging a capacitor. A first version latched by bg_fast was bistable in an operating point.

rhigh longer than drawn
   The kit's rhigh model takes 0.42 um of a 0.5 um drawn width, so R_f and R_v came out 10% long and
   were resized.

Bandgap filter left floating in the external mode
   With the bandgap off, its filter node and R_f formed an island that only junctions held. Every
   operating point of the macro then failed Newton's method, gmin stepping and source stepping, and the
   stability and noise testbenches stopped with the read loop at 0.40 V. An NMOS tie from the filter node
   to AVSS, on in the external mode, removes the island.

First internal refresh far from the tap
   After reset CS, CF and the 4 pF filter are at 0 V. When S_s and S_tgt close, the two taps, which source
   through megaohms of string, fall to 0.57 and 0.75 V and recover over about 100 us. With a 32 us coarse
   part the held output was 4.0 mV above the 1.2 V tap at tt and 9.1 mV at slow_cold (internal trim
   testbench, code 32). The first refresh after reset now keeps R_f shorted for 160 us, so it takes 426 us
   from bg_on to the hold edge. Later refreshes find the capacitors charged and keep to 282 us.

Cold internal refresh over its budget
   With 64 start-up clocks, a doubled coarse part and 1056 fine clocks, bg_on to the hold edge was 312 us
   on a later refresh, over its 300 us. The fine part was cut to 1000 clocks, about 3.4 time constants of
   R_f with CF, the filter capacitor and the tap's own resistance.

Sequencer current while counting
   Reading the sequencer's current through 32 clocks of an internal refresh on its gate netlist cost 16 to
   18 CPU minutes a run, and a first version stopped with "timestep too small" at a clock edge. The
   refresh figure has its own testbench over eight counted clocks, and the idle figure keeps its short run.
   That testbench too stopped with "timestep too small" at a clock edge 5 us in with REFRESH at 2.4 us,
   and ran with REFRESH at 2.65 us. The cause, stiffness of the gate netlist at its flops' edges, is not
   cured, only moved off the grid of this run.

Sequencer decks stopped at clock edges
   With the active current read while the sequencer counts, every gate-level deck stopped with
   "timestep too small" about 0.6 ns into a clock edge at tt: the external refresh on the old netlist at
   3.26 us, and the internal one on the quarter-rate netlist at 4.0 to 5.3 us. A PWL clock, another
   REFRESH time, method=trap, rshunt, a looser reltol and a shorter step each moved the stop or cured
   one run only. ``.option cshunt=1e-17`` (0.01 fF on every node) let every deck run on both netlists,
   and the counting current of the old netlist read 3.70 uA with it, as it did in the one run that got
   through without it. The three sequencer decks carry the option.

Leakage read from a transient operating point
   With its femtoampere tolerances tightened, the operating point of the sleeping core failed Newton's
   method, and ngspice fell back on a transient operating point. Its capacitor currents read as −4.8 to
   −5.7 pA into fs and fb, where the models leak 9 to 12 fA. The leakage testbench keeps ngspice's
   tolerances, allows 2000 iterations, and refuses a run whose log shows a transient operating point.

CI cost of the co-simulated clock
---------------------------------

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
  testbench 306 and now 263. The wake testbench moved onto the shared rig (``javal/wake.py``), which the
  model testbench's transistor wake also uses, so that both build the clock the same way.
- **The sequencer's supply current from a run of its own.** Its gate netlist costs about 92 ms a time
  point against 8 ms for the macro, and it ran through all 60 us of the supply testbench for the 4 us of
  idle that are read. It now runs alone through reset, EN and eight clocks of idle (benches/supply_seq.sp),
  and ``javal/supply.py`` adds its share to the macro's.

The 0.25 us largest step stays in every transient. Each one reads an output that the buffer drives from
the held nodes, except the supply runs, whose step the clock and the gate netlist set anyway. The decks
already saved only the nodes that their measures read, and the matrix load takes 85% of a wake run.

Every figure of the changed testbenches moved by less than a tenth of its margin; the rows of the other
testbenches read the same to the last digit. At the three corners (tt, slow_cold, fast_hot):

.. list-table::
   :header-rows: 1

   * - Row
     - 06043a0
     - a7ccbe4
   * - cycle error (mV)
     - 0.0079, 0.0185, 0.0071
     - 0.0076, 0.0189, 0.0071
   * - wake kick (mV)
     - 3.9473, 6.2579, 27.4998
     - 3.9441, 6.2616, 27.5059
   * - wake into 20 pF (us)
     - 2.2592, 3.0677, 1.6776
     - 2.2599, 3.0674, 1.6786
   * - wake unloaded and into 50 pF, worse (us)
     - 3.7584, 3.7574, 3.7577
     - 3.7585, 3.7574, 3.7664
   * - unloaded output after READY (mV)
     - 0.00115, 0.00499, 0.00151
     - 0.00114, 0.00494, 0.00150
   * - last departure to READY, 20 pF (us)
     - 2.4912, 1.6829, 3.0727
     - 2.4907, 1.6832, 3.0720
   * - the same, 0 and 50 pF, worse (us)
     - 0.9920, 0.9932, 0.9926
     - 0.9921, 0.9932, 0.9842
   * - model wake against transistors (%)
     - 3.822, 7.925, 4.824
     - 3.851, 7.915, 4.762
   * - active current at tt (uA)
     - 16.1506
     - 16.1523
   * - sleep current at tt and 70 C (nA)
     - 0.428606
     - 0.428589


The largest move is the unloaded wake at fast_hot, 8.7 ns against a margin of 1.24 us. The guards' kick
ends that wake, and its tail crosses the 0.5 mV band at a shallow slope, so a shift of a fraction of a
nanosecond in the guards' closing and a different time grid move the crossing by some nanoseconds. READY
moved by 0.3 ns at most, and now comes 4.7506 us after EN at every corner: the clock's event reaches the
sequencer at the bridge's threshold on the source's ramp, no longer behind a buffer whose delay follows
the corner. The cycle error's moves of 0.3 and 0.4 uV are below the simulation's own floor (the hold row
at 0 C).
