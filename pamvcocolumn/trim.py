"""Production gain trim of the column through its test input.

A test row drives the lower level on vtest up to cycle 75 and the higher one from cycle 76, and reads

    code = 8 + gain x (higher - lower in mV)

The gain at a trim code is the slope between two test rows whose steps are 21% and 79% of the swing.
The bank's units are equal, so from one measured code k0

    gain(k) = gain(k0) x (C_in/C_u + k) / (C_in/C_u + k0)

The trim takes the code whose predicted gain lies nearest to 1.0015 times the target and measures the
gain there again with two more test rows.
"""

import argparse
import json
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import spicerun
from .measure import MeasurementError, TARGET_CODES_PER_MV

PEDESTAL = 8
CODE_MAX = 1023
TRIM_MAX = 63
NOMINAL_CODE = 5
AIM = 1.0015 * TARGET_CODES_PER_MV
STEPS_V = (0.106, 0.394)
# the column's reset level at tt (pixel bench, schematic), where a pixel's test row would start from
HIGHER_LEVEL_V = 1.07
# kit's typical cap_cmim: area and edge terms
CMIM_AREA_FF_PER_UM2 = 1.5
CMIM_EDGE_FF_PER_UM = 0.04
PROCESSES = 2

RECORD_KEYS = {"corner": str, "unit_ratio": float, "rows": list, "gains": list, "predicted_gain": float,
               "chosen_code": int, "remeasured_gain": float, "gain_error_pct": float}
ROW_KEYS = {"trim_code": int, "lower_v": float, "higher_v": float, "code": int}
GAIN_KEYS = {"trim_code": int, "gain": float}


class TrimError(MeasurementError):
    """A trim that can't give its code, or a record that can't be read."""


def cmim_ff(width_um, length_um):
    return CMIM_AREA_FF_PER_UM2 * width_um * length_um + CMIM_EDGE_FF_PER_UM * 2 * (width_um + length_um)


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE value with its scale letter, as netlisters and extractors write it (2.85u, 2.85e-6)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?(?:f|h|s|v|a|ohm)?", text.strip().lower())
    if not match:
        raise ValueError(f"{text} is not a SPICE number")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def _subcircuit(text, name):
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", text, re.I | re.M | re.S)
    if not match:
        raise TrimError(f"the netlist holds no subcircuit {name}")
    return match[0]


def _capacitors(text):
    """Nodes and capacitance of every cap_cmim in a subcircuit, in fF."""
    found = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) < 4 or fields[3].lower() != "cap_cmim":
            continue
        values = dict(field.lower().split("=", 1) for field in fields[4:] if "=" in field)
        try:
            width, length = spice_number(values["w"]) * 1e6, spice_number(values["l"]) * 1e6
            copies = spice_number(values.get("m", "1"))
        except (KeyError, ValueError):
            raise TrimError(f"cap_cmim without a readable size: {line.strip()}") from None
        found.append(({fields[1].lower(), fields[2].lower()}, copies * cmim_ff(width, length)))
    return found


def unit_ratio(netlist_text):
    """C_in / C_u: the divider's input capacitance between col and vg over one unit of the trim bank."""
    c_in = sum(value for nodes, value in _capacitors(_subcircuit(netlist_text, "divider")) if nodes == {"col", "vg"})
    bank = [value for nodes, value in _capacitors(_subcircuit(netlist_text, "trim_bank")) if "vg" in nodes]
    if c_in <= 0 or len(bank) != TRIM_MAX:
        raise TrimError(f"expected C_in and {TRIM_MAX} bank units, found {c_in:.4g} fF and {len(bank)} units")
    return c_in / (sum(bank) / TRIM_MAX)


def predicted_gain(gain, code, ratio, new_code):
    return gain * (ratio + new_code) / (ratio + code)


def chosen_code(gain, code, ratio):
    """Code whose predicted gain lies nearest to the aim, within the bank."""
    return min(range(TRIM_MAX + 1), key=lambda k: abs(predicted_gain(gain, code, ratio, k) - AIM))


def row_levels(step_v, higher_v=HIGHER_LEVEL_V):
    """Lower level first, as a pixel gives it: a descending pair takes vg below its reset level."""
    return tuple(sorted((higher_v - abs(step_v), higher_v)))


