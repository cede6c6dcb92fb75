import math

import pytest

from javal import measure, model_runs, sim


def grid(stop, points=4001):
    return [stop * index / (points - 1) for index in range(points)]


@pytest.mark.parametrize("first, final", [(0.0, 1.0), (3.3, 2.7)])
def test_started_when_within_a_tenth_of_the_swing(first, final):
    times = grid(5e-6)
    values = [first if time < 1e-6 else final + (first - final) * math.exp(-(time - 1e-6) / 100e-9) for time in times]
    assert model_runs.started(times, values, 1e-6, 5e-6) == pytest.approx(100e-9 * math.log(10), rel=0.02)


def test_started_fails_when_the_node_never_settles():
    times = grid(5e-6)
    with pytest.raises(measure.MeasureError):
        model_runs.started(times, [0.0 if time < 4.8e-6 else 1.0 for time in times], 1e-6, 5e-6)


@pytest.mark.parametrize("slope", [1e6, 2e6])
def test_slew_of_a_ramp(slope):
    times = grid(4e-6)
    values = [min(1.2, 0.4 + slope * max(0.0, time - 1e-6)) for time in times]
    assert model_runs.slew(times, values, 1e-6, 4e-6) == pytest.approx(slope, rel=0.01)


def test_slew_needs_a_rise():
    times = grid(4e-6)
    with pytest.raises(measure.MeasureError):
        model_runs.slew(times, [1.2 - 0.2 * time / 4e-6 for time in times], 1e-6, 4e-6)


def test_printed_figures():
    log = "read_ugf_hz         =  7.877762e+05\nread_pm_deg = 84.5\nother = 1\n"
    assert sim.printed(log, ["read_pm_deg", "read_ugf_hz"]) == {"read_pm_deg": 84.5, "read_ugf_hz": 7.877762e5}


@pytest.mark.parametrize("log", ["read_pm_deg = 84.5\n", "read_ugf_hz = failed\nread_pm_deg = 84.5\n",
                                 "read_ugf_hz = nan\nread_pm_deg = 84.5\n"])
def test_missing_or_garbled_figures_fail(log):
    with pytest.raises(sim.SimulationError):
        sim.printed(log, ["read_ugf_hz", "read_pm_deg"])


def test_each_sleep_opens_the_guard_a_clock_ahead():
    phases = model_runs.refresh()
    wakes = model_runs.sleeps(phases, 30e-6, [20e-6, 300e-6], bias_sleeps=False)
    def flat(pairs):
        return [number for pair in pairs for number in pair]

    assert flat(wakes) == pytest.approx([30.25e-6, 50e-6, 60.25e-6, 360e-6])
    assert flat(phases["guard"][-2:]) == pytest.approx([60e-6, 0, 363.5e-6, 1])
    assert flat(phases["read"][-2:]) == pytest.approx([60.25e-6, 0, 360e-6, 1])
    assert phases["bias_on"] == [(0, 0), (model_runs.BIAS_ON, 1)]
