"""Datasheet curves"""

import argparse
import collections
import csv
import importlib
import math
import pathlib
import sys
import textwrap

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np
from matplotlib.lines import Line2D

from jabifa import fourier

SWEEP_COLUMNS = ("sweep", "corner", "range", "drive_dbm", "vdd", "temp", "netlist", "pout_dbm", "drain_eff_pct",
                 "supply_mw", "h2_dbc", "h3_dbc", "status")
FIGURES = ("pout_dbm", "drain_eff_pct", "supply_mw", "h2_dbc", "h3_dbc")
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
CORNER_COLORS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:cyan", "ff_hot": "tab:orange"}
RANGE_STYLES = {1: ("-", "high range"), 0: ("--", "low range")}
NETLISTS = ("model", "extracted")

Axis = collections.namedtuple("Axis", "column label low high")
SWEEPS = {
    "supply": Axis("vdd", "Supply VPA and VDD (V)", 1.35, 1.65),
    "drive": Axis("drive_dbm", "Input drive (dBm)", -10.0, 6.0),
    "temp": Axis("temp", "Temperature (C)", -20.0, 85.0),
}
PANELS = {
    "supply": (("pout_dbm", "Output power (dBm)"), ("drain_eff_pct", "Drain efficiency (%)")),
    "drive": (("pout_dbm", "Output power (dBm)"),),
    "temp": (("pout_dbm", "Output power (dBm)"),),
}
POUT_FLOOR_DBM = -20
POUT_HIGH_MIN_DBM = 6.0

DRAIN_COLUMNS = ("time", "v(xdut.d)", "i(stack)")
DRAIN_STEPS = 64
FIRST_CYCLE = 80
LAST_CYCLE = 100
HARMONICS = 5

SIZE_INCHES = (6, 4)
LEGEND_COLUMNS = 4
DPI = 100
MAX_BYTES = 150_000


class PlotError(Exception):
    pass


Row = collections.namedtuple("Row", "sweep corner range x netlist figures failed line")


def _number(path, line, name, text):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{path}:{line}: {name} is '{text}', not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{path}:{line}: {name} is not finite")
    return value


def read_sweeps(path):
    """Rows of the sweeps table, with the generator comment of its first line."""
    try:
        with open(path, newline="") as handle:
            comment = handle.readline().strip()
            lines = handle.readlines()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    if not comment.startswith("#"):
        raise PlotError(f"{path}: the first line is no comment naming the generator")

    # check the header
    reader = csv.reader(lines)
    header = next(reader, None)
    if header is None:
        raise PlotError(f"{path}: no header")
    missing = [name for name in SWEEP_COLUMNS if name not in header]
    if missing:
        raise PlotError(f"{path}: no column {', '.join(missing)}")
    index = {name: header.index(name) for name in SWEEP_COLUMNS}

    # read each row
    rows = []
    seen = set()
    for line, fields in enumerate(reader, start=3):
        if not fields:
            continue
        if len(fields) != len(header):
            raise PlotError(f"{path}:{line}: {len(fields)} fields, not {len(header)}")
        cell = {name: fields[index[name]].strip() for name in SWEEP_COLUMNS}
        if cell["sweep"] not in SWEEPS:
            raise PlotError(f"{path}:{line}: sweep '{cell['sweep']}' is none of {', '.join(SWEEPS)}")
        if cell["corner"] not in CORNERS:
            raise PlotError(f"{path}:{line}: corner '{cell['corner']}' is none of {', '.join(CORNERS)}")
        if cell["netlist"] not in NETLISTS:
            raise PlotError(f"{path}:{line}: netlist '{cell['netlist']}' is none of {', '.join(NETLISTS)}")
        level = _number(path, line, "range", cell["range"])
        if level not in (0, 1):
            raise PlotError(f"{path}:{line}: range is {cell['range']}, not 1 or 0")
        point = {name: _number(path, line, name, cell[name]) for name in ("drive_dbm", "vdd", "temp")}

        # take the figures of a run that finished, and none of one that failed
        status = cell["status"]
        failed = status.startswith("failed")
        if failed:
            filled = [name for name in FIGURES if cell[name]]
            if filled:
                raise PlotError(f"{path}:{line}: a failed row holds {', '.join(filled)}")
            figures = {}
        elif status == "ok":
            figures = {name: _number(path, line, name, cell[name]) for name in FIGURES}
        else:
            raise PlotError(f"{path}:{line}: status '{status}' is neither ok nor failed")

        # check that the swept value lies in the plotted span
        swept = SWEEPS[cell["sweep"]]
        x = point[swept.column]
        if not swept.low - 1e-9 <= x <= swept.high + 1e-9:
            raise PlotError(f"{path}:{line}: {swept.column} {x:g} lies outside {swept.low:g} to {swept.high:g}")

        # refuse a second row for one point
        key = (cell["sweep"], cell["corner"], int(level), cell["netlist"], x)
        if key in seen:
            raise PlotError(f"{path}:{line}: a second row for {' '.join(map(str, key))}")
        seen.add(key)
        rows.append(Row(cell["sweep"], cell["corner"], int(level), x, cell["netlist"], figures, failed, line))

    # require every sweep in both ranges
    for sweep in SWEEPS:
        for level, (_, name) in RANGE_STYLES.items():
            if not any(row.sweep == sweep and row.range == level for row in rows):
                raise PlotError(f"{path}: no {sweep} sweep rows in the {name}")
    return comment.lstrip("#").strip(), rows


