"""Tests of the re-wake and supply-ramp measurements"""

import math

import numpy as np
import pytest

from jabifa import enable

PERIOD = 1 / enable.F0
PERIOD_NS = 1e9 * PERIOD
STEPS = 64
RAMP = 30e-12
TAU = 5e-9
AMPLITUDE = 0.7
SETTLED_DBM = 10 * math.log10(AMPLITUDE**2 / (2 * 50) / 1e-3)
LEAKAGE_DBM = 10 * math.log10(1e-5**2 / (2 * 50) / 1e-3)

# a single cycle averages the envelope, so it reaches the 1 dB band about a cycle after the step does
ONE_DB_NS = 1e9 * TAU * math.log(1 / (1 - 10 ** (-1 / 20)))

# the decks' EN timing: the pulse falls after 40 cycles for its width and the run ends 120 ns after it; the aborted
# wake-up rises at 20 ns, falls the abort time later for 20 ns, and the run ends 180 ns plus the abort time after 0
PULSE_FALL = 40 * PERIOD
WIDTH = 30e-9
PULSE = {"starts_high": True, "edges": [PULSE_FALL, PULSE_FALL + WIDTH], "end": PULSE_FALL + WIDTH + 120e-9}
ABORT_TIME = 10e-9
ABORT = {"starts_high": False, "edges": [20e-9, 20e-9 + ABORT_TIME, 40e-9 + ABORT_TIME], "end": 180e-9 + ABORT_TIME}


def save(path, time, output, level):
    np.savetxt(path, np.column_stack([time, output, level]), fmt="%.12e", header=" ".join(enable.COLUMNS),
               comments="")
    return path


def edge(time, at):
    """A 30 ps step of EN at time at, from 0 to 1, ringing slightly after it."""
    after = np.clip(time - at - RAMP, 0, None)
    ringing = 0.03 * np.exp(-after / 50e-12) * np.sin(2 * math.pi * 10e9 * after)
    return np.clip((time - at) / RAMP, 0, 1) + ringing


def write_run(path, starts_high, edges, end, amplitude=AMPLITUDE, after=None, initial=None, tau=TAU, leakage=1e-5,
              growth=0.0, peaks=None, step=PERIOD / STEPS):
    """EN from high or low with 30 ps edges, and an output envelope that steps toward amplitude with tau while EN is
    high and decays with 1 ns while it is low, each from EN's half level on; after the last rise it steps toward after
    (amplitude unless given), and when EN starts high the envelope starts at initial (amplitude unless given)."""
    time = np.arange(int(round(end / step)) + 1) * step

    # drive EN, alternating its edges from the start level
    level = np.full_like(time, 1.5 if starts_high else 0.0)
    sign = -1 if starts_high else 1
    for at in edges:
        level += sign * 1.5 * edge(time, at)
        sign = -sign

    # follow the envelope through each interval between EN's half-level crossings
    envelope = np.zeros_like(time)
    value = (amplitude if initial is None else initial) if starts_high else 0.0
    high = starts_high
    bounds = [0.0] + [at + RAMP / 2 for at in edges] + [math.inf]
    for index, (start, stop) in enumerate(zip(bounds[:-1], bounds[1:])):
        target = after if after is not None and index == len(edges) else amplitude

        def level_at(t, start=start, value=value, target=target, high=high):
            if high:
                return target - (target - value) * np.exp(-(t - start) / tau)
            return value * np.exp(-(t - start) / 1e-9)

        inside = (time >= start) & (time < stop)
        envelope[inside] = level_at(time[inside])
        if math.isfinite(stop):
            value = float(level_at(np.array(stop)))
        high = not high

    # grow the envelope over the last 20 cycles of the run, and raise single cycles
    last = math.floor(end / PERIOD + 1e-6)
    envelope *= 1 + growth * np.clip(time / PERIOD - (last - 20), 0, 20) / 20
    cycle = np.floor(time / PERIOD + 1e-9)
    for index, db in (peaks or {}).items():
        envelope[cycle == index] *= 10 ** (db / 20)
    return save(path, time, (leakage + envelope) * np.cos(2 * math.pi * enable.F0 * time), level)


def rewake(path):
    return enable.measure_rewake(enable.read_waves(path))


