"""Tests of the antenna burst curves"""

import math

import numpy as np
import pytest

from jabifa import antennaplot, fourier

PERIOD = 1 / fourier.F0
STEPS = 64


def write_run(folder, cycles=30, drain_peak=3.0, share=0.6):
    """A drain swinging to drain_peak, with the cascodes taking share of it in the off half."""
    time = np.arange(cycles * STEPS + 1) * PERIOD / STEPS
    drain = 0.5 * drain_peak * (1 + np.sin(2 * math.pi * fourier.F0 * time))
    middle = (1 - share) * drain
    vcas = np.full_like(time, 1.6)
    columns = (time, drain, middle, drain, middle, vcas)
    header = " ".join(antennaplot.COLUMNS)
    rows = "\n".join(" ".join(f"{value:.12e}" for value in row) for row in zip(*columns))
    (folder / "antenna_nodes.txt").write_text(f"{header}\n{rows}\n")
    return folder


def test_device_voltages_known_answer(tmp_path):
    nodes = antennaplot.read_nodes(write_run(tmp_path) / "antenna_nodes.txt")
    voltages = antennaplot.device_voltages(nodes)
    assert np.max(voltages["cascode B"]) == pytest.approx(0.6 * 3.0, rel=1e-6)
    assert np.max(voltages["switch B"]) == pytest.approx(0.4 * 3.0, rel=1e-6)
    assert np.max(voltages["cascode A"]) == pytest.approx(0.6 * 3.0, rel=1e-6)


def test_figure_is_written(tmp_path):
    folder = write_run(tmp_path)
    out = tmp_path / "plot_antenna.png"
    assert antennaplot.main([str(folder), "--out", str(out)]) == 0
    assert out.stat().st_size > 10_000


def test_short_run_fails(tmp_path, capsys):
    folder = write_run(tmp_path, cycles=5)
    assert antennaplot.main([str(folder), "--out", str(tmp_path / "plot.png")]) == 1
    assert "before its first" in capsys.readouterr().err


def test_missing_node_file_fails(tmp_path, capsys):
    assert antennaplot.main([str(tmp_path), "--out", str(tmp_path / "plot.png")]) == 1
    assert "antennaplot:" in capsys.readouterr().err
    assert not (tmp_path / "plot.png").exists()


def test_garbled_node_file_fails(tmp_path):
    folder = write_run(tmp_path)
    path = folder / "antenna_nodes.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert antennaplot.main([str(folder), "--out", str(tmp_path / "plot.png")]) == 1
