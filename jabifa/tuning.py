"""Harmonic tuning of the output network"""

import argparse
import dataclasses
import math
import re
import sys

import numpy as np
from scipy import optimize

F0 = 2.45e9
Q_COIL = 12.0
R_ANTENNA = 50.0
FEED_L = 1e-9
FEED_R = 0.1
C_BLOCK = 4e-12
C_DECOUPLE = 20e-12
R_DECOUPLE = 10.0
MIM_DENSITY = 2e-15
PEAK_RATIO = 2.25
PASSIVE_CORNERS = [(mim, spread) for mim in (0.88, 1.0, 1.12) for spread in (0.85, 1.0, 1.15)]
HARMONICS = 40
SAMPLES = 512


def _finite_positive(name, value, allow_zero=False):
    """Reject values that no real device gives."""
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} is not finite: {value!r}")
    if number < 0 or (number == 0 and not allow_zero):
        raise ValueError(f"{name} must be {'at least' if allow_zero else 'above'} zero, got {number:g}")
    return number


def output_capacitance(cgs, cgd, cds, gm, y_in, frequency):
    """Effective output capacitance of a device whose gate sees the real admittance y_in.

    This is Eq. 2 of Design of a 60 GHz-band class-F amplifier using InGaAs
    HEMTs (section 3.2), the imaginary part of I_d / V_ds of the simplified
    equivalent circuit, divided by omega.
    """
    cgs = _finite_positive("Cgs", cgs)
    cgd = _finite_positive("Cgd", cgd)
    cds = _finite_positive("Cds", cds)
    gm = _finite_positive("gm", gm)
    y_in = _finite_positive("Y_in", y_in, allow_zero=True)
    omega = 2 * math.pi * _finite_positive("frequency", frequency)
    gate = cgd + cgs
    numerator = omega**2 * cgd * cgs * gate + cgd * y_in * (y_in + gm)
    return cds + numerator / (omega**2 * gate**2 + y_in**2)


def absorbing_inductance(c_out, frequency):
    """Shunt inductance that resonates c_out, so that the drain sees an open."""
    c_out = _finite_positive("C_out", c_out)
    omega = 2 * math.pi * _finite_positive("frequency", frequency)
    return 1 / (omega**2 * c_out)


def coil_resistance(inductance):
    """Series resistance of the lumped coil model, Q_COIL at F0, which also carries DC."""
    return 2 * math.pi * F0 * inductance / Q_COIL


def _coil(inductance, frequency):
    return coil_resistance(inductance) + 2j * np.pi * frequency * inductance


def _capacitor(capacitance, frequency):
    return 1 / (2j * np.pi * frequency * capacitance)


def _parallel(first, second):
    return first * second / (first + second)


