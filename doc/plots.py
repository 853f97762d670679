"""Datasheet plots from a sign-off run folder"""

import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]


def figure_lines(log):
    """Read the figure lines "name = value" of a bench log"""
    figures = {}
    for line in log.read_text().splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def offsets(spec, out):
    """Offset before and after trim of every mismatch sample"""
    print("plots: offsets from core_cal samples")
    fig, ax = plt.subplots(figsize=(6.4, 3.6))
    found = 0
    for index, corner in enumerate(CORNERS):
        before, after = [], []
        for log in sorted(spec.glob(f"core_cal/{corner}_sample_*/command.log")):
            figures = figure_lines(log)
            if "offset_pre_mv" in figures and "offset_res_mv" in figures:
                before.append(figures["offset_pre_mv"])
                after.append(figures["offset_res_mv"])
        if not before:
            raise SystemExit(f"plots: no core_cal samples at {corner} in {spec}")
        found += len(before)
        ax.scatter([index - 0.12] * len(before), before, marker="o", s=14, color="tab:gray",
                   label="before trim" if index == 0 else None)
        ax.scatter([index + 0.12] * len(after), after, marker="x", s=18, color="tab:blue",
                   label="after calibration" if index == 0 else None)
    ax.axhline(4.0, color="tab:red", linewidth=0.8, linestyle="--", label="limit after calibration")
    ax.set_xticks(range(len(CORNERS)), CORNERS)
    ax.set_ylabel("input offset magnitude (mV)")
    ax.legend(fontsize=8)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out / "offset_trim.png", dpi=110)
    print(f"plots: offset_trim.png from {found} samples")


def transfer(spec, out):
    """Trip point against trim code at every corner"""
    print("plots: trim transfer from the dac bench")
    fig, ax = plt.subplots(figsize=(6.4, 3.6))
    for corner in CORNERS:
        log = spec / "dac" / corner / "command.log"
        match = re.search(r"trips \(mV, code 0 to 31\): ([-\d. ]+)", log.read_text())
        if not match:
            raise SystemExit(f"plots: no trip points in {log}")
        trips = [float(value) for value in match.group(1).split()]
        if len(trips) != 32:
            raise SystemExit(f"plots: {len(trips)} trip points in {log}, 32 expected")
        ax.plot(range(32), trips, marker=".", linewidth=1, label=corner)
    ax.set_xlabel("trim code")
    ax.set_ylabel("trip point (mV)")
    ax.legend(fontsize=8)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out / "trim_transfer.png", dpi=110)
    print("plots: trim_transfer.png")


def read_wave(spec, out):
    """One checkerboard read at tt"""
    print("plots: read waveforms from the column bench")
    path = spec / "column" / "tt" / "read_wave.csv"
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    if len(rows) < 10:
        raise SystemExit(f"plots: {path} holds {len(rows)} points")
    time = [float(row["time_ns"]) - float(rows[0]["time_ns"]) for row in rows]
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    for key in ["sae", "en", "wl", "lclk", "q"]:
        top.plot(time, [float(row[key]) for row in rows], linewidth=1, label=key.upper())
    top.set_ylabel("V")
    top.legend(fontsize=8, ncol=5)
    top.grid(alpha=0.3)
    bottom.plot(time, [1e3 * (float(row["dl"]) - float(row["dlb"])) for row in rows], linewidth=1,
                label="DL - DLB")
    bottom.set_ylabel("split (mV)")
    bottom.set_xlabel("time from the read's start (ns)")
    bottom.legend(fontsize=8)
    bottom.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out / "read_wave.png", dpi=110)
    print("plots: read_wave.png")


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plots.py SIGNOFF_FOLDER OUTPUT_FOLDER")
    spec = Path(sys.argv[1]) / "spec"
    out = Path(sys.argv[2])
    if not spec.is_dir():
        raise SystemExit(f"plots: {spec} is missing")
    out.mkdir(parents=True, exist_ok=True)
    offsets(spec, out)
    transfer(spec, out)
    read_wave(spec, out)


if __name__ == "__main__":
    main()
