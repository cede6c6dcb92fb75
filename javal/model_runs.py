"""Model testbench: block runs give the model's parameters, and a transistor wake is compared with its wake time."""

import math

from . import measure, model, post, rig, sim, wake

HOT = 70.0  # droop is taken at the top of the temperature range
VECTORS = ["VOUT", "ph_bias_on", "ph_buf_on", "xdut.bias_on_h", "xdut.buf_on_h", "xdut.nb", "xdut.xbuf.gp",
           "xdut.xbuf.gn", "xdut.xcore.fs", "xdut.xcore.fb", "xdut.xcore.cfb"]
NAMES = ["VOUT", "ph_bias_on", "ph_buf_on", "bias_on_h", "buf_on_h", "nb", "gp", "gn", "fs", "fb", "cfb"]

# BLOCK RUN TIMES
BIAS_ON = 2e-6
REFRESH = 5e-6  # sampling, then the hold edge one clock a move
HOLD = REFRESH + rig.SAMPLING
READ = HOLD + 4 * rig.STEP
HELD = READ + 4e-6  # held readings end here
STEP_DOWN, STEP_UP = READ + 4e-6, READ + 7e-6  # buffer step through a bench capacitor on fs, a run of its own
SLEEP = READ + 6e-6  # guard opens, then everything else a clock later
WAKE = SLEEP + 3e-6  # bias, buffer and read together, output held
STOP = WAKE + 4e-6
STEP_V = 0.8  # input step of the buffer, well inside both rails
STARTED = 0.1  # a node has started when it lies within this share of its swing from its settled level

# HOLD RUN TIMES
# The output is read 9 us after S_read closes, as in the droop testbench: read sooner, the tail of the
# read loop's settling enters the first shift and moves the droop by a third at tt.
HOLD_SLEEP = READ + 10e-6
SHORT_SLEEP = 20e-6
LONG_SLEEP = 320e-6


def refresh():
    """Phase levels of a refresh at REFRESH as the sequencer drives it, bias already on."""
    return {
        "bias_on": [(0, 0), (BIAS_ON, 1)],
        "buf_on": [(0, 0), (REFRESH, 1)],
        "samp": [(0, 0), (REFRESH, 1), (HOLD, 0)],
        "guard": [(0, 0), (HOLD + rig.STEP, 1)],
        "trim_apply": [(0, 1), (REFRESH, 0), (HOLD + 2 * rig.STEP, 1)],
        "tgt": [(0, 0), (REFRESH, 1), (HOLD + 3 * rig.STEP, 0)],
        "read": [(0, 0), (READ, 1)],
    }


def sleeps(phases, first, lengths, bias_sleeps):
    """Sleeps from 'first' on, 10 us apart: guard opens, the rest a clock later; guard closes 3.5 us after each wake."""
    awake = ["buf_on", "read"] + (["bias_on"] if bias_sleeps else [])
    start, wakes = first, []
    for length in lengths:
        for name in awake:
            phases[name] += [(start + rig.STEP, 0), (start + length, 1)]
        phases["guard"] += [(start, 0), (start + length + rig.WAKE_GUARD, 1)]
        wakes.append((start + rig.STEP, start + length))
        start += length + 10e-6
    return wakes


def started(times, values, start, stop):
    """Time after start at which a node comes within STARTED of its swing from its level at start to its settled level."""
    first = measure.value_at(times, values, start)
    final = measure.mean(times, values, stop - 0.5e-6, stop)
    return measure.settle_time(times, values, final, STARTED * abs(final - first), start, stop)


def slew(times, vout, start, stop):
    """20 to 80% slope of the output's rise after start."""
    low, high = measure.value_at(times, vout, start), measure.mean(times, vout, stop - 0.5e-6, stop)
    rise = measure.crossing(times, vout, low + 0.2 * (high - low), after=start)
    top = measure.crossing(times, vout, low + 0.8 * (high - low), after=rise)
    return 0.6 * (high - low) / (top - rise)


def blocks(folder, corner):
    """Enable delay, hold edge, and a wake of bias, buffer and S_read together with the output held."""
    phases = refresh()
    sleeps(phases, SLEEP, [WAKE - SLEEP], bias_sleeps=True)
    stimulus = rig.Stimulus(stop=STOP, phases=phases)
    sim.run(rig.deck("blocks", stimulus, 16, VECTORS, "blocks.txt"), "blocks", folder)
    times, columns = measure.read_table(folder / "blocks.txt", NAMES)
    logic, analog = corner["dvdd"] / 2, corner["vdd"] / 2

    def mean_before(node, at):
        return measure.mean(times, columns[node], at - 0.27e-6, at - 0.02e-6)

    def difference(first, second, at):
        return mean_before(first, at) - mean_before(second, at)

    # ENABLE
    bias_input = measure.crossing(times, columns["ph_bias_on"], logic, after=BIAS_ON - 10e-9)
    bias_shifted = measure.crossing(times, columns["bias_on_h"], analog, after=bias_input)

    # HOLD EDGE
    # The sampled level is read before samp falls, the held one after the output has settled in read.
    fs_step = mean_before("fs", HELD) - mean_before("fs", HOLD)
    cf_step = difference("fb", "cfb", HELD) - difference("fb", "cfb", HOLD)
    offset_step = difference("fb", "fs", HELD) - difference("fb", "fs", HOLD)
    read_out = mean_before("VOUT", HELD)

    # WAKE WITH THE OUTPUT HELD
    wake_input = measure.crossing(times, columns["ph_buf_on"], logic, after=WAKE - 10e-9)
    wake_shifted = measure.crossing(times, columns["buf_on_h"], analog, after=wake_input)
    end = times[-1]
    bias = started(times, columns["nb"], wake_shifted, end)
    gates = max(started(times, columns[gate], wake_shifted, end) for gate in ("gp", "gn"))
    return {"enable_s": wake_shifted - wake_input, "bias_s": bias, "holdoff_s": gates - bias, "step_v": read_out,
            "fs_step_v": fs_step, "cf_step_v": cf_step, "offset_step_v": offset_step,
            "diagnostics": {"bias_enable_us": (bias_shifted - bias_input) * 1e6,
                            "run_held_step_mv": (read_out - rig.VTGT) * 1e3}}