@dataclasses.dataclass
class Network:
    """Element values of the output network, in henry and farad.

    With shunt_first the match's MIM sits at the tank and its coil towards the
    antenna, which raises 50 ohm; otherwise the coil comes first and lowers it.
    """

    l_choke: float
    l_trap: float
    c_trap: float
    l_tank: float
    c_tank: float
    c_match: float
    l_match: float
    shunt_first: bool = True
    c_block: float = C_BLOCK
    c_decouple: float = C_DECOUPLE
    r_decouple: float = R_DECOUPLE

    def scaled(self, mim):
        """The same network with every MIM capacitor moved by the factor mim."""
        return dataclasses.replace(self, c_trap=self.c_trap * mim, c_tank=self.c_tank * mim, c_match=self.c_match * mim,
                                   c_block=self.c_block * mim, c_decouple=self.c_decouple * mim)

    def _tank(self, frequency):
        return _parallel(_coil(self.l_tank, frequency), _capacitor(self.c_tank, frequency))

    def _match(self, frequency):
        """Impedance into the match, the DC block and the antenna."""
        coil = _coil(self.l_match, frequency)
        shunt = _capacitor(self.c_match, frequency)
        antenna = _capacitor(self.c_block, frequency) + R_ANTENNA
        return _parallel(shunt, coil + antenna) if self.shunt_first else coil + _parallel(shunt, antenna)

    def load_branch(self, frequency):
        """Impedance from the drain through the tank and the match into the antenna."""
        return self._tank(frequency) + self._match(frequency)

    def supply_branch(self, frequency):
        """Impedance from the drain through the choke to the bond-wire-fed, decoupled VPA."""
        feed = FEED_R + 2j * np.pi * frequency * FEED_L
        decouple = self.r_decouple + _capacitor(self.c_decouple, frequency)
        return _coil(self.l_choke, frequency) + _parallel(feed, decouple)

    def trap_branch(self, frequency):
        return _coil(self.l_trap, frequency) + _capacitor(self.c_trap, frequency)

    def drain_admittance(self, frequency, c_out):
        """Admittance at the drain node with the stage's output capacitance, the switch open."""
        return (1 / self.supply_branch(frequency) + 1 / self.trap_branch(frequency) + 1 / self.load_branch(frequency)
                + 2j * np.pi * frequency * c_out)

    def transfer(self, frequency):
        """Antenna voltage for one volt at the drain."""
        match = self._match(frequency)
        node = match / (self._tank(frequency) + match)
        antenna = _capacitor(self.c_block, frequency) + R_ANTENNA
        if self.shunt_first:
            return node * R_ANTENNA / (_coil(self.l_match, frequency) + antenna)
        inner = _parallel(_capacitor(self.c_match, frequency), antenna)
        return node * inner / (_coil(self.l_match, frequency) + inner) * R_ANTENNA / antenna

    def loss_db(self, c_out):
        """Loss at f0 from the drain to the antenna, small signal."""
        delivered = abs(self.transfer(F0)) ** 2 / R_ANTENNA
        return -10 * math.log10(delivered / self.drain_admittance(F0, c_out).real)


def _lossless_matches(target):
    """(shunt_first, C, L) of the L-sections that present target at f0 from the blocked antenna."""
    omega = 2 * math.pi * F0
    x_block = -1 / (omega * C_BLOCK)
    found = []
    conductance, susceptance = (1 / target).real, (1 / target).imag
    if 0 < conductance <= 1 / R_ANTENNA:
        for sign in (1, -1):
            reactance = sign * math.sqrt(R_ANTENNA / conductance - R_ANTENNA**2)
            c_match = (susceptance + reactance / (R_ANTENNA**2 + reactance**2)) / omega
            l_match = (reactance - x_block) / omega
            found.append((True, c_match, l_match))
    resistance = target.real
    if 0 < resistance <= R_ANTENNA:
        for sign in (1, -1):
            # admittance of the shunt MIM and the blocked antenna whose real part gives resistance
            inner = complex(R_ANTENNA, x_block)
            b_total = sign * math.sqrt(max(1 / (resistance * R_ANTENNA) - 1 / R_ANTENNA**2, 0))
            admittance = complex(1 / R_ANTENNA, b_total)
            c_match = (admittance - 1 / inner).imag / omega
            l_match = (target.imag - (1 / admittance).imag) / omega
            # the real part of 1/inner differs from 1/50 because of the DC block, so refine below
            found.append((False, c_match, l_match))
    return [match for match in found if match[1] > 0 and match[2] > 0]