def test_pulse_known_answer(tmp_path):
    figures = rewake(write_run(tmp_path / "enable.txt", **PULSE))
    rise_ns = 1e9 * (PULSE_FALL + WIDTH + RAMP / 2)
    assert figures["en_fall_ns"] == pytest.approx(1e9 * (PULSE_FALL + RAMP / 2), abs=1e-3)
    assert figures["en_rise_ns"] == pytest.approx(rise_ns, abs=1e-3)
    assert figures["settled_dbm"] == pytest.approx(SETTLED_DBM, abs=0.01)
    assert figures["before_dbm"] == pytest.approx(SETTLED_DBM, abs=0.01)
    assert figures["drop_db"] == pytest.approx(0.0, abs=0.01)
    assert 0 <= figures["overshoot_db"] < 0.01

    # from the last rise, not from the fall 30 ns before it, and not twice the step's time
    assert figures["rewake_ns"] == pytest.approx(ONE_DB_NS + PERIOD_NS, abs=PERIOD_NS)


@pytest.mark.parametrize("abort", [10e-9, 60e-9], ids=["before_ready", "after_ready"])
def test_abort_known_answer(tmp_path, abort):
    # the envelope is part-way up (10 ns) or settled (60 ns) when EN falls, and decays to nothing in the 20 ns low
    edges = [20e-9, 20e-9 + abort, 40e-9 + abort]
    figures = rewake(write_run(tmp_path / "enable.txt", starts_high=False, edges=edges, end=180e-9 + abort))
    assert figures["en_fall_ns"] == pytest.approx(1e9 * (edges[1] + RAMP / 2), abs=1e-3)
    assert figures["en_rise_ns"] == pytest.approx(1e9 * (edges[2] + RAMP / 2), abs=1e-3)
    assert figures["settled_dbm"] == pytest.approx(SETTLED_DBM, abs=0.01)
    assert figures["rewake_ns"] == pytest.approx(ONE_DB_NS + PERIOD_NS, abs=PERIOD_NS)
    assert "before_dbm" not in figures and "drop_db" not in figures


def test_rewake_scales_with_the_step(tmp_path):
    # a step twice as slow takes twice as long to come within 1 dB
    figures = rewake(write_run(tmp_path / "enable.txt", tau=2 * TAU, **PULSE))
    assert figures["rewake_ns"] == pytest.approx(2 * ONE_DB_NS + PERIOD_NS, abs=PERIOD_NS)


def test_short_pulse(tmp_path):
    # EN low for one carrier period: the envelope dips by 3.5 dB and comes back with the step
    run = dict(PULSE, edges=[PULSE_FALL, PULSE_FALL + PERIOD], end=PULSE_FALL + PERIOD + 120e-9)
    figures = rewake(write_run(tmp_path / "enable.txt", **run))
    dip = 1 - math.exp(-PERIOD / 1e-9)
    one_db = 1e9 * TAU * math.log(dip / (1 - 10 ** (-1 / 20)))
    assert figures["rewake_ns"] == pytest.approx(one_db + PERIOD_NS, abs=PERIOD_NS)
    assert figures["drop_db"] == pytest.approx(0.0, abs=0.01)


def test_overshoot_and_late_excursion(tmp_path):
    # cycles counted from the last rise; a cycle outside the band holds the re-wake back to the end of the next one
    rise_cycle = math.floor((PULSE_FALL + WIDTH) / PERIOD)
    figures = rewake(write_run(tmp_path / "enable.txt", peaks={rise_cycle + 100: 2.0, rise_cycle + 200: 1.5}, **PULSE))
    assert figures["overshoot_db"] == pytest.approx(2.0, abs=0.01)
    assert figures["rewake_ns"] == pytest.approx((rise_cycle + 202) * PERIOD_NS - figures["en_rise_ns"], abs=1e-3)


def test_dead_after_pulse_fails(tmp_path):
    # only the carrier's feedthrough after the re-wake: steady, so settled, but 93 dB below the level before
    with pytest.raises(enable.MeasurementError, match=r"settles at -90\.000 dBm .* below"):
        rewake(write_run(tmp_path / "enable.txt", after=0.0, **PULSE))


def test_dead_after_abort_shows_in_the_settled_level(tmp_path):
    # no level before EN fell to compare with, so the settled level is the figure that a row holds
    figures = rewake(write_run(tmp_path / "enable.txt", after=0.0, **ABORT))
    assert figures["settled_dbm"] == pytest.approx(LEAKAGE_DBM, abs=0.01)


@pytest.mark.parametrize("db, passes", [(0.4, True), (0.6, False), (-0.6, True)],
                         ids=["0.4_lower", "0.6_lower", "0.6_higher"])
def test_drop_limit(tmp_path, db, passes):
    path = write_run(tmp_path / "enable.txt", after=AMPLITUDE * 10 ** (-db / 20), **PULSE)
    if passes:
        figures = rewake(path)
        assert figures["drop_db"] == pytest.approx(db, abs=0.01)
        assert figures["before_dbm"] - figures["settled_dbm"] == pytest.approx(figures["drop_db"], abs=1e-9)
    else:
        with pytest.raises(enable.MeasurementError, match=r"0\.600 dB below .* more than 0\.5 dB"):
            rewake(path)


