"""Tests of the Fourier measurement"""

import math

import numpy as np
import pytest

from jabifa import fourier

PERIOD = 1 / fourier.F0
STEPS = 64


def write_waves(path, cycles=100, amplitude=1.0, second=0.05, third=0.02, vpa_current=0.015, vdd_current=0.002,
                growth=0.0, step=PERIOD / STEPS):
    time = np.arange(int(round(cycles * PERIOD / step)) + 1) * step
    omega = 2 * math.pi * fourier.F0
    envelope = amplitude * (1 + growth * np.clip(time / PERIOD - (cycles - 20), 0, None) / 20)
    output = envelope * np.cos(omega * time) + second * np.cos(2 * omega * time + 0.3) + third * np.sin(3 * omega * time)
    columns = [time, output, np.full_like(time, 1.5), np.full_like(time, -vpa_current), np.full_like(time, -vdd_current),
               0.3 * np.sin(omega * time), -0.3 / 50 * np.sin(omega * time)]
    lines = [" ".join(fourier.COLUMNS)] + [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_known_answer(tmp_path):
    figures = fourier.measure(fourier.read_waves(write_waves(tmp_path / "waves.txt")), 80, 100)
    assert figures["pout_dbm"] == pytest.approx(10.0, abs=0.01)
    assert figures["h2_dbc"] == pytest.approx(-26.02, abs=0.02)
    assert figures["h3_dbc"] == pytest.approx(-33.98, abs=0.02)
    assert figures["supply_mw"] == pytest.approx(25.5, rel=1e-6)
    assert figures["drain_eff_pct"] == pytest.approx(100 * 10 / 22.5, rel=1e-3)
    assert figures["pae_pct"] == pytest.approx(100 * (10 - 0.9) / 25.5, rel=1e-3)


def test_harmonics_are_not_swapped(tmp_path):
    figures = fourier.measure(fourier.read_waves(write_waves(tmp_path / "waves.txt", second=0.02, third=0.05)), 80, 100)
    assert figures["h2_dbc"] < figures["h3_dbc"]


def test_supply_sign_convention(tmp_path):
    # a supply that takes current in is no supply, so its sign must not be dropped
    waves = fourier.read_waves(write_waves(tmp_path / "waves.txt", vpa_current=-0.015))
    with pytest.raises(fourier.MeasurementError):
        fourier.measure(waves, 80, 100)


def test_window_of_mismatch_run(tmp_path):
    figures = fourier.measure(fourier.read_waves(write_waves(tmp_path / "waves.txt", cycles=60)), 40, 60)
    assert figures["pout_dbm"] == pytest.approx(10.0, abs=0.01)


@pytest.mark.parametrize("growth", [0.05, -0.05])
def test_unsettled_power_fails_in_both_directions(tmp_path, growth):
    path = write_waves(tmp_path / "waves.txt", growth=growth)
    assert abs(fourier.settling_db(fourier.read_waves(path), 100)) > 0.1
    assert fourier.main([str(path), "--first", "80", "--last", "100"]) == 1


def test_settled_power_passes(tmp_path, capsys):
    path = write_waves(tmp_path / "waves.txt")
    assert fourier.main([str(path), "--first", "80", "--last", "100"]) == 0
    assert "pout_dbm = 10.00" in capsys.readouterr().out


def test_missing_file_fails(tmp_path):
    assert fourier.main([str(tmp_path / "none.txt"), "--first", "80", "--last", "100"]) == 1


def test_short_run_fails(tmp_path):
    path = write_waves(tmp_path / "waves.txt", cycles=90)
    assert fourier.main([str(path), "--first", "80", "--last", "100"]) == 1


def test_window_before_the_run_fails():
    time = (np.arange(64 * 20) + 64 * 10) / (64 * fourier.F0)
    waves = {"time": time}
    with pytest.raises(fourier.MeasurementError, match="starts at cycle 10.0, after cycle 5"):
        fourier._window(waves, 5, 15)


def test_garbled_value_fails(tmp_path):
    path = write_waves(tmp_path / "waves.txt")
    lines = path.read_text().split("\n")
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    assert fourier.main([str(path), "--first", "80", "--last", "100"]) == 1


def test_non_finite_value_fails(tmp_path):
    path = write_waves(tmp_path / "waves.txt")
    lines = path.read_text().split("\n")
    lines[700] = " ".join(["nan"] + lines[700].split()[1:])
    path.write_text("\n".join(lines))
    with pytest.raises(fourier.MeasurementError):
        fourier.read_waves(path)


def test_wrong_header_fails(tmp_path):
    path = write_waves(tmp_path / "waves.txt")
    path.write_text(path.read_text().replace("v(rfout)", "v(rfin)", 1))
    with pytest.raises(fourier.MeasurementError):
        fourier.read_waves(path)


def test_non_uniform_grid_fails(tmp_path):
    path = write_waves(tmp_path / "waves.txt", step=PERIOD / 50.5)
    with pytest.raises(fourier.MeasurementError):
        fourier.measure(fourier.read_waves(path), 80, 100)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("")
    assert fourier.main([str(path), "--first", "80", "--last", "100"]) == 1