def synthesize(c_out, r_drain, l_choke, l_tank, c_swing=None):
    """Network that opens the drain at 3f0 with c_out absorbed and presents r_drain at f0 with c_swing cancelled."""
    c_out = _finite_positive("C_out", c_out)
    c_swing = c_out if c_swing is None else _finite_positive("C_swing", c_swing)
    r_drain = _finite_positive("R_D", r_drain)
    l_absorb = absorbing_inductance(c_out, 3 * F0)

    # choke in parallel with the trap, which looks like 5/9 of its coil at 3f0
    remainder = 1 / l_absorb - 1 / l_choke
    if remainder <= 0:
        raise ValueError(f"a choke of {l_choke * 1e9:.2f} nH is already below the absorbing inductance {l_absorb * 1e9:.3f} nH")
    l_trap = 9 / (5 * remainder)
    c_trap = 1 / ((2 * 2 * math.pi * F0) ** 2 * l_trap)
    c_tank = 1 / ((3 * 2 * math.pi * F0) ** 2 * l_tank)
    shell = Network(l_choke, l_trap, c_trap, l_tank, c_tank, 1e-12, 1e-9)

    # load that the match must present, from the lossless shunt at the drain
    shunt = 1 / shell.supply_branch(F0) + 1 / shell.trap_branch(F0) + 2j * math.pi * F0 * c_swing
    target = 1 / (1 / r_drain - shunt) - shell._tank(F0)

    # refine each lossless L-section with the coil losses in place
    best = None
    for shunt_first, c_start, l_start in _lossless_matches(target):
        def residual(logs):
            values = np.exp(np.clip(logs, -40, -15))
            trial = dataclasses.replace(shell, c_match=values[0], l_match=values[1], shunt_first=shunt_first)
            admittance = trial.drain_admittance(F0, c_swing) * r_drain
            return [admittance.real - 1, admittance.imag]

        logs, _, flag, _ = optimize.fsolve(residual, np.log([c_start, l_start]), full_output=True)
        if flag != 1 or max(map(abs, residual(logs))) > 1e-7:
            continue
        c_match, l_match = np.exp(logs)
        network = dataclasses.replace(shell, c_match=float(c_match), l_match=float(l_match), shunt_first=shunt_first)
        if best is None or network.loss_db(c_swing) < best.loss_db(c_swing):
            best = network
    if best is None:
        raise ValueError(f"no match gives {r_drain:g} ohm with a {l_choke * 1e9:.2f} nH choke and a {l_tank * 1e9:.2f} nH tank")
    return best


@dataclasses.dataclass
class Stage:
    """Switched-conductance view of the output stage.

    The conductance is on for the fraction duty of the cycle, with linear edges
    of length edge. A 40 % window with 40 ps edges stands for the time the
    gate is above threshold. With that window the estimate came within 0.3 dB
    of a transistor run of the stage at tt in output power, where a 50 %
    window read 1.4 dB low and put most of the supply power into the switch.
    """

    r_on_b: float
    r_on_a: float
    r_ballast: float
    edge: float = 40e-12
    duty: float = 0.4

    def conductance(self, high_range, samples=SAMPLES):
        """Conductance over one period."""
        time = np.arange(samples) / samples / F0
        period = 1 / F0
        rise = np.clip(time / self.edge + 0.5, 0, 1)
        fall = np.clip((self.duty * period - time) / self.edge + 0.5, 0, 1)
        shape = np.maximum(np.minimum(rise, fall), np.clip((time - period) / self.edge + 0.5, 0, 1))
        on = 1 / (self.r_ballast + self.r_on_a) + (1 / self.r_on_b if high_range else 0)
        return 1e-6 + on * shape


@dataclasses.dataclass
class Result:
    pout_dbm: float
    h2_dbc: float
    h3_dbc: float
    supply_mw: float
    drain_eff_pct: float
    peak_drain_v: float


def harmonic_balance(network, stage, c_out, vpa, high_range=True, c_swing=None):
    """Periodic steady state of a switched conductance driving the network, by harmonic balance.

    The switch is linear but time varying, so V = E - Z G V is solved in one step
    over harmonics -HARMONICS to HARMONICS. The fundamental sees c_swing, the
    harmonics c_out.
    """
    vpa = _finite_positive("VPA", vpa)
    c_swing = c_out if c_swing is None else c_swing
    orders = np.arange(-HARMONICS, HARMONICS + 1)
    spectrum = np.fft.fft(stage.conductance(high_range)) / SAMPLES
    toeplitz = spectrum[(orders[:, None] - orders[None, :]) % SAMPLES]

    impedance = np.empty(len(orders), complex)
    for index, order in enumerate(orders):
        if order == 0:
            impedance[index] = FEED_R + coil_resistance(network.l_choke)
        else:
            frequency = abs(order) * F0
            value = 1 / network.drain_admittance(frequency, c_swing if abs(order) == 1 else c_out)
            impedance[index] = value if order > 0 else np.conj(value)
    source = np.where(orders == 0, vpa, 0).astype(complex)
    drain = np.linalg.solve(np.eye(len(orders)) + impedance[:, None] * toeplitz, source)

    def antenna_power(order):
        amplitude = 2 * abs(drain[orders == order][0] * network.transfer(order * F0))
        return amplitude**2 / (2 * R_ANTENNA)

    power = [antenna_power(order) for order in (1, 2, 3)]
    supply = vpa * (vpa - drain[orders == 0][0].real) / impedance[orders == 0][0].real
    time = np.arange(SAMPLES) / SAMPLES / F0
    waveform = np.real(np.exp(2j * np.pi * F0 * np.outer(time, orders)) @ drain)
    return Result(10 * math.log10(power[0] / 1e-3), 10 * math.log10(power[1] / power[0]), 10 * math.log10(power[2] / power[0]),
                  supply * 1e3, 100 * power[0] / supply, float(waveform.max()))