@pytest.mark.parametrize("growth", [0.05, -0.05], ids=["growing", "falling"])
@pytest.mark.parametrize("deck", [PULSE, ABORT], ids=["pulse", "abort"])
def test_unsettled_end_fails(tmp_path, deck, growth):
    with pytest.raises(enable.MeasurementError, match="has not settled by the end"):
        rewake(write_run(tmp_path / "enable.txt", growth=growth, **deck))


def test_unsettled_before_the_pulse_fails(tmp_path):
    # the output still rises from the run's start over the cycles before EN falls
    with pytest.raises(enable.MeasurementError, match="had not settled before the pulse"):
        rewake(write_run(tmp_path / "enable.txt", initial=0.0, **PULSE))


def test_last_cycle_off_fails(tmp_path):
    last = math.floor(PULSE["end"] / PERIOD + 1e-6)
    with pytest.raises(enable.MeasurementError, match="last cycle of the run"):
        rewake(write_run(tmp_path / "enable.txt", peaks={last - 11: 1.2, last - 1: 1.2}, **PULSE))


@pytest.mark.parametrize("starts_high, edges, reason", [
    (False, [20e-9, 30e-9], "ends low: its last edge, at 30.015 ns, is a fall"),
    (True, [PULSE_FALL, 30e-9, 50e-9], "ends low: its last edge, at 50.015 ns, is a fall"),
    (True, [PULSE_FALL, 30e-9, 50e-9, 60e-9], "crosses 0.750 V 4 times, not 2"),
    (False, [20e-9, 30e-9, 50e-9, 60e-9, 80e-9], "crosses 0.750 V 5 times, not 3"),
    (True, [], "stays high throughout"),
    (False, [20e-9], "rises once, at 20.015 ns, and never falls before it"),
    (False, [], "never goes high"),
], ids=["no_second_rise", "ending_low", "extra_pulse", "extra_abort", "never_falls", "rise_only", "never_high"])
def test_wrong_edges_fail(tmp_path, starts_high, edges, reason):
    with pytest.raises(enable.MeasurementError, match=reason):
        rewake(write_run(tmp_path / "enable.txt", starts_high=starts_high, edges=edges, end=200e-9))


def test_rise_too_late_fails(tmp_path):
    run = dict(PULSE, end=PULSE_FALL + WIDTH + 15 * PERIOD)
    with pytest.raises(enable.MeasurementError, match="high for 14 whole cycles after its last rise"):
        rewake(write_run(tmp_path / "enable.txt", **run))


def test_fall_too_early_fails(tmp_path):
    run = dict(PULSE, edges=[15 * PERIOD, 15 * PERIOD + WIDTH])
    with pytest.raises(enable.MeasurementError, match="falls in cycle 15"):
        rewake(write_run(tmp_path / "enable.txt", **run))


