"""Fourier measurement of the settled carrier cycles"""

import argparse
import math
import os
import sys

import numpy as np

F0 = 2.45e9
R_ANTENNA = 50.0
SETTLE_WINDOW = 10
SETTLE_DB = 0.1
COLUMNS = ("time", "v(rfout)", "v(supply)", "i(vvpa)", "i(vvdd)", "v(rfin)", "i(vrf)")


class MeasurementError(Exception):
    pass


def read_table(path, columns=None):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by their lower-case names; with
    columns given, the header must name exactly those."""
    try:
        with open(path) as handle:
            header = [name.lower() for name in handle.readline().split()]
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise MeasurementError(f"{path} is no text file") from None
    if columns is not None and header != list(columns):
        raise MeasurementError(f"{path}: the header is {' '.join(header) or 'empty'}, not {' '.join(columns)}")
    if not header:
        raise MeasurementError(f"{path}: the header is empty")
    if any(len(row) != len(header) for row in rows):
        raise MeasurementError(f"{path}: a row has not {len(header)} columns")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise MeasurementError(f"{path}: a value is no number") from None
    if table.size == 0:
        raise MeasurementError(f"{path}: no samples")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: a value is not finite")
    return header, table


def read_waves(path):
    """The acceptance waves, in COLUMNS."""
    _, table = read_table(path, COLUMNS)
    return {name: table[:, index] for index, name in enumerate(COLUMNS)}


def _window(waves, first, last):
    """Samples of cycles first to last, checked for a uniform grid and whole cycles."""
    time = waves["time"]
    period = 1 / F0
    if len(time) < 3:
        raise MeasurementError("too few samples")
    step = np.diff(time)
    if np.any(step <= 0) or np.ptp(step) > 1e-3 * step.mean():
        raise MeasurementError("the samples are not on a uniform grid")
    per_cycle = period / step.mean()
    if abs(per_cycle - round(per_cycle)) > 1e-3:
        raise MeasurementError(f"a cycle holds {per_cycle:.4f} samples, not a whole number")
    per_cycle = int(round(per_cycle))
    start = int(round((first * period - time[0]) / step.mean()))
    stop = start + (last - first) * per_cycle
    if start < 0:
        raise MeasurementError(f"the run starts at cycle {time[0] / period:.1f}, after cycle {first}")
    if stop > len(time):
        raise MeasurementError(f"the run ends at cycle {(time[-1] - time[0]) / period:.1f}, before cycle {last}")
    return slice(start, stop), per_cycle


def harmonic(signal, cycles, order):
    """Peak amplitude of one harmonic over a whole number of cycles."""
    spectrum = np.fft.rfft(signal) / len(signal)
    return 2 * abs(spectrum[order * cycles])


def output_power_dbm(waves, first, last):
    window, _ = _window(waves, first, last)
    amplitude = harmonic(waves["v(rfout)"][window], last - first, 1)
    power = amplitude**2 / (2 * R_ANTENNA)
    if power <= 0:
        raise MeasurementError("no carrier at the output")
    return 10 * math.log10(power / 1e-3)


def settling_db(waves, last):
    """Output power of the last window against the one before, in dB."""
    later = output_power_dbm(waves, last - SETTLE_WINDOW, last)
    earlier = output_power_dbm(waves, last - 2 * SETTLE_WINDOW, last - SETTLE_WINDOW)
    return later - earlier


def measure(waves, first, last):
    if not 0 <= first < last:
        raise MeasurementError(f"cycles {first} to {last} are no window")
    window, _ = _window(waves, first, last)
    cycles = last - first
    output = waves["v(rfout)"][window]
    fundamental, second, third = (harmonic(output, cycles, order) for order in (1, 2, 3))
    pout = fundamental**2 / (2 * R_ANTENNA)
    if pout <= 0:
        raise MeasurementError("no carrier at the output")

    # ngspice counts a source's current from its plus node through the source, so a supply that delivers reads negative
    supply = waves["v(supply)"][window]
    vpa_power = -np.mean(supply * waves["i(vvpa)"][window])
    vdd_power = -np.mean(supply * waves["i(vvdd)"][window])
    input_power = -np.mean(waves["v(rfin)"][window] * waves["i(vrf)"][window])
    if vpa_power <= 0 or vdd_power <= 0:
        raise MeasurementError("a supply takes no power")
    total = vpa_power + vdd_power
    return {
        "pout_dbm": 10 * math.log10(pout / 1e-3),
        "h2_dbc": 20 * math.log10(max(second, 1e-30) / fundamental),
        "h3_dbc": 20 * math.log10(max(third, 1e-30) / fundamental),
        "drain_eff_pct": 100 * pout / vpa_power,
        "pae_pct": 100 * (pout - input_power) / total,
        "supply_mw": 1e3 * total,
        "vpa_mw": 1e3 * vpa_power,
        "input_mw": 1e3 * input_power,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Output power, harmonics and supply power over settled cycles.")
    parser.add_argument("waves", nargs="?", help="wrdata file (default: waves.txt in $SIGNOFF_DIR)")
    parser.add_argument("--first", type=int, required=True, help="first cycle of the window")
    parser.add_argument("--last", type=int, required=True, help="cycle that ends the window")
    arguments = parser.parse_args(argv)
    path = arguments.waves or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "waves.txt")
    try:
        print(f"reading cycles {arguments.first} to {arguments.last} of {path}", file=sys.stderr)
        waves = read_waves(path)
        figures = measure(waves, arguments.first, arguments.last)
        change = settling_db(waves, arguments.last)
    except MeasurementError as error:
        print(f"fourier: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"settle_db = {change:.4f}")
    if abs(change) > SETTLE_DB:
        print(f"fourier: the output power moved {change:+.3f} dB over the last {SETTLE_WINDOW} cycles, so it has not settled",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
