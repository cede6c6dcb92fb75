import math

import pytest

from javal import measure, post


@pytest.mark.parametrize("phase", [0.0, 1.0, 2.5])
def test_tone_amplitude(phase):
    times = [index * 1e-6 for index in range(3001)]
    values = [1.2 + 3e-6 * math.sin(2 * math.pi * 1e3 * time + phase) + 1e-6 * math.sin(2 * math.pi * 3e3 * time)
              for time in times]
    assert post.tone(times, values, 1e3, 1e-3, 2e-3) == pytest.approx(3e-6, rel=0.01)
    assert post.tone(times, values, 3e3, 1e-3, 2e-3) == pytest.approx(1e-6, rel=0.02)


@pytest.mark.parametrize("phase", [0.0, math.pi / 2])
@pytest.mark.parametrize("slope", [25e-3, -25e-3])
def test_tone_on_a_ramp(phase, slope):
    # A ramp of 25 uV a period beside a 3 uV tone and its second harmonic: one bin with no ramp removed
    # reads the tone as 8 uV.
    times = [index * 1e-6 for index in range(3001)]
    values = [1.2 + slope * time + 3e-6 * math.sin(2 * math.pi * 1e3 * time + phase)
              + 1e-6 * math.cos(2 * math.pi * 2e3 * time) for time in times]
    assert post.tone(times, values, 1e3, 1e-3, 2e-3) == pytest.approx(3e-6, rel=0.02)


def test_tone_of_a_ramp_alone_is_zero():
    times = [index * 1e-6 for index in range(3001)]
    values = [1.2 - 0.5 * time for time in times]
    assert post.tone(times, values, 1e3, 1e-3, 2e-3) < 1e-9


def test_psrr_reads_the_ratio(tmp_path, monkeypatch, capsys):
    # 10 mV on the supply and 20 uV on a drifting output: 54 dB, not the drift.
    rows = []
    for index in range(20301):
        time = index * 1e-7
        supply = 3.3 + 10e-3 * math.sin(2 * math.pi * 1e3 * time)
        output = 1.2 + 0.03 * time - 20e-6 * math.cos(2 * math.pi * 1e3 * time)
        rows.append([(time, output), (time, supply)])
    write(tmp_path / "psrr.txt", rows)
    post.psrr(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["psrr_1k_db"]) == pytest.approx(20 * math.log10(10e-3 / 20e-6), abs=0.1)


def test_psrr_garbled_record_fails(tmp_path):
    (tmp_path / "psrr.txt").write_text("0 1.2 0 3.3\n1e-6 nan 1e-6 3.3\n")
    with pytest.raises(measure.MeasureError):
        post.psrr(tmp_path)


def test_tone_needs_a_whole_period():
    times = [index * 1e-6 for index in range(1001)]
    with pytest.raises(measure.MeasureError):
        post.tone(times, [0.0] * len(times), 1e3, 0.5e-3, 1.2e-3)


def test_sleeps_found_in_order():
    times = [0, 1, 2, 3, 4, 5, 6, 7, 8]
    en = [1, 1, 0, 0, 1, 1, 0, 1, 1]
    found = post.sleeps(times, en, 1.0)
    assert [(round(fall, 2), round(rise, 2)) for fall, rise in found] == [(1.5, 3.5), (5.5, 6.5)]


def write(path, rows):
    path.write_text("".join(" ".join(f"{value:.12g}" for pair in row for value in pair) + "\n" for row in rows))


def droop_record(path, drift_float, drift_pulled, shift=0.2e-3, t_drifts=(0.0, 0.0), fs_drift=0.0):
    """Four sleeps of 20 us, 1.1 ms, 20 us, 1.1 ms; each wake moves the output by shift plus drift times length.

    t ramps by t_drifts (floating, pulled) and fs by fs_drift in every sleep, in mV/ms, and hold while awake.
    """
    sleeps = [(30e-6, 50e-6), (60e-6, 1160e-6), (1170e-6, 1190e-6), (1200e-6, 2300e-6)]
    drifts = [drift_float, drift_float, drift_pulled, drift_pulled]
    level, rows, time = 1.2, [], 0.0
    edges = sorted([(fall, "fall") for fall, _ in sleeps] + [(rise, "rise") for _, rise in sleeps])
    plan = {rise: shift + drift * (rise - fall) for (fall, rise), drift in zip(sleeps, drifts)}
    en, trim, storage = 1.2, 1.2, 1.6
    while time <= 2310e-6:
        for edge, kind in edges:
            if abs(time - edge) < 0.25e-6:
                en = 1.2 if kind == "rise" else 0.0
                if kind == "rise":
                    level += plan[edge]
        rows.append([(time, level), (time, en), (time, 0.0), (time, storage), (time, 1.6), (time, 1.6), (time, 1.6),
                     (time, trim), (time, 0.4)])
        if en == 0.0:
            trim += t_drifts[0 if time < 1165e-6 else 1] * 0.5e-6
            storage += fs_drift * 0.5e-6
        time += 0.5e-6
    write(path, rows)


