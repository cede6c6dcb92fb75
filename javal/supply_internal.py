"""Internal supply bench: currents awake and refreshing from the bandgap, the charge of one internal refresh,
the average at a 10 ms refresh interval, and the bandgap's share of the sleep current."""

from . import measure, rig, sim

START = 2e-6
PHASES = rig.refresh_phases(START, internal=True)
READY = rig.hold_edge(PHASES) + 4 * rig.STEP + rig.SETTLE
SLEEP = READY + 2e-6  # guard opens, and one clock later read and the enables fall
SLEEP_FROM, SLEEP_TO = SLEEP + 20e-6, SLEEP + 30e-6
# through R_f, well after the bandgap and the buffer have settled
FINE_FROM = rig.hold_edge(PHASES) - 40e-6
FINE_TO = FINE_FROM + 20e-6
INTERVAL = 10e-3
SEQUENCER = ["sequencer_ua"]


def phases():
    levels = {name: list(steps) for name, steps in PHASES.items()}
    levels["guard"].append((SLEEP, 0))
    for name in ("bias_on", "buf_on", "read"):
        levels[name].append((SLEEP + rig.STEP, 0))
    return levels


def average_current_ua(charge_nc, refresh_s, sleep_ua, interval_s=INTERVAL):
    """Average of one refresh's charge and sleep for the rest of the interval."""
    if not 0 < refresh_s < interval_s:
        raise measure.MeasureError(f"a refresh of {refresh_s * 1e6:.1f} us does not fit a {interval_s * 1e3:g} ms interval")
    return (charge_nc * 1e-9 + sleep_ua * 1e-6 * (interval_s - refresh_s)) / interval_s * 1e6


def bandgap_sleep_deck(header, netlist, corner):
    rest_low = ["bg_on_h", "bg_fast_h", "internal_h"] + [f"bgt{bit}_h" for bit in range(6)]
    rest_high = [name + "b" for name in rest_low]
    return "\n".join([
        "* javal bandgap asleep", rig.models(header), f'.include "{netlist}"',
        f".param vdd={corner['vdd']}", f".temp {corner['temp']}",
        "vavdd AVDD 0 PWL(0 0 1u {vdd})",
        *(f"v{name} {name} 0 0" for name in rest_low),
        *(f"v{name} {name} 0 PWL(0 0 1u {{vdd}})" for name in rest_high),
        "vvtgt VTGT 0 0", "vvcm VCM 0 0",
        "xbandgap AVDD 0 " + " ".join(f"{low} {high}" for low, high in zip(rest_low, rest_high))
        + " VTGT VCM vtgt_sel vcm_sel javal_bandgap",
        ".tran 0.1u 20u 0 0.25u uic", ".control", "save i(vavdd)", "run",
        "meas tran bandgap_sleep avg i(vavdd) from=15u to=20u",
        'let bandgap_sleep_na = -bandgap_sleep * 1e9', 'echo "bandgap_sleep_na = $&bandgap_sleep_na"',
        ".endc", ".end"]) + "\n"


def main():
    folder, header, netlist = sim.signoff_files()
    corner = sim.corner_parameters()
    # the bandgap's share of the sleep current, at 70 C where the sleep row is read
    sleep_share = sim.printed(sim.run(bandgap_sleep_deck(header, netlist, {**corner, "temp": 70.0}), "bandgap_sleep",
                                      folder), ["bandgap_sleep_na"])["bandgap_sleep_na"]
    print(f"bandgap_sleep_70c_na = {sleep_share:.4g}")

    stimulus = rig.Stimulus(stop=SLEEP_TO + 0.2e-6, phases=phases(), pins=False)
    vectors = ["i(vavdd)", "i(vdvdd)"]
    sim.run(rig.deck("supply_internal", stimulus, 16, vectors, "supply_internal.txt"), "supply_internal", folder)
    times, columns = measure.read_table(folder / "supply_internal.txt", vectors)
    avdd, dvdd = ([-value for value in columns[name]] for name in vectors)
    sequencer = sim.printed(sim.run(sim.plain_deck("supply_seq", corner, folder), "supply_seq", folder), SEQUENCER)
    sequencer.update(sim.printed(sim.run(sim.plain_deck("supply_seq_refresh", corner, folder), "supply_seq_refresh", folder),
                                 ["sequencer_refresh_ua"]))

    refreshing = {name: measure.mean(times, values, FINE_FROM, FINE_TO) * 1e6 for name, values in (("avdd", avdd), ("dvdd", dvdd))}
    refreshing_ua = refreshing["avdd"] + refreshing["dvdd"] + sequencer["sequencer_refresh_ua"]
    refresh_s = READY - START
    charge_nc = ((measure.mean(times, avdd, START, READY) + measure.mean(times, dvdd, START, READY)) * refresh_s * 1e9
                 + sequencer["sequencer_refresh_ua"] * 1e-6 * refresh_s * 1e9)
    sleep_ua = (measure.mean(times, avdd, SLEEP_FROM, SLEEP_TO) + measure.mean(times, dvdd, SLEEP_FROM, SLEEP_TO)) * 1e6
    sleep_ua += sequencer["sequencer_ua"]
    print(f"refreshing_avdd_ua = {refreshing['avdd']:.4g}")
    print(f"refreshing_dvdd_ua = {refreshing['dvdd']:.4g}")
    print(f"sequencer_refresh_ua = {sequencer['sequencer_refresh_ua']:.4g}")
    print(f"internal_refresh_ua = {refreshing_ua:.4g}")
    print(f"refresh_us = {refresh_s * 1e6:.4g}")
    print(f"refresh_charge_nc = {charge_nc:.4g}")
    print(f"sleep_total_ua = {sleep_ua:.4g}")
    print(f"internal_average_ua = {average_current_ua(charge_nc, refresh_s, sleep_ua):.4g}")


if __name__ == "__main__":
    sim.bench_main(main, "supply_internal")
