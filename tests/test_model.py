import dataclasses
import math

import numpy
import pytest

from javal import model

BASE = model.Parameters(enable_s=5e-9, bias_s=0.1e-6, holdoff_s=0.2e-6, slew_v_per_s=1e6, crossover_hz=1e6 / (2 * math.pi),
                        phase_margin_deg=89.99, step_v=2.0, fs_step_v=-0.2e-3, cf_step_v=0.1e-3, offset_step_v=0.0, sampled_noise_v=50e-6,
                        lf_noise_v=20e-6, droop_v_per_s=0.1)


def varied(**changes):
    return dataclasses.replace(BASE, **changes)


def test_damping_of_known_margins():
    assert model.damping(45) == pytest.approx(math.sqrt(math.sqrt(0.5)) / 2, rel=1e-9)
    assert model.damping(65.5) == pytest.approx(0.70, abs=0.01)


def test_single_pole_limit_decays_at_crossover():
    assert model.decay_rate(BASE) == pytest.approx(1e6, rel=1e-3)
    assert model.envelope_factor(BASE) == 1.0


def test_wake_intervals_of_a_known_loop():
    intervals = model.wake_intervals(BASE)
    # the loop takes over 1 V from the end, after 1 us of slewing, and decays at 1/us to 0.5 mV
    assert intervals["slew"] == pytest.approx(1e-6, rel=1e-3)
    assert intervals["settle"] == pytest.approx(math.log(2000) * 1e-6, rel=1e-3)
    assert model.wake_time(BASE) == pytest.approx(0.305e-6 + 1e-6 + math.log(2000) * 1e-6, rel=1e-3)


def test_faster_slew_and_crossover_shorten_the_wake():
    assert model.wake_time(varied(slew_v_per_s=2e6)) < model.wake_time(BASE)
    assert model.wake_time(varied(crossover_hz=2e6 / (2 * math.pi))) < model.wake_time(BASE)
    # a lower margin rings, so the envelope starts higher but decays faster
    assert model.envelope_factor(varied(phase_margin_deg=55)) > 1


def test_residual_after_the_wake():
    assert model.wake_residual(BASE, after=0.2e-6) == BASE.step_v
    later = model.wake_residual(BASE, after=5e-6)
    assert later == pytest.approx(math.exp(-(5e-6 - 1.305e-6) * 1e6), rel=1e-3)


def test_held_step_signs():
    assert model.held_step(BASE) == pytest.approx(-0.3e-3)
    assert model.held_step(varied(fs_step_v=0.1e-3, cf_step_v=-0.2e-3)) == pytest.approx(0.3e-3)
    # a larger input difference in read raises fb, so the output follows it up
    assert model.held_step(varied(offset_step_v=0.2e-3)) == pytest.approx(-0.1e-3)


def test_trim_leaves_the_remainder_of_a_step():
    # +0.3 mV needs code 15 (one step down), leaving +0.05 mV; -0.3 mV needs code 17
    assert model.trimmed_error(varied(fs_step_v=0.3e-3, cf_step_v=0)) == pytest.approx(0.05e-3)
    assert model.trimmed_error(varied(fs_step_v=-0.3e-3, cf_step_v=0)) == pytest.approx(-0.05e-3)
    # beyond the code range the remainder is what code 0 cannot remove
    assert model.trimmed_error(varied(fs_step_v=5e-3, cf_step_v=0)) == pytest.approx(5e-3 - 16 * 0.25e-3)


def test_sampled_noise_and_ktc():
    assert model.sampled_noise(BASE) == pytest.approx(50e-6)
    assert model.ktc_noise(5e-12, 27) == pytest.approx(28.8e-6, rel=0.01)


def test_duty_cycle_is_repeatable_and_has_the_sampled_spread():
    first = model.duty_cycle(BASE, 1000, 1e-3, seed=1)
    again = model.duty_cycle(BASE, 1000, 1e-3, seed=1)
    assert numpy.array_equal(first.errors, again.errors)
    summary = first.summary()
    assert summary["sigma_mv"] == pytest.approx(0.05, rel=0.1)
    expected = model.trimmed_error(BASE) + 0.1 * 1e-3 + model.wake_residual(BASE)
    assert summary["mean_mv"] == pytest.approx(expected * 1e3, abs=0.01)


def test_worst_is_signed_and_found_in_both_orders():
    for values in ([0.1e-3, -2e-3, 1e-3], [1e-3, -2e-3, 0.1e-3]):
        record = model.Record(errors=numpy.array(values), sleep_s=1e-3)
        assert record.summary()["worst_mv"] == pytest.approx(-2.0)
        assert record.summary()["over_limit"] == 1


def test_longest_sleep_of_a_known_budget():
    quiet = varied(sampled_noise_v=0.0, fs_step_v=0.0, cf_step_v=0.0, droop_v_per_s=-0.1,
                   crossover_hz=1e7 / (2 * math.pi), slew_v_per_s=1e7)
    fixed = model.wake_residual(quiet)
    assert model.longest_sleep(quiet) == pytest.approx((1.5e-3 - fixed) / 0.1, rel=1e-6)
    assert model.longest_sleep(dataclasses.replace(quiet, droop_v_per_s=0.0)) is None
    assert model.longest_sleep(varied(droop_v_per_s=0.0)) == 0.0


@pytest.mark.parametrize("changes", [{"slew_v_per_s": float("nan")}, {"crossover_hz": 0.0}, {"phase_margin_deg": 95.0},
                                     {"droop_v_per_s": None}])
def test_garbled_parameters_fail(changes):
    with pytest.raises(ValueError):
        varied(**changes)