@pytest.mark.parametrize("drift_float, drift_pulled", [(0.1, -0.3), (-0.3, 0.1)])
def test_droop_known_drift_both_orders(tmp_path, monkeypatch, capsys, drift_float, drift_pulled):
    droop_record(tmp_path / "droop.txt", drift_float, drift_pulled)
    monkeypatch.setenv("SIGNOFF_DVDD", "1.2")
    post.droop(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["droop_float_mv_per_ms"]) == pytest.approx(drift_float, abs=0.01)
    assert float(printed["droop_pulled_mv_per_ms"]) == pytest.approx(drift_pulled, abs=0.01)
    assert float(printed["droop_mv_per_ms"]) == pytest.approx(0.3, abs=0.01)


@pytest.mark.parametrize("t_drifts", [(0.02, -0.05), (-0.05, 0.02)])
def test_droop_node_drifts_both_orders(tmp_path, monkeypatch, capsys, t_drifts):
    droop_record(tmp_path / "droop.txt", 0.0, 0.0, t_drifts=t_drifts, fs_drift=-0.004)
    monkeypatch.setenv("SIGNOFF_DVDD", "1.2")
    post.droop(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["t_drift_float_mv_per_ms"]) == pytest.approx(t_drifts[0], rel=0.02)
    assert float(printed["t_drift_pulled_mv_per_ms"]) == pytest.approx(t_drifts[1], rel=0.02)
    assert float(printed["t_drift_mv_per_ms"]) == pytest.approx(0.05, rel=0.02)
    assert float(printed["fs_drift_float_mv_per_ms"]) == pytest.approx(-0.004, rel=0.02)
    assert float(printed["fs_drift_mv_per_ms"]) == pytest.approx(0.004, rel=0.02)
    assert abs(float(printed["fb_drift_pulled_mv_per_ms"])) < 1e-9
    for node in ("ms", "mb", "mt"):
        assert abs(float(printed[f"{node}_drift_float_mv_per_ms"])) < 1e-9


def test_slope_known_ramp():
    times = [0.0, 1e-6, 5e-6, 6e-6, 10e-6]
    values = [2.0 - 3.0 * time for time in times]
    assert measure.slope(times, values, 1e-6, 9e-6) == pytest.approx(-3.0, rel=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.slope(times, values, 5e-6, 11e-6)
    with pytest.raises(measure.MeasureError):
        measure.slope(times, [1.0, float("nan"), 1.0, 1.0, 1.0], 1e-6, 9e-6)


def test_droop_matched_shift_reads_zero(tmp_path, monkeypatch, capsys):
    droop_record(tmp_path / "droop.txt", 0.0, 0.0, shift=0.5e-3)
    monkeypatch.setenv("SIGNOFF_DVDD", "1.2")
    post.droop(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert abs(float(printed["droop_mv_per_ms"])) < 0.005


def test_droop_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DVDD", "1.2")
    with pytest.raises(OSError):
        post.droop(tmp_path)


def bias_record(start, settled, tau, stop):
    """AVDD source current (negative) of a bias that starts at 'start' and settles exponentially."""
    times = [index * 10e-9 for index in range(int(stop / 10e-9) + 1)]
    return times, [0.0 if time < start else -settled * (1 - math.exp(-(time - start) / tau)) for time in times]


def test_bias_start_of_exponential():
    times, supply = bias_record(180e-6, 1e-6, 0.1e-6, 200e-6)
    # within 10% after tau * ln(10)
    assert post.bias_start(times, supply, 180e-6) == pytest.approx(0.1e-6 * math.log(10), rel=0.03)


def test_bias_start_already_settled_reads_zero():
    times, supply = bias_record(50e-6, 1e-6, 0.1e-6, 121e-6)
    assert post.bias_start(times, supply, 101e-6) == 0


def test_bias_that_never_started_fails():
    times, supply = bias_record(180e-6, 20e-9, 0.1e-6, 200e-6)
    with pytest.raises(measure.MeasureError, match="not started"):
        post.bias_start(times, supply, 180e-6)


@pytest.mark.parametrize("enable_tau, ramp_tau", [(0.1e-6, 0.3e-6), (0.3e-6, 0.1e-6)])
def test_startup_takes_the_worse_in_both_orders(tmp_path, capsys, enable_tau, ramp_tau):
    for label, start, tau in (("enable", 180e-6, enable_tau), ("ramp", 101e-6, ramp_tau)):
        times, supply = bias_record(start, 1e-6, tau, 200e-6 if label == "enable" else 121e-6)
        write(tmp_path / f"startup_{label}.txt", [[(time, value)] for time, value in zip(times, supply)])
    post.startup(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["bias_start_us"]) == pytest.approx(0.3 * math.log(10), rel=0.03)
    worse = "ramp" if ramp_tau > enable_tau else "enable"
    assert float(printed["bias_start_us"]) == pytest.approx(float(printed[f"bias_{worse}_us"]))
    (tmp_path / "startup_ramp.txt").unlink()
    with pytest.raises(OSError):
        post.startup(tmp_path)


def test_startup_record_cut_short_fails(tmp_path):
    for label, start, stop in (("enable", 180e-6, 147e-6), ("ramp", 101e-6, 121e-6)):
        times, supply = bias_record(start - 100e-6, 1e-6, 0.1e-6, stop)
        write(tmp_path / f"startup_{label}.txt", [[(time, value)] for time, value in zip(times, supply)])
    with pytest.raises(measure.MeasureError, match="enable record stops at 147"):
        post.startup(tmp_path)
