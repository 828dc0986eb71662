"""Tests of the load-line measurement"""

import importlib.util
import math
import pathlib

import numpy as np
import pytest

from jabifa import loadline, tuning

PERIOD = 1 / loadline.F0
OMEGA = 2 * math.pi * loadline.F0
STEPS = 64
V_DC = 1.5
R_LOAD = 100.0
C_LOAD = 0.65e-12
HARMONICS = ((1, -0.9, 0.0), (2, 0.12, 0.7), (3, 0.25, -0.4), (5, 0.03, 1.1))
CASES = ("tests/cases/switch_op_tt.log", "tests/cases/drain_schematic_tt.log")


def drain_voltage(time, growth=0.0):
    """Drain voltage with its harmonics and its exact derivative, the fundamental rising by growth over the last 20 cycles."""
    start = time[-1] - 20 * PERIOD
    voltage = np.full_like(time, V_DC)
    slope = np.zeros_like(time)
    for order, amplitude, phase in HARMONICS:
        angle = order * OMEGA * time + phase
        ramp = growth * (time > start) if order == 1 else np.zeros_like(time)
        envelope = 1 + ramp * (time - start) / (20 * PERIOD)
        rate = ramp / (20 * PERIOD)
        voltage += amplitude * envelope * np.cos(angle)
        slope += amplitude * (rate * np.cos(angle) - envelope * order * OMEGA * np.sin(angle))
    return voltage, slope


def run(cycles=100, growth=0.0, resistance=R_LOAD, capacitance=C_LOAD, step=PERIOD / STEPS):
    """Time, drain voltage and device current of a resistive load behind a capacitance."""
    time = np.arange(int(round(cycles * PERIOD / step)) + 1) * step
    voltage, slope = drain_voltage(time, growth)
    return time, voltage, (V_DC - voltage) / resistance + capacitance * slope


def write_waves(path, time, voltage, current, header=("time", loadline.VOLTAGE, loadline.CURRENT)):
    lines = [" ".join(header)] + [f"{t:.12e} {v:.12e} {i:.12e}" for t, v, i in zip(time, voltage, current)]
    path.write_text("\n".join(lines) + "\n")
    return path


def missed(line):
    """Checks of the resistive known answer that a measured line fails."""
    checks = {"resistance": abs(line.resistance_ohm / R_LOAD - 1) <= 0.01,
              "phase": abs(line.phase_deg) <= 1.0,
              "residual": line.residual_pct <= 0.5}
    return [name for name, passed in checks.items() if not passed]


def test_derivative_is_exact_on_the_grid():
    time = np.arange(20 * STEPS) * PERIOD / STEPS
    voltage, slope = drain_voltage(time)
    channel = loadline.straighten(time, voltage, C_LOAD * slope, C_LOAD)
    assert np.max(np.abs(channel)) < 1e-9 * C_LOAD * np.max(np.abs(slope))


def test_straighten_needs_whole_cycles():
    time = np.arange(int(20.5 * STEPS)) * PERIOD / STEPS
    voltage, slope = drain_voltage(time)
    with pytest.raises(loadline.MeasurementError):
        loadline.straighten(time, voltage, C_LOAD * slope, C_LOAD)


def test_known_answer():
    assert OMEGA * C_LOAD * R_LOAD == pytest.approx(1.0, abs=0.01)
    line = loadline.measure(*run(), C_LOAD, 80, 100)
    assert missed(line) == []
    assert line.resistance_ohm == pytest.approx(R_LOAD, rel=1e-6)
    assert line.offset_v == pytest.approx(V_DC, abs=1e-6)


@pytest.mark.parametrize("c_out, scale", [(2 * C_LOAD, 1.0), (C_LOAD / 2, 1.0), (C_LOAD, 2.0)],
                         ids=["c_out_doubled", "c_out_halved", "current_doubled"])
def test_wrong_capacitance_or_current_is_caught(c_out, scale):
    time, voltage, current = run()
    line = loadline.measure(time, voltage, scale * current, c_out, 80, 100)
    assert missed(line) == ["resistance", "phase", "residual"]


# Deliberate test bug, applied to a copy of the module: the capacitive current is added to the
# device current where it should be taken off, as a swapped sign of dV/dt would do.
SWAPPED_SIGN = ("return current - c_out * derivative(time, voltage)", "return current + c_out * derivative(time, voltage)")


