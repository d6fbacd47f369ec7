"""Datasheet plots and row table from the folders of a whole signoff run."""

import argparse
import csv
import math
import subprocess
import sys
import tomllib
from datetime import date
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from ifmeas.files import MeasureError, read_values, read_wrdata  # noqa: E402
from ifmeas.measure import envelope  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
FIGURE_SIZE = (6.0, 3.6)  # inches at 100 dpi, 600 x 360 pixels

# Where each bench's figures come from. The chain benches simulate the whole strip from its
# extraction, and a row on one drawn cell alone is that cell extracted.
SOURCES = {
    "model": "model",
    "seq": "RTL and gate netlist, Icarus",
    "flow": "routed sequencer, OpenROAD",
    "reset": "sequencer and control cells, kit-cell transistors",
}
CHAIN_SOURCE = "transistors, whole strip extracted"
CELL_SOURCE = "extracted"


# ROW TABLE
def read_rows(config):
    """The [[spec]] rows of a configuration and of the files it includes, in order."""
    data = tomllib.loads(config.read_text())
    rows = []
    if "include" in data:
        rows += read_rows(config.parent.parent / data["include"])
    return rows + data.get("spec", [])


def read_values_csv(path):
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except (KeyError, TypeError, ValueError):
                raise MeasureError(f"{path}: unreadable value in {record}") from None
            corner = record["where"].split(",")[0].strip()
            values.setdefault(record["row"], []).append((corner, value))
    return values


def worst_figure(row, figures):
    """The figure nearest its limit and its corner. A row with both limits gives its range."""
    if not figures:
        return None
    if "min" in row and "max" in row:
        low = min(figures, key=lambda item: item[1])
        high = max(figures, key=lambda item: item[1])
        return f"{_format(low[1])} to {_format(high[1])}", low[0]
    if "min" in row:
        corner, value = min(figures, key=lambda item: item[1])
    else:
        corner, value = max(figures, key=lambda item: item[1])
    return _format(value), corner


def _format(value):
    if value == 0:
        return "0"
    return f"{value:.3g}" if abs(value) < 100 else f"{value:.0f}"


def _limit(row):
    parts = []
    if "min" in row:
        parts.append(f"min {_format(row['min'])}")
    if "max" in row:
        parts.append(f"max {_format(row['max'])}")
    return " ".join(parts)


def _met(row, figures):
    if not figures:
        return "not run"
    met = all(("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])
              for _, value in figures)
    status = "met" if met else "missed"
    return f"{status} (stretch)" if row.get("stretch") else status


def row_table(configs, runs):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Limit", "     - Unit", "     - Worst figure", "     - Corner",
             "     - Source", "     - Status"]
    for index, (config, run) in enumerate(zip(configs, runs)):
        values = read_values_csv(run / "spec" / "values.csv")
        for row in read_rows(config):
            figures = values.get(row["name"], [])
            worst = worst_figure(row, figures) or ("", "")
            bench = row["figure"].split(".")[0]
            source = CELL_SOURCE if row.get("cell") else SOURCES.get(bench, CHAIN_SOURCE)
            name = row["name"] if index == 0 else f"{config.stem} {row['name']}"
            lines += [f"   * - {name}", f"     - {_limit(row)}", f"     - {row.get('unit', '')}",
                      f"     - {worst[0]}", f"     - {worst[1]}", f"     - {source}",
                      f"     - {_met(row, figures)}"]
    return "\n".join(lines) + "\n"


# PLOTS
def _figure():
    figure, axes = plt.subplots(figsize=FIGURE_SIZE, dpi=100)
    axes.grid(True, which="both", alpha=0.3)
    return figure, axes