def measure_gain(row, trim_code, steps_v=STEPS_V, higher_v=HIGHER_LEVEL_V, mapper=map, repeats=1):
    """Gain in codes/mV from test rows at one trim code, each level run `repeats` times, and the rows as run.

    A simulated row carries no noise, so one row a level is enough there. On silicon a single row gives the slope
    to about 0.24% rms, and 64 rows a level bring that to about 0.03%.
    """
    small, large = sorted(abs(step) for step in steps_v)
    if large - small <= 0:
        raise TrimError("the two test steps are equal")
    if repeats < 1:
        raise TrimError(f"{repeats} rows a level")
    levels = [row_levels(step, higher_v) for step in (small, large) for _ in range(repeats)]
    codes = list(mapper(lambda pair: row(trim_code, *sorted(pair)), levels))
    for code in codes:
        if not isinstance(code, int) or not 0 <= code <= CODE_MAX:
            raise TrimError(f"test row read {code!r}, not a code")
        if code in (0, CODE_MAX):
            raise TrimError(f"test row at trim code {trim_code} read {code}, the end of the range")
    mean_small = sum(codes[:repeats]) / repeats
    mean_large = sum(codes[repeats:]) / repeats
    gain = (mean_large - mean_small) / ((large - small) * 1e3)
    if gain <= 0:
        raise TrimError(f"gain {gain:.4g} codes/mV at trim code {trim_code}: the code falls with the step")
    rows = [{"trim_code": trim_code, "lower_v": low, "higher_v": high, "code": code}
            for (low, high), code in zip(levels, codes)]
    return gain, rows


def trim(row, corner, ratio, first_code=NOMINAL_CODE, steps_v=STEPS_V, higher_v=HIGHER_LEVEL_V, mapper=map,
         repeats=1):
    """Record of the trim: gain at the first code, the chosen code and its gain measured again."""
    if not 0 <= first_code <= TRIM_MAX:
        raise TrimError(f"first code {first_code} is outside the bank")
    gain, rows = measure_gain(row, first_code, steps_v, higher_v, mapper, repeats)
    code = chosen_code(gain, first_code, ratio)
    remeasured, more = measure_gain(row, code, steps_v, higher_v, mapper, repeats)
    return {
        "corner": corner,
        "unit_ratio": ratio,
        "rows": rows + more,
        "gains": [{"trim_code": first_code, "gain": gain}, {"trim_code": code, "gain": remeasured}],
        "predicted_gain": predicted_gain(gain, first_code, ratio, code),
        "chosen_code": code,
        "remeasured_gain": remeasured,
        "gain_error_pct": (remeasured / TARGET_CODES_PER_MV - 1.0) * 100.0,
    }


def check_trimmed(record, limit_pct=1.0):
    """The trimmed gain against the specification's limit."""
    if abs(record["gain_error_pct"]) > limit_pct:
        raise TrimError(f"gain error {record['gain_error_pct']:+.3f}% at trim code {record['chosen_code']}, "
                        f"beyond {limit_pct}%")
    return record


def _typed(value, kind, what):
    if kind is float and isinstance(value, int) and not isinstance(value, bool):
        value = float(value)
    if not isinstance(value, kind) or isinstance(value, bool):
        raise TrimError(f"record: {what} is not {kind.__name__}")
    if kind is float and not math.isfinite(value):
        raise TrimError(f"record: {what} is not a number")
    return value


def check_record(record):
    """The record's fields, their types, and that its figures agree with each other."""
    if not isinstance(record, dict):
        raise TrimError("record: not an object")
    for key, kind in RECORD_KEYS.items():
        if key not in record:
            raise TrimError(f"record: no {key}")
        record[key] = _typed(record[key], kind, key)
    for what, keys in (("rows", ROW_KEYS), ("gains", GAIN_KEYS)):
        if not record[what]:
            raise TrimError(f"record: no {what}")
        for index, entry in enumerate(record[what]):
            if not isinstance(entry, dict):
                raise TrimError(f"record: {what} {index} is not an object")
            for key, kind in keys.items():
                if key not in entry:
                    raise TrimError(f"record: {what} {index} has no {key}")
                entry[key] = _typed(entry[key], kind, f"{what} {index} {key}")
    if any(entry["lower_v"] >= entry["higher_v"] for entry in record["rows"]):
        raise TrimError("record: a row drives a descending pair")
    if any(entry["gain"] <= 0 for entry in record["gains"]):
        raise TrimError("record: a gain is not positive")
    code, last = record["chosen_code"], record["gains"][-1]
    if not 0 <= code <= TRIM_MAX or last["trim_code"] != code:
        raise TrimError(f"record: chosen code {code} is outside the bank or was not measured last")
    if not math.isclose(last["gain"], record["remeasured_gain"], rel_tol=1e-9):
        raise TrimError("record: the remeasured gain differs from the gain at the chosen code")
    error = (record["remeasured_gain"] / TARGET_CODES_PER_MV - 1.0) * 100.0
    if not math.isclose(error, record["gain_error_pct"], rel_tol=1e-6, abs_tol=1e-9):
        raise TrimError("record: the gain error does not follow from the remeasured gain")
    return record


