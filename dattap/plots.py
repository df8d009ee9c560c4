import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import raw  # noqa: E402
from .spikes import spike_times  # noqa: E402

CORNERS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SIZE = (6.4, 3.4)
DPI = 110


class PlotError(Exception):
    pass


def commented_csv(path):
    try:
        lines = [line for line in Path(path).read_text().splitlines() if not line.startswith("#")]
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from None
    rows = list(csv.DictReader(lines))
    if not rows:
        raise PlotError(f"{path}: no rows")
    return rows


def note(path):
    """The commit line of a record, for the caption."""
    for line in Path(path).read_text().splitlines():
        if line.startswith("# commit:"):
            return line[2:]
    raise PlotError(f"{path}: no commit line")


# TRANSFER

def transfer(sweep, out):
    rows = commented_csv(sweep)
    figure, axes = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    for axis, span, top in zip(axes, ("fine", "wide"), (5, 20)):
        for corner, colour in CORNERS.items():
            mine = [r for r in rows if r["corner"] == corner and r["range"] == span]
            if not mine:
                raise PlotError(f"{sweep}: no {span} rows at {corner}")
            force = np.array([float(r["force_n"]) for r in mine])
            rate = np.array([float(r["model_hz"]) for r in mine])
            axis.plot(force, rate, color=colour, lw=1.2, label=f"{corner} model")
            points = [(float(r["force_n"]), float(r["transistor_hz"]))
                      for r in mine if r["transistor_hz"]]
            if points:
                x, y = zip(*points)
                axis.plot(x, y, "o", color=colour, ms=3.5, mfc="none", label=f"{corner} extracted")
        axis.set_xlim(0, top)
        axis.set_xlabel("force (N)")
        axis.set_title(f"{span} range", fontsize=9)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("spike rate (Hz)")
    axes[1].legend(fontsize=6, loc="upper left")
    figure.text(0.01, 0.01, f"make sweep, {note(sweep)}", fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out)
    plt.close(figure)


# WAKE

def wake(path, out):
    plot = raw.read_one(path)
    time = plot["time"]
    times = spike_times(time, plot["spike"], plot["vdd"])
    release = time[np.flatnonzero(plot["reset"] < 0.5 * plot["vdd"])[0]]
    t = 1e3 * (time - release)
    later = times[times > release]

    figure, axes = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    early = (t > -1) & (t < 10)
    axes[0].plot(t[early], 1e3 * plot["diff"][early], color="tab:blue", lw=1)
    axes[0].set_ylabel("diff (mV)")
    axes[0].set_xlabel("time after release (ms)")
    axes[0].set_title("input node, force ramped to 5 N in 1 ms", fontsize=8)
    axes[1].plot(1e3 * (later[1:] - release), 1e3 * np.diff(later), "o-", color="tab:red",
                 ms=2, lw=0.6)
    axes[1].set_ylabel("interspike interval (ms)")
    axes[1].set_xlabel("time after release (ms)")
    axes[1].set_title("intervals at 5 N", fontsize=8)
    axes[1].ticklabel_format(axis="y", useOffset=False)
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.suptitle("wake at 5 N, fine range, tt, extracted (make plots)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


# MISMATCH

def mismatch(record, out):
    rows = commented_csv(record)
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner, colour in CORNERS.items():
        mine = [r for r in rows if r["corner"] == corner]
        bins = [r for r in mine if r["record"] == "slope_histogram"]
        means = [float(r["value"]) for r in mine if r["record"] == "slope_mean_hz_per_n"]
        sigmas = [float(r["value"]) for r in mine if r["record"] == "slope_sigma_mean"]
        if not bins or len(means) != 1 or len(sigmas) != 1:
            raise PlotError(f"{record}: no histogram, mean or sigma at {corner}")
        edges = np.array([float(r["low"]) for r in bins] + [float(bins[-1]["high"])])
        count = np.array([float(r["value"]) for r in bins])
        axis.stairs(count, 100 * (edges / means[0] - 1), color=colour,
                    label=f"{corner}: mean {means[0]:.4g} Hz/N, sigma {100 * sigmas[0]:.1f} %")
    axis.set_xlabel("fine slope against its corner's mean (%)")
    axis.set_ylabel("samples of 2,000")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.text(0.01, 0.01, f"make yield, {note(record)}", fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out)
    plt.close(figure)


# RATE OVER SUPPLY AND TEMPERATURE

SPREAD_RATE = re.compile(r"^rate_(\d+(?:p\d+)?)v_(m?\d+(?:p\d+)?)c_hz = (\S+)$", re.M)
SPREAD_FIGURE = re.compile(r"^curve_spread = (\S+)$", re.M)


def number(text):
    return float(text.replace("m", "-").replace("p", "."))


def spread_points(log):
    """Rate at 5 N by supply and temperature, and curve_spread, from the spread bench's output."""
    try:
        text = Path(log).read_text()
    except OSError as error:
        raise PlotError(f"{log}: {error.strerror}") from None
    points = {(number(v), number(t)): float(hz) for v, t, hz in SPREAD_RATE.findall(text)}
    figure = SPREAD_FIGURE.findall(text)
    supplies = sorted({v for v, _ in points})
    temperatures = sorted({t for _, t in points})
    if len(figure) != 1 or len(points) != len(supplies) * len(temperatures) or len(points) < 4:
        raise PlotError(f"{log}: {len(points)} rates and {len(figure)} curve_spread lines, "
                        "not a whole supply and temperature grid")
    return points, supplies, temperatures, float(figure[0])


def spread(log, out, caption):
    points, supplies, temperatures, ratio = spread_points(log)
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    for vdd, colour in zip(supplies, ("tab:green", "tab:blue", "tab:red")):
        axis.plot(temperatures, [points[vdd, t] for t in temperatures], "o-", color=colour,
                  label=f"{vdd:g} V")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("rate at 5 N, fine (Hz)")
    axis.set_ylim(0, 1.15 * max(points.values()))
    axis.set_title(f"greatest over least rate {ratio:.3g}", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.text(0.01, 0.01, caption, fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dattap.plots")
    parser.add_argument("--sweep")
    parser.add_argument("--yield-record")
    parser.add_argument("--wake", help="wake.raw of the wake bench")
    parser.add_argument("--spread", help="output of the spread bench, drawn alone")
    parser.add_argument("--caption", help="the run that made the spread bench's output")
    parser.add_argument("--out", required=True, help="folder for the PNG files")
    args = parser.parse_args(argv)
    out = Path(args.out)
    if args.spread and not args.caption:
        parser.error("--spread needs --caption")
    if not args.spread and not (args.sweep and args.yield_record and args.wake):
        parser.error("give --sweep, --yield-record and --wake, or --spread")
    try:
        if args.spread:
            spread(args.spread, out / "spread.png", args.caption)
            return 0
        transfer(args.sweep, out / "transfer.png")
        mismatch(args.yield_record, out / "mismatch.png")
        wake(args.wake, out / "wake.png")
    except (PlotError, raw.RawError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
