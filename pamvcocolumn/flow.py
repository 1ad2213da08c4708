"""The conversion control through the stock OpenROAD flow, then its timing at slow and fast and its power at typical."""

import json
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

from .measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "column_ctrl"
STAGES = Path("ihp-sg13g2") / DESIGN / "base"

CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
TYPICAL = "sg13g2_stdcell_typ_1p20V_25C.lib"

FLOW_LIMIT_S = 1200
STA_LIMIT_S = 120

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def _number(text, where):
    try:
        return float(text)
    except ValueError:
        raise MeasurementError(f"{where}: {text!r} is no number") from None


def _read(path):
    try:
        return Path(path).read_text()
    except OSError:
        raise MeasurementError(f"{path}: missing") from None


def worst_slacks(text, where="slack report"):
    """Worst setup (max) and hold (min) slack in ns from report_worst_slack."""
    slacks = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        found = re.fullmatch(rf"worst slack (max|min) ({NUMBER})", line.strip())
        if not found:
            raise MeasurementError(f"{where}: unparsed line {line!r}")
        slacks[found[1]] = _number(found[2], where)
    for side in ("max", "min"):
        if side not in slacks:
            raise MeasurementError(f"{where}: no worst {side} slack")
    return slacks


LATENCY_LINES = [
    r"Clock \S+",
    r"(?:rise|fall) -> (?:rise|fall)",
    r"min\s+max",
    rf"{NUMBER}\s+{NUMBER} source latency",
    rf"(?:{NUMBER}\s+)?(?:{NUMBER} )?network latency \S+",
    r"-+",
    rf"{NUMBER}\s+{NUMBER} skew",
    rf"{NUMBER} skew",
]


def latest_clock_arrival(text, where="latency report"):
    """Latest clock arrival in ns at the registers of one clock, from report_clock_latency."""
    latencies = []
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        total = re.fullmatch(rf"({NUMBER})\s+({NUMBER}) latency", line)
        if total:
            latencies.append(_number(total[2], where))
        elif not any(re.fullmatch(pattern, line) for pattern in LATENCY_LINES):
            raise MeasurementError(f"{where}: unparsed line {line!r}")
    if not latencies:
        raise MeasurementError(f"{where}: no latency")
    return max(latencies)


def launch_to_output(text, where="strobe path"):
    """Delay in ns from the launching register's clock pin to the output, from report_checks -format json."""
    try:
        check = json.loads(text)["checks"][0]
        launch = check["source_clock_path"][-1]["arrival"]
        arrival = check["data_arrival_time"]
    except (ValueError, KeyError, IndexError, TypeError):
        raise MeasurementError(f"{where}: no path") from None
    return (arrival - launch) * 1e9


def total_power(text, where="power report"):
    """Internal, switching, leakage and total power in W from the Total line of report_power."""
    groups = {}
    for line in text.splitlines():
        line = line.strip()
        if not line or re.fullmatch(r"-+", line) or re.fullmatch(r"Group(?:\s+\w+){4}|(?:Power\s+){4}\(Watts\)", line):
            continue
        found = re.fullmatch(rf"(\w+)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%", line)
        if found:
            groups[found[1]] = [_number(value, where) for value in found.groups()[1:]]
        elif not re.fullmatch(rf"(?:{NUMBER}%\s*)+", line):
            raise MeasurementError(f"{where}: unparsed line {line!r}")
    if "Total" not in groups:
        raise MeasurementError(f"{where}: no Total line")
    internal, switching, leakage, total = groups["Total"]
    if abs(internal + switching + leakage - total) > 1e-3 * abs(total) + 1e-12:
        raise MeasurementError(f"{where}: the parts do not add up to the total")
    return {"internal": internal, "switching": switching, "leakage": leakage, "total": total}