def read_columns(path, columns):
    """Named columns of a wrdata file, on the same checks as the Fourier reader."""
    try:
        _, table = fourier.read_table(path, columns)
    except fourier.MeasurementError as error:
        raise PlotError(str(error)) from None
    return {name: table[:, index] for index, name in enumerate(columns)}


def read_drain(path):
    """Columns of the drain file."""
    return read_columns(path, DRAIN_COLUMNS)


def read_run(folder):
    """Waves and drain terms of one acceptance run, checked over the settled cycles."""
    folder = pathlib.Path(folder)
    try:
        waves = fourier.read_waves(folder / "waves.txt")
    except fourier.MeasurementError as error:
        raise PlotError(str(error)) from None
    try:
        fourier._window(waves, FIRST_CYCLE, LAST_CYCLE)
    except fourier.MeasurementError as error:
        raise PlotError(f"{folder / 'waves.txt'}: {error}") from None
    drain = read_drain(folder / "drain.txt")
    try:
        _, steps = fourier._window(drain, FIRST_CYCLE, LAST_CYCLE)
    except fourier.MeasurementError as error:
        raise PlotError(f"{folder / 'drain.txt'}: {error}") from None
    if steps != DRAIN_STEPS:
        raise PlotError(f"{folder / 'drain.txt'}: {steps} samples a period, not {DRAIN_STEPS}")
    return waves, drain


def spectrum_dbm(waves):
    """Power of v(rfout) into the antenna at f0 to 5f0 over the settled cycles, in dBm."""
    window, _ = fourier._window(waves, FIRST_CYCLE, LAST_CYCLE)
    output = waves["v(rfout)"][window]
    powers = []
    for order in range(1, HARMONICS + 1):
        amplitude = fourier.harmonic(output, LAST_CYCLE - FIRST_CYCLE, order)
        power = amplitude**2 / (2 * fourier.R_ANTENNA)
        powers.append(10 * math.log10(power / 1e-3) if power > 0 else -math.inf)
    if not math.isfinite(powers[0]):
        raise PlotError("no carrier at the output")
    return powers


