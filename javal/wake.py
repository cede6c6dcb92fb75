"""Wake bench: a refresh by the sequencer, 20 us asleep with VOUT pulled to AVSS, then EN, into the corner's load."""

import os

from . import measure, post, rig, sim

VECTORS = ["VOUT", "EN", "READY"]
WAKE = rig.clock_edge(50e-6) + 1e-9  # EN rises 1 ns after a clock edge
SLEEP = 30e-6
STOP = WAKE + 14e-6

# The clock runs through reset, the refresh from REFRESH at 3 us and the sleep from EN at 30 us, then
# around the wake until READY, 4.75 us after EN at the latest.
CLOCK = [(0, SLEEP + 5 * rig.STEP), (WAKE - rig.CLOCK_LEAD, WAKE + 5e-6 + rig.CLOCK_LEAD)]

# output discharge while asleep, part of the testbench only
DISCHARGE = [
    "xdischarge VOUT discharge 0 0 sg13_hv_nmos w=2u l=0.45u ng=1 as=0.76p ad=0.76p ps=4.8u pd=4.8u",
    f"vdischarge discharge 0 PWL(0 0 32u 0 32.1u {{vdd}} {WAKE - 2e-6:.12g} {{vdd}} {WAKE - 1.9e-6:.12g} 0)",
]


def stimulus():
    return rig.Stimulus(stop=STOP, en=[(2e-6, 1), (SLEEP, 0), (WAKE, 1)], refresh=[(3e-6, 1), (3.5e-6, 0)],
                        clock=CLOCK, extra=DISCHARGE)


def run(folder, cload):
    """Simulate the wake into a load and return its record of VOUT, EN and READY."""
    sim.run(rig.deck("wake", stimulus(), 16, VECTORS, "wake.txt", cload=cload), "wake", folder)
    return measure.read_table(folder / "wake.txt", VECTORS)


def main():
    folder = sim.signoff_files()[0]
    run(folder, os.environ.get("SIGNOFF_CLOAD", "20p"))
    post.wake(folder)


if __name__ == "__main__":
    sim.bench_main(main, "wake")