def test_swapped_derivative_sign_is_caught(tmp_path):
    source = pathlib.Path(loadline.__file__).read_text()
    assert source.count(SWAPPED_SIGN[0]) == 1
    copy = tmp_path / "loadline_swapped.py"
    copy.write_text(source.replace(*SWAPPED_SIGN))
    spec = importlib.util.spec_from_file_location("loadline_swapped", copy)
    swapped = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(swapped)
    assert missed(swapped.measure(*run(), C_LOAD, 80, 100)) == ["resistance", "phase", "residual"]


def test_capacitive_load_gives_its_phase():
    # left unstraightened, the load also holds the inductive part that resonates C, at +45 degrees for omega C R = 1
    line = loadline.measure(*run(), 0.0, 80, 100)
    expected = 1 / (1 / R_LOAD - 1j * OMEGA * C_LOAD)
    assert line.resistance_ohm == pytest.approx(expected.real, rel=1e-4)
    assert line.phase_deg == pytest.approx(math.degrees(np.angle(expected)), abs=0.01)


def knee_run(peaks):
    """A run whose channel current peaks once a cycle at the sample and with the current that peaks[cycle] gives."""
    time = np.arange(100 * STEPS + 1) * PERIOD / STEPS
    voltage, slope = drain_voltage(time)
    channel = np.zeros_like(time)
    for cycle, (sample, peak) in enumerate(peaks):
        span = slice(cycle * STEPS, (cycle + 1) * STEPS)
        angle = OMEGA * time[span] - 2 * math.pi * sample / STEPS
        channel[span] = peak * np.clip(np.cos(angle), 0, None)
    return time, voltage, channel + C_LOAD * slope


def voltage_at(sample):
    return drain_voltage(np.array([0.0, sample * PERIOD / STEPS, PERIOD]))[0][1]


def test_knee_of_a_known_peak():
    line = loadline.measure(*knee_run([(5, 0.012)] * 100), C_LOAD, 80, 100)
    assert line.knee_a == pytest.approx(0.012, rel=1e-9)
    assert line.knee_v == pytest.approx(voltage_at(5), abs=1e-9)


@pytest.mark.parametrize("reverse", [False, True], ids=["rising", "falling"])
def test_knee_is_averaged_over_unequal_cycles(reverse):
    halves = [[(5, 0.010)] * 10, [(9, 0.014)] * 10]
    if reverse:
        halves.reverse()
    line = loadline.measure(*knee_run([(5, 0.010)] * 80 + halves[0] + halves[1]), C_LOAD, 80, 100)
    assert line.knee_a == pytest.approx(0.012, rel=1e-9)
    assert line.knee_v == pytest.approx((voltage_at(5) + voltage_at(9)) / 2, abs=1e-9)


@pytest.mark.parametrize("growth", [0.04, -0.04], ids=["growing", "shrinking"])
def test_unsettled_amplitude_fails(growth):
    # 4 % over the window moves the fundamental about 0.17 dB from its first half to its second
    with pytest.raises(loadline.MeasurementError, match="not settled"):
        loadline.measure(*run(growth=growth), C_LOAD, 80, 100)


@pytest.mark.parametrize("growth", [0.01, -0.01])
def test_slow_drift_passes(growth):
    line = loadline.measure(*run(growth=growth), C_LOAD, 80, 100)
    assert line.resistance_ohm == pytest.approx(R_LOAD, rel=0.01)


def test_current_out_of_the_drain_fails():
    time, voltage, current = run()
    with pytest.raises(loadline.MeasurementError, match="takes no power"):
        loadline.measure(time, voltage, -current, C_LOAD, 80, 100)


@pytest.mark.parametrize("first, last", [(100, 80), (99, 100), (-1, 20)])
def test_bad_window_fails(first, last):
    with pytest.raises(loadline.MeasurementError):
        loadline.measure(*run(), C_LOAD, first, last)


@pytest.mark.parametrize("c_out", [-1e-13, float("nan"), float("inf")])
def test_bad_capacitance_fails(c_out):
    with pytest.raises(loadline.MeasurementError):
        loadline.measure(*run(), c_out, 80, 100)