DEVICE_TERMS = ["cgs_b", "cgd_b", "cds_b", "gm_b", "cgs_a", "cgd_a", "cds_a", "gm_a", "cgate_b", "cgate_a"]
DRAIN_TERMS = ["ron_b", "ron_a", "rbal", "c_drain", "c_swing"]


def read_operating_point(path, needed=DEVICE_TERMS):
    """The 'name = number' lines of a switch tuning run."""
    values = {}
    try:
        text = open(path).read()
    except OSError as error:
        raise ValueError(f"cannot read the operating point: {error}") from None
    for name, number in re.findall(r"(?m)^\s*([a-z_]\w*)\s*=\s*(\S+)\s*$", text):
        try:
            values[name] = float(number)
        except ValueError:
            raise ValueError(f"{path}: {name} = {number} is no number") from None
    if missing := [name for name in needed if name not in values]:
        raise ValueError(f"{path} lacks {', '.join(missing)}")
    return values


def fold_back(devices, schematic, extracted):
    """Operating point of the drawn switch: the schematic's device terms, the extracted drain terms, and as drain
    wiring the capacitance that the layout adds at D (extracted less schematic, at 3f0)."""
    added = extracted["c_drain"] - schematic["c_drain"]
    if added < 0:
        raise ValueError(f"the extracted drain has {-added * 1e15:.1f} fF less than the schematic's, which no drawing gives")
    point = {name: devices[name] for name in DEVICE_TERMS}
    point.update({name: extracted[name] for name in ("ron_b", "ron_a", "rbal", "c_swing")})
    point["cwire_d"] = added
    return point


def stage_output_capacitance(point):
    """Cascode B by Eq. 2 at 3f0 with its gate loaded by its MIMs, cascode A seen through the ballast, and the drain wiring."""
    omega = 2 * math.pi * 3 * F0
    segment = {}
    for name in "ba":
        y_gate = omega * point[f"cgate_{name}"]
        segment[name] = output_capacitance(point[f"cgs_{name}"], point[f"cgd_{name}"], point[f"cds_{name}"],
                                           point[f"gm_{name}"], y_gate, 3 * F0)
    # the ballast in series leaves only C / (1 + (omega R C)^2) of segment A in parallel at 3f0
    through = segment["a"] / (1 + (omega * point["rbal"] * segment["a"]) ** 2)
    return point["cwire_d"] + segment["b"] + through


def mim_side(capacitance):
    """Side in um of a square cap_mim_m3_1 of that capacitance."""
    return math.sqrt(capacitance / MIM_DENSITY)


def evaluate(network, stage, c_out, vpa, mim=1.0, spread=1.0, resistor=1.0, high_range=True, c_swing=None):
    moved = dataclasses.replace(stage, r_ballast=stage.r_ballast * resistor)
    c_swing = c_out if c_swing is None else c_swing
    return harmonic_balance(network.scaled(mim), moved, c_out * spread, vpa, high_range, c_swing * spread)


def total_loss_db(network, stage, c_out, c_swing, vpa=1.5):
    """Loss at f0 from the drain to the antenna, with the choke's DC drop taken off the supply."""
    nominal = evaluate(network, stage, c_out, vpa, c_swing=c_swing)
    drop = nominal.supply_mw / vpa / 1e3 * coil_resistance(network.l_choke)
    return network.loss_db(c_swing) - 10 * math.log10(1 - drop / vpa)


