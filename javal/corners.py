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
INTERNAL_CONFIG = "benches/internal.toml"
CROSSED = ["slow_hot", "fast_cold", "fast_hot_low", "fast_cold_low", "sf_cold_high", "sf_hot_high", "fs_hot_low",
           "fast_hot_wcs", "slow_cold_bcs"]
VREF_RANGE = ["slow_cold_vref08", "slow_cold_vref20", "fast_hot_vref08", "fast_hot_vref20"]
CASES = [(corner, ["startup", "stability", "wake", "transfer", "droop", "cycle"]) for corner in CROSSED]
CASES += [(corner, ["trim"]) for corner in VREF_RANGE]


def rows(config=CONFIG):
    """Row names by their 'about' text, and their limits, from the configuration and the files it includes."""
    found, pending = {}, [ROOT / config]
    while pending:
        data = tomllib.loads(pending.pop().read_text())
        if "include" in data:
            pending.append(ROOT / data["include"])
        for spec in data.get("spec", []):
            limit = " to ".join(str(spec[key]) for key in ("min", "max") if key in spec)
            found[spec["about"]] = (spec["name"], limit, spec.get("unit", ""))
    return found


def run(corner, benches, cores, config=CONFIG, samples=0):
    out = ROOT / "build" / "corners" / corner
    command = ["signoff", "sim", config, *benches, "--corner", corner, "--samples", str(samples),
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


def internal(workers, run_cases=True):
    """The internal mode's runs that CI leaves out, into doc/internal.rst; without run_cases the table is
    written again from the run folders that are there."""
    known = rows(INTERNAL_CONFIG)
    # (corner, bench, samples, cores, extra arguments)
    cases = [("tt", "cycle_internal", 0, 1, []), ("slow_cold", "cycle_internal", 0, 1, []),
             ("fast_hot", "cycle_internal", 0, 1, []), ("tt", "trim_internal", 0, 2, ["--at", "temp=0,70"]),
             ("tt", "trim_internal", 10, workers, [])]

    def run_case(case):
        corner, bench, samples, cores, extra = case
        label = f"{corner}_{bench}" + ("_samples" if samples else "_temperature" if extra else "")
        out = ROOT / "build" / "internal" / label
        command = ["signoff", "sim", INTERNAL_CONFIG, bench, "--corner", corner, "--samples", str(samples),
                   "-j", str(cores), "--out", str(out), *extra]
        if run_cases:
            done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
            (ROOT / "build" / "internal" / f"{label}.log").write_text(done.stdout + done.stderr)
        return corner, label, results(out / "spec", known)

    (ROOT / "build" / "internal").mkdir(parents=True, exist_ok=True)
    table = [["Corner", "Row", "Values", "Status"]]
    with concurrent.futures.ThreadPoolExecutor(len(cases)) as pool:
        for corner, label, judged in pool.map(run_case, cases):
            table += [[corner, name, value, status] for name, value, status in judged] or \
                [[corner, "(no row judged)", "", f"see build/internal/{label}.log"]]
    (ROOT / "doc" / "internal.rst").write_text(INTERNAL_HEAD + "\n" + rst(table) + "\n")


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
spec folder. It is not part of CI. The four drawn blocks are simulated as their extractions and
javal_bandgap as its schematic, which signoff reports as "met on the schematic". Each crossed corner runs
the start-up, stability, wake, trim transfer, droop and whole-cycle testbenches. The VREF corners run the trim testbench with VCM at
VREF + 0.4 V. A row at a VREF corner is still judged against its limit at 1.2 V, so a status there is read
as a figure, not as a verdict.
"""


INTERNAL_HEAD = """Internal mode outside CI
========================

This file is written by ``make internal`` (javal/corners.py), which runs ``signoff sim benches/internal.toml``
for the internal mode's runs that do not fit in CI: the whole internal cycle at the three corners (a
426 us first refresh from the bandgap, 1 ms asleep and a wake, with the sequencer co-simulated), and the
internal trim testbench at tt at 0 and 70 C and on the ten fixed-seed mismatch samples at tt. Each run
gets both trims by the production procedure at 27 C. A row is listed once for each run that judged it.
javal_bandgap is simulated as its schematic and the other blocks as their extractions. A run that
stopped gives no value; build/internal holds each run's log.
"""


if __name__ == "__main__":
    if sys.argv[1:2] == ["internal"]:
        internal(int(sys.argv[2]) if len(sys.argv) > 2 else 3, "--table" not in sys.argv)
    else:
        main(int(sys.argv[1]) if len(sys.argv) > 1 else 4)