def measure_load_line(drain, c_out_pf):
    """Channel current and fitted load line from jabifa.loadline, on the drain terms in SI units."""
    try:
        loadline = importlib.import_module("jabifa.loadline")
    except ImportError as error:
        raise PlotError(f"cannot import jabifa.loadline: {error}") from None
    time, voltage, current = (drain[name] for name in DRAIN_COLUMNS)
    c_out = c_out_pf * 1e-12

    # Turn any error of the load-line code into one line, since its error class is its own.
    # Straighten the measured cycles alone, since the run's tail holds no whole cycle.
    try:
        window, _ = fourier._window(drain, FIRST_CYCLE, LAST_CYCLE)
        channel = np.full_like(time, np.nan)
        channel[window] = loadline.straighten(time[window], voltage[window], current[window], c_out)
        fit = loadline.measure(time, voltage, current, c_out, FIRST_CYCLE, LAST_CYCLE)
    except Exception as error:
        raise PlotError(f"jabifa.loadline: {error}") from None
    if not np.all(np.isfinite(channel[window])):
        raise PlotError("jabifa.loadline: the channel current is not one finite value per sample")
    for name in ("resistance_ohm", "offset_v", "knee_v", "knee_a"):
        value = getattr(fit, name, None)
        try:
            finite = math.isfinite(float(value))
        except (TypeError, ValueError):
            finite = False
        if not finite:
            raise PlotError(f"jabifa.loadline: the fit's {name} is {value!r}")
    return channel, fit


def _figure(columns=1):
    figure, axes = plt.subplots(1, columns, figsize=SIZE_INCHES, dpi=DPI, squeeze=False)
    figure.patch.set_facecolor("white")
    for axis in axes[0]:
        axis.tick_params(labelsize=8)
    return figure, list(axes[0])


def _save(figure, path, note):
    figure.text(0.01, 0.01, textwrap.shorten(note, 120), fontsize=6, color="dimgray")
    figure.savefig(path, dpi=DPI, facecolor="white")
    plt.close(figure)
    size = pathlib.Path(path).stat().st_size
    if size > MAX_BYTES:
        raise PlotError(f"{path}: {size} bytes, over {MAX_BYTES}")
    print(f"plots: wrote {path}: {size // 1000} kB")


def plot_sweep(rows, sweep, path, note):
    """One sweep, model lines per corner and range, extracted points as markers, failed runs marked."""
    axis_spec = SWEEPS[sweep]
    chosen = [row for row in rows if row.sweep == sweep]
    panels = PANELS[sweep]
    figure, axes = _figure(len(panels))
    corners = [corner for corner in CORNERS if any(row.corner == corner for row in chosen)]
    failed = [row for row in chosen if row.failed]

    for axis, (name, label) in zip(axes, panels):
        # draw a model line per corner and range, broken at a failed run
        for corner in corners:
            for level, (style, _) in RANGE_STYLES.items():
                line = sorted((row for row in chosen if row.corner == corner and row.range == level
                               and row.netlist == "model"), key=lambda row: row.x)
                if line:
                    axis.plot([row.x for row in line], [math.nan if row.failed else row.figures[name] for row in line],
                              style, color=CORNER_COLORS[corner], linewidth=1.2)

        # mark the extracted check points; an output power far below the ranges is a stage that did not switch,
        # drawn on the floor of the axis
        extracted = [row for row in chosen if row.netlist == "extracted" and not row.failed]
        floored = name == "pout_dbm" and any(row.figures[name] < POUT_FLOOR_DBM for row in extracted)
        for row in extracted:
            if floored and row.figures[name] < POUT_FLOOR_DBM:
                axis.plot(row.x, POUT_FLOOR_DBM, "v", color=CORNER_COLORS[row.corner], markersize=6)
                continue
            axis.plot(row.x, row.figures[name], "o", color=CORNER_COLORS[row.corner],
                      markerfacecolor="white" if row.range == 0 else CORNER_COLORS[row.corner], markersize=5)
        if floored:
            axis.set_ylim(bottom=POUT_FLOOR_DBM - 2)

        # mark each failed run on the bottom edge, where it has no figure
        bottom = axis.get_xaxis_transform()
        for row in failed:
            axis.plot(row.x, 0.02, "x", color=CORNER_COLORS[row.corner], markersize=7, markeredgewidth=1.5,
                      transform=bottom, clip_on=False)

        if sweep == "drive" and name == "pout_dbm":
            axis.axhline(POUT_HIGH_MIN_DBM, color="gray", linestyle=":", linewidth=1)
        margin = 0.02 * (axis_spec.high - axis_spec.low)
        axis.set_xlim(axis_spec.low - margin, axis_spec.high + margin)
        axis.set_xlabel(axis_spec.label, fontsize=9)
        axis.set_ylabel(label, fontsize=9)

    # build one legend for the figure
    handles = [Line2D([], [], color=CORNER_COLORS[corner], label=corner) for corner in corners]
    handles += [Line2D([], [], color="gray", linestyle=style, label=f"{name}, model") for style, name in RANGE_STYLES.values()]
    for level, (_, name) in RANGE_STYLES.items():
        if any(row.netlist == "extracted" and row.range == level for row in chosen):
            handles.append(Line2D([], [], color="gray", marker="o", linestyle="", label=f"{name}, extracted",
                                  markerfacecolor="white" if level == 0 else "gray"))
    if sweep == "drive":
        handles.append(Line2D([], [], color="gray", linestyle=":", label="+6 dBm"))
    if any(row.netlist == "extracted" and not row.failed and row.figures["pout_dbm"] < POUT_FLOOR_DBM for row in chosen):
        handles.append(Line2D([], [], color="gray", marker="v", linestyle="", label=f"extracted, under {POUT_FLOOR_DBM} dBm"))
    if failed:
        handles.append(Line2D([], [], color="gray", marker="x", linestyle="", label=f"failed run ({len(failed)})"))

    # leave room under the axes for the legend's rows
    rows_of_legend = math.ceil(len(handles) / LEGEND_COLUMNS)
    bottom = 0.19 + 0.045 * rows_of_legend
    figure.subplots_adjust(left=0.1, right=0.97, top=0.96, bottom=bottom, wspace=0.3)
    figure.legend(handles=handles, loc="upper center", ncol=LEGEND_COLUMNS, fontsize=7, frameon=False,
                  bbox_to_anchor=(0.5, bottom - 0.11))
    _save(figure, path, note)
    return len(failed)


