"""Drive, supply and temperature sweeps of the behavioural model"""

import argparse
import csv
import glob
import os
import re
import shlex
import subprocess
import sys
import time

CONFIG = "signoff/jabifa.toml"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
ALL_CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
CORNER_COLUMNS = ["corner", "range", "vdd", "temp", "model_pout_dbm", "extracted_pout_dbm", "pout_error_db",
                  "model_drain_eff_pct", "extracted_drain_eff_pct", "status"]
DRIVES = [-10, -8, -6, -4, -2, 0, 2, 4, 6]
SUPPLIES = [1.35, 1.40, 1.45, 1.50, 1.55, 1.60, 1.65]
TEMPERATURES = [-20, 0, 27, 50, 85]
FIGURES = ["pout_dbm", "drain_eff_pct", "supply_mw", "h2_dbc", "h3_dbc"]
COLUMNS = ["sweep", "corner", "range", "drive_dbm", "vdd", "temp", "netlist"] + FIGURES + ["status"]

# Transistor points in the high range: a few of each sweep, and every drive at the slow corners (1.35 V) for the
# drive range that holds +6 dBm.
CHECKS = [
    ("drive", "tt", "drive", [-6, 0, 6]),
    ("drive", "ss_hot", "drive", DRIVES),
    ("drive", "ss_cold", "drive", DRIVES),
    ("supply", "tt", "vdd", [1.35, 1.65]),
    ("supply", "ss_hot", "vdd", [1.45, 1.65]),
    ("temp", "tt", "temp", [-20, 85]),
    ("temp", "ss_hot", "temp", [-20, 27]),
]


def log(message):
    print(f"sweeps: {message}", flush=True)


def run(name, corner, at, transistors, jobs, out):
    """One signoff sim of the model bench over a set of points; a point that fails is kept as failed."""
    folder = os.path.join(out, f"{name}_{corner.replace(',', '_')}_{'extracted' if transistors else 'model'}")
    command = [os.environ.get("SIGNOFF", "signoff"), "sim", CONFIG, "model", "--corner", corner, "-j", str(jobs),
               "--out", folder, "--at", f"transistors={int(transistors)}"]
    for key, values in at.items():
        command += ["--at", f"{key}={','.join(str(value) for value in values)}"]
    log(f"{name} at {corner}, {'transistors and model' if transistors else 'model'}: {shlex.join(command)}")
    start = time.monotonic()
    result = subprocess.run(command, capture_output=True, text=True)
    with open(f"{folder}.log", "w") as handle:
        handle.write(result.stdout + result.stderr)
    # signoff sim exits with 1 when a row is missed, which every model-only point is (no comparison)
    if result.returncode > 1:
        raise RuntimeError(f"signoff sim ended in error ({result.returncode}); see {folder}.log")
    runs = sorted(glob.glob(os.path.join(folder, "spec", "model", "*", "command.log")))
    if not runs:
        raise RuntimeError(f"signoff sim ran no point; see {folder}.log")
    log(f"{name} at {corner}: {len(runs)} points in {time.monotonic() - start:.0f} s")
    return [read_point(path) for path in runs]


def read_point(path):
    """Point and figures of one run of the model bench, from its point file and command log."""
    folder = os.path.dirname(path)
    text = open(path).read()
    values = dict(re.findall(r"(?m)^([a-z]\w*) = (\S+)$", text))
    failures = [line for line in text.splitlines()
                if line.startswith("model: ") and not line.startswith(("model: running", "model: fitting"))]
    try:
        point = dict(re.findall(r"(?m)^(\w+) = (\S+)$", open(os.path.join(folder, "point.txt")).read()))
    except OSError:
        return {"failed": failures[-1] if failures else f"no point file in {folder}", "path": folder}
    point["figures"] = {netlist: {name: values.get(f"{netlist}_{name}") for name in FIGURES}
                        for netlist in ("model", "extracted")}
    point["failed"] = failures[-1] if failures else None
    point["path"] = folder
    return point


