"""Tests of the harmonic-tuning code"""

import math

import pytest

from jabifa import tuning

F3 = 3 * tuning.F0


def test_known_absorbing_inductance():
    assert tuning.absorbing_inductance(1.00e-12, 7.35e9) == pytest.approx(0.469e-9, abs=0.0005e-9)


def test_absorbing_inductance_scales_inversely():
    # a factor of 2 in C_out halves the inductance, and never doubles it
    assert tuning.absorbing_inductance(2e-12, 7.35e9) == pytest.approx(0.2344e-9, rel=2e-3)


def test_open_gate_limit_is_series_capacitance():
    c_out = tuning.output_capacitance(200e-15, 50e-15, 80e-15, 0.1, 0.0, F3)
    assert c_out == pytest.approx(80e-15 + 200e-15 * 50e-15 / 250e-15, rel=1e-9)


def test_grounded_gate_limit_is_cds_plus_cgd():
    c_out = tuning.output_capacitance(200e-15, 50e-15, 80e-15, 0.1, 1e6, F3)
    assert c_out == pytest.approx(130e-15, rel=1e-6)


def test_eq2_mid_value():
    # typed in by hand from Eq. 2 for these values
    omega = 2 * math.pi * F3
    cgs, cgd, cds, gm, y_in = 200e-15, 50e-15, 80e-15, 0.02, 0.01
    numerator = omega**2 * cgd * cgs * (cgd + cgs) + cgd * y_in * (y_in + gm)
    expected = cds + numerator / (omega**2 * (cgd + cgs) ** 2 + y_in**2)
    assert tuning.output_capacitance(cgs, cgd, cds, gm, y_in, F3) == pytest.approx(expected, rel=1e-12)
    assert expected == pytest.approx(167.15e-15, abs=0.1e-15)


def test_gm_raises_c_out_and_its_sign_matters():
    low = tuning.output_capacitance(200e-15, 50e-15, 80e-15, 0.001, 0.01, F3)
    high = tuning.output_capacitance(200e-15, 50e-15, 80e-15, 0.1, 0.01, F3)
    assert high > low * 1.5


BAD_VALUES = [0.0, -1e-15, float("nan"), float("inf"), "garbled", None]

# a zero input admittance is the open-gate limit, so it is left out of the bad values for Y_in
GARBLED = [(position, bad) for position in range(6) for bad in BAD_VALUES if not (position == 4 and bad == 0.0)]


@pytest.mark.parametrize("position, bad", GARBLED)
def test_garbled_input_raises(position, bad):
    values = [200e-15, 50e-15, 80e-15, 0.1, 0.01, F3]
    values[position] = bad
    with pytest.raises(ValueError):
        tuning.output_capacitance(*values)


@pytest.mark.parametrize("bad", [0.0, -1e-12, float("nan"), float("inf")])
def test_absorbing_inductance_rejects_bad_capacitance(bad):
    with pytest.raises(ValueError):
        tuning.absorbing_inductance(bad, 7.35e9)


def test_coil_quality_factor():
    inductance = 9e-9
    resistance = tuning.coil_resistance(inductance)
    assert 2 * math.pi * tuning.F0 * inductance / resistance == pytest.approx(12.0)


def test_synthesized_network_meets_its_conditions():
    c_out = 0.5e-12
    network = tuning.synthesize(c_out, 80.0, 9e-9, 2.5e-9)
    drain = 1 / network.drain_admittance(tuning.F0, c_out)
    assert drain.real == pytest.approx(80.0, rel=1e-5)
    assert abs(drain.imag) < 1e-3
    assert abs(1 / network.drain_admittance(3 * tuning.F0, c_out)) > 300
    assert abs(1 / network.drain_admittance(2 * tuning.F0, c_out)) < 5
    # the trap resonates at 2f0
    assert 1 / (2 * math.pi * math.sqrt(network.l_trap * network.c_trap)) == pytest.approx(2 * tuning.F0, rel=1e-9)


def test_swing_capacitance_is_cancelled_at_f0_only():
    c_out, c_swing = 0.3e-12, 0.7e-12
    network = tuning.synthesize(c_out, 100.0, 10e-9, 3.5e-9, c_swing)
    drain = 1 / network.drain_admittance(tuning.F0, c_swing)
    assert drain.real == pytest.approx(100.0, rel=1e-5)
    assert abs(drain.imag) < 1e-3
    assert abs(1 / network.drain_admittance(3 * tuning.F0, c_out)) > 300
    # the small-signal value at f0, or a factor of 2 in the swing value, leaves the drain far from 100 ohm
    for wrong in (c_out, 2 * c_swing, c_swing / 2):
        assert abs(1 / network.drain_admittance(tuning.F0, wrong) - 100.0) > 20


def test_choke_below_absorbing_inductance_raises():
    with pytest.raises(ValueError):
        tuning.synthesize(1e-12, 80.0, 0.3e-9, 2.5e-9)


