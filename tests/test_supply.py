import pytest

from javal import sim, supply

MACRO_LOG = ("active_avdd_ua = 15.5\nactive_dvdd_ua = 0.25\nsleep_na = 0.5\n"
             "wake_macro_ua = 17.0\nsampling_macro_ua = 16.5\nsettling_macro_ua = 15.75\n")
SEQUENCER_LOG = "sequencer_ua = 0.125\n"
COUNTING_LOG = "sequencer_sampling_ua = 1.5\n"


@pytest.fixture
def bench(signoff_run, monkeypatch):
    """The supply bench with its three runs replaced by canned logs, keyed by deck name."""
    logs = {"supply": MACRO_LOG, "supply_seq": SEQUENCER_LOG, "supply_seq_sample": COUNTING_LOG}
    monkeypatch.setattr(sim, "plain_deck", lambda name, corner, folder: name)
    monkeypatch.setattr(sim, "run", lambda deck, name, folder: logs[deck])
    return logs


def test_active_current_adds_both_rails_and_the_sequencer():
    macro = {"active_avdd_ua": 15.5, "active_dvdd_ua": 0.25}
    assert supply.active_current(macro, {"sequencer_ua": 0.125}) == pytest.approx(15.875)


def test_refresh_current_adds_the_counting_sequencer_to_each_part():
    figures = supply.refresh_current({"sampling_macro_ua": 16.5, "settling_macro_ua": 15.75},
                                     {"sequencer_sampling_ua": 1.5, "sequencer_ua": 0.125})
    assert figures == pytest.approx({"refresh_sampling_ua": 18.0, "refresh_settling_ua": 17.25, "refresh_ua": 18.0})


def test_refresh_current_takes_the_larger_part_in_either_order():
    counting = {"sequencer_sampling_ua": 1.0}
    first = supply.refresh_current({"sampling_macro_ua": 19.0, "settling_macro_ua": 9.0}, counting)
    second = supply.refresh_current({"sampling_macro_ua": 9.0, "settling_macro_ua": 19.0}, counting)
    assert first["refresh_ua"] == second["refresh_ua"] == pytest.approx(20.0)


def test_wake_current_adds_the_counting_sequencer():
    assert supply.wake_current({"wake_macro_ua": 17.0}, {"sequencer_sampling_ua": 1.5, "sequencer_ua": 0.125}) \
        == pytest.approx(18.5)


def test_bench_prints_each_share_and_the_sums(bench, capsys):
    supply.main()
    names = ["active_ua", "sleep_na", "sequencer_ua", "refresh_ua", "refresh_sampling_ua", "refresh_settling_ua",
             "wake_ua"]
    figures = sim.printed(capsys.readouterr().out, names)
    assert figures == pytest.approx({"active_ua": 15.875, "sleep_na": 0.5, "sequencer_ua": 0.125, "refresh_ua": 18.0,
                                     "refresh_sampling_ua": 18.0, "refresh_settling_ua": 17.25, "wake_ua": 18.5})


@pytest.mark.parametrize("deck", ["supply_seq", "supply_seq_sample"])
def test_a_missing_sequencer_figure_fails(bench, deck):
    name = bench[deck].split(" =")[0]
    bench[deck] = f"{name} = nan\n"
    with pytest.raises(sim.SimulationError):
        supply.main()
    bench[deck] = ""
    with pytest.raises(sim.SimulationError):
        supply.main()


@pytest.mark.parametrize("line", MACRO_LOG.splitlines())
def test_a_missing_macro_figure_fails(bench, line):
    bench["supply"] = MACRO_LOG.replace(line + "\n", "")
    with pytest.raises(sim.SimulationError):
        supply.main()


def test_away_from_27_c_only_the_macro_runs(bench, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_TEMP", "70")
    del bench["supply_seq"], bench["supply_seq_sample"]
    supply.main()
    out = capsys.readouterr().out
    assert sim.printed(out, ["sleep_na"]) == {"sleep_na": 0.5}
    assert "active_ua" not in out and "refresh_ua" not in out
