import pytest

from javal import cycle, rig, wake


def test_clock_edge_lies_on_the_free_running_grid():
    first = rig.CLOCK_DELAY + rig.EDGE / 2
    assert rig.clock_edge(0) == pytest.approx(first)
    edge = rig.clock_edge(1e-3)
    assert edge >= 1e-3
    assert (edge - first) / rig.CLOCK_PERIOD == pytest.approx(round((edge - first) / rig.CLOCK_PERIOD), abs=1e-6)


def clock_points(line):
    words = line.split("PWL(")[1].rstrip(")").replace("\n+", " ").split()
    return [(float(time), level) for time, level in zip(words[::2], words[1::2])]


def test_clock_bursts_keep_one_phase_and_every_edge_corner():
    line = rig.clock_source([(0, 30e-6), (1e-3, 1.01e-3)])
    assert line.startswith("vclk CLK 0 PWL(0 0 ")
    points = clock_points(line)
    times = [time for time, _ in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    rises = [time for (time, level), (_, after) in zip(points, points[1:]) if level == "0" and after == "{dvdd}"]
    assert len(rises) == 120 + 40
    for rise in rises:
        cycles = (rise + rig.EDGE / 2 - rig.clock_edge(0)) / rig.CLOCK_PERIOD
        assert cycles == pytest.approx(round(cycles), abs=1e-6)
    # 2 ns edges and a half-period high
    assert [time - times[1] for time in times[1:5]] == pytest.approx([0, rig.EDGE, rig.CLOCK_PERIOD / 2 - rig.EDGE, rig.CLOCK_PERIOD / 2])


def test_overlapping_clock_bursts_fail():
    with pytest.raises(ValueError):
        rig.clock_source([(0, 30e-6), (29e-6, 40e-6)])


def test_wakes_sit_either_side_of_a_clock_edge():
    stimulus, (first, second) = cycle.schedule()
    assert first - rig.clock_edge(first - 5e-9) == pytest.approx(1e-9, abs=1e-12)
    assert rig.clock_edge(second) - second == pytest.approx(1e-9, abs=1e-12)
    # EN rises inside a clock burst and the run goes on past the error window
    for wake in (first, second):
        assert any(start < wake < stop for start, stop in stimulus.clock)
    assert stimulus.stop > second + cycle.WINDOW


def test_refresh_phases_keep_the_hold_edge_order():
    phases = rig.refresh_phases(2e-6)
    moves = {name: phases[name][-1][0] for name in ("samp", "guard", "trim_apply", "tgt", "read")}
    order = sorted(moves, key=moves.get)
    assert order == ["samp", "guard", "trim_apply", "tgt", "read"]
    steps = [moves[name] for name in order]
    assert all(later - earlier == pytest.approx(rig.STEP) for earlier, later in zip(steps, steps[1:]))


def test_pwl_edges_are_centred_on_the_time_given():
    assert rig.pwl([(0, 0), (1e-6, 1.2)]) == "PWL(0 0 9.985e-07 0 1.0015e-06 1.2)"


REFRESH_CLOCKS = 5 * rig.STEP + rig.SAMPLING + 4 * rig.STEP + rig.SETTLE  # synchroniser, start, sample, hold, settle


def acts(stimulus, wakes, ready):
    """Spans in which the sequencer acts: sleep entry after EN falls, wake to READY, and each refresh."""
    spans = [(time, time + 4 * rig.STEP) for time, level in stimulus.en if level == 0]
    spans += [(time, time + ready) for time in wakes]
    spans += [(time, time + REFRESH_CLOCKS) for time, level in stimulus.refresh if level == 1]
    return spans


def clocked(stimulus, span):
    return any(first < span[0] and span[1] < last for first, last in stimulus.clock)


def test_cycle_clock_runs_wherever_the_sequencer_acts():
    stimulus, wakes = cycle.schedule()
    spans = acts(stimulus, wakes, cycle.READY_LIMIT)
    assert len(spans) == 6
    assert all(clocked(stimulus, span) for span in spans)


def test_wake_clock_runs_wherever_the_sequencer_acts():
    stimulus = wake.stimulus()
    assert wake.WAKE - rig.clock_edge(wake.WAKE - 5e-9) == pytest.approx(1e-9, abs=1e-12)
    spans = acts(stimulus, [wake.WAKE], 4.75e-6 + rig.STEP)
    assert len(spans) == 3
    assert all(clocked(stimulus, span) for span in spans)
    assert stimulus.stop > wake.WAKE + 10e-6


def test_cycle_clock_is_held_low_through_the_sleeps():
    stimulus, wakes = cycle.schedule()
    clocked = sum(last - first for first, last in stimulus.clock)
    assert clocked < 70e-6 + cycle.COLD
    for wake in wakes:
        assert not any(first < wake - cycle.SLEEP / 2 < last for first, last in stimulus.clock)
