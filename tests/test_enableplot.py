"""Tests of the wake-up and shutdown curves"""

import math

import numpy as np
import pytest

from jabifa import enable, enableplot, fourier

PERIOD = 1 / fourier.F0
STEPS = 64


def write_run(folder, rise=20e-9, fall=120e-9, end=140e-9, amplitude=0.8, tau=4e-9):
    """An EN pulse, a gate pulse train while EN is high, and an output that rises after EN with tau."""
    time = np.arange(int(round(end / PERIOD * STEPS)) + 1) * PERIOD / STEPS
    omega = 2 * math.pi * fourier.F0
    level = 1.5 * (np.clip((time - rise) / 50e-12, 0, 1) - np.clip((time - fall) / 50e-12, 0, 1))
    on = (time > rise) & (time < fall)
    envelope = np.where(on, amplitude * (1 - np.exp(-np.clip(time - rise, 0, None) / tau)), 0.0) + 1e-5
    output = envelope * np.sin(omega * time)
    gate = np.where(on & (np.sin(omega * time) > 0), 1.5, 0.0)
    drain = 1.5 - 1.4 * envelope / amplitude * np.sin(omega * time)
    header = " ".join(enable.COLUMNS)
    rows = "\n".join(f"{t:.12e} {v:.12e} {e:.12e}" for t, v, e in zip(time, output, level))
    (folder / "enable.txt").write_text(f"{header}\n{rows}\n")
    header = " ".join(enableplot.COLUMNS)
    rows = "\n".join(" ".join(f"{value:.12e}" for value in row) for row in zip(time, level, gate, drain, output))
    (folder / "enable_nodes.txt").write_text(f"{header}\n{rows}\n")
    return folder


def test_cycle_power_known_answer():
    time = np.arange(10 * STEPS) * PERIOD / STEPS
    output = 0.5 * np.cos(2 * math.pi * fourier.F0 * time)
    output[:STEPS] = 0
    starts, powers = enableplot.cycle_power_dbm(time, output)
    assert len(starts) == 10
    assert starts[3] == pytest.approx(3 * PERIOD)
    assert powers[0] == -math.inf
    assert powers[5] == pytest.approx(10 * math.log10(0.25 / 100 / 1e-3), abs=1e-6)


def test_figure_is_written(tmp_path):
    folder = write_run(tmp_path)
    out = tmp_path / "plot_enable.png"
    assert enableplot.main([str(folder), "--out", str(out)]) == 0
    assert out.stat().st_size > 10_000


def test_missing_node_file_fails(tmp_path, capsys):
    folder = write_run(tmp_path)
    (folder / "enable_nodes.txt").unlink()
    assert enableplot.main([str(folder), "--out", str(tmp_path / "plot.png")]) == 1
    assert "enableplot:" in capsys.readouterr().err
    assert not (tmp_path / "plot.png").exists()


def test_garbled_node_file_fails(tmp_path):
    folder = write_run(tmp_path)
    text = (folder / "enable_nodes.txt").read_text().splitlines()
    text[40] = text[40].replace("e", "x", 1)
    (folder / "enable_nodes.txt").write_text("\n".join(text) + "\n")
    assert enableplot.main([str(folder), "--out", str(tmp_path / "plot.png")]) == 1


def test_run_with_en_never_high_fails(tmp_path):
    folder = write_run(tmp_path, rise=200e-9, fall=300e-9)
    assert enableplot.main([str(folder), "--out", str(tmp_path / "plot.png")]) == 1
