"""Figures of the conversion control's Icarus benches: the self-checking testbench and the reset test."""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

DESIGN = ["rtl/clock_gate.sv", "rtl/phase_decoder.sv", "rtl/ring_counter.sv", "rtl/column_ctrl.sv"]
BENCH = ("tb_column_ctrl", ["verif/conversion_model.sv", "verif/tb_column_ctrl.sv"])
RESET = ("tb_column_ctrl_reset", ["verif/tb_column_ctrl_reset.sv"])

BENCH_CLOSING = re.compile(r"(\d+) passed, (\d+) failed")
RESET_CLOSING = re.compile(r"(\d+) checks, (\d+) outputs unknown")


class LogicError(Exception):
    pass


def build(top, sources, folder):
    """Compiles one bench with the design into folder/TOP.vvp, with its messages in TOP.build.log."""
    if shutil.which("iverilog") is None:
        raise LogicError("iverilog not found")
    missing = [source for source in DESIGN + sources if not Path(source).is_file()]
    if missing:
        raise LogicError(f"{top}: missing {', '.join(missing)}")
    image = folder / f"{top}.vvp"
    image.unlink(missing_ok=True)
    result = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image), *DESIGN, *sources],
                            capture_output=True, text=True)
    (folder / f"{top}.build.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        raise LogicError(f"{top}: iverilog exited {result.returncode}, see {top}.build.log")
    return image


def run(image, log):
    """Runs a compiled bench with its output in log."""
    if shutil.which("vvp") is None:
        raise LogicError("vvp not found")
    with open(log, "w") as output:
        result = subprocess.run(["vvp", "-n", str(image)], stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise LogicError(f"{image.stem}: vvp exited {result.returncode}, see {log.name}")
    return log


def closing_counts(log, closing):
    """The two counts of the closing line, which must be the log's last line and count some checks."""
    try:
        lines = [line.strip() for line in Path(log).read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise LogicError(f"{log}: {error}") from None
    match = closing.fullmatch(lines[-1]) if lines else None
    if match is None:
        raise LogicError(f"{log}: no closing line")
    return int(match[1]), int(match[2])


def figures(bench_log, reset_log):
    """failures and checks of the testbench, unknown outputs and checks of the reset test."""
    passed, failed = closing_counts(bench_log, BENCH_CLOSING)
    if passed + failed == 0:
        raise LogicError(f"{bench_log}: no checks")
    reported = sum(line.startswith("FAIL") for line in Path(bench_log).read_text().splitlines())
    if reported > failed:
        raise LogicError(f"{bench_log}: {reported} failures printed, {failed} counted")
    reset_checks, unknowns = closing_counts(reset_log, RESET_CLOSING)
    if reset_checks == 0:
        raise LogicError(f"{reset_log}: no checks")
    return {"failures": failed, "checks": passed + failed, "unknowns": unknowns, "reset_checks": reset_checks}


def main(argv):
    if len(argv) > 1 or (not argv and "SIGNOFF_DIR" not in os.environ):
        print("usage: python3 -m pamvcocolumn.logic [FOLDER], from the project's root; "
              "FOLDER defaults to $SIGNOFF_DIR", file=sys.stderr)
        return 2
    folder = Path(argv[0] if argv else os.environ["SIGNOFF_DIR"])
    started = time.monotonic()
    try:
        folder.mkdir(parents=True, exist_ok=True)
        logs = [run(build(top, sources, folder), folder / f"{top}.log") for top, sources in (BENCH, RESET)]
        values = figures(*logs)
    except (LogicError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}")
    print(f"runtime_s = {time.monotonic() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
