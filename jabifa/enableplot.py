"""Wake-up and shutdown curves"""

import argparse
import math
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np

from jabifa import enable, fourier
from jabifa.plots import DPI, PlotError, _save, read_columns

COLUMNS = ("time", "v(en)", "v(xdut.gb)", "v(xdut.d)", "v(rfout)")
BEFORE_RISE = 5e-9
AFTER_WAKE = 25e-9
BEFORE_FALL = 3e-9
AFTER_FALL = 6e-9


def read_nodes(path):
    """The enable bench's node file."""
    return read_columns(path, COLUMNS)


def cycle_power_dbm(time, output):
    """Start time and output power of each whole carrier cycle from t = 0, in dBm (-inf for none)."""
    period = 1 / fourier.F0
    step = float(np.mean(np.diff(time)))
    per_cycle = int(round(period / step))
    if abs(period / step - per_cycle) > 1e-3:
        raise PlotError(f"a cycle holds {period / step:.4f} samples, not a whole number")
    cycles = len(output) // per_cycle
    starts, powers = [], []
    for cycle in range(cycles):
        amplitude = fourier.harmonic(output[cycle * per_cycle:(cycle + 1) * per_cycle], 1, 1)
        power = amplitude**2 / (2 * fourier.R_ANTENNA)
        starts.append(cycle * period)
        powers.append(10 * math.log10(power / 1e-3) if power > 0 else -math.inf)
    return np.array(starts), np.array(powers)


def plot_enable(nodes, figures, path, note):
    """EN, GB and the drain at EN's rise and fall, over the output power of each cycle."""
    time = nodes["time"]
    try:
        rise, fall = enable.edges(time, nodes["v(en)"])
    except fourier.MeasurementError as error:
        raise PlotError(str(error)) from None
    starts, powers = cycle_power_dbm(time, nodes["v(rfout)"])
    settled = figures["settled_dbm"]

    figure, axes = plt.subplots(2, 2, figsize=(6, 4.5), dpi=DPI, sharex="col", squeeze=False)
    figure.patch.set_facecolor("white")
    windows = ((rise - BEFORE_RISE, rise + figures["wake_ns"] * 1e-9 + AFTER_WAKE, "EN rising"),
               (fall - BEFORE_FALL, fall + AFTER_FALL, "EN falling"))
    for column, (start, stop, title) in enumerate(windows):
        shown = (time >= start) & (time <= stop)
        nanoseconds = time[shown] * 1e9
        top, bottom = axes[0][column], axes[1][column]
        top.plot(nanoseconds, nodes["v(xdut.d)"][shown], color="tab:gray", linewidth=0.5, label="D")
        top.plot(nanoseconds, nodes["v(xdut.gb)"][shown], color="tab:blue", linewidth=0.6, label="GB")
        top.plot(nanoseconds, nodes["v(en)"][shown], color="black", linewidth=1.2, label="EN")
        top.set_title(title, fontsize=9)
        top.set_ylabel("Voltage (V)", fontsize=8)

        # draw each whole cycle's output at its centre
        period = 1 / fourier.F0
        inside = (starts >= start) & (starts + period <= stop)
        centres = (starts[inside] + period / 2) * 1e9
        levels = np.where(np.isfinite(powers[inside]), powers[inside], np.nan)
        bottom.plot(centres, levels, color="black", linewidth=1, marker=".", markersize=2, label="output, each cycle")
        bottom.axhline(settled, color="tab:red", linestyle="--", linewidth=0.8, label=f"settled, {settled:.2f} dBm")
        bottom.axhspan(settled - enable.WAKE_DB, settled + enable.WAKE_DB, color="tab:red", alpha=0.1)
        bottom.set_ylim(settled - 30, settled + 5)
        bottom.set_xlabel("Time (ns)", fontsize=8)
        bottom.set_ylabel("Output (dBm)", fontsize=8)
        for axis in (top, bottom):
            axis.tick_params(labelsize=7)
    axes[0][0].axvline((rise + figures["wake_ns"] * 1e-9) * 1e9, color="tab:red", linewidth=0.8)
    axes[1][0].axvline((rise + figures["wake_ns"] * 1e-9) * 1e9, color="tab:red", linewidth=0.8,
                       label=f"wake-up, {figures['wake_ns']:.1f} ns")
    axes[0][1].legend(fontsize=6, frameon=False, loc="upper right")
    axes[1][0].legend(fontsize=6, frameon=False, loc="lower right")
    figure.subplots_adjust(left=0.1, right=0.98, top=0.94, bottom=0.14, hspace=0.12, wspace=0.28)
    _save(figure, path, note)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw EN, GB, the drain and the output at EN's edges.")
    parser.add_argument("run", help="folder of one enable run, holding enable.txt and enable_nodes.txt")
    parser.add_argument("--out", default="doc/plot_enable.png", help="PNG to write")
    arguments = parser.parse_args(argv)
    folder = pathlib.Path(arguments.run)

    # measure the run before the figure is drawn
    try:
        figures = enable.measure(enable.read_waves(folder / "enable.txt"))
        print(f"enableplot: wake-up {figures['wake_ns']:.2f} ns to {figures['settled_dbm']:.2f} dBm in {folder}")
        nodes = read_nodes(folder / "enable_nodes.txt")
        plot_enable(nodes, figures, arguments.out, f"Enable run {folder}, transistors, switch extracted")
    except (fourier.MeasurementError, PlotError) as error:
        print(f"enableplot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