def worst_corners(network, stage, c_out, c_swing, vpa=1.5):
    """Worst harmonic in dBc and worst drain peak over VPA, both ranges, MIMs at +-12 % and C_out at +-15 %."""
    results = [evaluate(network, stage, c_out, vpa, mim, spread, high_range=high, c_swing=c_swing)
               for mim, spread in PASSIVE_CORNERS for high in (True, False)]
    return max(max(result.h2_dbc, result.h3_dbc) for result in results), max(result.peak_drain_v for result in results) / vpa


def design(point, target_dbm, low_target_dbm, vpa=1.5, swing_fraction=1.0):
    """Choose choke, tank, R_D and R_bal; return the network, the stage, the drain resistance and both capacitances.

    The network cancels swing_fraction of the swing capacitance at f0.
    """
    c_out = stage_output_capacitance(point)
    c_swing = point["c_swing"] * _finite_positive("swing fraction", swing_fraction)
    stage = Stage(point["ron_b"], point["ron_a"], point["rbal"])
    best = None
    for l_choke in np.arange(3e-9, 10.01e-9, 0.5e-9):
        for l_tank in np.arange(1.5e-9, 4.01e-9, 0.5e-9):
            try:
                def power(r_drain):
                    trial = synthesize(c_out, r_drain, l_choke, l_tank, c_swing)
                    return evaluate(trial, stage, c_out, vpa, c_swing=c_swing).pout_dbm - target_dbm
                r_drain = optimize.brentq(power, 40, 250, xtol=0.1)
                network = synthesize(c_out, r_drain, l_choke, l_tank, c_swing)
            except ValueError:
                continue
            harmonic, peak = worst_corners(network, stage, c_out, c_swing, vpa)
            score = total_loss_db(network, stage, c_out, c_swing, vpa) + max(0, harmonic + 30) + 10 * max(0, peak - PEAK_RATIO)
            if best is None or score < best[0]:
                best = (score, network, r_drain)
    if best is None:
        raise ValueError("no network reaches the power target")
    _, network, r_drain = best

    # centre the low range on its corner spread
    def middle(r_ballast):
        trial = dataclasses.replace(stage, r_ballast=r_ballast)
        ends = [evaluate(network, trial, c_out, 1.35, 1.12, 1.15, 1.173, False, c_swing).pout_dbm,
                evaluate(network, trial, c_out, 1.65, 0.88, 0.85, 0.83, False, c_swing).pout_dbm]
        return sum(ends) / 2 - low_target_dbm

    stage.r_ballast = optimize.brentq(middle, 20, 2000, xtol=0.5)
    return network, stage, r_drain, c_out, c_swing


def report(network, stage, r_drain, c_out, c_swing, vpa=1.5):
    print(f"c_out_pf = {c_out * 1e12:.4f}")
    print(f"c_swing_cancelled_pf = {c_swing * 1e12:.4f}")
    print(f"l_absorb_nh = {absorbing_inductance(c_out, 3 * F0) * 1e9:.4f}")
    print(f"r_drain_ohm = {r_drain:.2f}")
    print(f"r_ballast_ohm = {stage.r_ballast:.1f}")
    print(f"match = {'MIM at the tank, coil to the antenna' if network.shunt_first else 'coil at the tank, MIM at the antenna'}")
    for name in ("l_choke", "l_trap", "l_tank", "l_match"):
        value = getattr(network, name)
        print(f"{name}_nh = {value * 1e9:.4f}   series R {coil_resistance(value):.3f} ohm")
    for name in ("c_trap", "c_tank", "c_match", "c_block", "c_decouple"):
        value = getattr(network, name)
        print(f"{name}_pf = {value * 1e12:.4f}   MIM side {mim_side(value):.2f} um")
    nominal = evaluate(network, stage, c_out, vpa, c_swing=c_swing)
    drop = nominal.supply_mw / vpa / 1e3 * coil_resistance(network.l_choke)
    harmonic, peak = worst_corners(network, stage, c_out, c_swing, vpa)
    print(f"loss_f0_db = {network.loss_db(c_swing):.3f}")
    print(f"choke_drop_v = {drop:.4f}")
    print(f"loss_with_dc_drop_db = {total_loss_db(network, stage, c_out, c_swing, vpa):.3f}")
    print(f"worst_harmonic_dbc = {harmonic:.2f}")
    print(f"worst_peak_over_vpa = {peak:.3f}   bound {PEAK_RATIO}")
    print("passive corners: range vpa mim c_out res | pout_dbm h2_dbc h3_dbc drain_eff_pct supply_mw peak_drain_v peak/vpa")
    for high in (True, False):
        for vpa_corner, resistor in ((1.35, 1.173), (1.5, 1.0), (1.65, 0.83)):
            for mim, spread in PASSIVE_CORNERS:
                result = evaluate(network, stage, c_out, vpa_corner, mim, spread, resistor, high, c_swing)
                print(f"  {'high' if high else 'low '} {vpa_corner:.2f} {mim:.2f} {spread:.2f} {resistor:.3f} | "
                      f"{result.pout_dbm:6.2f} {result.h2_dbc:6.1f} {result.h3_dbc:6.1f} {result.drain_eff_pct:5.1f} "
                      f"{result.supply_mw:6.2f} {result.peak_drain_v:5.2f} {result.peak_drain_v / vpa_corner:5.2f}")


