import math

import pytest

from javal import measure, wake


def write(path, rows):
    path.write_text("".join(" ".join(f"{value:.12g}" for pair in row for value in pair) + "\n" for row in rows))


def tail(time):
    """Shortfall of the wake record's output below 1.2 V after its slew."""
    return 0.1 * math.exp(-(time - 52.1e-6) / 0.3e-6)


def wake_record(folder, ready_at, bumps=()):
    """EN at 50 us, a 1 V/us slew from 51 us with a 0.3 us exponential tail, and 20 ns steps of (start, volts)."""
    rows, time = [], 0.0
    while time <= 64e-6:
        en = 1.2 if time >= 50e-6 else 0.0
        if time < 51e-6:
            vout = 0.0
        elif time < 52.1e-6:
            vout = (time - 51e-6) * 1e6
        else:
            vout = 1.2 - tail(time)
        vout += sum(volts for start, volts in bumps if start <= time < start + 20e-9)
        rows.append([(time, vout), (time, en), (time, 1.2 if time >= ready_at else 0.0)])
        time += 5e-9
    write(folder / "wake.txt", rows)


def wake_figures(folder):
    times, columns = measure.read_table(folder / "wake.txt", wake.VECTORS)
    return wake.figures(times, columns, 1.2)


def test_settling_and_slope(tmp_path):
    wake_record(tmp_path, 54.6e-6)
    printed = wake_figures(tmp_path)
    expected = 2.1e-6 + 0.3e-6 * math.log(0.1 / 0.5e-3)
    assert printed["settle_us"] == pytest.approx(expected * 1e6, rel=0.02)
    assert printed["slope_v_per_us"] == pytest.approx(1.0, rel=0.02)
    assert printed["ready_us"] == pytest.approx(4.6, abs=0.006)
    assert printed["settled_before_ready_us"] == pytest.approx(4.6 - expected * 1e6, abs=0.02)


# A 0.8 mV kick 4 us after EN, two unequal steps in the 0.5 us after READY at 54.6 us, and a larger one after it
@pytest.mark.parametrize("first, second", [(0.2e-3, -0.3e-3), (-0.3e-3, 0.2e-3)])
def test_after_ready_takes_the_worse_in_both_orders(tmp_path, first, second):
    wake_record(tmp_path, 54.6e-6, [(54e-6, 0.8e-3), (54.7e-6, first), (54.9e-6, second), (55.3e-6, 0.45e-3)])
    printed = wake_figures(tmp_path)
    worst = 0.3e-3 + tail(54.7e-6 if first < 0 else 54.9e-6)
    assert printed["after_ready_mv"] == pytest.approx(worst * 1e3, abs=0.002)
    assert printed["settle_us"] == pytest.approx(4.02, abs=0.006)
    assert printed["settled_before_ready_us"] == pytest.approx(0.58, abs=0.006)


def test_ready_before_the_kick_reads_negative(tmp_path):
    wake_record(tmp_path, 53.9e-6, [(54e-6, -0.8e-3)])
    printed = wake_figures(tmp_path)
    assert printed["settled_before_ready_us"] == pytest.approx(-0.12, abs=0.006)
    assert printed["after_ready_mv"] == pytest.approx((0.8e-3 + tail(54e-6)) * 1e3, abs=0.005)


def test_without_ready_fails(tmp_path):
    wake_record(tmp_path, 70e-6)
    with pytest.raises(measure.MeasureError, match="rising crossing"):
        wake_figures(tmp_path)
    (tmp_path / "wake.txt").write_text("0 0 0 0\n1e-9 0 1e-9 0\n")
    with pytest.raises(measure.MeasureError, match="columns"):
        wake_figures(tmp_path)
    (tmp_path / "wake.txt").unlink()
    with pytest.raises(OSError):
        wake_figures(tmp_path)


def test_garbled_ready_record_fails(tmp_path):
    wake_record(tmp_path, 54.6e-6)
    lines = (tmp_path / "wake.txt").read_text().split("\n")
    lines[100] = " ".join(lines[100].split()[:-1] + ["nan"])
    (tmp_path / "wake.txt").write_text("\n".join(lines))
    with pytest.raises(measure.MeasureError, match="finite"):
        wake_figures(tmp_path)


def test_ready_too_late_for_its_window_fails(tmp_path):
    wake_record(tmp_path, 63.8e-6)
    with pytest.raises(measure.MeasureError, match="outside the record"):
        wake_figures(tmp_path)