def _save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def plot_gain(spec, path):
    figure, axes = _figure()
    for corner in CORNERS:
        data = read_wrdata(spec / "ac" / corner / "ac.dat", ("frequency", "gain_db"))
        axes.semilogx(data["frequency"] / 1e6, data["gain_db"], label=corner)
    axes.axvspan(26, 74, color="tab:gray", alpha=0.15)
    axes.axhline(34, color="black", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("gain (dB)")
    axes.set_xlim(1, 3000)
    axes.set_ylim(0, 50)
    axes.legend()
    _save(figure, path)


def plot_startup(spec, path, mhz=50, enable=2.1e-6, window=95e-9):
    folder = spec / "startup" / "tt"
    timing = read_values(folder / "timing.txt", ("release", "lead"))
    figure, axes = _figure()
    for strip, start, offset in (("woken", enable + timing["release"], enable),
                                 ("awake", timing["lead"], timing["lead"] - timing["release"])):
        runs = {}
        for name in ("sine", "cosine"):
            runs[name] = read_wrdata(folder / f"{strip}_{mhz}_{name}.dat", ("time", "vdiff"))
        none = read_wrdata(folder / f"{strip}_none.dat", ("time", "vdiff"))
        time = runs["sine"]["time"]
        keep = (time >= start) & (time <= offset + window)
        level = envelope(time[keep], (time, runs["sine"]["vdiff"]), (runs["cosine"]["time"], runs["cosine"]["vdiff"]),
                         (none["time"], none["vdiff"]))
        axes.plot((time[keep] - offset) * 1e9, level * 1e3, label=f"{strip} strip")
    axes.axvline(20, color="black", linestyle="--", linewidth=0.8)
    axes.set_xlabel("time from enable (ns)")
    axes.set_ylabel(f"{mhz} MHz envelope (mV)")
    axes.legend()
    _save(figure, path)


def plot_noise(spec, path):
    figure, axes = _figure()
    for corner in CORNERS:
        data = read_wrdata(spec / "noise" / corner / "noise.dat", ("frequency", "vn"))
        axes.plot(data["frequency"] / 1e6, data["vn"] * 1e9, label=corner)
    axes.axhline(6, color="black", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("input noise (nV/rtHz)")
    axes.set_ylim(0, 8)
    axes.legend()
    _save(figure, path)


def plot_detector(spec, path):
    data = read_wrdata(spec / "model" / "tt" / "detector_rise.dat", ("strip_amplitude_mv", "transistor_rise_mv", "model_rise_mv"))
    figure, axes = _figure()
    axes.loglog(data["strip_amplitude_mv"], data["transistor_rise_mv"], "o", label="transistors")
    axes.loglog(data["strip_amplitude_mv"], data["model_rise_mv"], "-", label="model")
    axes.axhline(3, color="black", linestyle="--", linewidth=0.8)
    axes.set_xlabel("input amplitude (mV peak)")
    axes.set_ylabel("detector rise (mV)")
    axes.legend()
    _save(figure, path)


def offsets(spec):
    values = []
    folders = sorted((spec / "offset").glob("tt_sample_*"), key=lambda folder: int(folder.name.rsplit("_", 1)[1]))
    for folder in folders:
        values.append(read_values(folder / "post.log", ("offset_mv",))["offset_mv"])
    if len(values) < 2:
        raise MeasureError(f"{spec / 'offset'}: fewer than two mismatch samples")
    return np.array(values)


def plot_offset(spec, path):
    values = offsets(spec)
    figure, axes = _figure()
    axes.hist(values, bins=max(5, int(math.sqrt(values.size))), color="tab:blue", edgecolor="black")
    axes.set_xlabel("offset at the rectifier input (mV)")
    axes.set_ylabel(f"samples of {values.size}")
    _save(figure, path)


# MAIN
def _commit(run):
    """The commit of the clone whose build/signoff folder holds the run."""
    root = run.resolve().parent.parent
    result = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"],
                            capture_output=True, text=True, check=True)
    return result.stdout.strip()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=Path("build/signoff"), help="signoff's output folder")
    parser.add_argument("--out", type=Path, default=Path("doc/datasheet"))
    parser.add_argument("--configs", default="signoff/ifchain.toml,signoff/strip.toml,signoff/stage1.toml")
    args = parser.parse_args(argv)

    configs = [Path(name) for name in args.configs.split(",")]
    runs = [args.run / config.stem for config in configs]
    spec = runs[0] / "spec"
    args.out.mkdir(parents=True, exist_ok=True)
    try:
        table = row_table(configs, runs)
        plot_gain(spec, args.out / "gain.png")
        plot_startup(spec, args.out / "startup.png")
        plot_noise(spec, args.out / "noise.png")
        plot_detector(spec, args.out / "detector.png")
        plot_offset(spec, args.out / "offset.png")
    except (MeasureError, OSError, KeyError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    stamp = (f"Generated by scripts/datasheet.py (make datasheet) on {date.today():%Y-%m-%d} "
             f"from the whole signoff run of commit {_commit(args.run)}.")
    (args.out / "rows.rst").write_text(f"{stamp}\n\n{table}")
    print(stamp)
    return 0


if __name__ == "__main__":
    sys.exit(main())
