"""Dynamic load line of the switch stage"""

import argparse
import dataclasses
import math
import sys

import numpy as np

from jabifa import fourier, tuning
from jabifa.fourier import F0, MeasurementError

SETTLE_DB = 0.1
VOLTAGE = "v(xdut.d)"
CURRENT = "i(stack)"


@dataclasses.dataclass
class LoadLine:
    """Fundamental load, fitted line v = offset_v - resistance_ohm * i, and knee of the channel current."""

    resistance_ohm: float
    phase_deg: float
    offset_v: float
    knee_v: float
    knee_a: float
    residual_pct: float


def read_waves(path, voltage=VOLTAGE, current=CURRENT):
    """Time, drain voltage and drain current from a wrdata file written with wr_singlescale and wr_vecnames."""
    header, table = fourier.read_table(path)
    if header[0] != "time":
        raise MeasurementError(f"{path}: the header is {' '.join(header)}, which does not start with time")
    for name in (voltage, current):
        if name.lower() not in header:
            raise MeasurementError(f"{path}: the header {' '.join(header)} has no column {name}")
        if header.count(name.lower()) > 1:
            raise MeasurementError(f"{path}: the header {' '.join(header)} names {name} twice")
    return tuple(table[:, header.index(name.lower())] for name in ("time", voltage, current))


def _cycles(time):
    """Number of whole carrier cycles that uniform samples span."""
    if len(time) < 3:
        raise MeasurementError("too few samples")
    step = np.diff(time)
    if np.any(step <= 0) or np.ptp(step) > 1e-3 * step.mean():
        raise MeasurementError("the samples are not on a uniform grid")
    span = len(time) * step.mean() * F0
    if round(span) < 1 or abs(span - round(span)) > 1e-3:
        raise MeasurementError(f"the samples span {span:.4f} cycles, not a whole number")
    return int(round(span))


def straighten(time, voltage, current, c_out):
    """Channel current: the drain current less c_out dV/dt, over samples that span whole carrier cycles."""
    time, voltage, current = (np.asarray(values, dtype=float) for values in (time, voltage, current))
    if not len(time) == len(voltage) == len(current):
        raise MeasurementError("the time, voltage and current columns differ in length")
    if not math.isfinite(c_out) or c_out < 0:
        raise MeasurementError(f"C_out of {c_out!r} F is no capacitance")
    return current - c_out * derivative(time, voltage)


