"""ngspice runs for the command benches, inside the sign-off run folder."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from . import measure, procedure

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
COSIM_MODEL = ROOT / "build" / "seq" / "javal_seq.vvp"

_ERROR = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|no such vector|"
                    r"unable to open|undefined parameter|too (few|many) parameters", re.I | re.M)


class SimulationError(RuntimeError):
    pass


def signoff_files():
    """The run folder, the corner's model header and the cells' netlist that signoff gives a command bench."""
    try:
        folder, header, netlist = (Path(os.environ[name]) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    except KeyError as missing:
        raise SimulationError(f"{missing} is not set: run this bench through signoff") from None
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"{path} is missing")
    return folder, header, netlist


def corner_parameters():
    """vdd, dvdd and temperature of the corner that signoff runs."""
    try:
        return {"vdd": float(os.environ["SIGNOFF_VDD"]), "dvdd": float(os.environ["SIGNOFF_DVDD"]),
                "temp": float(os.environ["SIGNOFF_TEMP"])}
    except (KeyError, ValueError) as error:
        raise SimulationError(f"the corner's vdd, dvdd or temp is not given: {error}") from None


def project_text(path):
    """A project include with $ROOT filled in."""
    return Path(path).read_text().replace("$ROOT", str(ROOT))


def cosim_link(folder):
    """ngspice lowers the case of a sim_args path, so the model is linked under a lower-case name beside the deck."""
    if not COSIM_MODEL.is_file():
        raise SimulationError(f"{COSIM_MODEL} is missing: run make first")
    link = Path(folder) / "javal_seq.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(COSIM_MODEL)
    return link


def plain_deck(name, corner, folder):
    """A plain testbench of benches/ as a deck of its own: the corner's models, the cells' netlist, and the
    testbench's includes taken from the project, as signoff builds it for a plain testbench."""
    _, header, netlist = signoff_files()
    lines = (ROOT / "benches" / f"{name}.sp").read_text().split("\n")
    kept = [lines[0],
            "\n".join(line for line in header.read_text().split("\n")
                      if not line.lower().startswith((".temp", ".param vdd=", ".param dvdd="))),
            f'.include "{netlist}"',
            f'.include "{os.path.expandvars(STDCELLS)}"',
            f".param vdd={corner['vdd']} dvdd={corner['dvdd']}",
            f".temp {corner['temp']}"]
    for line in lines[1:]:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            included = (ROOT / "benches" / words[1]).resolve()
            text = project_text(included)
            if included.name == "javal_seq_cosim.spice":
                text = text.replace(str(COSIM_MODEL), f"./{cosim_link(folder).name}")
            kept.append(text)
        else:
            kept.append(line)
    return "\n".join(kept) + "\n"


def printed(log, names):
    """Figures that a deck prints as 'name = number', in the order asked; a missing or garbled one raises."""
    found = {}
    for name in names:
        match = re.search(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log, re.M | re.I)
        if not match:
            raise SimulationError(f"the log has no figure {name}")
        try:
            found[name] = float(match.group(1))
        except ValueError:
            raise SimulationError(f"{name} reads '{match.group(1)}', not a number") from None
        if not math.isfinite(found[name]):
            raise SimulationError(f"{name} reads {found[name]}")
    return found


def run(deck, name, folder):
    """Write and run one deck, and return the log's text. Any error or failed measure raises.

    No wall-clock limit is set here: the bench's own time-out in signoff ends a hung run, and a limit in
    seconds would fail a sound run on a loaded machine.
    """
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode:
        raise SimulationError(f"{name}: ngspice exited with {done.returncode}; see {folder / name}.log")
    if found := _ERROR.search(log):
        raise SimulationError(f"{name}: ngspice said '{found.group(0).strip()}'; see {folder / name}.log")
    if re.search(r"failed", "\n".join(line for line in log.split("\n") if "meas" in line.lower() or "=" in line)):
        raise SimulationError(f"{name}: a measure failed; see {folder / name}.log")
    return log


def bench_main(main, name):
    """Run a command bench. A failed simulation, measurement or trim exits non-zero with its reason."""
    try:
        main()
    except (SimulationError, measure.MeasureError, procedure.TrimError) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
