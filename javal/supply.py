"""Supply bench: the macro's currents awake and asleep, and the sequencer's idle current from a run of its own."""

from . import sim

MACRO = ["active_avdd_ua", "active_dvdd_ua", "sleep_na"]
SEQUENCER = ["sequencer_ua"]


def active_current(macro, sequencer):
    """Current from both rails awake, in uA: the analog rail, the drive's DVDD and the sequencer's DVDD."""
    return macro["active_avdd_ua"] + macro["active_dvdd_ua"] + sequencer["sequencer_ua"]


def main():
    folder = sim.signoff_files()[0]
    corner = sim.corner_parameters()
    macro = sim.printed(sim.run(sim.plain_deck("supply", corner, folder), "supply", folder), MACRO)
    sequencer = sim.printed(sim.run(sim.plain_deck("supply_seq", corner, folder), "supply_seq", folder), SEQUENCER)
    for name, value in {**macro, **sequencer}.items():
        print(f"{name} = {value:.6g}")
    print(f"active_ua = {active_current(macro, sequencer):.6g}")


if __name__ == "__main__":
    sim.bench_main(main, "supply")
