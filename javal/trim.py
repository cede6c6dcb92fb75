"""Trim bench: the production procedure at 27 C and nominal supplies, then the held error at the corner."""

from . import measure, procedure, rig, sim

# The phases come from bench sources in the sequencer's order and spacing, so no clock runs. A part is
# trimmed from its first refresh after reset, which samples longer.
PROGRAM_START = 2e-6
PHASES = rig.refresh_phases(PROGRAM_START, first=True)
READ_FROM = rig.hold_edge(PHASES) + 4 * rig.STEP + rig.SETTLE
READ_TO = READ_FROM + 1e-6
PROGRAM = rig.Stimulus(stop=READ_TO + 0.2e-6, phases=PHASES)


def held_output(code, production, name):
    """Program the part at a code and return the settled output in volts."""
    folder = sim.signoff_files()[0]
    record = f"{name}.txt"
    sim.run(rig.deck(name, PROGRAM, code, ["VOUT"], record, production), name, folder)
    times, columns = measure.read_table(folder / record, ["VOUT"])
    return measure.mean(times, columns["VOUT"], READ_FROM, READ_TO)


def production_trim():
    runs = iter(["read16", "verify"])
    return procedure.trim(lambda code: held_output(code, True, next(runs)), rig.VTGT)


def corner_is_production():
    return sim.corner_parameters() == rig.PRODUCTION


def main():
    result = production_trim()
    print(result.report())
    if corner_is_production():
        held = result.residual_mv
    else:
        held = (held_output(result.code, False, "corner") - rig.VTGT) * 1e3
    print(f"held_error_signed_mv = {held:.4f}")
    print(f"held_error_mv = {abs(held):.4f}")


if __name__ == "__main__":
    sim.bench_main(main, "trim")
