import pytest

from javal import sim, supply

MACRO_LOG = "active_avdd_ua = 15.5\nactive_dvdd_ua = 0.25\nsleep_na = 0.5\n"
SEQUENCER_LOG = "sequencer_ua = 0.125\n"


@pytest.fixture
def bench(signoff_run, monkeypatch):
    """The supply bench with its two runs replaced by canned logs, keyed by deck name."""
    logs = {"supply": MACRO_LOG, "supply_seq": SEQUENCER_LOG}
    monkeypatch.setattr(sim, "plain_deck", lambda name, corner, folder: name)
    monkeypatch.setattr(sim, "run", lambda deck, name, folder: logs[deck])
    return logs


def test_active_current_adds_both_rails_and_the_sequencer():
    macro = {"active_avdd_ua": 15.5, "active_dvdd_ua": 0.25}
    assert supply.active_current(macro, {"sequencer_ua": 0.125}) == pytest.approx(15.875)


def test_bench_prints_each_share_and_the_sum(bench, capsys):
    supply.main()
    figures = sim.printed(capsys.readouterr().out, ["active_ua", "sleep_na", "sequencer_ua"])
    assert figures == pytest.approx({"active_ua": 15.875, "sleep_na": 0.5, "sequencer_ua": 0.125})


def test_a_missing_sequencer_figure_fails(bench):
    bench["supply_seq"] = "sequencer_ua = nan\n"
    with pytest.raises(sim.SimulationError):
        supply.main()
    bench["supply_seq"] = ""
    with pytest.raises(sim.SimulationError):
        supply.main()


def test_a_missing_macro_figure_fails(bench):
    bench["supply"] = MACRO_LOG.replace("sleep_na = 0.5\n", "")
    with pytest.raises(sim.SimulationError):
        supply.main()