def write_record(record, path):
    Path(path).write_text(json.dumps(check_record(record), indent=2) + "\n")


def read_record(path):
    try:
        record = json.loads(Path(path).read_text())
    except OSError as error:
        raise TrimError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise TrimError(f"{path}: not JSON ({error.msg})") from None
    return check_record(record)


# test rows in ngspice
ROW_SAVE = """.control
* the row's own save list holds no trim bits
save v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
.endc
"""
ROW_CHECK = """.control
* trim bits and column step of the row, to show that the deck ran at the code and levels asked for
let half_level = v(half)[0]
meas tran trim_bit0 find v(trim0) at=3.35u
meas tran trim_bit1 find v(trim1) at=3.35u
meas tran trim_bit2 find v(trim2) at=3.35u
meas tran trim_bit3 find v(trim3) at=3.35u
meas tran trim_bit4 find v(trim4) at=3.35u
meas tran trim_bit5 find v(trim5) at=3.35u
let trim_read = (trim_bit0 gt half_level) + 2*(trim_bit1 gt half_level) + 4*(trim_bit2 gt half_level)
let trim_read = trim_read + 8*(trim_bit3 gt half_level) + 16*(trim_bit4 gt half_level) + 32*(trim_bit5 gt half_level)
print trim_read
.endc
"""


def row_deck(header, netlist, trim_code, lower_v, higher_v, folder):
    return row_template(header, netlist, folder).format(trim_code=trim_code, lower_v=lower_v, higher_v=higher_v)


def row_template(header, netlist, folder):
    """A test row's deck with its code and levels left open, written once because it links the logic."""
    parts = ["* trim: test row at trim code {trim_code}, {lower_v:.4f} V then {higher_v:.4f} V",
             f'.include "{header}"', f'.include "{netlist}"',
             spicerun.expand(spicerun.ROOT / "benches" / "column_row.inc", folder),
             ".param testmode=1 code={trim_code} vtest_low={lower_v:.6f} vtest_high={higher_v:.6f}",
             ROW_SAVE, spicerun.expand(spicerun.ROOT / "benches" / "column_row.ctl", folder),
             ROW_CHECK, ".end", ""]
    return "\n".join(part if "{trim_code" in part else part.replace("{", "{{").replace("}", "}}")
                     for part in parts)


def read_row(values, trim_code, lower_v, higher_v):
    """Code of a test row from the figures that its deck printed."""
    try:
        code, trim_read, swing_mv = values["code"], values["trim_read"], values["swing_mv"]
    except KeyError as missing:
        raise TrimError(f"test row printed no {missing}") from None
    if not all(math.isfinite(value) for value in (code, trim_read, swing_mv)):
        raise TrimError("test row printed a value that is not a number")
    if code != round(code) or not 0 <= code <= CODE_MAX:
        raise TrimError(f"test row printed code {code}, not a code")
    if trim_read != trim_code:
        raise TrimError(f"test row ran at trim code {trim_read:.0f}, not {trim_code}")
    step_mv = (higher_v - lower_v) * 1e3
    if abs(swing_mv - step_mv) > 0.05 * step_mv + 2.0:
        raise TrimError(f"test row's column stepped {swing_mv:.1f} mV for a {step_mv:.1f} mV step on vtest")
    return int(round(code))


class SpiceRows:
    """Test rows of the whole column, each its own ngspice process, because the logic does not survive a reset."""

    def __init__(self, header, netlist, folder):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        # ngspice runs in the folder, so the includes take whole paths
        self.template = row_template(Path(header).resolve(), Path(netlist).resolve(), self.folder)
        self.printed = {}

    def __call__(self, trim_code, lower_v, higher_v):
        if lower_v >= higher_v:
            raise TrimError(f"descending test levels {lower_v} V then {higher_v} V")
        name = f"row_{trim_code}_{round((higher_v - lower_v) * 1e3)}mv"
        text = self.template.format(trim_code=trim_code, lower_v=lower_v, higher_v=higher_v)
        values = spicerun.run(name, text, self.folder, ["code", "trim_read", "swing_mv", "vtest_step_mv",
                                                         "tester_current_na"])
        self.printed[(trim_code, lower_v, higher_v)] = values
        return read_row(values, trim_code, lower_v, higher_v)

    def report(self):
        """Each row's column step against the tester's, and the current that the tester supplied."""
        return [f"row at trim code {code}, {lower:.3f} V then {higher:.3f} V: column step {values['swing_mv']:.2f} mV "
                f"for a vtest step of {values['vtest_step_mv']:.2f} mV, tester current "
                f"{values['tester_current_na']:.2f} nA in the signal window"
                for (code, lower, higher), values in sorted(self.printed.items())]


