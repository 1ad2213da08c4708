"""Decks that the project's own command benches write and run, from the signoff header and netlist."""

import os
import re
import subprocess
from pathlib import Path

from .measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
COSIM = ROOT / "build" / "rtl" / "column_ctrl.vvp"
_INCLUDE = re.compile(r"^\.include\s+\$ROOT/(\S+)\s*$", re.I | re.M)
_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", re.M)
ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such vector|"
                    r"unable to open|undefined parameter", re.I | re.M)


def expand(path, folder):
    """A project file with its $ROOT includes written in, and the co-simulated logic linked into the run folder.

    ngspice lowers the case of a sim_args path, so the logic is linked under a lower-case name.
    """
    text = Path(path).read_text()
    if "$ROOT/build/rtl/column_ctrl.vvp" in text:
        link = Path(folder) / "column_ctrl.vvp"
        if not link.exists():
            link.symlink_to(COSIM)
        text = text.replace("$ROOT/build/rtl/column_ctrl.vvp", "./column_ctrl.vvp")
    return _INCLUDE.sub(lambda match: expand(ROOT / match[1], folder), text)


def deck(title, parts, folder):
    """Title, the corner's header and netlist, then the project's files in order."""
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasurementError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and netlist")
    lines = [f"* {title}", f'.include "{header}"', f'.include "{netlist}"']
    lines += [part if isinstance(part, str) else expand(part, folder) for part in parts]
    return "\n".join(lines + [".end", ""])


def printed(text):
    """The last value printed under each name as 'name = number'."""
    found = {}
    for name, value in _VALUE.findall(text):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            raise MeasurementError(f"{name} = {value} is not a number") from None
    return found


def run(name, text, folder, needed):
    """Run one deck in the folder; its named figures, or an error if ngspice failed or left one out."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or ERROR.search(log):
        raise MeasurementError(f"ngspice failed on {path}; see {name}.log")
    values = printed(log)
    missing = [figure for figure in needed if figure not in values]
    if missing:
        raise MeasurementError(f"{path} printed no {', '.join(missing)}")
    return values
