"""Crossed corners and the VREF range: runs each case through signoff once and writes doc/corners.rst.

The table is made from the spec/values.csv and spec/table.md that each `signoff sim` leaves.
"""

import concurrent.futures
import csv
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/crossed.toml"
CROSSED = ["slow_hot", "fast_cold", "fast_hot_low", "fast_cold_low", "sf_cold_high", "fs_hot_low",
           "fast_hot_wcs", "slow_cold_bcs"]
VREF_RANGE = ["slow_cold_vref08", "slow_cold_vref20", "fast_hot_vref08", "fast_hot_vref20"]
CASES = [(corner, ["startup", "stability", "wake", "transfer", "droop"]) for corner in CROSSED]
CASES += [(corner, ["trim"]) for corner in VREF_RANGE]


def rows():
    """Row names by their 'about' text, and their limits, from the configuration and the files it includes."""
    found, pending = {}, [ROOT / CONFIG]
    while pending:
        data = tomllib.loads(pending.pop().read_text())
        if "include" in data:
            pending.append(ROOT / data["include"])
        for spec in data.get("spec", []):
            limit = " to ".join(str(spec[key]) for key in ("min", "max") if key in spec)
            found[spec["about"]] = (spec["name"], limit, spec.get("unit", ""))
    return found


def run(corner, benches, cores):
    out = ROOT / "build" / "corners" / corner
    command = ["signoff", "sim", CONFIG, *benches, "--corner", corner, "--samples", "0",
               "-j", str(cores), "--out", str(out)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (ROOT / "build" / "corners" / f"{corner}.log").write_text(done.stdout + done.stderr)
    return out / "spec"


def results(spec, known):
    """(row, value, status) for every row that the run judged; a row without a value keeps its status alone."""
    values = {}
    table = spec / "values.csv"
    if table.is_file():
        with open(table) as handle:
            for line in csv.DictReader(handle):
                values.setdefault(line["row"], []).append(line["value"])
    judged = []
    markdown = spec / "table.md"
    lines = markdown.read_text().splitlines()[2:] if markdown.is_file() else []
    for line in lines:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        name = known.get(cells[0], (cells[0], "", ""))[0]
        judged.append((name, ", ".join(values.get(name, [])) or "none", cells[-1]))
    return judged


def rst(table):
    widths = [max(len(str(row[column])) for row in table) for column in range(len(table[0]))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(table[0], widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in table[1:]]
    return "\n".join(lines + [rule])


def main(workers):
    """Runs the cases side by side, each on two cores."""
    known = rows()
    limits = {name: (limit, unit) for name, limit, unit in known.values()}
    table = [["Corner", "Row", "Limit", "Value", "Status"]]
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        folders = list(pool.map(lambda case: run(*case, 2), CASES))
    for (corner, benches), spec in zip(CASES, folders):
        judged = results(spec, known)
        if not judged:
            table.append([corner, "(no row judged)", "", "", f"see build/corners/{corner}.log"])
        for name, value, status in judged:
            limit, unit = limits.get(name, ("", ""))
            table.append([corner, name, f"{limit} {unit}".strip(), value, status])
    (ROOT / "doc" / "corners.rst").write_text(HEAD + "\n" + rst(table) + "\n")


HEAD = """Crossed corners and VREF range
==============================

This file is written by ``make corners`` (javal/corners.py), which runs ``signoff sim benches/crossed.toml``
once for each corner below and tabulates the values and statuses that signoff leaves in each run's
spec folder. It is not part of CI. javal_core is simulated as its extraction and the other three blocks as
schematics, a mix that signoff reports as "met on the schematic". Each crossed corner runs the start-up,
stability, wake, trim transfer and droop testbenches. The VREF corners run the trim testbench with VCM at
VREF + 0.4 V. A row at a VREF corner is still judged against its limit at 1.2 V, so a status there is read
as a figure, not as a verdict.
"""


if __name__ == "__main__":
    main(int(sys.argv[1]) if len(sys.argv) > 1 else 4)
