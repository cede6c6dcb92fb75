"""Wake bench: a refresh by the sequencer, 20 us asleep with VOUT pulled to AVSS, then EN, into the corner's load."""

import os

from . import measure, rig, sim

VECTORS = ["VOUT", "EN", "READY"]
SETTLE_BAND = 0.5e-3
AFTER_READY = 0.5e-6
COLD = rig.FIRST_SAMPLING - rig.SAMPLING  # the first refresh after reset samples this much longer
WAKE = rig.clock_edge(50e-6 + COLD) + 1e-9  # EN rises 1 ns after a clock edge
SLEEP = 30e-6 + COLD
STOP = WAKE + 14e-6

# The clock runs through reset, the refresh from REFRESH at 3 us and the sleep from EN at 46 us, then
# around the wake until READY, 4.75 us after EN at the latest.
CLOCK = [(0, SLEEP + 5 * rig.STEP), (WAKE - rig.CLOCK_LEAD, WAKE + 5e-6 + rig.CLOCK_LEAD)]

# output discharge while asleep, part of the testbench only
DISCHARGE = [
    "xdischarge VOUT discharge 0 0 sg13_hv_nmos w=2u l=0.45u ng=1 as=0.76p ad=0.76p ps=4.8u pd=4.8u",
    f"vdischarge discharge 0 PWL(0 0 {SLEEP + 2e-6:.12g} 0 {SLEEP + 2.1e-6:.12g} {{vdd}} {WAKE - 2e-6:.12g} {{vdd}} "
    f"{WAKE - 1.9e-6:.12g} 0)",
]


def stimulus():
    return rig.Stimulus(stop=STOP, en=[(2e-6, 1), (SLEEP, 0), (WAKE, 1)], refresh=[(3e-6, 1), (3.5e-6, 0)],
                        clock=CLOCK, extra=DISCHARGE)


def run(folder, cload):
    """Simulate the wake into a load and return its record of VOUT, EN and READY."""
    sim.run(rig.deck("wake", stimulus(), 16, VECTORS, "wake.txt", cload=cload), "wake", folder)
    return measure.read_table(folder / "wake.txt", VECTORS)


def settle_time(times, vout, en_pin, high):
    """Time from the EN edge until the output stays within 0.5 mV of its mean over the record's last 1 us."""
    en = measure.crossing(times, en_pin, high / 2, after=SLEEP)
    final = measure.mean(times, vout, times[-1] - 1e-6, times[-1])
    return measure.settle_time(times, vout, final, SETTLE_BAND, en, times[-1])


def figures(times, columns, high):
    """Settling from the EN edge to within 0.5 mV of the settled output, and the 20 to 80% slope.

    Also READY against that settling, and the largest departure from the settled output in the 0.5 us after READY.
    """
    vout = columns["VOUT"]
    en = measure.crossing(times, columns["EN"], high / 2, after=SLEEP)
    final = measure.mean(times, vout, times[-1] - 1e-6, times[-1])
    settle = settle_time(times, vout, columns["EN"], high)
    low = measure.crossing(times, vout, 0.2 * final, after=en)
    rise = measure.crossing(times, vout, 0.8 * final, after=low)
    ready = measure.crossing(times, columns["READY"], high / 2, after=en)
    after_ready = measure.worst_error(times, vout, final, ready, ready + AFTER_READY)
    return {
        "settle_us": settle * 1e6,
        "slope_v_per_us": 0.6 * final / (rise - low) * 1e-6,
        "ready_us": (ready - en) * 1e6,
        "settled_before_ready_us": (ready - en - settle) * 1e6,  # negative when the output leaves the band after READY
        "after_ready_mv": abs(after_ready) * 1e3,
        "settled_v": final,
    }


def main():
    folder = sim.signoff_files()[0]
    times, columns = run(folder, os.environ.get("SIGNOFF_CLOAD", "20p"))
    for name, value in figures(times, columns, sim.corner_parameters()["dvdd"]).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sim.bench_main(main, "wake")
