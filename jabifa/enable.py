"""Enable timing of the amplifier"""

import argparse
import math
import os
import sys

import numpy as np

from jabifa import fourier
from jabifa.fourier import F0, SETTLE_DB, SETTLE_WINDOW, MeasurementError

COLUMNS = ("time", "v(rfout)", "v(en)")
WAKE_DB = 1.0
POWER_DOWN_START = 2e-9
POWER_DOWN_CYCLES = 20

# EN is a CMOS level from the battery rail, so a high level under the lowest rail less margin is no EN at all
EN_HIGH_MIN = 1.2


def read_waves(path):
    """The enable bench's waves, in COLUMNS."""
    _, table = fourier.read_table(path, COLUMNS)
    return {name: table[:, index] for index, name in enumerate(COLUMNS)}


def edges(time, enable):
    """Times at which EN rises and falls through half its high level, interpolated between samples."""
    peak = enable.max()
    if peak <= 0:
        raise MeasurementError("EN never goes high")

    # take the high level as the median of the high samples, so ringing does not move the threshold
    level = np.median(enable[enable > peak / 2])
    if level < EN_HIGH_MIN:
        raise MeasurementError(f"EN's high level is {level:.3f} V, under {EN_HIGH_MIN} V")
    threshold = level / 2
    high = enable > threshold
    changes = np.flatnonzero(high[1:] != high[:-1])
    rises = [index for index in changes if high[index + 1]]
    falls = [index for index in changes if not high[index + 1]]
    if len(rises) != 1 or len(falls) != 1:
        raise MeasurementError(f"EN rises {len(rises)} and falls {len(falls)} times through {threshold:.3f} V, "
                               "not once each")
    if falls[0] < rises[0]:
        raise MeasurementError("EN falls before it rises")

    # interpolate each crossing
    crossings = []
    for index in (rises[0], falls[0]):
        fraction = (threshold - enable[index]) / (enable[index + 1] - enable[index])
        crossings.append(float(time[index] + fraction * (time[index + 1] - time[index])))
    return tuple(crossings)


def measure(waves):
    """Enable figures of one run, with cycle k spanning k to k + 1 carrier periods from t = 0."""
    # check the grid before the edges
    fourier._window(waves, 0, 1)
    rise, fall = edges(waves["time"], waves["v(en)"])
    print(f"EN rises at {rise * 1e9:.4f} ns and falls at {fall * 1e9:.4f} ns", file=sys.stderr)

    # number the cycles around the edges
    first = math.ceil(POWER_DOWN_START * F0)
    on = math.floor(rise * F0)
    off = math.floor(fall * F0)

    # measure the output while powered down
    if on - first < POWER_DOWN_CYCLES:
        raise MeasurementError(f"EN is low for {max(on - first, 0)} whole cycles after "
                               f"{POWER_DOWN_START * 1e9:g} ns, fewer than {POWER_DOWN_CYCLES}")
    print(f"power-down output over cycles {first} to {on}", file=sys.stderr)
    power_down = fourier.output_power_dbm(waves, first, on)

    # measure the settled output before EN falls
    if off - 2 * SETTLE_WINDOW <= on:
        raise MeasurementError(f"EN is high for {max(off - on - 1, 0)} whole cycles, fewer than {2 * SETTLE_WINDOW}")
    print(f"settled output over cycles {off - 2 * SETTLE_WINDOW} to {off}", file=sys.stderr)
    settled = fourier.output_power_dbm(waves, off - 2 * SETTLE_WINDOW, off)
    change = fourier.settling_db(waves, off)
    if abs(change) > SETTLE_DB:
        raise MeasurementError(f"the output power moved {change:+.3f} dB over the last {SETTLE_WINDOW} cycles "
                               "before EN falls, so it has not settled")

    # measure each cycle while EN is high
    print(f"single-cycle output of cycles {on} to {off}", file=sys.stderr)
    cycles = np.array([fourier.output_power_dbm(waves, cycle, cycle + 1) for cycle in range(on, off)])

    # find the first cycle from which on the output stays in the band
    outside = np.flatnonzero(np.abs(cycles - settled) > WAKE_DB)
    if len(outside) and outside[-1] == len(cycles) - 1:
        raise MeasurementError(f"the last cycle before EN falls is more than {WAKE_DB:g} dB off the settled power")
    woken = on + (outside[-1] + 1 if len(outside) else 0)
    return {
        "settled_dbm": settled,
        "wake_ns": 1e9 * ((woken + 1) / F0 - rise),
        "overshoot_db": float(cycles.max()) - settled,
        "pd_out_dbm": power_down,
        "en_rise_ns": 1e9 * rise,
        "en_fall_ns": 1e9 * fall,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wake time, overshoot and power-down output of the enable bench.")
    parser.add_argument("waves", nargs="?", help="wrdata file (default: enable.txt in $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    path = arguments.waves or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "enable.txt")
    try:
        print(f"reading {path}", file=sys.stderr)
        figures = measure(read_waves(path))
    except MeasurementError as error:
        print(f"enable: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
