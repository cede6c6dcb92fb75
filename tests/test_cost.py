import os

import pytest

from javal import cost
from javal.measure import MeasureError

START = 1_700_000_000


def run_folder(folder, seconds, command="run.log.cmd"):
    """A run folder whose .cmd file is written at START and whose last file 'seconds' later."""
    folder.mkdir(parents=True)
    for name, offset in ((command, 0), ("cells.spice", 0), ("run.sp", 1), ("wake.txt", seconds)):
        path = folder / name
        path.write_text("x\n")
        os.utime(path, (START + offset, START + offset))
    return folder


def test_run_time_is_from_the_cmd_file_to_the_last_file(tmp_path):
    assert cost.run_seconds(run_folder(tmp_path / "tt", 270)) == pytest.approx(270)
    nested = run_folder(tmp_path / "flow", 5, command="command.log.cmd")
    (nested / "orfs").mkdir()
    late = nested / "orfs" / "6_final.odb"
    late.write_text("x\n")
    os.utime(late, (START + 90, START + 90))
    assert cost.run_seconds(nested) == pytest.approx(90)


def test_a_folder_without_a_cmd_file_fails(tmp_path):
    folder = run_folder(tmp_path / "tt", 10)
    (folder / "run.log.cmd").unlink()
    with pytest.raises(MeasureError, match="no .cmd"):
        cost.run_seconds(folder)


def test_a_run_that_left_no_file_fails(tmp_path):
    folder = tmp_path / "tt"
    folder.mkdir()
    (folder / "run.log.cmd").write_text("ngspice -b run.sp\n")
    with pytest.raises(MeasureError, match="left no file"):
        cost.run_seconds(folder)


def test_a_run_that_ends_before_it_starts_fails(tmp_path):
    folder = run_folder(tmp_path / "tt", 10)
    for path in folder.iterdir():
        if path.suffix != ".cmd":
            os.utime(path, (START - 5, START - 5))
    with pytest.raises(MeasureError, match="ends before"):
        cost.run_seconds(folder)


@pytest.mark.parametrize("wake_seconds, droop_seconds", [(540, 60), (60, 540)])
def test_table_sums_runs_and_puts_the_costliest_first(tmp_path, wake_seconds, droop_seconds):
    javal = tmp_path / "javal"
    run_folder(javal / "spec" / "wake" / "tt", wake_seconds / 2)
    run_folder(javal / "spec" / "wake" / "fast_hot", wake_seconds / 2)
    run_folder(javal / "spec" / "droop" / "tt_temp_70", droop_seconds)
    run_folder(javal / "faults" / "swapped" / "run" / "spec" / "transfer" / "tt", 30)
    core = tmp_path / "javal_core"
    run_folder(core / "spec" / "droop" / "tt", 120)
    run_folder(core / "faults" / "layout", 6, command="patch.log.cmd")
    text, total = cost.table([javal, core])
    assert total == pytest.approx(wake_seconds + droop_seconds + 30 + 120 + 6)
    lines = text.split("\n")[2:]
    costliest = "| javal | wake | wake | 2 | 9.0 |" if wake_seconds > droop_seconds else "| javal | droop | droop | 1 | 9.0 |"
    assert lines[0] == costliest
    assert "| javal | fault swapped | transfer | 1 | 0.5 |" in lines
    assert "| javal_core | fault layout | none | 1 | 0.1 |" in lines
    assert lines[-1] == f"| all | | | 6 | {total / 60:.1f} |"


def test_a_missing_or_empty_spec_folder_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        cost.table([tmp_path / "javal"])
    (tmp_path / "javal" / "spec" / "wake").mkdir(parents=True)
    with pytest.raises(MeasureError, match="no run"):
        cost.table([tmp_path / "javal"])


def test_command_line_fails_on_a_missing_folder(tmp_path, capsys):
    assert cost.main([str(tmp_path / "nothing")]) == 1
    assert "missing" in capsys.readouterr().err