def derivative(time, signal):
    """Time derivative of a signal sampled uniformly over whole carrier cycles."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    _cycles(time)

    # Differentiate in the spectrum, which is exact for a periodic signal below the Nyquist
    # frequency. The Nyquist bin is dropped, because its derivative lies between the samples.
    spectrum = np.fft.rfft(signal)
    span = len(time) * np.diff(time).mean()
    spectrum *= 2j * np.pi * np.arange(len(spectrum)) / span
    if len(time) % 2 == 0:
        spectrum[-1] = 0
    return np.fft.irfft(spectrum, n=len(time))


def phasor(signal, cycles):
    """Complex peak amplitude of the fundamental over a whole number of cycles."""
    return 2 * np.fft.rfft(signal)[cycles] / len(signal)


def measure(time, voltage, current, c_out, first=80, last=100):
    time, voltage, current = (np.asarray(values, dtype=float) for values in (time, voltage, current))
    if not len(time) == len(voltage) == len(current):
        raise MeasurementError("the time, voltage and current columns differ in length")
    if not 0 <= first < last - 1:
        raise MeasurementError(f"cycles {first} to {last} are no window of two cycles or more")
    window, per_cycle = fourier._window({"time": time}, first, last)
    cycles = last - first
    drain = voltage[window]
    channel = straighten(time[window], drain, current[window], c_out)

    # check settling over the two halves
    middle = cycles // 2
    early = fourier.harmonic(drain[:middle * per_cycle], middle, 1)
    late = fourier.harmonic(drain[middle * per_cycle:], cycles - middle, 1)
    if early <= 0 or late <= 0:
        raise MeasurementError("no carrier at the drain")
    change = 20 * math.log10(late / early)
    if abs(change) > SETTLE_DB:
        raise MeasurementError(f"the drain amplitude moved {change:+.3f} dB from cycles {first}-{first + middle} "
                               f"to cycles {first + middle}-{last}, so it has not settled")

    # take the fundamental load
    v1 = phasor(drain, cycles)
    i1 = phasor(channel, cycles)
    if abs(i1) <= 1e-9 * np.max(np.abs(channel)):
        raise MeasurementError("the channel current has no fundamental")
    load = -v1 / i1
    if load.real <= 0:
        raise MeasurementError(f"the load takes no power at f0 ({load.real:.3g} ohm), so the current does not flow into the drain")

    # fit the line through the DC point
    resistance = load.real
    offset = drain.mean() + resistance * channel.mean()
    distance = drain - (offset - resistance * channel)
    residual = 100 * math.sqrt(np.mean(distance**2)) / float(abs(v1))

    # average the knee over the cycles
    rows = np.arange(cycles)
    peaks = np.argmax(channel.reshape(cycles, per_cycle), axis=1)
    knee_v = drain.reshape(cycles, per_cycle)[rows, peaks].mean()
    knee_a = channel.reshape(cycles, per_cycle)[rows, peaks].mean()
    return LoadLine(float(resistance), math.degrees(np.angle(load)), float(offset), float(knee_v), float(knee_a), residual)


def output_capacitance(switch_op, drain):
    """C_out of the switch's devices, by the tuning's Eq. 2 at 3f0, with the ballast from the drain-term run."""
    try:
        devices = tuning.read_operating_point(switch_op)
        ballast = tuning.read_operating_point(drain, ["rbal"])
        point = {name: devices[name] for name in tuning.DEVICE_TERMS}

        # Leave the drain wiring out, because the device current carries the devices' own capacitance alone.
        point.update(rbal=ballast["rbal"], cwire_d=0.0)
        return tuning.stage_output_capacitance(point)
    except ValueError as error:
        raise MeasurementError(f"C_out: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Load resistance and knee of the dynamic load line over settled cycles.")
    parser.add_argument("waves", help="wrdata file with the drain voltage and the stack's device current")
    parser.add_argument("--switch-op", required=True, metavar="LOG", help="log of the switch device-term run, on the schematic")
    parser.add_argument("--drain", required=True, metavar="LOG",
                        help="log of the switch drain-term run on the schematic, for the ballast resistance")
    parser.add_argument("--first", type=int, default=80, help="first cycle of the window")
    parser.add_argument("--last", type=int, default=100, help="cycle that ends the window")
    parser.add_argument("--voltage", default=VOLTAGE, help=f"column of the drain voltage (default {VOLTAGE})")
    parser.add_argument("--current", default=CURRENT,
                        help=f"column of the device current, positive into the drain (default {CURRENT})")
    arguments = parser.parse_args(argv)
    try:
        print(f"reading C_out from {arguments.switch_op} and {arguments.drain}", file=sys.stderr)
        c_out = output_capacitance(arguments.switch_op, arguments.drain)
        print(f"reading cycles {arguments.first} to {arguments.last} of {arguments.waves}", file=sys.stderr)
        time, voltage, current = read_waves(arguments.waves, arguments.voltage, arguments.current)
        line = measure(time, voltage, current, c_out, arguments.first, arguments.last)
    except MeasurementError as error:
        print(f"loadline: {error}", file=sys.stderr)
        return 1
    print(f"c_out_pf = {c_out * 1e12:.4f}")
    print(f"load_resistance_ohm = {line.resistance_ohm:.4f}")
    print(f"load_phase_deg = {line.phase_deg:.4f}")
    print(f"knee_v = {line.knee_v:.4f}")
    print(f"knee_ma = {line.knee_a * 1e3:.4f}")
    print(f"line_residual_pct = {line.residual_pct:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
