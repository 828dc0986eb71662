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

# the output after a re-wake may settle at most this far below the output before EN fell
REWAKE_DROP_DB = 0.5

# EN is a CMOS level from the battery rail, so a high level under the lowest rail less margin is no EN at all
EN_HIGH_MIN = 1.2


def read_waves(path):
    """The enable bench's waves, in COLUMNS."""
    _, table = fourier.read_table(path, COLUMNS)
    return {name: table[:, index] for index, name in enumerate(COLUMNS)}


def high_level(enable):
    """EN's high level, checked against EN_HIGH_MIN."""
    peak = enable.max()
    if peak <= 0:
        raise MeasurementError("EN never goes high")

    # take the high level as the median of the high samples, so ringing does not move the threshold
    level = float(np.median(enable[enable > peak / 2]))
    if level < EN_HIGH_MIN:
        raise MeasurementError(f"EN's high level is {level:.3f} V, under {EN_HIGH_MIN} V")
    return level


def crossings(time, enable, threshold):
    """Whether EN starts above threshold, and the times at which it crosses it, interpolated between samples; the
    crossings alternate, the first a fall when EN starts above."""
    high = enable > threshold
    changes = np.flatnonzero(high[1:] != high[:-1])
    fractions = (threshold - enable[changes]) / (enable[changes + 1] - enable[changes])
    times = time[changes] + fractions * (time[changes + 1] - time[changes])
    return bool(high[0]), [float(value) for value in times]


def edges(time, enable):
    """Times at which EN rises and falls through half its high level, interpolated between samples."""
    threshold = high_level(enable) / 2
    starts_high, times = crossings(time, enable, threshold)
    rises = times[int(starts_high)::2]
    falls = times[1 - int(starts_high)::2]
    if len(rises) != 1 or len(falls) != 1:
        raise MeasurementError(f"EN rises {len(rises)} and falls {len(falls)} times through {threshold:.3f} V, "
                               "not once each")
    if starts_high:
        raise MeasurementError("EN falls before it rises")
    return rises[0], falls[0]


def rewake_edges(time, enable):
    """Whether EN starts high, and the times of its last fall and its last rise through half its high level. EN must
    fall and rise once each from high (an EN pulse), or rise, fall and rise again from low (an aborted wake-up)."""
    threshold = high_level(enable) / 2
    starts_high, times = crossings(time, enable, threshold)
    if not times:
        raise MeasurementError(f"EN stays {'high' if starts_high else 'low'} throughout, through {threshold:.3f} V")
    ends_high = starts_high == (len(times) % 2 == 0)
    if not ends_high:
        raise MeasurementError(f"EN ends low: its last edge, at {1e9 * times[-1]:.3f} ns, is a fall")
    if len(times) == 1:
        raise MeasurementError(f"EN rises once, at {1e9 * times[0]:.3f} ns, and never falls before it")
    expected = 2 if starts_high else 3
    if len(times) != expected:
        pattern = "falls and rises" if starts_high else "rises, falls and rises"
        raise MeasurementError(f"EN starts {'high' if starts_high else 'low'} and crosses {threshold:.3f} V "
                               f"{len(times)} times, not {expected}: it {pattern} once each and no more")
    return starts_high, times[-2], times[-1]


def last_cycle(waves):
    """The end of the last whole carrier cycle of the run."""
    return math.floor(waves["time"][-1] * F0 + 1e-6)


def settle(waves, on, last, where, span="", unsettled="so it has not settled"):
    """Settled output over the 2 * SETTLE_WINDOW cycles before cycle last, the first cycle from on from which every
    cycle to last stays within WAKE_DB of it, and the highest single cycle from on above it. In messages, where names
    the cycles before last ("before EN falls"), span the whole cycles from on to last, and unsettled the verdict on
    an output that still moves."""
    if last - 2 * SETTLE_WINDOW <= on:
        raise MeasurementError(f"EN is high for {max(last - on - 1, 0)} whole cycles{span}, "
                               f"fewer than {2 * SETTLE_WINDOW}")
    print(f"settled output over cycles {last - 2 * SETTLE_WINDOW} to {last}", file=sys.stderr)
    settled = fourier.output_power_dbm(waves, last - 2 * SETTLE_WINDOW, last)
    change = fourier.settling_db(waves, last)
    if abs(change) > SETTLE_DB:
        raise MeasurementError(f"the output power moved {change:+.3f} dB over the last {SETTLE_WINDOW} cycles {where}, "
                               f"{unsettled}")

    # measure each cycle from on
    print(f"single-cycle output of cycles {on} to {last}", file=sys.stderr)
    cycles = np.array([fourier.output_power_dbm(waves, cycle, cycle + 1) for cycle in range(on, last)])

    # find the first cycle from which on the output stays in the band
    outside = np.flatnonzero(np.abs(cycles - settled) > WAKE_DB)
    if len(outside) and outside[-1] == len(cycles) - 1:
        raise MeasurementError(f"the last cycle {where} is more than {WAKE_DB:g} dB off the settled power")
    woken = on + (outside[-1] + 1 if len(outside) else 0)
    return settled, woken, float(cycles.max()) - settled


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

    # measure the settled output before EN falls, and the wake-up to it
    settled, woken, overshoot = settle(waves, on, off, "before EN falls")
    return {
        "settled_dbm": settled,
        "wake_ns": 1e9 * ((woken + 1) / F0 - rise),
        "overshoot_db": overshoot,
        "pd_out_dbm": power_down,
        "en_rise_ns": 1e9 * rise,
        "en_fall_ns": 1e9 * fall,
    }


