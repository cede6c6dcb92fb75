import pytest

from javal import leakage, sim

CORE = """.subckt javal_core AVDD AVSS VCM
m1 fs samp_h ms AVSS sg13_hv_nmos w=1u l=1u
xcs fs AVSS cap_cmim w=10u l=10u
xcf fb cfb cap_cmim w=10u l=10u
m2 t fb AVSS AVSS sg13_hv_nmos w=1u l=1u
.ends javal_core
"""

CAPS = {"fs_fs": 5000.0, "fb_fb": 5000.0, "t_t": 400.0, "fb_cfb": 4800.0, "fb_t": 60.0}


def test_the_pins_read_leakage_into_a_node_of_either_sign(tmp_path):
    deck = "\n".join([
        "* pinned nodes of known leakage",
        "vpin_up up 0 1", "rup up high 1e12", "vhigh high 0 2",
        "vpin_down down 0 1", "rdown down 0 0.5e12",
        ".control", "op", *leakage.leakage_lines(["up", "down"]), ".endc", ".end"]) + "\n"
    read = sim.printed(sim.run(deck, "pins", tmp_path), ["leak_up_fa", "leak_down_fa"])
    assert read["leak_up_fa"] == pytest.approx(1000, rel=1e-3)
    assert read["leak_down_fa"] == pytest.approx(-2000, rel=1e-3)


def test_held_nodes_become_ports_and_capacitors_can_go():
    text = leakage.pinned_netlist(CORE, ["fs", "fb", "t"], keep_capacitors=False)
    assert ".subckt javal_core AVDD AVSS VCM fs fb t" in text
    assert "cap_cmim" not in text and "m2 t fb" in text
    assert leakage.pinned_netlist(CORE, ["fs"], keep_capacitors=True).count("cap_cmim") == 2


def test_a_node_missing_from_the_core_fails():
    with pytest.raises(sim.SimulationError, match="mt"):
        leakage.pinned_netlist(CORE, ["fs", "mt"], keep_capacitors=False)
    with pytest.raises(sim.SimulationError, match="no javal_core"):
        leakage.pinned_netlist(CORE.replace("javal_core", "other"), ["fs"], keep_capacitors=False)


def test_equal_leakage_on_equal_nodes_cancels():
    assert leakage.droop_mv_per_ms({"fs": 50.0, "fb": 50.0, "t": 0.0}, CAPS) == pytest.approx(0, abs=1e-12)


def test_fs_and_fb_leakage_move_the_output_in_opposite_directions():
    up = leakage.droop_mv_per_ms({"fs": 48.0, "fb": 0.0, "t": 0.0}, CAPS)
    down = leakage.droop_mv_per_ms({"fs": 0.0, "fb": 48.0, "t": 0.0}, CAPS)
    # 48 fA on fs raises fs by 48/5000 V/s, and the output follows it by C_fb/CF
    assert up == pytest.approx(48 / 5000 * 5000 / 4800)
    assert down == pytest.approx(-48 / 4800)


def test_charge_on_t_reaches_the_output_through_cc():
    assert leakage.droop_mv_per_ms({"fs": 0.0, "fb": 0.0, "t": 40.0}, CAPS) == pytest.approx(-60 / 4800 * 40 / 400)


def test_a_missing_leakage_or_capacitance_fails():
    with pytest.raises(sim.SimulationError, match="t"):
        leakage.droop_mv_per_ms({"fs": 1.0, "fb": 1.0}, CAPS)
    with pytest.raises(sim.SimulationError, match="fb_cfb"):
        leakage.droop_mv_per_ms({"fs": 1.0, "fb": 1.0, "t": 1.0}, {**CAPS, "fb_cfb": 0.0})


def test_a_transient_operating_point_is_refused():
    leakage.converged_directly("Note: Source stepping completed\n")
    with pytest.raises(sim.SimulationError, match="Newton"):
        leakage.converged_directly("Warning: source stepping failed\nNote: Transient op started\n")