def buffer_step(folder):
    """20 to 80% slope of the awake read loop's output after a step of fs from a bench capacitor.

    A run of its own, because the bench capacitor on fs would take most of S_s's charge at the hold edge.
    """
    source = rig.pwl([(0, 0), (STEP_DOWN, -STEP_V), (STEP_UP, 0)])
    # 50 pF against CS moves fs by 0.9 of the source's step
    extra = ["vstep step 0 " + source, "cstep step xdut.xcore.fs 50p"]
    stimulus = rig.Stimulus(stop=STEP_UP + 3e-6, phases=refresh(), extra=extra)
    sim.run(rig.deck("step", stimulus, 16, ["VOUT"], "step.txt"), "step", folder)
    times, columns = measure.read_table(folder / "step.txt", ["VOUT"])
    return slew(times, columns["VOUT"], STEP_UP, times[-1])


def hold(folder):
    """Output-referred drift between a short and a long sleep at 70 C, with node drifts as diagnostics."""
    phases = refresh()
    wakes = sleeps(phases, HOLD_SLEEP, [SHORT_SLEEP, LONG_SLEEP], bias_sleeps=True)
    stimulus = rig.Stimulus(stop=wakes[-1][1] + 9e-6, phases=phases)
    sim.run(rig.deck("hold", stimulus, 16, VECTORS, "hold.txt", temp=HOT), "hold", folder)
    times, columns = measure.read_table(folder / "hold.txt", NAMES)
    before = measure.mean(times, columns["VOUT"], HOLD_SLEEP - 1e-6, HOLD_SLEEP)
    levels = [post.settled(times, columns["VOUT"], rise) for _, rise in wakes]
    droop = measure.droop_per_ms(levels[0] - before, levels[1] - levels[0], LONG_SLEEP - SHORT_SLEEP)  # mV/ms is V/s
    fall, rise = wakes[1]

    def drift(node):
        early, late = fall + 0.5e-6, rise - 0.5e-6
        return (measure.value_at(times, columns[node], late) - measure.value_at(times, columns[node], early)) / (late - early)

    return droop, {"fs_drift_mv_per_ms": drift("fs"), "fb_drift_mv_per_ms": drift("fb")}


def loop(folder, corner):
    """Crossover and phase margin of the read loop at 20 pF, from the stability testbench."""
    log = sim.run(sim.plain_deck("stability", corner, folder), "loop", folder)
    figures = sim.printed(log, ["read_ugf_hz", "read_pm_deg"])
    return figures["read_ugf_hz"], figures["read_pm_deg"]


def noise(folder, corner):
    """Noise frozen by a refresh and the output's 0.1 to 10 Hz noise, from the noise testbench."""
    log = sim.run(sim.plain_deck("noise", corner, folder), "noise", folder)
    figures = sim.printed(log, ["sampled_uv_rms", "noise_uv_rms"])
    return figures["sampled_uv_rms"] * 1e-6, figures["noise_uv_rms"] * 1e-6


def transistor_wake(folder, corner):
    """The wake testbench itself: EN to within 0.5 mV into 20 pF, output and bias from off."""
    times, columns = wake.run(folder, "20p")
    return wake.settle_time(times, columns["VOUT"], columns["EN"], corner["dvdd"])


def main():
    folder = sim.signoff_files()[0]
    corner = sim.corner_parameters()
    found = blocks(folder, corner)
    diagnostics = found.pop("diagnostics")
    slope = buffer_step(folder)
    droop, drifts = hold(folder)
    crossover, margin = loop(folder, corner)
    sampled, lf_noise = noise(folder, corner)
    parameters = model.Parameters(**found, slew_v_per_s=slope, crossover_hz=crossover, phase_margin_deg=margin, sampled_noise_v=sampled,
                                  lf_noise_v=lf_noise, droop_v_per_s=droop, temp_c=corner["temp"])
    for name, value in vars(parameters).items():
        print(f"{name} = {value:.6g}")
    for name, value in {**diagnostics, **drifts}.items():
        print(f"{name} = {value:.6g}")

    modelled = model.wake_time(parameters)
    for name, value in model.wake_intervals(parameters).items():
        print(f"{name}_us = {value * 1e6:.4f}")
    print(f"held_step_mv = {model.held_step(parameters) * 1e3:.4f}")
    print(f"trimmed_error_mv = {model.trimmed_error(parameters) * 1e3:.4f}")
    print(f"sampled_noise_uv_rms = {model.sampled_noise(parameters) * 1e6:.3f}")
    print(f"ktc_5pf_uv_rms = {model.ktc_noise(5e-12, corner['temp']) * 1e6:.3f}")
    print(f"droop_mv_per_ms = {droop:.5f}")
    print(f"residual_5us_mv = {model.wake_residual(parameters) * 1e3:.5f}")

    measured = transistor_wake(folder, corner)
    print(f"model_wake_us = {modelled * 1e6:.4f}")
    print(f"transistor_wake_us = {measured * 1e6:.4f}")
    print(f"wake_error_pct = {100 * abs(modelled - measured) / measured:.3f}")


if __name__ == "__main__":
    sim.bench_main(main, "model")
