from pathlib import Path

from javal import corners

CASES = Path(__file__).parent / "cases"


def test_rows_come_from_the_configuration_and_its_includes():
    known = corners.rows()
    names = {name for name, _, _ in known.values()}
    assert {"wake", "trim_step", "droop"} <= names
    assert ("trim_step", "0.2375 to 0.2625", "mV") in known.values()


def test_each_judged_row_keeps_its_value_and_status():
    judged = corners.results(CASES / "corners_spec", corners.rows())
    assert judged == [("wake", "1.6", "met on the schematic"), ("trim_step", "0.2484", "met on the schematic"),
                      ("bias_startup", "none", "error")]


def test_a_run_that_left_nothing_judges_nothing(tmp_path):
    assert corners.results(tmp_path / "missing", corners.rows()) == []
