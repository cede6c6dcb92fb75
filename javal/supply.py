"""Supply bench: the macro's currents awake, asleep, waking and refreshing, and the sequencer's from runs of its own."""

from . import sim

ACTIVE_TEMP = 27.0  # the active rows, at the typical corner
MACRO = ["active_avdd_ua", "active_dvdd_ua", "sleep_na", "wake_macro_ua", "sampling_macro_ua", "settling_macro_ua"]


def active_current(macro, sequencer):
    """Current from both rails awake, in uA: the analog rail, the drive's DVDD and the sequencer's DVDD."""
    return macro["active_avdd_ua"] + macro["active_dvdd_ua"] + sequencer["sequencer_ua"]


def refresh_current(macro, sequencer):
    """Current from both rails in each part of a refresh with the sequencer counting, and the larger of the two."""
    parts = {name: macro[f"{name}_macro_ua"] + sequencer["sequencer_sampling_ua"] for name in ("sampling", "settling")}
    return {**{f"refresh_{name}_ua": value for name, value in parts.items()}, "refresh_ua": max(parts.values())}


def wake_current(macro, sequencer):
    """Current from both rails from EN to READY, the sequencer counting the wake as it counts a refresh."""
    return macro["wake_macro_ua"] + sequencer["sequencer_sampling_ua"]


def main():
    folder = sim.signoff_files()[0]
    corner = sim.corner_parameters()
    macro = sim.printed(sim.run(sim.plain_deck("supply", corner, folder), "supply", folder), MACRO)

    # The sleep row alone is read away from 27 C, and it takes the analog rail only, so the sequencer's
    # runs, most of the bench's cost, are made at 27 C alone.
    if corner["temp"] != ACTIVE_TEMP:
        for name, value in macro.items():
            print(f"{name} = {value:.6g}")
        return

    sequencer = sim.printed(sim.run(sim.plain_deck("supply_seq", corner, folder), "supply_seq", folder), ["sequencer_ua"])
    sequencer.update(sim.printed(sim.run(sim.plain_deck("supply_seq_sample", corner, folder), "supply_seq_sample", folder),
                                 ["sequencer_sampling_ua"]))
    for name, value in {**macro, **sequencer}.items():
        print(f"{name} = {value:.6g}")
    print(f"active_ua = {active_current(macro, sequencer):.6g}")
    for name, value in refresh_current(macro, sequencer).items():
        print(f"{name} = {value:.6g}")
    print(f"wake_ua = {wake_current(macro, sequencer):.6g}")


if __name__ == "__main__":
    sim.bench_main(main, "supply")
