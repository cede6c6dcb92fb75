"""Decks of the whole macro for the command benches, driven by the sequencer RTL or by phase sources."""

import dataclasses
import os

from . import sim

CLOCK_PERIOD = 250e-9
CLOCK_DELAY = 10e-9  # the first clock rise starts here; its 50% point is 1 ns later
EDGE = 2e-9  # clock edge
# Pin edges are 3 ns so that their corners never fall on a clock corner or 50% point: near-coincident
# breakpoints made ngspice step back in time behind the Icarus bridge.
PIN_EDGE = 3e-9
# The rows apply at VREF = 1.2 V; the VREF range runs set the corner parameter vref.
VTGT = float(os.environ.get("SIGNOFF_VREF", "1.2"))
VCM = VTGT + 0.4
PRODUCTION = {"vdd": 3.3, "dvdd": 1.2, "temp": 27.0}  # conditions of the production trim
# Every transient of the project steps at most 0.25 us, with gear integration: with longer steps the
# floating storage nodes lose charge in the integration itself (the hold run at 0 C shows it).
LARGEST_STEP = 0.25e-6


def clock_edge(after):
    """50% time of the first CLK rise at or after a time."""
    first = CLOCK_DELAY + EDGE / 2
    count = max(0, -(-(after - first) // CLOCK_PERIOD))
    return first + count * CLOCK_PERIOD


def pwl(levels):
    """PWL text from (time, volts) pairs, each step given a 3 ns edge centred on the time given."""
    points, last = ["0", str(levels[0][1])], levels[0][1]
    for time, level in levels[1:]:
        points += [f"{time - PIN_EDGE / 2:.12g}", str(last), f"{time + PIN_EDGE / 2:.12g}", str(level)]
        last = level
    return "PWL(" + " ".join(points) + ")"


def ramps(levels, width=1e-6):
    """PWL text that ramps between levels over 'width' ending at each time given."""
    points, last = ["0", str(levels[0][1])], levels[0][1]
    for time, level in levels[1:]:
        points += [f"{time - width:.12g}", str(last), f"{time:.12g}", str(level)]
        last = level
    return "PWL(" + " ".join(points) + ")"


def models(header):
    """The corner's model header less its temperature and supplies, which each deck sets itself."""
    kept = [line for line in header.read_text().split("\n")
            if not line.lower().startswith((".temp", ".param vdd=", ".param dvdd="))]
    return "\n".join(kept)


PHASES = ["bias_on", "buf_on", "samp", "guard", "tgt", "trim_apply", "read", "bg_on", "bg_fast", "internal"]
STEP = 250e-9  # one sequencer clock between the moves of the hold edge
CLOCK_LEAD = 2 * STEP  # a clock burst starts this long ahead of a pin edge and runs this long past the last act
SAMPLING = 16e-6
FIRST_SAMPLING = 32e-6  # the first refresh after reset starts from a cold output
SETTLE = 4e-6
WAKE_GUARD = 14 * STEP  # a wake's guards close 3.5 us after EN at the earliest, 1 us before READY
# internal refresh: the bandgap's start-up, then the sampling with R_f shorted, then through R_f
BG_START = 16e-6
COARSE = 16e-6
FIRST_COARSE = 160e-6
FINE = 250e-6


def refresh_phases(start, internal=False, first=False):
    """Phase levels of one refresh as the sequencer drives them: (time, level) lists from the rest state.

    An internal refresh samples from the bandgap once it has started, and the first refresh after reset
    samples longer in either mode.
    """
    if internal:
        sample = start + BG_START
        fine = sample + (FIRST_COARSE if first else COARSE)
        hold = fine + FINE
    else:
        sample = start
        hold = start + (FIRST_SAMPLING if first else SAMPLING)
    phases = {
        "bias_on": [(0, 0), (start, 1)],
        "buf_on": [(0, 0), (start, 1)],
        "samp": [(0, 0), (sample, 1), (hold, 0)],
        "guard": [(0, 0), (hold + STEP, 1)],
        "trim_apply": [(0, 1), (sample, 0), (hold + 2 * STEP, 1)],
        "tgt": [(0, 0), (sample, 1), (hold + 3 * STEP, 0)],
        "read": [(0, 0), (hold + 4 * STEP, 1)],
    }
    if internal:
        phases["bg_on"] = [(0, 0), (start, 1), (hold + 4 * STEP, 0)]
        phases["bg_fast"] = [(0, 0), (start, 1), (fine, 0)]
        phases["internal"] = [(0, 0), (start, 1)]
    return phases


def hold_edge(phases):
    """Time at which samp opens."""
    return phases["samp"][-1][0]


def phase_sources(phases, logic_high):
    """Bench sources for the ten phase inputs, which rig_phase.spice buffers into the macro."""
    return [f"vph_{name} ph_{name} 0 " + pwl([(time, level * logic_high) for time, level in phases.get(name, [(0, 0)])])
            for name in PHASES]


@dataclasses.dataclass
class Stimulus:
    """Pin events of one run: (time, level) pairs after the first, which holds from time 0.

    With phases the ten phase inputs come from bench sources and the sequencer is left out;
    otherwise the sequencer RTL runs from en, refresh and the clock bursts.
    """

    stop: float
    vcm: list = dataclasses.field(default_factory=list)
    vtgt: list = dataclasses.field(default_factory=list)
    phases: dict = None
    en: list = dataclasses.field(default_factory=list)
    refresh: list = dataclasses.field(default_factory=list)
    clock: list = dataclasses.field(default_factory=list)  # (start, stop) of each clock burst
    reset_release: float = 1.5e-6  # supplies ramp up over the first microsecond
    mode: int = 0  # the MODE pin, static
    pins: bool = True  # False holds the VCM and VTGT pins at 0 V throughout, as in the internal mode
    extra: list = dataclasses.field(default_factory=list)  # bench lines of the run's own


def clock_source(bursts):
    """A PWL source that clocks only inside the bursts, in phase with one free-running 4 MHz clock.

    Each corner of each edge is a PWL point, so that ngspice lands on every edge. A clock costs about 30
    time points, so long sleeps run with the clock held low. PULSE sources with a delay of tens of
    microseconds lose the breakpoints at the ends of their edges after the first pulse, and then step
    8 ns past an edge.
    """
    points, last = ["0 0"], -1.0
    for start, stop in bursts:
        first = clock_edge(start) - EDGE / 2
        count = int((stop - first) // CLOCK_PERIOD) + 1
        if first <= last:
            raise ValueError(f"clock burst from {start:g} s overlaps the one before")
        for index in range(count):
            rise = first + index * CLOCK_PERIOD
            fall = rise + CLOCK_PERIOD / 2
            points += [f"{rise:.12g} 0", f"{rise + EDGE:.12g} {{dvdd}}", f"{fall - EDGE:.12g} {{dvdd}}", f"{fall:.12g} 0"]
            last = fall
    lines = [" ".join(points[index:index + 8]) for index in range(0, len(points), 8)]
    return "vclk CLK 0 PWL(" + "\n+ ".join(lines) + ")"


def sequencer(stimulus, folder, logic_high):
    """The sequencer RTL in Icarus with its pins driven by the stimulus."""
    link = sim.cosim_link(folder)
    return [
        sim.project_text(sim.ROOT / "benches" / "javal_seq_cosim.spice").replace(str(sim.COSIM_MODEL), f"./{link.name}"),
        "xseq DVDD CLK RST_N EN REFRESH MODE READY bias_on buf_on samp guard tgt trim_apply read bg_on bg_fast internal",
        "+ javal_seq_cosim",
        f"vmode MODE 0 {stimulus.mode * logic_high}",
        clock_source(stimulus.clock),
        "vrst RST_N 0 " + pwl([(0, 0), (stimulus.reset_release, logic_high)]),
        "ven EN 0 " + pwl([(0, 0)] + [(time, level * logic_high) for time, level in stimulus.en]),
        "vrefresh REFRESH 0 " + pwl([(0, 0)] + [(time, level * logic_high) for time, level in stimulus.refresh]),
    ]


def probe(vector):
    """A saved vector: a node name, or an expression such as i(vavdd) as it stands."""
    return vector if "(" in vector else f"v({vector})"


def deck(name, stimulus, code, vectors, record, production=False, temp=None, cload="20p", bg_code=32):
    """The deck of one run. production holds 27 C and nominal supplies whatever the corner; temp sets another temperature."""
    folder, header, netlist = sim.signoff_files()
    corner = dict(PRODUCTION if production else sim.corner_parameters())
    if temp is not None:
        corner["temp"] = temp
    if stimulus.phases:
        drive = [sim.project_text(sim.ROOT / "benches" / "rig_phase.spice"), *phase_sources(stimulus.phases, corner["dvdd"])]
    else:
        drive = sequencer(stimulus, folder, corner["dvdd"])
    lines = [
        f"* javal {name}",
        models(header),
        f'.include "{netlist}"',
        f'.include "{os.path.expandvars(sim.STDCELLS)}"',
        f'.include "{sim.ROOT / "cells" / "javal.spice"}"',
        f".param vdd={corner['vdd']} dvdd={corner['dvdd']} code={code} bgcode={bg_code} cload={cload}",
        f".temp {corner['temp']}",
        "vavdd AVDD 0 PWL(0 0 1u {vdd})",
        "vdvdd DVDD 0 PWL(0 0 1u {dvdd})",
        sim.project_text(sim.ROOT / "benches" / "rig.spice"),
        *drive,
        "vvcm vcm_src 0 " + (ramps([(0, VCM)] + list(stimulus.vcm)) if stimulus.pins else "0"),
        "vvtgt vtgt_src 0 " + (ramps([(0, VTGT)] + list(stimulus.vtgt)) if stimulus.pins else "0"),
        *stimulus.extra,
        # The run starts from zero as the chip powers up: the operating point of the whole macro with its
        # floating storage nodes does not converge reliably, and the power-up is the real start anyway.
        f".tran 1u {stimulus.stop:.12g} 0 {LARGEST_STEP:.12g} uic",
        ".control",
        "save " + " ".join(probe(vector) for vector in vectors),
        "run",
        f"wrdata {record} " + " ".join(probe(vector) for vector in vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"