def test_harmonic_balance_against_memoryless_divider():
    # a flat 10 ohm source impedance makes the drain a divider of VPA at every instant
    class Flat:
        l_choke = 1e-18

        def drain_admittance(self, frequency, c_out):
            return 0.1

        def transfer(self, frequency):
            return 1.0

    stage = tuning.Stage(1.0, 1.0, 1e9, edge=80e-12)
    original = tuning.FEED_R
    tuning.FEED_R = 10.0
    try:
        result = tuning.harmonic_balance(Flat(), stage, 1e-15, 1.5)
    finally:
        tuning.FEED_R = original
    conductance = stage.conductance(True)
    supply = 1.5 * (1.5 - (1.5 / (1 + 10 * conductance)).mean()) / 10
    assert result.supply_mw == pytest.approx(supply * 1e3, rel=0.01)
    # with the switch open the divider leaves the whole supply on the drain; the truncated series rings by a few percent
    assert result.peak_drain_v == pytest.approx(1.5, rel=0.03)


def test_operating_point_file(tmp_path):
    good = tmp_path / "op.log"
    names = tuning.DEVICE_TERMS
    good.write_text("\n".join(f"{name} = 1e-13" for name in names) + "\n")
    assert tuning.read_operating_point(good)["cgs_b"] == 1e-13
    with pytest.raises(ValueError):
        tuning.read_operating_point(tmp_path / "missing.log")
    short = tmp_path / "short.log"
    short.write_text("cgs_b = 1e-13\n")
    with pytest.raises(ValueError):
        tuning.read_operating_point(short)
    garbled = tmp_path / "garbled.log"
    garbled.write_text(good.read_text().replace("cgd_b = 1e-13", "cgd_b = 1e-1x3"))
    with pytest.raises(ValueError):
        tuning.read_operating_point(garbled)


def test_ballast_length_known_answer():
    # 345.8 / 10.156 + 325 * (3.936 + 0.247) / 10 = 170 ohm
    assert tuning.ballast_length(170.0) == pytest.approx(3.936, abs=0.002)


def test_ballast_length_grows_with_resistance():
    assert tuning.ballast_length(340.0) > 2 * tuning.ballast_length(170.0)


CASE = "tests/cases/switch_op_tt.log"
DRAIN_CASES = ("tests/cases/drain_schematic_tt.log", "tests/cases/drain_extracted_tt.log")


def case_point():
    schematic, extracted = (tuning.read_operating_point(path, tuning.DRAIN_TERMS) for path in DRAIN_CASES)
    return tuning.fold_back(tuning.read_operating_point(CASE), schematic, extracted)


def test_operating_point_case_reads():
    point = case_point()
    assert point["ron_b"] > 0 and point["cgd_b"] > 0


def test_fold_back_takes_what_the_layout_adds():
    devices = {name: 1e-13 for name in tuning.DEVICE_TERMS}
    schematic = {"ron_b": 5.0, "ron_a": 28.0, "rbal": 177.0, "c_drain": 0.30e-12, "c_swing": 0.70e-12}
    extracted = {"ron_b": 5.2, "ron_a": 29.0, "rbal": 178.0, "c_drain": 0.42e-12, "c_swing": 0.85e-12}
    point = tuning.fold_back(devices, schematic, extracted)
    assert point["cwire_d"] == pytest.approx(0.12e-12, rel=1e-9)
    assert point["c_swing"] == 0.85e-12 and point["ron_b"] == 5.2
    # the two runs in the wrong order would take capacitance away, which no drawing does
    with pytest.raises(ValueError):
        tuning.fold_back(devices, extracted, schematic)


def test_drain_case_lacking_a_term_raises(tmp_path):
    short = tmp_path / "drain.log"
    short.write_text("ron_b = 5\nron_a = 28\nrbal = 177\nc_swing = 7e-13\n")
    with pytest.raises(ValueError):
        tuning.read_operating_point(short, tuning.DRAIN_TERMS)


def test_netlist_carries_the_network_values():
    network = tuning.synthesize(0.31e-12, 119.0, 10e-9, 4e-9)
    stage = tuning.Stage(5.5, 28.0, 200.0)
    text = tuning.netlist(network, stage, 119.0, 0.31e-12)
    values = {line.split()[0]: line.split() for line in text.splitlines() if line and line[0] in "LX"}
    assert float(values["LTRAP"][3].rstrip("n")) == pytest.approx(network.l_trap * 1e9, rel=1e-3)
    assert float(values["LTANK"][3].rstrip("n")) == pytest.approx(4.0, rel=1e-3)
    side = float(values["XCTRAP"][4].split("=")[1])
    assert 2e-15 * side**2 == pytest.approx(network.c_trap, rel=2e-3)
    assert ".subckt jabifa_network VPA D RFOUT VSS" in text


def test_design_from_case_meets_its_targets():
    point = case_point()
    network, stage, r_drain, c_out, c_swing = tuning.design(point, 9.5, -4.0)
    nominal = tuning.evaluate(network, stage, c_out, 1.5, c_swing=c_swing)
    assert nominal.pout_dbm == pytest.approx(9.5, abs=0.05)
    assert max(nominal.h2_dbc, nominal.h3_dbc) < -30
    harmonic, peak = tuning.worst_corners(network, stage, c_out, c_swing)
    assert harmonic < -25
    assert peak <= tuning.PEAK_RATIO


@pytest.mark.xfail(strict=True, reason="listed miss: network_loss in signoff/pending")
def test_design_from_case_meets_the_loss_budget():
    network, _, _, _, c_swing = tuning.design(case_point(), 9.5, -4.0)
    assert network.loss_db(c_swing) < 1.5