def plot_loadline(time, voltage, channel, fit, path, note):
    """The last settled cycle: drain voltage against time, and channel current against drain voltage."""
    figure, (wave_axis, line_axis) = _figure(2)
    picoseconds = (time - time[0]) * 1e12
    wave_axis.plot(picoseconds, voltage, color="black", linewidth=1.2, label="v(xdut.d)")
    wave_axis.set_xlabel("Time in the cycle (ps)", fontsize=9)
    wave_axis.set_ylabel("Drain voltage (V)", fontsize=9)
    wave_axis.legend(fontsize=7, frameon=False, loc="upper right")

    line_axis.plot(voltage, channel * 1e3, color="black", linewidth=1.2, label="channel current")

    # draw the fitted line from zero current to past the knee
    top = max(float(np.max(channel)), fit.knee_a) * 1.1
    span = np.array([0.0, top])
    line_axis.plot(fit.offset_v - fit.resistance_ohm * span, span * 1e3, color="tab:red", linestyle="--", linewidth=1,
                   label=f"load line, {fit.resistance_ohm:.1f} ohm")
    line_axis.plot(fit.knee_v, fit.knee_a * 1e3, "o", color="tab:blue", markersize=6,
                   label=f"knee, {fit.knee_v:.2f} V, {fit.knee_a * 1e3:.0f} mA")
    line_axis.set_xlim(min(0.0, float(np.min(voltage))) - 0.05, float(np.max(voltage)) * 1.05)
    line_axis.set_xlabel("Drain voltage (V)", fontsize=9)
    line_axis.set_ylabel("Channel current (mA)", fontsize=9)
    line_axis.legend(fontsize=7, frameon=False, loc="upper right")
    figure.subplots_adjust(left=0.1, right=0.97, top=0.96, bottom=0.17, wspace=0.32)
    _save(figure, path, note)