def test_main_prints_the_pulse_figures(tmp_path, capsys, monkeypatch):
    write_run(tmp_path / "enable.txt", **PULSE)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert enable.main(["--rewake"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["rewake_ns", "settled_dbm", "overshoot_db", "before_dbm",
                                                        "drop_db", "en_fall_ns", "en_rise_ns"]
    assert f"settled_dbm = {SETTLED_DBM:.2f}" in lines[1]


def test_main_prints_the_abort_figures(tmp_path, capsys):
    assert enable.main(["--rewake", str(write_run(tmp_path / "enable.txt", **ABORT))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["rewake_ns", "settled_dbm", "overshoot_db", "en_fall_ns",
                                                        "en_rise_ns"]


def test_main_fails_on_a_dead_amplifier(tmp_path, capsys):
    assert enable.main(["--rewake", str(write_run(tmp_path / "enable.txt", after=0.0, **PULSE))]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.splitlines()[-1].startswith("enable: the output settles at -90.000 dBm after the re-wake")


def test_modes_exclude_each_other(tmp_path):
    with pytest.raises(SystemExit):
        enable.main(["--rewake", "--ramp", str(tmp_path / "enable.txt")])


def garble_value(text):
    lines = text.split("\n")
    lines[5000] = lines[5000].replace("e", "x", 1)
    return "\n".join(lines)


def drop_value(text):
    lines = text.split("\n")
    lines[5000] = lines[5000].rsplit(" ", 1)[0]
    return "\n".join(lines)


@pytest.mark.parametrize("mode", ["--rewake", "--ramp"])
@pytest.mark.parametrize("garble, reason", [
    (lambda text: text.replace(" v(en)", "", 1), "the header is time v(rfout), not time v(rfout) v(en)"),
    (lambda text: "\n".join(" ".join(line.split()[:2]) for line in text.split("\n")), "the header is time v(rfout),"),
    (garble_value, "a value is no number"),
    (drop_value, "a row has not 3 columns"),
    (lambda text: "", "the header is empty"),
], ids=["no_en_header", "no_en_column", "value", "short_row", "empty"])
def test_bad_file_fails(tmp_path, capsys, mode, garble, reason):
    path = write_run(tmp_path / "enable.txt", **PULSE)
    path.write_text(garble(path.read_text()))
    assert enable.main([mode, str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.splitlines()[-1].startswith("enable: ")
    assert reason in captured.err.splitlines()[-1]


@pytest.mark.parametrize("mode", ["--rewake", "--ramp"])
def test_missing_file_fails(tmp_path, capsys, mode):
    assert enable.main([mode, str(tmp_path / "none.txt")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.splitlines()[-1].startswith("enable: cannot read")


# supply ramp with EN tied to the rail

RAMP_END = 10e-9
HOLD = 100e-9
RAMP_RUN_END = 612 * PERIOD


def write_ramp(path, ramp_end=RAMP_END, hold=HOLD, end=RAMP_RUN_END, growth=0.0, fall=None, step=PERIOD / STEPS):
    """EN following a linear rail ramp from 0 V to 1.5 V, and an output envelope that steps up with TAU a hold after
    the ramp's end, with the carrier's feedthrough before it."""
    time = np.arange(int(round(end / step)) + 1) * step
    level = 1.5 * np.clip(time / ramp_end, 0, 1)
    if fall is not None:
        level -= 1.5 * edge(time, fall)
    start = ramp_end + hold
    envelope = np.where(time > start, AMPLITUDE * (1 - np.exp(-np.clip(time - start, 0, None) / TAU)), 0.0)
    last = math.floor(end / PERIOD + 1e-6)
    envelope *= 1 + growth * np.clip(time / PERIOD - (last - 20), 0, 20) / 20
    return save(path, time, (1e-5 + envelope) * np.cos(2 * math.pi * enable.F0 * time), level)


def ramp(path):
    return enable.measure_ramp(enable.read_waves(path))


@pytest.mark.parametrize("ramp_end", [10e-9, 20e-9])
def test_ramp_known_answer(tmp_path, ramp_end):
    figures = ramp(write_ramp(tmp_path / "enable.txt", ramp_end=ramp_end))
    assert figures["ramp_end_ns"] == pytest.approx(1e9 * ramp_end, abs=1e-3)
    assert figures["settled_dbm"] == pytest.approx(SETTLED_DBM, abs=0.01)
    assert 0 <= figures["overshoot_db"] < 0.01

    # from the ramp's end, through the hold, to within 1 dB
    assert figures["wake_ns"] == pytest.approx(1e9 * HOLD + ONE_DB_NS + PERIOD_NS, abs=PERIOD_NS)


def test_ramp_main_prints_the_figures(tmp_path, capsys):
    assert enable.main(["--ramp", str(write_ramp(tmp_path / "enable.txt"))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["wake_ns", "settled_dbm", "overshoot_db", "ramp_end_ns"]


@pytest.mark.parametrize("case, reason", [
    ({"growth": 0.05}, "has not settled by the end"),
    ({"fall": 150e-9}, "crosses 0.750 V 2 times, not a single rise"),
    ({"hold": 230e-9}, "has not settled by the end"),
    ({"end": 15e-9}, "high for 11 whole cycles after the ramp"),
], ids=["growing", "falls", "late", "short"])
def test_bad_ramp_fails(tmp_path, case, reason):
    with pytest.raises(enable.MeasurementError, match=reason):
        ramp(write_ramp(tmp_path / "enable.txt", **case))


def test_ramp_rejects_an_en_pulse(tmp_path):
    with pytest.raises(enable.MeasurementError, match="starts high"):
        ramp(write_run(tmp_path / "enable.txt", **PULSE))


def test_dead_after_ramp_shows_in_the_settled_level(tmp_path):
    # an amplifier that never wakes leaves the feedthrough, steady from the start, for a row on the settled level
    figures = ramp(write_ramp(tmp_path / "enable.txt", hold=1.0))
    assert figures["settled_dbm"] == pytest.approx(LEAKAGE_DBM, abs=0.01)
    assert figures["wake_ns"] < PERIOD_NS