def rows_of(sweep, points, netlists):
    rows = []
    for point in points:
        if "corner" not in point:
            raise RuntimeError(f"a run of the {sweep} sweep left no point: {point['failed']} ({point['path']})")
        for netlist in netlists:
            figures = point["figures"][netlist]
            row = {"sweep": sweep, "corner": point["corner"], "range": int(float(point["range"])),
                   "drive_dbm": float(point["drive"]), "vdd": float(point["vdd"]), "temp": float(point["temp"]),
                   "netlist": netlist}
            if any(value is None for value in figures.values()):
                row["status"] = f"failed: {point['failed'] or 'a figure is missing'} ({point['path']})"
            else:
                row.update({name: float(value) for name, value in figures.items()})
                row["status"] = "ok"
            rows.append(row)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sweep the behavioural model and check points on the transistors.")
    parser.add_argument("--out", default="build/sweeps", help="folder for the runs")
    parser.add_argument("--csv", default="doc/sweeps.csv", help="table to write")
    parser.add_argument("--corners-csv", default="doc/model_corners.csv", help="table of the model at every corner")
    parser.add_argument("--jobs", type=int, default=6, help="simulations at a time")
    arguments = parser.parse_args(argv)
    os.makedirs(arguments.out, exist_ok=True)
    start = time.monotonic()
    rows = []

    # sweep the model
    for corner in CORNERS:
        for sweep, key, values in (("drive", "drive", DRIVES), ("supply", "vdd", SUPPLIES),
                                   ("temp", "temp", TEMPERATURES)):
            points = run(sweep, corner, {"range": [0, 1], key: values}, False, arguments.jobs, arguments.out)
            rows += rows_of(sweep, points, ["model"])
    model_time = time.monotonic() - start

    # check points on the transistors
    for sweep, corner, key, values in CHECKS:
        points = run(sweep, corner, {"range": [1], key: values}, True, arguments.jobs, arguments.out)
        rows += rows_of(sweep, points, ["extracted"])

    # compare the model with the transistors at every corner
    points = run("corners", ",".join(ALL_CORNERS), {"range": [1, 0]}, True, arguments.jobs, arguments.out)
    corner_rows = []
    for point in points:
        if "corner" not in point:
            raise RuntimeError(f"a run at the corners left no point: {point['failed']} ({point['path']})")
        model, extracted = point["figures"]["model"], point["figures"]["extracted"]
        row = {"corner": point["corner"], "range": int(float(point["range"])), "vdd": float(point["vdd"]),
               "temp": float(point["temp"])}
        if point["failed"] or None in (model["pout_dbm"], extracted["pout_dbm"]):
            row["status"] = f"failed: {point['failed'] or 'a figure is missing'} ({point['path']})"
        else:
            row.update(model_pout_dbm=float(model["pout_dbm"]), extracted_pout_dbm=float(extracted["pout_dbm"]),
                       model_drain_eff_pct=float(model["drain_eff_pct"]),
                       extracted_drain_eff_pct=float(extracted["drain_eff_pct"]), status="ok")
            row["pout_error_db"] = row["model_pout_dbm"] - row["extracted_pout_dbm"]
        corner_rows.append(row)
    corner_rows.sort(key=lambda row: (-row["range"], ALL_CORNERS.index(row["corner"])))
    total = time.monotonic() - start

    # write the tables
    command = "python3 -m jabifa.sweeps " + " ".join(argv if argv is not None else sys.argv[1:])
    with open(arguments.corners_csv, "w", newline="") as handle:
        handle.write(f"# Generated by make sweeps ({command.strip()}); model bench at every corner, switch extracted\n")
        writer = csv.DictWriter(handle, CORNER_COLUMNS, restval="", extrasaction="ignore")
        writer.writeheader()
        for row in corner_rows:
            writer.writerow({key: (f"{value:.4g}" if isinstance(value, float) else value) for key, value in row.items()})
    with open(arguments.csv, "w", newline="") as handle:
        handle.write(f"# Generated by make sweeps ({command.strip()}); model runs {model_time / 60:.0f} min, "
                     f"all runs {total / 60:.0f} min wall time with {arguments.jobs} at a time\n")
        writer = csv.DictWriter(handle, COLUMNS, restval="", extrasaction="ignore")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.4g}" if isinstance(value, float) else value) for key, value in row.items()})
    failed = sum(row["status"] != "ok" for row in rows)
    log(f"wrote {arguments.csv}: {len(rows)} rows, {failed} failed, {total / 60:.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main())