def measure_rewake(waves):
    """Re-wake figures of an EN pulse (EN high from the start) or of an aborted wake-up (EN low at the start): the
    settled output at the end of the run and the time from EN's last rise to it; after an EN pulse also the output
    before EN fell, which the settled output may not fall more than REWAKE_DROP_DB below."""
    fourier._window(waves, 0, 1)
    starts_high, fall, rise = rewake_edges(waves["time"], waves["v(en)"])
    print(f"EN starts {'high' if starts_high else 'low'}, falls at {fall * 1e9:.4f} ns and rises last at "
          f"{rise * 1e9:.4f} ns", file=sys.stderr)
    on = math.floor(rise * F0)
    settled, woken, overshoot = settle(waves, on, last_cycle(waves), "of the run", " after its last rise",
                                       "so it has not settled by the end")
    figures = {
        "rewake_ns": 1e9 * ((woken + 1) / F0 - rise),
        "settled_dbm": settled,
        "overshoot_db": overshoot,
    }
    if starts_high:
        # the output over the cycles before the one in which EN falls
        off = math.floor(fall * F0)
        if off < 2 * SETTLE_WINDOW:
            raise MeasurementError(f"EN falls in cycle {off}, with fewer than {2 * SETTLE_WINDOW} whole cycles "
                                   "before it")
        print(f"output before EN falls over cycles {off - 2 * SETTLE_WINDOW} to {off}", file=sys.stderr)
        before = fourier.output_power_dbm(waves, off - 2 * SETTLE_WINDOW, off)
        change = fourier.settling_db(waves, off)
        if abs(change) > SETTLE_DB:
            raise MeasurementError(f"the output power moved {change:+.3f} dB over the last {SETTLE_WINDOW} cycles "
                                   "before EN falls, so it had not settled before the pulse")
        drop = before - settled
        if drop > REWAKE_DROP_DB:
            raise MeasurementError(f"the output settles at {settled:.3f} dBm after the re-wake, {drop:.3f} dB below "
                                   f"the {before:.3f} dBm before EN fell, more than {REWAKE_DROP_DB:g} dB")
        figures.update(before_dbm=before, drop_db=drop)
    figures.update(en_fall_ns=1e9 * fall, en_rise_ns=1e9 * rise)
    return figures


def ramp_end(time, enable, level):
    """The end of EN's ramp with the rail: where the line through its 10 % and 90 % crossings reaches the high
    level."""
    points = []
    for fraction in (0.1, 0.9):
        starts_high, times = crossings(time, enable, fraction * level)
        if starts_high or len(times) != 1:
            raise MeasurementError(f"EN crosses {100 * fraction:g} % of its high level {len(times)} times"
                                   f"{' from above' if starts_high else ''}, not once on its way up")
        points.append(times[0])
    low, high = points
    return high + (high - low) * 0.1 / 0.8


def measure_ramp(waves):
    """Wake-up after a supply ramp with EN tied to the rail: the settled output at the end of the run and the time
    from the ramp's end to it."""
    fourier._window(waves, 0, 1)
    time, enable = waves["time"], waves["v(en)"]
    level = high_level(enable)
    starts_high, times = crossings(time, enable, level / 2)
    if starts_high or len(times) != 1:
        raise MeasurementError(f"EN starts {'high' if starts_high else 'low'} and crosses {level / 2:.3f} V "
                               f"{len(times)} times, not a single rise with the rail")
    end = ramp_end(time, enable, level)
    print(f"EN follows the rail to {level:.3f} V, reaching it at {end * 1e9:.4f} ns", file=sys.stderr)
    settled, woken, overshoot = settle(waves, math.floor(end * F0), last_cycle(waves), "of the run", " after the ramp",
                                       "so it has not settled by the end")
    return {
        "wake_ns": 1e9 * ((woken + 1) / F0 - end),
        "settled_dbm": settled,
        "overshoot_db": overshoot,
        "ramp_end_ns": 1e9 * end,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wake time, overshoot and power-down output of the enable bench; "
                                     "with --rewake the re-wake after an EN pulse or an aborted wake-up, with --ramp "
                                     "the wake-up after a supply ramp with EN tied to the rail.")
    parser.add_argument("waves", nargs="?", help="wrdata file (default: enable.txt in $SIGNOFF_DIR)")
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--rewake", action="store_const", dest="measure", const=measure_rewake, default=measure,
                      help="EN falls and rises again (from high), or rises, falls and rises again (from low)")
    mode.add_argument("--ramp", action="store_const", dest="measure", const=measure_ramp,
                      help="EN follows the supply ramp and stays high")
    arguments = parser.parse_args(argv)
    path = arguments.waves or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "enable.txt")
    try:
        print(f"reading {path}", file=sys.stderr)
        figures = arguments.measure(read_waves(path))
    except MeasurementError as error:
        print(f"enable: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
