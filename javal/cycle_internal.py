"""Internal cycle bench: a refresh from the bandgap after reset, 1 ms asleep, wake, against the bandgap's tap."""

from . import measure, rig, sim

SLEEP = 1e-3
READY_LIMIT = 5e-6
WINDOW = 8e-6
HELD_LEAD = 10e-9
TAP = "xdut.xbandgap.v12"  # the bandgap's 1.2 V tap
REFRESH = 3e-6
# reset, EN at 2 us, REFRESH at 3 us; the first refresh after reset samples for 16 + 32 + 264 us
HOLD = REFRESH + 0.75e-6 + rig.BG_START + rig.FIRST_COARSE + rig.FINE
READY = HOLD + 4 * rig.STEP + rig.SETTLE


def schedule():
    """EN falls 2 us after READY and comes back 1 ms later, 1 ns after a clock edge."""
    sleep = READY + 2e-6
    wake = rig.clock_edge(sleep + SLEEP) + 1e-9
    en = [(2e-6, 1), (sleep, 0), (wake, 1)]
    refresh = [(REFRESH, 1), (REFRESH + 0.5e-6, 0)]
    clock = [(0, sleep + 4 * rig.STEP), (wake - rig.CLOCK_LEAD, wake + READY_LIMIT + rig.CLOCK_LEAD)]
    stimulus = rig.Stimulus(stop=wake + WINDOW + 0.5e-6, en=en, refresh=refresh, clock=clock, mode=1, pins=False)
    return stimulus, sleep, wake


def main():
    folder = sim.signoff_files()[0]
    stimulus, sleep, wake = schedule()
    vectors = ["VOUT", "READY", "EN", TAP]
    sim.run(rig.deck("cycle_internal", stimulus, 16, vectors, "cycle_internal.txt"), "cycle_internal", folder)
    times, columns = measure.read_table(folder / "cycle_internal.txt", vectors)
    logic_high = sim.corner_parameters()["dvdd"]

    tap = measure.mean(times, columns[TAP], HOLD - 20e-6, HOLD - 1e-6)
    ready_first = measure.crossing(times, columns["READY"], logic_high / 2, after=REFRESH)
    programmed = measure.mean(times, columns["VOUT"], sleep - 1.5e-6, sleep - 0.5e-6)
    en = measure.crossing(times, columns["EN"], logic_high / 2, after=wake - 20e-9)
    ready = measure.crossing(times, columns["READY"], logic_high / 2, after=en) - en
    if ready > READY_LIMIT:
        raise sim.SimulationError(f"READY rose {ready * 1e6:.3f} us after EN, later than 5 us")
    woken = measure.value_at(times, columns["VOUT"], en + 5e-6)
    after_ready = measure.worst_error(times, columns["VOUT"], tap, en + ready, en + WINDOW)
    kick = measure.wake_kicks(times, columns["VOUT"], [(en, en + ready)], HELD_LEAD)[0]
    print(f"tap_v = {tap:.6f}")
    print(f"first_ready_us = {(ready_first - REFRESH) * 1e6:.3f}")
    print(f"programmed_mv = {(programmed - tap) * 1e3:.4f}")
    print(f"ready_us = {ready * 1e6:.4f}")
    print(f"woken_mv = {(woken - tap) * 1e3:.4f}")
    print(f"after_ready_mv = {after_ready * 1e3:.4f}")
    print(f"wake_kick_mv = {kick * 1e3:.4f}")
    print(f"internal_cycle_mv = {max(abs(woken - tap), after_ready) * 1e3:.4f}")


if __name__ == "__main__":
    sim.bench_main(main, "cycle_internal")
