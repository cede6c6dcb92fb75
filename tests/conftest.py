import pytest


@pytest.fixture
def signoff_run(tmp_path, monkeypatch):
    """A run folder with the files and variables that signoff gives a command bench at tt."""
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".temp 27\n")
    netlist.write_text("* cells\n")
    for name, value in {"SIGNOFF_DIR": tmp_path, "SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist,
                        "SIGNOFF_VDD": "3.3", "SIGNOFF_DVDD": "1.2", "SIGNOFF_TEMP": "27"}.items():
        monkeypatch.setenv(name, str(value))
    return tmp_path
