"""Tests of the enable measurement"""

import math

import numpy as np
import pytest

from jabifa import enable

PERIOD = 1 / enable.F0
PERIOD_NS = 1e9 * PERIOD
STEPS = 64
RAMP = 30e-12
RISE_NS = 20.015
FALL_NS = 350.015
TAU = 5e-9
SETTLED_DBM = 10 * math.log10(0.7**2 / (2 * 50) / 1e-3)


def write_run(path, rise=20e-9, fall=350e-9, tau=TAU, amplitude=0.7, leakage=1e-5, growth=0.0, peaks=None,
              inverted=False, end=370e-9, step=PERIOD / STEPS):
    """EN pulse with ringing edges, output of a first-order step that starts at EN's half level."""
    time = np.arange(int(round(end / step)) + 1) * step

    # drive EN with 30 ps edges that ring slightly
    level = np.zeros_like(time)
    for edge, sign in ((rise, 1), (fall, -1)):
        if edge is not None:
            after = np.clip(time - edge - RAMP, 0, None)
            ringing = 0.03 * np.exp(-after / 50e-12) * np.sin(2 * math.pi * 10e9 * after)
            level += sign * 1.5 * (np.clip((time - edge) / RAMP, 0, 1) + ringing)
    if inverted:
        level = 1.5 - level

    # start the step at EN's rising crossing and let it decay after the falling one
    envelope = np.zeros_like(time)
    if rise is not None:
        start = rise + RAMP / 2
        on = time > start
        envelope[on] = amplitude * (1 - np.exp(-(time[on] - start) / tau))
        if fall is not None:
            stop = fall + RAMP / 2
            off = time > stop
            envelope[off] = envelope[off] * np.exp(-(time[off] - stop) / 1e-9)

            # grow the envelope over the last 20 cycles before EN falls
            last = math.floor(stop / PERIOD)
            envelope *= 1 + growth * np.clip(time / PERIOD - (last - 20), 0, 20) / 20
    cycle = np.floor(time / PERIOD + 1e-9)
    for index, db in (peaks or {}).items():
        envelope[cycle == index] *= 10 ** (db / 20)
    output = (leakage + envelope) * np.cos(2 * math.pi * enable.F0 * time)

    np.savetxt(path, np.column_stack([time, output, level]), fmt="%.12e", header=" ".join(enable.COLUMNS), comments="")
    return path


def run(path):
    return enable.measure(enable.read_waves(path))


def test_known_answer(tmp_path):
    figures = run(write_run(tmp_path / "enable.txt"))
    assert figures["en_rise_ns"] == pytest.approx(RISE_NS, abs=1e-3)
    assert figures["en_fall_ns"] == pytest.approx(FALL_NS, abs=1e-3)
    assert figures["settled_dbm"] == pytest.approx(SETTLED_DBM, abs=0.01)
    assert figures["pd_out_dbm"] == pytest.approx(-90.0, abs=0.01)

    # a single cycle averages the envelope, so it reaches the 1 dB band about a cycle after the step does
    one_db = 1e9 * TAU * math.log(1 / (1 - 10 ** (-1 / 20)))
    assert figures["wake_ns"] == pytest.approx(one_db + PERIOD_NS, abs=PERIOD_NS)
    assert 0 <= figures["overshoot_db"] < 0.01


def test_amplitude_scales(tmp_path):
    figures = run(write_run(tmp_path / "enable.txt", amplitude=0.35, leakage=2e-5))
    assert figures["settled_dbm"] == pytest.approx(SETTLED_DBM - 6.02, abs=0.01)
    assert figures["pd_out_dbm"] == pytest.approx(-83.98, abs=0.01)


@pytest.mark.parametrize("peaks", [{200: 2.0, 600: 1.5}, {200: 1.5, 600: 2.0}])
def test_overshoot_and_late_excursion(tmp_path, peaks):
    # a cycle outside the 1 dB band holds the wake time back to the end of the next cycle
    figures = run(write_run(tmp_path / "enable.txt", peaks=peaks))
    assert figures["overshoot_db"] == pytest.approx(2.0, abs=0.01)
    assert figures["wake_ns"] == pytest.approx(602 * PERIOD_NS - RISE_NS, abs=1e-3)


@pytest.mark.parametrize("case, reason", [
    ({"growth": 0.05}, "has not settled"),
    ({"growth": -0.05}, "has not settled"),
    ({"peaks": {846: 1.5, 856: 1.5}}, "last cycle before EN falls"),
    ({"rise": None, "fall": None}, "never goes high"),
    ({"fall": None}, "rises 1 and falls 0 times"),
    ({"inverted": True}, "falls before it rises"),
    ({"rise": 8e-9}, "low for 14 whole cycles"),
    ({"fall": 27e-9}, "high for 16 whole cycles"),
    ({"leakage": 0.0}, "no carrier"),
    ({"step": PERIOD / 50.5}, "not a whole number"),
], ids=["growing", "falling", "last_cycle_off", "never_high", "never_low", "inverted", "short_low", "short_high",
        "no_leakage", "grid"])
def test_bad_run_fails(tmp_path, case, reason):
    with pytest.raises(enable.MeasurementError, match=reason):
        run(write_run(tmp_path / "enable.txt", **case))


def test_unsettled_run_names_the_cause(tmp_path, capsys):
    assert enable.main([str(write_run(tmp_path / "enable.txt", growth=0.05))]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "enable: the output power moved" in captured.err


def garble_value(text):
    lines = text.split("\n")
    lines[5000] = lines[5000].replace("e", "x", 1)
    return "\n".join(lines)


@pytest.mark.parametrize("garble", [lambda text: text.replace("v(en)", "v(enb)", 1), garble_value, lambda text: ""],
                         ids=["header", "value", "empty"])
def test_bad_file_fails(tmp_path, capsys, garble):
    path = write_run(tmp_path / "enable.txt")
    path.write_text(garble(path.read_text()))
    assert enable.main([str(path)]) == 1
    assert capsys.readouterr().err.splitlines()[-1].startswith("enable: ")


def test_missing_file_fails(tmp_path, capsys):
    assert enable.main([str(tmp_path / "none.txt")]) == 1
    assert capsys.readouterr().err.splitlines()[-1].startswith("enable: cannot read")


def test_main_prints_the_figures(tmp_path, capsys, monkeypatch):
    write_run(tmp_path / "enable.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert enable.main([]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["settled_dbm", "wake_ns", "overshoot_db", "pd_out_dbm",
                                                        "en_rise_ns", "en_fall_ns"]
    assert f"settled_dbm = {SETTLED_DBM:.2f}" in lines[0]


def test_weak_enable_level_fails(tmp_path):
    waves = enable.read_waves(write_run(tmp_path / "enable.txt"))
    waves["v(en)"] = 0.2 * waves["v(en)"]
    with pytest.raises(enable.MeasurementError, match="high level"):
        enable.measure(waves)
