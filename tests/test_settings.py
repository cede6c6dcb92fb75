import re
import tomllib
from pathlib import Path

import pytest

from javal import rig

ROOT = Path(__file__).resolve().parent.parent
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def number(word):
    found = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?s?", word.lower())
    if not found:
        raise ValueError(f"'{word}' is not a SPICE number")
    return float(found.group(1)) * SCALE.get(found.group(2), 1.0)


def largest_step(line):
    """The largest time step of a .tran line or control-block tran command: the given one, else
    ngspice's default, the smaller of the output step and a fiftieth of the span."""
    words = [word for word in line.split()[1:] if word.lower() != "uic"]
    if len(words) >= 4:
        return number(words[3])
    start = number(words[2]) if len(words) == 3 else 0.0
    return min(number(words[0]), (number(words[1]) - start) / 50)


def transients():
    for deck in sorted((ROOT / "benches").glob("*.sp")):
        for line in deck.read_text().split("\n"):
            if re.match(r"^\s*\.?tran\s", line, re.I):
                yield deck.name, line


def test_largest_step_of_the_default_and_given_forms():
    assert largest_step(".tran 1u 2310u uic") == pytest.approx(1e-6)
    assert largest_step("tran 100n 121u") == pytest.approx(100e-9)
    assert largest_step(".tran 1u 2.03m 0 0.25u uic") == pytest.approx(0.25e-6)
    assert largest_step(".tran 1u 20u") == pytest.approx(0.4e-6)
    with pytest.raises(ValueError):
        largest_step(".tran 1x 2u")


def test_every_deck_steps_at_most_the_largest_step():
    found = list(transients())
    assert len(found) >= 6
    for deck, line in found:
        assert largest_step(line) <= rig.LARGEST_STEP * (1 + 1e-9), f"{deck}: {line}"


def test_command_benches_step_at_most_the_largest_step(signoff_run):
    stimulus = rig.Stimulus(stop=40e-6, phases=rig.refresh_phases(2e-6))
    deck = rig.deck("settings", stimulus, 16, ["VOUT"], "settings.txt")
    lines = [line for line in deck.split("\n") if line.lower().startswith(".tran")]
    assert len(lines) == 1
    assert largest_step(lines[0]) == pytest.approx(rig.LARGEST_STEP)


BLOCKS = ["javal_core", "javal_buffer", "javal_bias", "javal_drive"]  # drawn
UNDRAWN = ["javal_bandgap"]


@pytest.mark.parametrize("config", ["javal.toml", "javal_core.toml"])
def test_both_configurations_integrate_alike(config):
    settings = tomllib.loads((ROOT / "signoff" / config).read_text())
    assert "method=gear" in settings["spice"]["options"].split()
    cells = {cell["name"]: cell for cell in settings.get("cell", [])}
    assert set(settings["library"]["cells"]) == set(BLOCKS + UNDRAWN)
    for block in UNDRAWN:
        assert cells[block]["layout"] == ""
    for block in BLOCKS:
        key = block.removeprefix("javal_") + "_netlist"
        assert cells[block]["extracted"] == f"${key}"
        assert settings["vars"][key] == f"build/netlists/{block}.spice"
