#!/usr/bin/env python3
"""Generates the datasheet's plots in doc/ from the output of one `signoff run signoff/pomra.toml`.

Usage: python3 doc/plots.py [RUN_FOLDER]   (default build/signoff/pomra; needs matplotlib)
"""

import csv
import math
import re
import sys
from collections import defaultdict
from pathlib import Path

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
DOC = Path(__file__).resolve().parent
FIGURE = {"figsize": (6.0, 3.6), "dpi": 100}


class MissingResult(Exception):
    pass


def figures_in(log):
    """Every `name = number` line of a run log."""
    if not log.is_file():
        raise MissingResult("no run log %s" % log)
    values = {}
    for line in log.read_text(errors="replace").splitlines():
        match = re.match(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def row_values(run):
    """values.csv as {row: {corner: value}}, one value a corner (the first printed)."""
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise MissingResult("no %s" % path)
    rows = defaultdict(dict)
    with path.open() as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0].split(",")[0]
            rows[record["row"]].setdefault(corner, float(record["value"]))
    return rows


def need(rows, row):
    if row not in rows or not all(corner in rows[row] for corner in CORNERS):
        raise MissingResult("row %s lacks a corner in values.csv" % row)
    return [rows[row][corner] for corner in CORNERS]


def offset_histograms(run):
    folder = run / "spec" / "offset"
    samples = defaultdict(list)
    for log in sorted(folder.glob("*/run.log")):
        match = re.match(r"^(\w+?)_lowpower_(\d)_sample_\d+$", log.parent.name)
        if not match:
            continue
        value = figures_in(log).get("offset_mv")
        if value is None:
            raise MissingResult("no offset_mv in %s" % log)
        samples[(match.group(1), match.group(2) == "1")].append(value)
    if not samples:
        raise MissingResult("no offset runs under %s" % folder)

    model = {}
    for corner in CORNERS:
        values = figures_in(run / "spec" / "model" / corner / "command.log")
        model[(corner, False)] = values["offset_sigma_fast_mv"]
        model[(corner, True)] = values["offset_sigma_lowpower_mv"]

    figure, axes = plt.subplots(1, 2, figsize=(8.0, 3.4), dpi=100, sharey=True)
    for axis, lowpower in zip(axes, (False, True)):
        # the worst corner of the transistors in each mode
        worst = max((c for c in CORNERS if (c, lowpower) in samples),
                    key=lambda c: standard_deviation(samples[(c, lowpower)]))
        values = samples[(worst, lowpower)]
        sigma = standard_deviation(values)
        axis.hist(values, bins=20, density=True, color="#9bb7d4", edgecolor="#40617f",
                  label="transistors, %d samples, sigma %.2f mV" % (len(values), sigma))
        predicted = model[(worst, lowpower)]
        span = [x / 10 for x in range(-200, 201)]
        axis.plot(span, [gaussian(x, predicted) for x in span], color="#c0392b",
                  label="model, sigma %.2f mV" % predicted)
        axis.set_title("%s mode, %s" % ("low-power" if lowpower else "fast", worst))
        axis.set_xlabel("input offset (mV)")
        axis.legend(fontsize=7, loc="upper left")
    axes[0].set_ylabel("density (1/mV)")
    save(figure, "offset_histogram.png")


def standard_deviation(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))


def gaussian(x, sigma):
    return math.exp(-0.5 * (x / sigma) ** 2) / (sigma * math.sqrt(2 * math.pi))


