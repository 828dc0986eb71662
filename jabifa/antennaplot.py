"""Stack curves of a burst into a mismatched antenna"""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np

from jabifa import fourier
from jabifa.plots import DPI, PlotError, _save, read_columns

COLUMNS = ("time", "v(xdut.d)", "v(xdut.xswitch.sb)", "v(xdut.xswitch.da)", "v(xdut.xswitch.sa)", "v(xdut.vcas)")
SHOWN_CYCLES = 12
STOP_WINDOW = 3.5e-9
LIMIT_V = 2.0


def read_nodes(path):
    """The antenna bench's node file."""
    return read_columns(path, COLUMNS)


def device_voltages(nodes):
    """Drain-source voltage of each stack device, by name."""
    return {
        "switch B": nodes["v(xdut.xswitch.sb)"],
        "cascode B": nodes["v(xdut.d)"] - nodes["v(xdut.xswitch.sb)"],
        "switch A": nodes["v(xdut.xswitch.sa)"],
        "cascode A": nodes["v(xdut.xswitch.da)"] - nodes["v(xdut.xswitch.sa)"],
    }


def plot_antenna(nodes, path, note, cycles=SHOWN_CYCLES, tail=STOP_WINDOW):
    """The drain and each stack device over the first cycles of the carrier and around its stop."""
    time = nodes["time"]
    start_window = cycles / fourier.F0
    if time[-1] < start_window + tail:
        raise PlotError(f"the run ends at {time[-1] * 1e9:.2f} ns, before its first {cycles} cycles and a stop")
    windows = ((0.0, start_window, "Carrier start"), (time[-1] - tail, time[-1], "Carrier stop"))
    voltages = device_voltages(nodes)
    colors = ("tab:blue", "tab:red", "tab:cyan", "tab:orange")

    figure, axes = plt.subplots(2, 2, figsize=(7, 4.5), dpi=DPI, sharex="col", sharey="row", squeeze=False)
    figure.patch.set_facecolor("white")
    for column, (first, last, title) in enumerate(windows):
        shown = (time >= first) & (time <= last)
        nanoseconds = time[shown] * 1e9
        top, bottom = axes[0][column], axes[1][column]
        top.plot(nanoseconds, nodes["v(xdut.d)"][shown], color="black", linewidth=0.8, label="D")
        top.plot(nanoseconds, nodes["v(xdut.vcas)"][shown], color="tab:green", linewidth=0.8, label="VCAS")
        top.set_title(title, fontsize=9)

        # draw each device with its peak in the window
        for (name, voltage), color in zip(voltages.items(), colors):
            peak = float(np.max(voltage[shown]))
            bottom.plot(nanoseconds, voltage[shown], color=color, linewidth=0.7, label=f"{name}, {peak:.2f} V")
        bottom.axhline(LIMIT_V, color="dimgray", linestyle="--", linewidth=0.8)
        bottom.set_xlabel("Time (ns)", fontsize=8)
        bottom.legend(fontsize=6, frameon=False, loc="upper left", ncol=2)
        for axis in (top, bottom):
            axis.tick_params(labelsize=7)
    axes[0][0].set_ylabel("Voltage (V)", fontsize=8)
    axes[1][0].set_ylabel("Drain-source (V)", fontsize=8)
    axes[1][0].set_ylim(-0.1, 1.6 * max(LIMIT_V, float(max(np.max(v) for v in voltages.values()))))
    axes[0][1].legend(fontsize=6, frameon=False, loc="upper right")
    figure.subplots_adjust(left=0.08, right=0.98, top=0.94, bottom=0.13, hspace=0.08, wspace=0.06)
    _save(figure, path, note)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the drain and the stack devices at the start and the stop of a burst.")
    parser.add_argument("run", help="folder of one antenna run, holding antenna_nodes.txt")
    parser.add_argument("--out", default="doc/plot_antenna.png", help="PNG to write")
    parser.add_argument("--label", default="", help="corner and phase of the run, for the figure's note")
    arguments = parser.parse_args(argv)
    folder = pathlib.Path(arguments.run)

    # read the run before the figure is drawn
    try:
        nodes = read_nodes(folder / "antenna_nodes.txt")
        print(f"antennaplot: {len(nodes['time'])} points from {folder}")
        plot_antenna(nodes, arguments.out, f"Antenna run, {arguments.label}, transistors, switch extracted")
    except PlotError as error:
        print(f"antennaplot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
