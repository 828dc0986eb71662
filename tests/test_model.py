"""Tests of the model bench's parsing and fitting steps"""

import math

import numpy as np
import pytest

from jabifa import model

PERIOD = model.PERIOD
STEPS = 64
NETWORK = open("spice/jabifa_network.spice").read()


def test_spice_numbers():
    assert model.spice_number("8.5n") == pytest.approx(8.5e-9)
    assert model.spice_number("10.9") == pytest.approx(10.9)
    assert model.spice_number("20f") == pytest.approx(20e-15)
    assert model.spice_number("1meg") == pytest.approx(1e6)
    assert model.spice_number("2.276nH") == pytest.approx(2.276e-9)
    with pytest.raises(model.BenchError):
        model.spice_number("w=15")


def test_subcircuit_joins_continuations_and_drops_comments():
    text = """* top
.subckt cell A B
* a comment
r1 A mid 10 $ trailing note
+ m=1
c1 mid B 1p

.ends cell
"""
    assert model.subcircuit(text, "cell") == ["r1 A mid 10 m=1", "c1 mid B 1p"]
    with pytest.raises(model.BenchError, match="no subcircuit other"):
        model.subcircuit(text, "other")


def test_network_of_the_project_maps_onto_the_model():
    values, devices = model.read_network(model.subcircuit(NETWORK, "jabifa_network"))
    assert values["l_choke"] == pytest.approx(8.5e-9)
    assert values["r_choke"] == pytest.approx(10.9)
    assert values["c_wire_out"] == pytest.approx(20e-15)
    assert {name for name, *_ in devices} == {"xctrap", "xctank", "xcmatch", "xcblock", "xcdec", "xrdec"}
    resistor = next(device for device in devices if device[0] == "xrdec")
    assert resistor[2] == 3 and resistor[3].startswith("sky130_fd_pr__res_high_po")


@pytest.mark.parametrize("change, message", [
    (("LTANK D tank_r", "LTANK D tank"), "joins"),
    (("CWOUT RFOUT VSS 20f", "CWOUT RFOUT VSS 20f\nCEXTRA RFOUT VSS 5f"), "does not have"),
    (("CWMATCH match VSS 15f $ match node", ""), "lacks cwmatch"),
])
def test_network_that_the_model_does_not_hold_fails(change, message):
    text = NETWORK.replace(*change)
    assert text != NETWORK
    with pytest.raises(model.BenchError, match=message):
        model.read_network(model.subcircuit(text, "jabifa_network"))


def trapezoid(rise, fall, duty, level=1.5, cycles=20):
    """Gate pulses with straight 0-100 % edges, duty at half level."""
    time = np.arange(cycles * STEPS * 8) * PERIOD / (STEPS * 8)
    phase = (time / PERIOD) % 1 * PERIOD
    ramp_up, ramp_down = rise / 0.6, fall / 0.6
    top = duty * PERIOD - 0.5 * (ramp_up + ramp_down)
    gate = np.clip(np.minimum(phase / ramp_up, (ramp_up + top + ramp_down - phase) / ramp_down), 0, 1)
    return time, level * gate


def test_edges_and_duty_of_a_known_pulse():
    time, gate = trapezoid(60e-12, 40e-12, 0.45)
    rise, fall, duty = model.edges(time, gate, 1.5)
    assert rise == pytest.approx(60e-12, rel=0.02)
    assert fall == pytest.approx(40e-12, rel=0.02)
    assert duty == pytest.approx(0.45, abs=0.005)


def test_edges_in_both_orders():
    time, gate = trapezoid(40e-12, 60e-12, 0.55)
    rise, fall, duty = model.edges(time, gate, 1.5)
    assert (rise, fall) == (pytest.approx(40e-12, rel=0.02), pytest.approx(60e-12, rel=0.02))
    assert duty == pytest.approx(0.55, abs=0.005)


def test_a_gate_that_does_not_switch_fails():
    time = np.arange(1000) * PERIOD / STEPS
    with pytest.raises(model.BenchError, match="does not switch"):
        model.edges(time, np.full_like(time, 0.2), 1.5)


