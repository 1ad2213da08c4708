"""Datasheet plots from the run folders of a whole sign-off run and of make model."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CORNERS = ("tt", "ss_cold", "ff_hot")
LSB_HZ = 1 / (10 * 1.2e-6)
STYLE = {"figure.figsize": (6.0, 3.4), "figure.dpi": 110, "font.size": 8, "axes.grid": True, "grid.alpha": 0.3}


def table(path, columns=2):
    if not path.exists():
        sys.exit(f"plots: {path} is missing")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < columns or data.shape[0] < 2:
        sys.exit(f"plots: {path} holds no table of {columns} columns")
    return data


def figures(log):
    if not log.exists():
        sys.exit(f"plots: {log} is missing")
    return {name: float(value) for name, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)$", log.read_text(), re.M)}


def tuning_curve(signoff, out):
    fig, (curve, inl) = plt.subplots(1, 2)
    for corner in CORNERS:
        data = table(signoff / "agreement" / corner / "staircase.txt")
        level, hertz = data[:, 0], data[:, 1]
        code = figures(signoff / "agreement" / corner / "command.log")["trim_code"]
        curve.plot(level * 1e3, hertz / 1e6, "o-", markersize=3, label=f"{corner}, code {code:.0f}")
        residue = hertz - np.polyval(np.polyfit(level, hertz, 1), level)
        inl.plot(level * 1e3, residue / LSB_HZ, "o-", markersize=3, label=corner)
    curve.set_xlabel("column step (mV)")
    curve.set_ylabel("ring frequency (MHz)")
    curve.legend()
    inl.set_xlabel("column step (mV)")
    inl.set_ylabel("INL (LSB)")
    inl.axhline(5, color="k", linewidth=0.8, linestyle="--")
    inl.axhline(-5, color="k", linewidth=0.8, linestyle="--")
    fig.tight_layout()
    fig.savefig(out / "tuning_curve.png")


def histogram(model, out):
    fig, axis = plt.subplots()
    for corner in CORNERS:
        hits = table(model / corner / "histogram.txt", 1)[:, 0]
        codes = np.nonzero(hits)[0]
        axis.step(np.arange(codes[0], codes[-1] + 1), hits[codes[0]:codes[-1] + 1], where="mid", linewidth=0.6,
                  label=corner)
    axis.set_xlabel("code")
    axis.set_ylabel("hits over a slow ramp")
    axis.legend()
    fig.tight_layout()
    fig.savefig(out / "histogram.png")


def noise_spectrum(signoff, out):
    fig, axis = plt.subplots()
    for corner in CORNERS:
        data = table(signoff / "noise" / f"{corner}_temp_85" / "noise_col.txt")
        keep = data[:, 0] > 0
        axis.loglog(data[keep, 0], data[keep, 1] * 1e9, linewidth=0.8, label=f"{corner}, 85 C")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("noise at the column (nV/rtHz)")
    axis.legend()
    fig.tight_layout()
    fig.savefig(out / "noise_spectrum.png")


def trim_samples(signoff, out):
    runs = sorted((signoff / "trim").glob("tt_sample_*"), key=lambda path: int(path.name.split("_")[-1]))
    if not runs:
        sys.exit(f"plots: no mismatch samples under {signoff / 'trim'}")
    found = [figures(run / "command.log") for run in runs]
    fig, (codes, errors) = plt.subplots(1, 2)
    numbers = np.arange(1, len(found) + 1)
    codes.bar(numbers, [item["trim_code"] for item in found])
    codes.set_xlabel("mismatch sample")
    codes.set_ylabel("trim code")
    errors.plot(numbers, [item["gain_error_pct"] for item in found], "o")
    errors.axhline(1, color="k", linewidth=0.8, linestyle="--")
    errors.axhline(-1, color="k", linewidth=0.8, linestyle="--")
    errors.set_xlabel("mismatch sample")
    errors.set_ylabel("gain error after the trim (%)")
    fig.tight_layout()
    fig.savefig(out / "trim_samples.png")


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: plots.py SIGNOFF_SPEC MODEL_SPEC OUT")
    signoff, model, out = map(Path, argv)
    plt.rcParams.update(STYLE)
    tuning_curve(signoff, out)
    histogram(model, out)
    noise_spectrum(signoff, out)
    trim_samples(signoff, out)


if __name__ == "__main__":
    main(sys.argv[1:])
