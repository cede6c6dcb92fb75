"""CPU minutes of each bench and planted fault, read from the run folders of a signoff run.

Each run is one single-threaded ngspice (or Icarus) process in a folder of its own, from the .cmd file
that signoff writes as it starts the run to the last file that the run leaves, so a run's time there
is its CPU time while signoff runs no more jobs than there are cores. On two cores the reruns of the
planted faults overlap, and the table then overstates them.
"""

import argparse
import sys
from pathlib import Path

from .measure import MeasureError


def run_seconds(folder):
    """Seconds from the first .cmd file of a run folder to the last file below it."""
    folder = Path(folder)
    commands = [path for path in folder.glob("*.cmd") if path.is_file()]
    if not commands:
        raise MeasureError(f"{folder} has no .cmd file: not a signoff run folder")
    start = min(path.stat().st_mtime for path in commands)
    ends = [path.lstat().st_mtime for path in folder.rglob("*")
            if (path.is_file() or path.is_symlink()) and path not in commands]
    if not ends:
        raise MeasureError(f"{folder} holds nothing but its .cmd files: the run left no file")
    seconds = max(ends) - start
    if seconds < 0:
        raise MeasureError(f"{folder} ends before it starts")
    return seconds


def bench_runs(spec):
    """Seconds of each run by bench, from a spec folder of BENCH/RUN folders."""
    spec = Path(spec)
    if not spec.is_dir():
        raise MeasureError(f"{spec} is missing")
    benches = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [run_seconds(run) for run in sorted(bench.iterdir()) if run.is_dir()]
        if not runs:
            raise MeasureError(f"{bench} holds no run")
        benches[bench.name] = runs
    if not benches:
        raise MeasureError(f"{spec} holds no bench")
    return benches


def configuration(folder):
    """Rows of (kind, name, bench, runs, seconds) for one configuration's build/signoff/NAME folder."""
    folder = Path(folder)
    rows = [("bench", bench, bench, len(runs), sum(runs)) for bench, runs in bench_runs(folder / "spec").items()]
    faults = folder / "faults"
    for fault in sorted(faults.iterdir()) if faults.is_dir() else []:
        # A fault caught by a layout check runs no testbench: its patch, build and check are one run.
        if not (fault / "run" / "spec").is_dir():
            rows.append(("fault", fault.name, "none", 1, run_seconds(fault)))
            continue
        for bench, runs in bench_runs(fault / "run" / "spec").items():
            rows.append(("fault", fault.name, bench, len(runs), sum(runs)))
    return rows


def table(folders):
    """Markdown table of CPU minutes by configuration, bench and fault, most costly first, with the total."""
    rows = []
    for folder in folders:
        rows += [(Path(folder).name, *row) for row in configuration(folder)]
    rows.sort(key=lambda row: -row[5])
    lines = ["| Configuration | Bench or planted fault | Testbench | Runs | CPU minutes |", "|---|---|---|---|---|"]
    for config, kind, name, bench, runs, seconds in rows:
        label = name if kind == "bench" else f"fault {name}"
        lines.append(f"| {config} | {label} | {bench} | {runs} | {seconds / 60:.1f} |")
    total = sum(row[5] for row in rows)
    lines.append(f"| all | | | {sum(row[4] for row in rows)} | {total / 60:.1f} |")
    return "\n".join(lines), total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("folders", nargs="*", default=["build/signoff/javal", "build/signoff/javal_core"],
                        help="build/signoff/NAME folders of a signoff run")
    arguments = parser.parse_args(argv)
    try:
        text, _ = table(arguments.folders)
    except (MeasureError, OSError) as error:
        print(f"cost: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
