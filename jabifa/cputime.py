"""CPU time of each bench in a sign-off run"""

import argparse
import pathlib
import re
import sys

PATTERN = re.compile(r"^Total analysis time \(seconds\) = *([0-9.eE+-]+)", re.M)


def bench_times(root):
    """{bench: [seconds of each run]} from the ngspice logs under root/*/spec/BENCH/POINT/run.log."""
    times = {}
    for log in sorted(pathlib.Path(root).glob("*/spec/*/*/run.log")):
        found = PATTERN.findall(log.read_text(errors="replace"))
        if not found:
            raise ValueError(f"{log} holds no analysis time")
        times.setdefault(log.parent.parent.name, []).append(sum(map(float, found)))
    return times


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the ngspice CPU time of each bench of sign-off runs.")
    parser.add_argument("roots", nargs="+", metavar="LABEL=FOLDER",
                        help="a label and a sign-off output folder, such as extracted=build/signoff")
    arguments = parser.parse_args(argv)
    for item in arguments.roots:
        label, _, root = item.rpartition("=")
        root = root or label
        try:
            times = bench_times(root)
        except ValueError as error:
            print(f"cputime: {error}", file=sys.stderr)
            return 1
        if not times:
            print(f"cputime: no ngspice log under {root}", file=sys.stderr)
            return 1
        print(f"CPU time, {label or root} ({root})")
        print(f"{'bench':<14} {'runs':>5} {'mean s':>8} {'max s':>8} {'total s':>9}")
        for bench, seconds in sorted(times.items()):
            print(f"{bench:<14} {len(seconds):>5} {sum(seconds) / len(seconds):>8.1f} {max(seconds):>8.1f} {sum(seconds):>9.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