def test_segment_current_behind_its_series_resistance():
    gate = np.array([0.0, 1.5, 1.5])
    drain = np.array([0.1, 0.1, -0.1])
    current = model.segment_current([0.1, 0.5, 0.05, 1.0, 100.0], gate, drain)
    channel = 0.1 * 0.05 * math.log1p(math.exp(1.0 / 0.05))
    assert current[0] < 1e-3 * current[1]
    assert current[1] == pytest.approx(math.tanh(0.1) * channel / (1 + 100 * channel), rel=1e-6)
    assert current[2] == pytest.approx(-current[1])


def forced(excess_conductance=0.0, charge=True):
    """Settled waves of a segment under an ideal class-F drain, with an extra in-phase current."""
    time = np.arange(10 * STEPS) * PERIOD / STEPS
    angle = 2 * math.pi * time / PERIOD
    drain = 1.5 * (1 - 4 / math.pi * (np.cos(angle) - np.cos(3 * angle) / 3))
    slope = 1.5 * 4 / math.pi * (2 * math.pi / PERIOD) * (np.sin(angle) - np.sin(3 * angle))
    gate = 1.5 * (np.cos(angle) > 0)
    values = {"k_b": 0.3, "vt_b": 0.7, "n_b": 0.05, "vsat_b": 0.5, "r_series_b": 2.0,
              "c_off": 0.45e-12, "c_middle": 0.7e-12, "v_knee": 1.3, "v_width": 0.3}
    parameters = [values[f"{key}_b"] for key in ("k", "vt", "n", "vsat", "r_series")]
    capacitance = values["c_off"] + 0.5 * values["c_middle"] * (1 - np.tanh((drain - 1.3) / 0.3))
    current = model.segment_current(parameters, gate, drain) + excess_conductance * (drain - drain.mean())
    if charge:
        current = current + capacitance * slope
    settled = {"time": time, "v(gb)": gate, "v(drain_b)": drain, "i(vsense_b)": current}
    return values, settled, capacitance * slope, float(np.mean(drain * excess_conductance * (drain - drain.mean())))


def test_loss_resistance_takes_the_excess_power():
    setting = model.Setting(".", "", "", 1.5, 1, 0.0, False)
    values, settled, charging, excess = forced(excess_conductance=2e-3)
    resistance, measured = model.loss_resistance(setting, values, settled)
    assert measured == pytest.approx(excess, rel=1e-3)
    assert resistance == pytest.approx(excess / np.mean(charging**2), rel=1e-3)


def test_lossless_charge_adds_no_loss_resistance():
    setting = model.Setting(".", "", "", 1.5, 1, 0.0, False)
    values, settled, _, _ = forced()
    resistance, measured = model.loss_resistance(setting, values, settled)
    assert abs(measured) < 1e-6
    assert resistance < 0.05


def test_stack_devices_at_the_drain_either_way_round(tmp_path):
    text = """.subckt jabifa_switch D GA GB VCAS VSS
X0 D gcb sb VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X1 sb gcb D VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X2 sb GB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X3 da gca sa VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X4 gcb clamp_gate VCAS gcb sky130_fd_pr__pfet_01v8 w=5 l=0.15
.ends jabifa_switch
"""
    path = tmp_path / "cells.spice"
    path.write_text(text)
    setting = model.Setting(str(tmp_path), "", str(path), 1.5, 1, 0.0, True)
    assert model.stack_devices(setting) == [f"@m.xdut.xswitch.x{index}.msky130_fd_pr__nfet_01v8[id]" for index in (0, 1, 3)]


def test_setting_needs_signoff(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(model.BenchError, match="run this through signoff"):
        model.setting_from_environment()
    monkeypatch.setenv("SIGNOFF_DIR", "run")
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_VDD", "1.35")
    monkeypatch.setenv("SIGNOFF_RANGE", "0.0")
    monkeypatch.setenv("SIGNOFF_TRANSISTORS", "0.0")
    setting = model.setting_from_environment()
    assert (setting.vdd, setting.range, setting.drive, setting.transistors) == (1.35, 0, 0.0, False)