def read_energy(run):
    values = figures_in(run / "spec" / "energy" / "tt" / "run.log")
    frequencies = [20, 200]
    figure, axis = plt.subplots(**FIGURE)
    for label, names, color in (
            ("fast, two words", ["read_energy_20mhz_pj", "read_energy_pj"], "#2c7fb8"),
            ("low power, two words", ["read_energy_lowpower_20mhz_pj", "read_energy_lowpower_pj"], "#d95f0e")):
        if any(name not in values for name in names):
            raise MissingResult("the energy run printed no %s" % names)
        energies = [values[name] for name in names]
        axis.plot(frequencies, energies, "o-", color=color, label=label)
        for frequency, energy in zip(frequencies, energies):
            axis.annotate("%.2f" % energy, (frequency, energy), textcoords="offset points",
                          xytext=(4, 4), fontsize=7)
    stream = figures_in(run / "spec" / "energy_stream" / "tt" / "run.log")
    if "read_energy_pj" not in stream:
        raise MissingResult("the energy_stream run printed no read_energy_pj")
    axis.plot([200], [stream["read_energy_pj"]], "s", color="#253494", label="fast, pattern's 16 words, settled")
    axis.annotate("%.2f" % stream["read_energy_pj"], (200, stream["read_energy_pj"]), textcoords="offset points",
                  xytext=(-28, 4), fontsize=7)
    axis.axhline(2.0, color="grey", linestyle="--", linewidth=0.8, label="limit, fast at 200 MHz")
    axis.set_xscale("log")
    axis.set_xticks(frequencies, ["20", "200"])
    axis.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axis.set_xlabel("clock frequency (MHz)")
    axis.set_ylabel("read energy (pJ)")
    axis.set_title("Read energy per access, tt 1.20 V 27 C")
    axis.legend(fontsize=8)
    save(figure, "read_energy.png")


def per_corner(run):
    rows = row_values(run)
    figure, axes = plt.subplots(1, 3, figsize=(10.5, 3.4), dpi=100)
    positions = range(len(CORNERS))
    plots = [
        (axes[0], "access time (ns)", [("access_fast", "fast"), ("access_fast_inverse", "fast, inverse"),
                                       ("access_lowpower", "low power"),
                                       ("access_lowpower_inverse", "low power, inverse")]),
        (axes[1], "bitline differential at SAE (mV)",
         [("bitline_differential_fast", "fast"), ("bitline_differential_lowpower", "low power")]),
        (axes[2], "VPRE departure (mV)", [("vpre_error", "first half"),
                                          ("vpre_error_inverse", "second half")]),
    ]
    axes[0].axhline(6.0, color="grey", linestyle="--", linewidth=0.8, label="fast limit")
    axes[2].axhline(50.0, color="grey", linestyle="--", linewidth=0.8, label="project limit")
    for axis, label, series in plots:
        for row, name in series:
            axis.plot(positions, need(rows, row), "o-", label=name)
        axis.set_xticks(list(positions), CORNERS)
        axis.set_ylabel(label)
        axis.legend(fontsize=7)
    figure.suptitle("Pattern bench at each corner", fontsize=10)
    save(figure, "corners.png")


def read_waveform(run):
    path = run / "spec" / "energy" / "tt" / "read_wave.txt"
    if not path.is_file():
        raise MissingResult("no %s" % path)
    names = ["CLK", "PRE_B", "WL0", "WL1", "SAEF", "SAEL", "LAT_EN", "DL", "DLB", "Q0"]
    columns = defaultdict(list)
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) != 2 * len(names):
            continue
        columns["time"].append(float(fields[0]) * 1e9)
        for index, name in enumerate(names):
            columns[name].append(float(fields[2 * index + 1]))
    if not columns["time"]:
        raise MissingResult("%s holds no waveform" % path)

    # the third and fourth fast reads at 200 MHz, the first that the energy is measured over
    start, end = 68.0, 92.0
    keep = [i for i, t in enumerate(columns["time"]) if start <= t <= end]
    time = [columns["time"][i] for i in keep]
    figure, axes = plt.subplots(4, 1, figsize=(6.5, 6.0), dpi=100, sharex=True)
    groups = [["CLK", "PRE_B"], ["WL1", "WL0", "SAEF", "LAT_EN"], ["DL", "DLB"], ["Q0"]]
    for axis, group in zip(axes, groups):
        for name in group:
            axis.plot(time, [columns[name][i] for i in keep], label=name, linewidth=1)
        axis.set_ylabel("V")
        axis.legend(fontsize=7, loc="right")
    axes[-1].set_xlabel("time (ns)")
    figure.suptitle("Two fast reads of opposite words, tt, energy bench", fontsize=10)
    save(figure, "read_waveform.png")


def save(figure, name):
    figure.tight_layout()
    figure.savefig(DOC / name)
    plt.close(figure)
    print("wrote doc/%s" % name)


def main():
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/signoff/pomra")
    try:
        for plot in (offset_histograms, read_energy, per_corner, read_waveform):
            plot(run)
    except (MissingResult, KeyError) as error:
        sys.exit("error: %s" % error)


if __name__ == "__main__":
    main()
