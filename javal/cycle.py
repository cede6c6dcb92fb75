"""Cycle bench: production trim, then program, sleep 1 ms, wake, at the corner, twice."""

from . import measure, rig, sim, trim

SLEEP = 1e-3
READY_LIMIT = 5e-6  # READY must be up by the specified wake time
WINDOW = 8e-6  # error is followed from READY to this long after EN
HELD_LEAD = 10e-9  # the held VOUT is read this long before the EN edge


COLD = rig.FIRST_SAMPLING - rig.SAMPLING  # the first refresh after reset samples this much longer
PROGRAMMED = (26e-6 + COLD, 27e-6 + COLD)  # held output read after the first refresh


def schedule():
    """Pin events of the run and the two wake times: EN 1 ns after a clock edge, then 1 ns before one.

    VCM and VTGT are removed in each sleep and come back only for the second refresh. The clock runs in
    bursts while the sequencer acts: from reset through the first refresh and into sleep, around each wake
    until READY, and through the second refresh into sleep.
    """
    first_wake = rig.clock_edge(28.75e-6 + COLD + SLEEP) + 1e-9
    second_wake = rig.clock_edge(first_wake + 32.75e-6 + SLEEP) - 1e-9
    en = [(2e-6, 1), (28e-6 + COLD, 0), (first_wake, 1), (first_wake + 32e-6, 0), (second_wake, 1)]
    refresh = [(3e-6, 1), (3.5e-6, 0), (first_wake + 9.5e-6, 1), (first_wake + 10e-6, 0)]
    sources = [(30e-6 + COLD, 0), (first_wake + 9e-6, 1), (first_wake + 34e-6, 0)]
    clock = [(0, 29.3e-6 + COLD), (first_wake - rig.CLOCK_LEAD, first_wake + READY_LIMIT + rig.CLOCK_LEAD),
             (first_wake + 9.5e-6 - rig.CLOCK_LEAD, first_wake + 32.75e-6 + rig.CLOCK_LEAD),
             (second_wake - rig.CLOCK_LEAD, second_wake + READY_LIMIT + rig.CLOCK_LEAD)]
    stimulus = rig.Stimulus(stop=second_wake + WINDOW + 0.5e-6, en=en, refresh=refresh, clock=clock,
                            vcm=[(time, level * rig.VCM) for time, level in sources],
                            vtgt=[(time, level * rig.VTGT) for time, level in sources])
    return stimulus, [first_wake, second_wake]


def wake_figures(times, columns, planned, logic_high, label):
    en = measure.crossing(times, columns["EN"], logic_high / 2, after=planned - 20e-9)
    ready = measure.crossing(times, columns["READY"], logic_high / 2, after=en) - en
    if ready > READY_LIMIT:
        raise sim.SimulationError(f"wake {label}: READY rose {ready * 1e6:.3f} us after EN, later than 5 us")
    woken = (measure.value_at(times, columns["VOUT"], en + 5e-6) - rig.VTGT) * 1e3
    after_ready = measure.worst_error(times, columns["VOUT"], rig.VTGT, en + ready, en + WINDOW) * 1e3
    kick = measure.wake_kicks(times, columns["VOUT"], [(en, en + ready)], HELD_LEAD)[0] * 1e3
    print(f"ready_{label}_us = {ready * 1e6:.4f}")
    print(f"woken_{label}_mv = {woken:.4f}")
    print(f"after_ready_{label}_mv = {after_ready:.4f}")
    print(f"wake_kick_{label}_mv = {kick:.4f}")
    return max(abs(woken), abs(after_ready)), kick


def main():
    result = trim.production_trim()
    print(result.report())
    folder = sim.signoff_files()[0]
    stimulus, wakes = schedule()
    vectors = ["VOUT", "READY", "EN"]
    sim.run(rig.deck("cycle", stimulus, result.code, vectors, "cycle.txt"), "cycle", folder)
    times, columns = measure.read_table(folder / "cycle.txt", vectors)
    programmed = (measure.mean(times, columns["VOUT"], *PROGRAMMED) - rig.VTGT) * 1e3
    print(f"programmed_mv = {programmed:.4f}")
    logic_high = sim.corner_parameters()["dvdd"]
    figures = [wake_figures(times, columns, planned, logic_high, label) for planned, label in zip(wakes, "ab")]
    errors, kicks = zip(*figures)
    print(f"error_mv = {max(errors):.4f}")
    print(f"wake_kick_mv = {max(kicks):.4f}")


if __name__ == "__main__":
    sim.bench_main(main, "cycle")