def test_short_run_fails():
    with pytest.raises(loadline.MeasurementError, match="before cycle 100"):
        loadline.measure(*run(cycles=90), C_LOAD, 80, 100)


def test_non_uniform_grid_fails(tmp_path):
    time, voltage, current = run()
    time[3000] += 0.2 * PERIOD / STEPS
    with pytest.raises(loadline.MeasurementError, match="uniform"):
        loadline.measure(*loadline.read_waves(write_waves(tmp_path / "waves.txt", time, voltage, current)), C_LOAD, 80, 100)


def test_fractional_samples_per_cycle_fail():
    with pytest.raises(loadline.MeasurementError, match="whole number"):
        loadline.measure(*run(step=PERIOD / 50.5), C_LOAD, 80, 100)


def test_missing_file_fails(tmp_path):
    with pytest.raises(loadline.MeasurementError, match="cannot read"):
        loadline.read_waves(tmp_path / "none.txt")


@pytest.mark.parametrize("header", [("time", "v(xdut.xswitch.sb)", "i(stack)"), ("time", "i(stack)", "i(stack)"),
                                    ("v(xdut.d)", "time", "i(stack)"), ()], ids=["renamed", "repeated", "order", "empty"])
def test_garbled_header_fails(tmp_path, header):
    path = write_waves(tmp_path / "waves.txt", *run(), header=header)
    with pytest.raises(loadline.MeasurementError, match="header"):
        loadline.read_waves(path)


@pytest.mark.parametrize("fault, match", [(lambda row: row.replace("e", "x", 1), "no number"),
                                          (lambda row: " ".join(row.split()[:2]), "columns"),
                                          (lambda row: row.rsplit(" ", 1)[0] + " nan", "not finite")],
                         ids=["non_number", "short_row", "nan"])
def test_garbled_row_fails(tmp_path, fault, match):
    path = write_waves(tmp_path / "waves.txt", *run())
    lines = path.read_text().split("\n")
    lines[500] = fault(lines[500])
    path.write_text("\n".join(lines))
    with pytest.raises(loadline.MeasurementError, match=match):
        loadline.read_waves(path)


def test_selected_columns_are_read(tmp_path):
    time, voltage, current = run()
    path = tmp_path / "waves.txt"
    rows = [f"{t:.12e} {i:.12e} {v:.12e} {v / 2:.12e}" for t, v, i in zip(time, voltage, current)]
    path.write_text("\n".join(["time i(vdrain) v(d) v(half)"] + rows) + "\n")
    line = loadline.measure(*loadline.read_waves(path, "v(d)", "i(vdrain)"), C_LOAD, 80, 100)
    assert missed(line) == []


def test_command_line(tmp_path, capsys):
    devices = tuning.read_operating_point(CASES[0])
    point = {name: devices[name] for name in tuning.DEVICE_TERMS}
    point.update(rbal=tuning.read_operating_point(CASES[1], ["rbal"])["rbal"], cwire_d=0.0)
    c_out = tuning.stage_output_capacitance(point)
    path = write_waves(tmp_path / "waves.txt", *run(capacitance=c_out))
    assert loadline.main([str(path), "--switch-op", CASES[0], "--drain", CASES[1]]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(printed) == ["c_out_pf", "load_resistance_ohm", "load_phase_deg", "knee_v", "knee_ma", "line_residual_pct"]
    assert float(printed["c_out_pf"]) == pytest.approx(c_out * 1e12, abs=1e-4)
    assert float(printed["load_resistance_ohm"]) == pytest.approx(R_LOAD, rel=1e-4)
    assert abs(float(printed["load_phase_deg"])) < 1e-3
    assert float(printed["line_residual_pct"]) < 1e-3
    # a straight line puts the knee on it
    knee = V_DC - R_LOAD * float(printed["knee_ma"]) * 1e-3
    assert float(printed["knee_v"]) == pytest.approx(knee, abs=2e-4)

    # fail with a one-line reason
    assert loadline.main([str(tmp_path / "none.txt"), "--switch-op", CASES[0], "--drain", CASES[1]]) == 1
    assert capsys.readouterr().err.splitlines()[-1].startswith("loadline: cannot read")
    assert loadline.main([str(path), "--switch-op", CASES[0], "--drain", CASES[0]]) == 1
    assert "lacks rbal" in capsys.readouterr().err.splitlines()[-1]
