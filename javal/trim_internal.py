"""Internal trim bench: both trims from the bandgap at 27 C and nominal supplies, then the held output at the corner."""

from . import measure, procedure, rig, sim

PROGRAM_START = 2e-6
PHASES = rig.refresh_phases(PROGRAM_START, internal=True, first=True)
READ_FROM = rig.hold_edge(PHASES) + 4 * rig.STEP + rig.SETTLE
READ_TO = READ_FROM + 1e-6
PROGRAM = rig.Stimulus(stop=READ_TO + 0.2e-6, phases=PHASES, pins=False)


def held_output(bg_code, code, production, name, temp=None):
    """Program the part from its bandgap at the codes and return the settled output in volts."""
    folder = sim.signoff_files()[0]
    record = f"{name}.txt"
    sim.run(rig.deck(name, PROGRAM, code, ["VOUT"], record, production, temp=temp, bg_code=bg_code), name, folder)
    times, columns = measure.read_table(folder / record, ["VOUT"])
    return measure.mean(times, columns["VOUT"], READ_FROM, READ_TO)


def production_trim():
    runs = iter(["read32", "read16", "read_bg", "verify"])
    return procedure.trim_internal(lambda bg_code, code: held_output(bg_code, code, True, next(runs)), rig.VTGT)


def main():
    result = production_trim()
    print(result.report())
    if sim.corner_parameters() == rig.PRODUCTION:
        held = result.residual_mv
    else:
        held = (held_output(result.bg_code, result.code, False, "corner") - rig.VTGT) * 1e3
    print(f"internal_held_signed_mv = {held:.4f}")
    print(f"internal_held_mv = {abs(held):.4f}")


if __name__ == "__main__":
    sim.bench_main(main, "trim_internal")