NETLIST = """\
* JABIFA output network
* Generated by make tune ({command}) for
* C_out = {c_out_pf:.3f} pF at 3f0, {c_swing_pf:.3f} pF of the swing capacitance cancelled at f0, R_D = {r_drain:.1f} ohm.
* Change the generator, not this file.
.subckt jabifa_network VPA D RFOUT VSS

* Each coil is an ideal L with the series resistance that gives Q = 12 at
* 2.45 GHz, which also carries the DC current.

* choke
LCHOKE VPA choke_r {l_choke:.4g}n $ chosen by the tuning grid of 3 nH to 10 nH
RCHOKE choke_r D {r_choke:.4g} $ Q = 12, {drop_mv:.0f} mV of DC drop at tt

* 2f0 trap
LTRAP D trap_r {l_trap:.4g}n $ with the choke makes L_abs = {l_absorb:.4g} nH at 3f0
RTRAP trap_r trap_c {r_trap:.4g} $ Q = 12
XCTRAP trap_c VSS sky130_fd_pr__cap_mim_m3_1 w={s_trap:.2f} l={s_trap:.2f} $ {c_trap:.4g} pF, series resonance at 4.9 GHz

* 3f0 tank
LTANK D tank_r {l_tank:.4g}n $ least loss of the grid with H2 and H3 under -30 dBc and the drain peak under {peak_ratio} VPA at the passive corners
RTANK tank_r tank {r_tank:.4g} $ Q = 12
XCTANK D tank sky130_fd_pr__cap_mim_m3_1 w={s_tank:.2f} l={s_tank:.2f} $ {c_tank:.4g} pF, parallel resonance at 7.35 GHz

* L-section to 50 ohm
{match}
XCBLOCK {block_node} RFOUT sky130_fd_pr__cap_mim_m3_1 w={s_block:.2f} l={s_block:.2f} $ {c_block:.4g} pF DC block, absorbed by the match

* damped VPA decoupling
XCDEC VPA decouple sky130_fd_pr__cap_mim_m3_1 w={s_decouple:.2f} l={s_decouple:.2f} $ {c_decouple:.4g} pF
XRDEC decouple VSS VSS sky130_fd_pr__res_high_po w=75 l=1 $ 10 ohm holds Q under 2 with the 1 nH feed

* wire loads
CWTANK tank VSS 10f $ tank to match
CWMATCH match VSS 15f $ match node
CWOUT RFOUT VSS 20f $ route to the pad

.ends jabifa_network
"""