def route_violations(log, drc_report, where="route"):
    """Routing violations after the last detailed-routing pass plus the antenna nets, with the DRC report as a cross-check."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", log)
    antennas = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations", log)
    if not counts:
        raise MeasurementError(f"{where}: no violation count")
    if not antennas:
        raise MeasurementError(f"{where}: no antenna check")
    listed = len(re.findall(r"^\s*violation type:", drc_report, flags=re.MULTILINE))
    if listed != int(counts[-1]):
        raise MeasurementError(f"{where}: the log counts {counts[-1]} violations and the report lists {listed}")
    return int(counts[-1]) + int(antennas[-1])


def check_setup(text, where="check_setup"):
    """check_setup -verbose prints nothing for a fully constrained design."""
    if text.strip():
        raise MeasurementError(f"{where}: {text.strip().splitlines()[0]}")


def design_summary(metrics, netlist):
    """Cells, registers, clock gates, area and utilisation of the routed design."""
    try:
        summary = {
            "cells": metrics["finish__design__instance__count"],
            "area_um2": metrics["finish__design__instance__area"],
            "utilization_pct": 100.0 * metrics["finish__design__instance__utilization"],
        }
    except KeyError as missing:
        raise MeasurementError(f"final metrics: no {missing}") from None
    summary["flops"] = len(re.findall(r"^\s*sg13g2_dfrbp\w*\s", netlist, flags=re.MULTILINE))
    summary["clock_gates"] = len(re.findall(r"^\s*sg13g2_lgcp_1\s", netlist, flags=re.MULTILINE))
    return summary


def _run(command, log, limit, env=None):
    with open(log, "w") as output:
        process = subprocess.Popen(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT,
                                   env=env, start_new_session=True)
        try:
            code = process.wait(timeout=limit)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise MeasurementError(f"{command[0]} timed out after {limit} s, see {log}") from None
    if code != 0:
        raise MeasurementError(f"{command[0]} exited {code}, see {log}")


def run_flow(work):
    """Synthesis to the routed and extracted design, in a fresh work folder."""
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise MeasurementError("FLOW_HOME is not set")
    _run(["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
          "NUM_CORES=1", "finish"], work / "flow.log", FLOW_LIMIT_S)


def run_sta(script, liberty, results, reports):
    reports.parent.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, COLUMN_LIBERTY=str(liberty), COLUMN_RESULTS=str(results),
               COLUMN_SDC=str(FLOW / "constraint.sdc"), COLUMN_REPORTS=str(reports))
    _run(["sta", "-no_init", "-exit", str(FLOW / script)], Path(f"{reports}.log"), STA_LIMIT_S, env)


def timing_figures(reports, corner):
    where = f"{reports} ({corner})"
    check_setup(_read(f"{reports}.setup.rpt"), where)
    slacks = worst_slacks(_read(f"{reports}.slack.rpt"), where)
    return {
        f"setup_slack_ns_{corner}": slacks["max"],
        f"hold_slack_ns_{corner}": slacks["min"],
        f"ring_to_counter_ns_{corner}": latest_clock_arrival(_read(f"{reports}.latency.rpt"), where),
        f"strobe_to_latch_ns_{corner}": launch_to_output(_read(f"{reports}.strobe.json"), where),
    }


def worst_of_corners(figures):
    """Worst slack over the corners, each side apart."""
    return {
        "setup_slack_ns": min(figures[f"setup_slack_ns_{corner}"] for corner in CORNERS),
        "hold_slack_ns": min(figures[f"hold_slack_ns_{corner}"] for corner in CORNERS),
    }


def _print(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


def main(argv):
    if argv:
        print("usage: python3 -m pamvcocolumn.flow", file=sys.stderr)
        return 2
    started = time.monotonic()
    work = Path(os.environ["SIGNOFF_DIR"]) / "flow" if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    liberty = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
    try:
        run_flow(work)
        results = work / "results" / STAGES
        logs = work / "logs" / STAGES
        reports = work / "reports" / STAGES

        try:
            metrics = json.loads(_read(logs / "6_report.json"))
        except ValueError:
            raise MeasurementError(f"{logs / '6_report.json'}: not JSON") from None
        _print(design_summary(metrics, _read(results / "6_final.v")))
        _print({"violations": route_violations(_read(logs / "5_2_route.log"), _read(reports / "5_route_drc.rpt"))})

        timing = {}
        for corner, name in CORNERS.items():
            run_sta("timing.tcl", liberty / name, results, work / "sta" / corner)
            timing.update(timing_figures(work / "sta" / corner, corner))
        _print(timing)
        _print(worst_of_corners(timing))

        run_sta("power.tcl", liberty / TYPICAL, results, work / "sta" / "tt")
        power = total_power(_read(work / "sta" / "tt.power.rpt"))
        _print({f"logic_{part}_uw": power[part] * 1e6 for part in ("internal", "switching", "leakage")})
        _print({"logic_power_uw": power["total"] * 1e6})
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    finally:
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        _print({"cpu_s": used.ru_utime + used.ru_stime, "runtime_s": time.monotonic() - started})
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