def plot_spectrum(powers, path, note):
    """Harmonics of the output as stems from a floor below the weakest one."""
    figure, (axis,) = _figure()
    frequencies = [order * fourier.F0 / 1e9 for order in range(1, len(powers) + 1)]
    finite = [power for power in powers if math.isfinite(power)]
    floor = 10 * math.floor(min(finite) / 10) - 10
    shown = [power if math.isfinite(power) else floor for power in powers]
    stems = axis.stem(frequencies, shown, bottom=floor, basefmt=" ", label="v(rfout) into 50 ohm")
    stems.markerline.set_color("black")
    stems.stemlines.set_color("black")
    for order, (frequency, power) in enumerate(zip(frequencies, powers), start=1):
        if not math.isfinite(power):
            text = "none"
        elif order == 1:
            text = f"{power:.1f} dBm"
        else:
            text = f"{power:.1f} dBm\n{power - powers[0]:.1f} dBc"
        axis.annotate(text, (frequency, max(power, floor)), textcoords="offset points", xytext=(0, 6), ha="center", fontsize=7)
    axis.set_xticks(frequencies)
    axis.set_xlim(0, frequencies[-1] + fourier.F0 / 1e9)
    axis.set_ylim(floor, max(finite) + 12)
    axis.set_xlabel("Frequency (GHz)", fontsize=9)
    axis.set_ylabel("Power (dBm)", fontsize=9)
    axis.legend(fontsize=7, frameon=False, loc="upper right")
    figure.subplots_adjust(left=0.12, right=0.97, top=0.96, bottom=0.15)
    _save(figure, path, note)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet curves from the sweeps table and one acceptance run.")
    parser.add_argument("sweeps", help="sweeps table (doc/sweeps.csv)")
    parser.add_argument("run", help="folder of one settled acceptance run, holding waves.txt and drain.txt")
    parser.add_argument("--c-out-pf", type=float, required=True, help="C_out in pF, which the load line takes out")
    parser.add_argument("--out", default="doc", help="folder for the PNGs")
    arguments = parser.parse_args(argv)
    out = pathlib.Path(arguments.out)

    # read and measure every input before a file is written
    try:
        if not (math.isfinite(arguments.c_out_pf) and arguments.c_out_pf > 0):
            raise PlotError(f"C_out of {arguments.c_out_pf:g} pF is no capacitance")
        if not out.is_dir():
            raise PlotError(f"no folder {out}")
        generator, rows = read_sweeps(arguments.sweeps)
        print(f"plots: read {len(rows)} rows from {arguments.sweeps}")
        waves, drain = read_run(arguments.run)
        print(f"plots: read waves.txt and drain.txt from {arguments.run}")
        powers = spectrum_dbm(waves)
        channel, fit = measure_load_line(drain, arguments.c_out_pf)
        print(f"plots: load line {fit.resistance_ohm:.2f} ohm, knee {fit.knee_v:.3f} V at {fit.knee_a * 1e3:.1f} mA")
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    for row in rows:
        if row.failed:
            print(f"plots: failed run marked: {row.sweep} {row.corner} range {row.range} at {row.x:g}, "
                  f"{row.netlist} (line {row.line})")

    # draw the sweeps, then the run
    sweeps_note = f"{arguments.sweeps}: {generator}"
    run_note = f"Acceptance run {arguments.run}, cycles {FIRST_CYCLE} to {LAST_CYCLE}"
    window, _ = fourier._window(drain, LAST_CYCLE - 2, LAST_CYCLE - 1)
    cycle = slice(window.start, window.stop + 1)
    try:
        for sweep in SWEEPS:
            plot_sweep(rows, sweep, out / f"plot_{sweep}.png", sweeps_note)
        plot_loadline(drain["time"][cycle], drain["v(xdut.d)"][cycle], channel[cycle], fit, out / "plot_loadline.png",
                      f"{run_note}, cycle {LAST_CYCLE - 2} to {LAST_CYCLE - 1} drawn, C_out {arguments.c_out_pf:g} pF taken out")
        plot_spectrum(powers, out / "plot_spectrum.png", run_note)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