# header and netlist of make trim, outside signoff
CORNER_LIBRARIES = {"tt": ("mos_tt", "res_typ", "cap_typ", "hbt_typ", "dio_tt", 1.2, 3.3, 27)}
COLUMN_CELLS = ["pixel", "col_sink", "test_switch", "level_shifter", "divider", "trim_bank", "vco_bias",
                "vi_stage", "vco", "phase_latch"]
KIT_CELLS = ["sg13g2_inv_1", "sg13g2_or2_1"]


def kit_files(folder, corner="tt"):
    """Header with the kit's models at the corner, and the project's netlists with the kit cells they use."""
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    models = pdk / "libs.tech" / "ngspice" / "models"
    mos, res, cap, hbt, dio, vdd, vddpix, temp = CORNER_LIBRARIES[corner]
    header = [f"* kit models at {corner}"]
    header += [f".lib {models}/cornerMOSlv.lib {mos}", f".lib {models}/cornerMOShv.lib {mos}",
               f".lib {models}/cornerRES.lib {res}", f".lib {models}/cornerCAP.lib {cap}",
               f".lib {models}/cornerHBT.lib {hbt}", f".lib {models}/cornerDIO.lib {dio}",
               ".option seed=1 method=gear reltol=1e-4", f".temp {temp}",
               f".param vdd={vdd}", f".param vddpix={vddpix}", ""]
    netlist = []
    for cell in COLUMN_CELLS:
        path = spicerun.ROOT / "build" / "spice" / f"{cell}.spice"
        if not path.exists():
            raise TrimError(f"{path} is missing: run make netlist")
        netlist.append(_subcircuit(path.read_text(), cell))
    library = (pdk / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice").read_text()
    netlist += [_subcircuit(library, cell) for cell in KIT_CELLS]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text("\n".join(header))
    (folder / "netlist.spice").write_text("\n".join(netlist) + "\n")
    # the kit's init finds its models through $PDK, which the caller may not set
    init = (pdk / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    init = init.replace("$PDK_ROOT/$PDK", str(pdk)).replace("$PDK_ROOT/ihp-sg13g2", str(pdk))
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    return folder / "header.spice", folder / "netlist.spice"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pamvcocolumn.trim")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/trim"))
    parser.add_argument("--record", help="where the record goes (default: trim_record.json in the folder)")
    parser.add_argument("--first-code", type=int, default=NOMINAL_CODE)
    parser.add_argument("--rows-per-level", type=int, default=1,
                        help="test rows averaged at each level; simulated rows carry no noise")
    options = parser.parse_args(argv)
    started = time.monotonic()
    folder = Path(options.folder)

    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        if options.corner not in CORNER_LIBRARIES:
            raise TrimError(f"outside signoff only {', '.join(CORNER_LIBRARIES)} has a header")
        header, netlist = kit_files(folder, options.corner)
    ratio = unit_ratio(Path(netlist).read_text())

    with ThreadPoolExecutor(PROCESSES) as pool:
        rows = SpiceRows(header, netlist, folder)
        record = trim(rows, options.corner, ratio, options.first_code, mapper=pool.map,
                      repeats=options.rows_per_level)
    path = Path(options.record) if options.record else folder / "trim_record.json"
    write_record(record, path)
    read_record(path)

    for entry in record["rows"]:
        print(f"row at trim code {entry['trim_code']}: {entry['lower_v']:.3f} V then {entry['higher_v']:.3f} V, "
              f"code {entry['code']}")
    print("\n".join(rows.report()))
    print(f"unit_ratio = {ratio:.6g}")
    print(f"first_gain = {record['gains'][0]['gain']:.6g}")
    print(f"predicted_gain = {record['predicted_gain']:.6g}")
    print(f"trim_code = {record['chosen_code']}")
    print(f"gain = {record['remeasured_gain']:.6g}")
    print(f"gain_error_pct = {record['gain_error_pct']:.6g}")
    print(f"runtime_s = {time.monotonic() - started:.1f}")
    print(f"record: {path}")
    check_trimmed(record)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as problem:
        print(f"error: {problem}", file=sys.stderr)
        sys.exit(1)