def netlist(network, stage, r_drain, c_out, vpa=1.5, command="python3 -m jabifa.tuning --netlist", c_swing=None):
    """The network as a SPICE subcircuit, naming the command that computed it."""
    c_swing = c_out if c_swing is None else c_swing
    nominal = evaluate(network, stage, c_out, vpa, c_swing=c_swing)
    current = nominal.supply_mw / vpa / 1e3
    side = {name: mim_side(getattr(network, name)) for name in ("c_trap", "c_tank", "c_match", "c_block", "c_decouple")}
    l_match, r_match = network.l_match * 1e9, coil_resistance(network.l_match)
    c_match, s_match = network.c_match * 1e12, side["c_match"]
    if network.shunt_first:
        match = (f"XCMATCH tank VSS sky130_fd_pr__cap_mim_m3_1 w={s_match:.2f} l={s_match:.2f} $ {c_match:.4g} pF on the tank side\n"
                 f"LMATCH tank match_r {l_match:.4g}n $ coil towards the antenna\n"
                 f"RMATCH match_r match {r_match:.4g} $ Q = 12")
    else:
        match = (f"LMATCH tank match_r {l_match:.4g}n $ coil on the tank side\n"
                 f"RMATCH match_r match {r_match:.4g} $ Q = 12\n"
                 f"XCMATCH match VSS sky130_fd_pr__cap_mim_m3_1 w={s_match:.2f} l={s_match:.2f} $ {c_match:.4g} pF")
    return NETLIST.format(
        command=command, c_out_pf=c_out * 1e12, c_swing_pf=c_swing * 1e12, r_drain=r_drain, peak_ratio=PEAK_RATIO, l_absorb=absorbing_inductance(c_out, 3 * F0) * 1e9,
        l_choke=network.l_choke * 1e9, r_choke=coil_resistance(network.l_choke),
        drop_mv=1e3 * current * coil_resistance(network.l_choke),
        l_trap=network.l_trap * 1e9, r_trap=coil_resistance(network.l_trap), c_trap=network.c_trap * 1e12, s_trap=side["c_trap"],
        l_tank=network.l_tank * 1e9, r_tank=coil_resistance(network.l_tank), c_tank=network.c_tank * 1e12, s_tank=side["c_tank"],
        match=match, block_node="match", c_block=network.c_block * 1e12, s_block=side["c_block"],
        c_decouple=network.c_decouple * 1e12, s_decouple=side["c_decouple"])


def ballast_length(r_ballast, width=10.0):
    """Length in um of a res_high_po of that width with r_ballast at tt, heads included."""
    head = 345.8 / (width + 0.156)
    return (r_ballast - head) * width / 325 - 0.247


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the class-F output network from the switch operating point.")
    parser.add_argument("operating_point", help="log of the switch device-term run, on the schematic")
    parser.add_argument("--drain", nargs=2, required=True, metavar=("SCHEMATIC", "EXTRACTED"),
                        help="logs of the switch drain-term run on the schematic and on the extracted layout")
    parser.add_argument("--target", type=float, default=9.0, help="high-range output power at tt, dBm")
    parser.add_argument("--low", type=float, default=-4.0, help="middle of the low-range corner spread, dBm")
    parser.add_argument("--swing-fraction", type=float, default=1.0,
                        help="fraction of the swing capacitance that the network cancels at f0")
    parser.add_argument("--netlist", help="write the network subcircuit to this file")
    arguments = parser.parse_args(argv)
    try:
        print(f"reading {arguments.operating_point} and {' and '.join(arguments.drain)}")
        point = fold_back(read_operating_point(arguments.operating_point),
                          *(read_operating_point(path, DRAIN_TERMS) for path in arguments.drain))
        print(f"drain wiring from the layout: {point['cwire_d'] * 1e15:.1f} fF")
        network, stage, r_drain, c_out, c_swing = design(point, arguments.target, arguments.low,
                                                         swing_fraction=arguments.swing_fraction)
    except ValueError as error:
        print(f"tuning: {error}", file=sys.stderr)
        return 1
    report(network, stage, r_drain, c_out, c_swing)
    print(f"ballast_length_um = {ballast_length(stage.r_ballast):.3f}   at w = 10 um")
    if arguments.netlist:
        with open(arguments.netlist, "w") as handle:
            command = (f"python3 -m jabifa.tuning {arguments.operating_point} --drain {' '.join(arguments.drain)} "
                       f"--target {arguments.target:g} --low {arguments.low:g} --swing-fraction {arguments.swing_fraction:g} --netlist")
            handle.write(netlist(network, stage, r_drain, c_out, command=command, c_swing=c_swing))
        print(f"wrote {arguments.netlist}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
