"""CPU time of each bench in a sign-off run"""

import argparse
import pathlib
import re
import sys

PATTERN = re.compile(r"^Total analysis time \(seconds\) = *([0-9.eE+-]+)", re.M)


def analysis_time(log):
    found = PATTERN.findall(log.read_text(errors="replace"))
    if not found:
        raise ValueError(f"{log} holds no analysis time")
    return sum(map(float, found))


def bench_times(root):
    """{bench: [seconds of each run]} from the ngspice logs under root/*/spec/BENCH/POINT/run.log, and for a command
    bench the sum of its own ngspice runs under root/*/spec/BENCH/POINT/*/, with its Verilog-A run alone as BENCH.va."""
    times = {}
    for log in sorted(pathlib.Path(root).glob("*/spec/*/*/run.log")):
        times.setdefault(log.parent.parent.name, []).append(analysis_time(log))
    for command in sorted(pathlib.Path(root).glob("*/spec/*/*/command.log")):
        point = command.parent
        logs = sorted(point.glob("*/*.log"))
        if not logs:
            raise ValueError(f"{point} holds no ngspice log of its command bench")
        bench = point.parent.name
        times.setdefault(bench, []).append(sum(analysis_time(log) for log in logs))
        if (point / "model" / "model.log").exists():
            times.setdefault(f"{bench}.va", []).append(analysis_time(point / "model" / "model.log"))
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
