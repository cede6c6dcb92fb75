import math

import pytest

from javal import measure


def exponential(tau=0.3e-6, start=1e-6, final=1.2, begin=0.0, points=4000, stop=10e-6):
    times = [stop * index / points for index in range(points + 1)]
    values = [begin if time < start else final + (begin - final) * math.exp(-(time - start) / tau) for time in times]
    return times, values


def test_settle_time_of_exponential():
    times, values = exponential()
    # 1.2 V to within 0.5 mV: tau * ln(1.2 / 0.5e-3)
    expected = 0.3e-6 * math.log(1.2 / 0.5e-3)
    assert measure.settle_time(times, values, 1.2, 0.5e-3, 1e-6, 10e-6) == pytest.approx(expected, rel=0.01)


def test_settle_time_counts_a_late_excursion():
    times = [0, 1, 2, 3, 4, 5, 6]
    values = [0, 1, 1, 1, 2, 1, 1]
    assert measure.settle_time(times, values, 1.0, 0.1, 0, 6) == pytest.approx(4.9)


def test_settle_time_fails_when_never_settled():
    times, values = exponential(tau=5e-6)
    with pytest.raises(measure.MeasureError, match="not settled"):
        measure.settle_time(times, values, 1.2, 0.5e-3, 1e-6, 10e-6)


def test_crossing_direction():
    times = [0, 1, 2, 3, 4]
    values = [0, 1, 0, 1, 0]
    assert measure.crossing(times, values, 0.5) == pytest.approx(0.5)
    assert measure.crossing(times, values, 0.5, rising=False) == pytest.approx(1.5)
    assert measure.crossing(times, values, 0.5, after=1) == pytest.approx(2.5)
    with pytest.raises(measure.MeasureError):
        measure.crossing(times, values, 2)


@pytest.mark.parametrize("values, worst", [([1.0, 1.003, 0.998, 1.0], 0.003), ([1.0, 0.997, 1.002, 1.0], -0.003)])
def test_worst_error_keeps_sign_in_both_orders(values, worst):
    assert measure.worst_error([0, 1, 2, 3], values, 1.0, 0, 3) == pytest.approx(worst)


def test_mean_of_ramp():
    assert measure.mean([0, 2], [0, 2], 0.5, 1.5) == pytest.approx(1.0)


def test_droop_sign_and_scale():
    # shifts of 0.3 mV and 0.4 mV over sleeps 1 ms apart: 0.1 mV/ms, the common 0.2 mV gone
    assert measure.droop_per_ms(0.3e-3, 0.4e-3, 1e-3) == pytest.approx(0.1)
    assert measure.droop_per_ms(0.3e-3, 0.1e-3, 2e-3) == pytest.approx(-0.1)
    assert measure.droop_per_ms(0.5e-3, 0.5e-3, 1e-3) == 0


@pytest.mark.parametrize("times, values", [([0], [1]), ([0, 1], [1]), ([0, 1], [1, math.nan]), ([1, 0], [1, 1])])
def test_bad_records_fail(times, values):
    with pytest.raises(measure.MeasureError):
        measure.value_at(times, values, 0.5)


def test_droop_rejects_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.droop_per_ms(math.nan, 1.2, 1e-3)
    with pytest.raises(measure.MeasureError):
        measure.droop_per_ms(1.2, 1.2, 0)


def test_read_table(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text(" 0 1 0 5\n 1e-6 2 1e-6 6\n 1e-6 3 1e-6 7\n")
    times, columns = measure.read_table(path, ["a", "b"])
    assert times == [0, 1e-6]
    assert columns == {"a": [1, 3], "b": [5, 7]}


def test_read_table_garbled(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text(" 0 1 0\n")
    with pytest.raises(measure.MeasureError, match="columns"):
        measure.read_table(path, ["a", "b"])
    path.write_text(" 0 x 0 1\n 1 2 1 3\n")
    with pytest.raises(measure.MeasureError, match="not numeric"):
        measure.read_table(path, ["a", "b"])
    with pytest.raises(FileNotFoundError):
        measure.read_table(tmp_path / "missing.txt", ["a"])


def wake_record(kicks, held=1.2):
    # a wake at 10 and 20 us, each with a 50 ns dip or rise of the given size, settling back to held
    times = [index * 10e-9 for index in range(3001)]
    values = []
    for time in times:
        value = held
        for edge, kick in zip((10e-6, 20e-6), kicks):
            if edge + 20e-9 <= time <= edge + 70e-9:
                value = held + kick
        values.append(value)
    return times, values


def test_wake_kick_known_answer():
    times, values = wake_record([-0.3, 0.02])
    kicks = measure.wake_kicks(times, values, [(10e-6, 14e-6), (20e-6, 24e-6)], 20e-9)
    assert kicks == [pytest.approx(0.3), pytest.approx(0.02)]


@pytest.mark.parametrize("sizes", [[-0.05, 0.08], [0.08, -0.05]])
def test_wake_kick_worst_in_both_orders(sizes):
    times, values = wake_record(sizes)
    kicks = measure.wake_kicks(times, values, [(10e-6, 14e-6), (20e-6, 24e-6)], 20e-9)
    assert max(kicks) == pytest.approx(0.08)
    assert kicks == [pytest.approx(abs(size)) for size in sizes]


def test_wake_kick_reads_the_held_value_before_the_edge():
    # an output that drifted in sleep: the kick is taken from where it was held, not from the target
    times, values = wake_record([-0.1, 0.0], held=1.15)
    assert measure.wake_kicks(times, values, [(10e-6, 14e-6)], 20e-9) == [pytest.approx(0.1)]


@pytest.mark.parametrize("windows, lead", [([], 20e-9), ([(10e-6, 40e-6)], 20e-9), ([(10e-6, 14e-6)], 0)])
def test_wake_kick_rejects_bad_windows(windows, lead):
    times, values = wake_record([-0.1, 0.0])
    with pytest.raises(measure.MeasureError):
        measure.wake_kicks(times, values, windows, lead)


def test_wake_kick_rejects_a_garbled_record():
    times, values = wake_record([-0.1, 0.0])
    values[500] = math.nan
    with pytest.raises(measure.MeasureError):
        measure.wake_kicks(times, values, [(10e-6, 14e-6)], 20e-9)
