"""Behavioural model bench"""

import dataclasses
import math
import os
import re
import subprocess
import sys

import numpy as np
from scipy import optimize

from jabifa import fourier, loadline
from jabifa.fourier import F0, MeasurementError

PERIOD = 1 / F0
MODEL_SOURCE = "model/jabifa_pa.va"
TOP = "spice/jabifa_top.spice"
SOURCES = "benches/rf_sources.inc"
HARNESS = "benches/rf_harness.inc"
CYCLES = 100
TAIL = "10n"
FIRST, LAST = 80, 100
DRIVER_CYCLES = 30
WAVE_COLUMNS = "v(rfout) v(supply) i(vvpa) i(vvdd) v(rfin) i(vrf)"
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

# Each network element, its model parameter and its nodes; the model holds exactly this network.
NETWORK = {
    "lchoke": ("l_choke", ("vpa", "choke_r")),
    "rchoke": ("r_choke", ("choke_r", "d")),
    "ltrap": ("l_trap", ("d", "trap_r")),
    "rtrap": ("r_trap", ("trap_r", "trap_c")),
    "xctrap": ("c_trap", ("trap_c", "vss")),
    "ltank": ("l_tank", ("d", "tank_r")),
    "rtank": ("r_tank", ("tank_r", "tank")),
    "xctank": ("c_tank", ("d", "tank")),
    "lmatch": ("l_match", ("tank", "match_r")),
    "rmatch": ("r_match", ("match_r", "match")),
    "xcmatch": ("c_match", ("match", "vss")),
    "xcblock": ("c_block", ("match", "rfout")),
    "xcdec": ("c_decouple", ("vpa", "decouple")),
    "xrdec": ("r_decouple", ("decouple", "vss", "vss")),
    "cwtank": ("c_wire_tank", ("tank", "vss")),
    "cwmatch": ("c_wire_match", ("match", "vss")),
    "cwout": ("c_wire_out", ("rfout", "vss")),
}


class BenchError(Exception):
    pass


@dataclasses.dataclass
class Setting:
    folder: str
    header: str
    netlist: str
    vdd: float
    range: int
    drive: float
    transistors: bool


def log(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def setting_from_environment():
    """The corner and the point that signoff hands to a command bench."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    if missing := [name for name in names if not os.environ.get(name)]:
        raise BenchError(f"{', '.join(missing)} not set; run this through signoff")
    try:
        return Setting(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                       float(os.environ["SIGNOFF_VDD"]), int(float(os.environ.get("SIGNOFF_RANGE", "1"))),
                       float(os.environ.get("SIGNOFF_DRIVE", "0")),
                       float(os.environ.get("SIGNOFF_TRANSISTORS", "1")) != 0)
    except ValueError as error:
        raise BenchError(f"a SIGNOFF_ variable is no number: {error}") from None


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise BenchError(f"{text} is no SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def subcircuit(text, name):
    """Element lines of one subcircuit, continuation lines joined and comments dropped."""
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s+(.*?)^\.ends", text)
    if not match:
        raise BenchError(f"the netlist has no subcircuit {name}")
    lines = []
    for line in match.group(1).splitlines()[1:]:
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def run_deck(folder, name, text, osdi=None):
    """Run one ngspice deck in its own folder and return its log."""
    os.makedirs(folder, exist_ok=True)

    # report the analysis time for the CPU-time table
    if "rusage" not in text:
        head, _, tail = text.rpartition(".endc")
        text = f"{head}rusage all\n.endc{tail}"
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(text)
    init = ["set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck"]
    if osdi:
        init.append(f"osdi {osdi}")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(init) + "\n")
    log(f"running {name} in {folder}")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(output)
    if result.returncode != 0:
        raise BenchError(f"ngspice ended with {result.returncode} on {name}; see {folder}/{name}.log")
    if bad := [line for line in output.splitlines() if re.search(r"\berror\b", line, re.I)]:
        raise BenchError(f"{name}: {bad[0].strip()}")
    if "Transient op finished" in output:
        raise BenchError(f"{name}: the operating point did not converge")
    return output


def read_columns(path, names):
    """Named columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    header, table = fourier.read_table(path)
    if missing := [name for name in names if name not in header]:
        raise BenchError(f"{path} lacks {', '.join(missing)}")
    if len(table) < 3:
        raise BenchError(f"{path} holds too few samples")
    return {name: table[:, header.index(name)] for name in names}


def top_body():
    """The top level's instances and wire loads, without the block files that it includes."""
    text = open(TOP).read()
    return "\n".join(line for line in text.splitlines() if not line.lower().startswith(".include")) + "\n"


def wire_loads():
    return [line.replace("VSS", "0") for line in subcircuit(open(TOP).read(), "jabifa_top") if line[0] in "cC"]


def deck_head(setting, title):
    return f"* {title}\n.include {setting.header}\n.include {setting.netlist}\n"


# driver


def edges(time, gate, level):
    """Mean 20-80 % rise and fall times and the duty cycle above half level."""
    rises, falls = [], []
    for low, high, store in ((0.2, 0.8, rises), (0.8, 0.2, falls)):
        first = _crossings(time, gate, low * level, rising=high > low)
        second = _crossings(time, gate, high * level, rising=high > low)
        for start in first:
            later = second[second > start]
            if len(later) and later[0] - start < 0.5 * PERIOD:
                store.append(later[0] - start)
    if len(rises) < 3 or len(falls) < 3:
        raise BenchError("a gate does not switch every cycle")
    duty = np.mean(gate > 0.5 * level)
    return float(np.mean(rises)), float(np.mean(falls)), float(duty)


def _crossings(time, signal, threshold, rising):
    above = signal > threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def driver_parameters(setting):
    """Input admittance, gate thresholds, level and slew, and the supply currents, from a driver run into the
    extracted switch with its drain held at VPA."""
    folder = os.path.join(setting.folder, "driver")
    loads = "\n".join(wire_loads())
    deck = deck_head(setting, "driver, bias and extracted switch, drain held at VPA") + f"""
{sources(setting, setting.header).splitlines()[0]}
.param period={{1/2.45e9}}
.param amplitude={{sqrt(8 * 50 * 1e-3 * pwr(10, drive / 10))}}
vvdd VDD 0 {{vdd}}
vvbias VDD_BIAS 0 {{vdd}}
vrange RANGE 0 {{range*vdd}}
ven en_source 0 {{vdd}}
ren en_source EN 1k
vrf carrier 0 sin(0 {{amplitude}} 2.45g 0 0 0)
rsource carrier RFIN 50
xdriver RFIN RANGE EN READY IDRV GA GB RUN PREP VDD 0 jabifa_driver
xbias VDD_BIAS 0 IDRV VCAS RUN READY CT PREP jabifa_bias
xswitch D GA GB VCAS RUN 0 CT jabifa_switch
vdrain D 0 {{vdd}}
{loads}
.save v(rfin) i(vrf) v(ga) v(gb) i(vvdd) i(vvbias) v(vcas)
.tran {{period/64}} {{{DRIVER_CYCLES}*period}} 0 2p
.control
run
linearize v(rfin) i(vrf) v(ga) v(gb) i(vvdd) i(vvbias) v(vcas)
set wr_singlescale
set wr_vecnames
wrdata driver.txt v(rfin) i(vrf) v(ga) v(gb) i(vvdd) i(vvbias) v(vcas)
.endc
.end
"""
    run_deck(folder, "driver", deck)
    names = ["time", "v(rfin)", "i(vrf)", "v(ga)", "v(gb)", "i(vvdd)", "i(vvbias)", "v(vcas)"]
    waves = read_columns(os.path.join(folder, "driver.txt"), names)

    # take the last ten cycles
    window, per_cycle = fourier._window(waves, DRIVER_CYCLES - 10, DRIVER_CYCLES)
    time = waves["time"][window]
    rfin = waves["v(rfin)"][window]
    spectrum_v = 2 * np.fft.rfft(rfin)[10] / len(rfin)
    spectrum_i = -2 * np.fft.rfft(waves["i(vrf)"][window])[10] / len(rfin)
    admittance = spectrum_i / spectrum_v
    amplitude = abs(spectrum_v)
    values = {"c_in": admittance.imag / (2 * math.pi * F0), "g_in": max(admittance.real, 0.0)}
    if values["c_in"] <= 0:
        raise BenchError(f"the driver input is not capacitive ({admittance:.3g} S)")

    gates = {"a": waves["v(ga)"][window], "b": waves["v(gb)"][window]}
    high = [np.percentile(gate, 95) for name, gate in gates.items() if setting.range or name == "a"]
    level = float(np.mean(high))
    if level < 0.5 * setting.vdd:
        raise BenchError(f"the driver does not switch at {setting.drive:g} dBm: its gates reach {level:.3f} V")
    values["gate_level"] = level / setting.vdd
    measured = {}
    for name, gate in gates.items():
        if name == "b" and not setting.range:
            # segment B is held off; its slew and threshold stay at segment A's
            continue
        rise, fall, duty = edges(time, gate, level)
        slew_rise, slew_fall = 0.6 * level / rise, 0.6 * level / fall

        # The model's gate crosses half level later on a slow edge, so its threshold is set for a duty cycle
        # corrected by the difference of the two half-level delays.
        switching = duty - (0.5 * level / slew_fall - 0.5 * level / slew_rise) / PERIOD
        if not 0.02 < switching < 0.98:
            raise BenchError(f"gate {name.upper()} is high {100 * duty:.1f} % of the period, no carrier duty cycle")
        values[f"threshold_{name}"] = amplitude * math.cos(math.pi * switching)
        values[f"slew_rise_{name}"] = slew_rise
        values[f"slew_fall_{name}"] = slew_fall
        measured[name] = (rise, fall, duty)
    if not setting.range:
        for key in ("threshold", "slew_rise", "slew_fall"):
            values[f"{key}_b"] = values[f"{key}_a"]
        measured["b"] = measured["a"]

    values["i_driver"] = -float(np.mean(waves["i(vvdd)"][window]))
    values["i_bias"] = -float(np.mean(waves["i(vvbias)"][window]))
    values["vdd_fit"] = setting.vdd
    vcas = float(np.mean(waves["v(vcas)"][window]))
    if values["i_driver"] <= 0 or values["i_bias"] <= 0:
        raise BenchError("the driver or the bias takes no supply current")
    return values, measured, vcas


# switch


def softplus(x, width):
    return width * np.logaddexp(0, x / width)


def segment_current(parameters, gate, drain):
    k, threshold, width, saturation, series = parameters
    channel = k * softplus(gate - threshold, width)
    return channel / (1 + series * channel) * saturation * np.tanh(drain / saturation)


def forced_drain(setting, vcas, level, measured):
    """The extracted switch under the driver's gate pulses with its drain forced to an ideal class-F swing: how far
    each cascode gate sits below VCAS while its segment conducts, and the settled waveforms."""
    folder = os.path.join(setting.folder, "forced")
    lines = []
    centre = {}
    for name in "ab":
        rise, fall, duty = measured[name]
        ramp_up, ramp_down = rise / 0.6, fall / 0.6
        width = max(duty * PERIOD - 0.5 * (ramp_up + ramp_down), 1e-12)
        delay = 0.1e-9
        centre[name] = delay + 0.5 * (0.5 * ramp_up + ramp_up + width + 0.5 * ramp_down)
        lines.append(f"vg{name} g{name} 0 pulse(0 {level:.5f} {delay:.4e} {ramp_up:.4e} {ramp_down:.4e} {width:.4e} "
                     f"{PERIOD:.6e})")
        phase = f"{2 * math.pi * F0:.8e} * (time - {centre[name]:.4e})"
        lines.append(f"bdrain_{name} drain_{name} 0 v = {setting.vdd} * (1 - {4 / math.pi:.8f} * (cos({phase})"
                     f" - cos(3 * {phase}) / 3))")
    body = "\n".join(lines)
    deck = deck_head(setting, "extracted switch under an ideal class-F drain, cascode gates") + f"""
vcas VCAS 0 {vcas:.6f}
{body}
vsense_b drain_b sense_b 0
vsense_a drain_a sense_a 0
xb sense_b 0 gb VCAS VCAS 0 tap_b jabifa_switch
xa sense_a ga 0 VCAS VCAS 0 tap_a jabifa_switch
.save v(ga) v(gb) v(xb.gcb) v(xa.gca) v(drain_b) v(drain_a) i(vsense_b) i(vsense_a)
.tran {PERIOD / 64:.6e} {20 * PERIOD:.6e} 0 2p
.control
run
linearize v(ga) v(gb) v(xb.gcb) v(xa.gca) v(drain_b) v(drain_a) i(vsense_b) i(vsense_a)
set wr_singlescale
set wr_vecnames
wrdata forced.txt v(ga) v(gb) v(xb.gcb) v(xa.gca) v(drain_b) v(drain_a) i(vsense_b) i(vsense_a)
.endc
.end
"""
    run_deck(folder, "forced", deck)
    names = ["time", "v(ga)", "v(gb)", "v(xb.gcb)", "v(xa.gca)", "v(drain_b)", "v(drain_a)", "i(vsense_b)", "i(vsense_a)"]
    waves = read_columns(os.path.join(folder, "forced.txt"), names)
    window, _ = fourier._window(waves, 10, 20)
    settled = {name: values[window] for name, values in waves.items()}
    droop = {}
    for name in "ab":
        conducting = settled[f"v(g{name})"] > 0.9 * level
        droop[name] = vcas - float(np.mean(settled[f"v(x{name}.gc{name})"][conducting]))
    return droop, settled


def switch_parameters(setting, vcas, gate_top, droop):
    """Each segment's static current over gate and drain with its cascode gate at its conducting level, and the
    drain charge over the swing with the cascode gates at VCAS, from the extracted switch."""
    folder = os.path.join(setting.folder, "switch")
    drain_top = 2.4 * setting.vdd
    deck = deck_head(setting, "extracted switch, static current of each segment and drain charge") + f"""
vcas VCAS 0 {vcas:.6f}
vcas_b cascode_b 0 {vcas - droop["b"]:.6f}
vcas_a cascode_a 0 {vcas - droop["a"]:.6f}
vgate gate 0 0
vdrain drain 0 0
vsense_b drain drain_b 0
vsense_a drain drain_a 0
xb drain_b 0 gate cascode_b VCAS 0 tap_b jabifa_switch
xa drain_a gate 0 cascode_a VCAS 0 tap_a jabifa_switch
vswing swing 0 pwl(0 0 1n 0 1.2n {drain_top:.4f} 2n {drain_top:.4f})
xoff swing 0 0 VCAS VCAS 0 tap_off jabifa_switch
.control
dc vdrain 0 {drain_top:.4f} 0.1 vgate 0 {gate_top:.4f} 0.1
set wr_singlescale
set wr_vecnames
wrdata static.txt v(gate) v(drain) i(vsense_b) i(vsense_a)
tran 0.5p 1.3n 0 0.5p
linearize v(swing) i(vswing)
wrdata swing.txt v(swing) i(vswing)
.endc
.end
"""
    run_deck(folder, "switch", deck)
    static = read_columns(os.path.join(folder, "static.txt"), ["v(gate)", "v(drain)", "i(vsense_b)", "i(vsense_a)"])
    values, quality = {}, {}
    for name in "ab":
        current = static[f"i(vsense_{name})"]
        scale = max(np.max(np.abs(current)), 1e-6)

        # Weigh small currents up to 5 % of the largest, so that both the on state and the turn-on count.
        def residual(parameters):
            model = segment_current(parameters, static["v(gate)"], static["v(drain)"])
            return (model - current) / (np.abs(current) + 0.05 * scale)

        start = [scale / (gate_top * setting.vdd), 0.5, 0.05, 1.0, 1.0]
        fit = optimize.least_squares(residual, start, bounds=([0, -0.5, 0.005, 0.05, 0], [10, 1.5, 0.5, 20, 1e3]),
                                     x_scale=[start[0], 0.1, 0.01, 0.1, 10])
        if not fit.success:
            raise BenchError(f"the fit of segment {name.upper()} did not converge: {fit.message}")
        for key, value in zip(("k", "vt", "n", "vsat", "r_series"), fit.x):
            values[f"{key}_{name}"] = float(value)
        quality[f"iv_fit_{name}_pct"] = 100 * float(np.sqrt(np.mean(fit.fun**2)))
        on = (static["v(gate)"] >= static["v(gate)"].max() - 1e-6) & (np.abs(static["v(drain)"] - 0.1) < 1e-6)
        if not np.any(on):
            raise BenchError("the static sweep has no on-state point at 0.1 V")
        quality[f"ron_{name}_ohm"] = 0.1 / float(current[on][0])

    # take C(v) = -i / (dV/dt) on the ramp
    swing = read_columns(os.path.join(folder, "swing.txt"), ["time", "v(swing)", "i(vswing)"])
    ramp = (swing["time"] > 1.01e-9) & (swing["time"] < 1.19e-9)
    slope = drain_top / 0.2e-9
    voltage = swing["v(swing)"][ramp]
    capacitance = -swing["i(vswing)"][ramp] / slope
    if np.any(capacitance <= 0):
        raise BenchError("the drain takes charge back on the ramp, so it has no capacitance there")

    def charge_residual(parameters):
        off, middle, knee, width = parameters
        return (off + 0.5 * middle * (1 - np.tanh((voltage - knee) / width)) - capacitance) / capacitance

    start = [capacitance.min(), capacitance.max() - capacitance.min(), 0.5 * drain_top, 0.1]
    fit = optimize.least_squares(charge_residual, start, bounds=([0, 0, 0, 0.01], [1e-9, 1e-9, drain_top, 1]),
                                 x_scale=[1e-13, 1e-13, 0.1, 0.01])
    if not fit.success:
        raise BenchError(f"the fit of the drain capacitance did not converge: {fit.message}")
    values.update(c_off=float(fit.x[0]), c_middle=float(fit.x[1]), v_knee=float(fit.x[2]), v_width=float(fit.x[3]))
    quality["cv_fit_pct"] = 100 * float(np.sqrt(np.mean(fit.fun**2)))
    quality["c_swing_pf"] = 1e12 * float(np.mean(capacitance))
    return values, quality


def loss_resistance(setting, values, settled):
    """Series resistance of the drain charge that takes the power which the forced-drain run dissipates beyond the
    fitted conduction, in the segment that the range uses."""
    name = "b" if setting.range else "a"
    gate, drain, current = settled[f"v(g{name})"], settled[f"v(drain_{name})"], settled[f"i(vsense_{name})"]
    parameters = [values[f"{key}_{name}"] for key in ("k", "vt", "n", "vsat", "r_series")]
    measured = float(np.mean(drain * current))
    conduction = float(np.mean(drain * segment_current(parameters, gate, drain)))

    slope = loadline.derivative(settled["time"], drain)
    capacitance = values["c_off"] + 0.5 * values["c_middle"] * (1 - np.tanh((drain - values["v_knee"]) / values["v_width"]))
    charging = capacitance * slope
    excess = measured - conduction
    return max(excess, 0.0) / float(np.mean(charging**2)), excess


# network


def read_network(lines):
    """The model's parameters of the network's ideal elements, and its kit devices with their parameter names."""
    values, devices = {}, []
    seen = set()
    for line in lines:
        fields = line.split()
        name = fields[0].lower()
        if name not in NETWORK:
            raise BenchError(f"the network holds {fields[0]}, which the model does not have")
        parameter, nodes = NETWORK[name]
        if tuple(node.lower() for node in fields[1:1 + len(nodes)]) != nodes:
            raise BenchError(f"{fields[0]} joins {' '.join(fields[1:1 + len(nodes)])}, not {' '.join(nodes)} as in the model")
        seen.add(name)
        if name[0] == "x":
            devices.append((name, parameter, len(nodes), " ".join(fields[1 + len(nodes):])))
        else:
            values[parameter] = spice_number(fields[3])
    if missing := set(NETWORK) - seen:
        raise BenchError(f"the network lacks {', '.join(sorted(missing))}")
    return values, devices


def network_parameters(setting):
    """The network's coils and resistors as drawn, and its kit capacitors and resistor measured at f0."""
    values, devices = read_network(subcircuit(open(setting.netlist).read(), "jabifa_network"))

    # measure each kit device alone from a 1 V source at f0
    folder = os.path.join(setting.folder, "network")
    body = []
    for name, parameter, count, model in devices:
        ends = " ".join(["0"] * (count - 1))
        body.append(f"v_{name} t_{name} 0 dc 0 ac 1\nx_{name} t_{name} {ends} {model}")
    prints = " ".join(f"y_{name}" for name, *_ in devices)
    lets = "\n".join(f"let y_{name} = -i(v_{name})" for name, *_ in devices)
    deck = deck_head(setting, "network's kit devices at f0") + "\n".join(body) + f"""
.control
ac lin 1 2.45g 2.45g
{lets}
print real({prints.replace(' ', ') real(')}) imag({prints.replace(' ', ') imag(')})
.endc
.end
"""
    output = run_deck(folder, "network", deck)
    for name, parameter, _, _ in devices:
        real = re.search(rf"(?m)^real\(y_{name}\)\s*=\s*(\S+)", output)
        imag = re.search(rf"(?m)^imag\(y_{name}\)\s*=\s*(\S+)", output)
        if not real or not imag:
            raise BenchError(f"no admittance of {name} in {folder}/network.log")
        admittance = complex(float(real.group(1).rstrip(",")), float(imag.group(1).rstrip(",")))
        if parameter.startswith("c_"):
            values[parameter] = admittance.imag / (2 * math.pi * F0)
        else:
            values[parameter] = 1 / admittance.real
        if values[parameter] <= 0:
            raise BenchError(f"{name} measures {values[parameter]:.3g}, no element")
    return values


# acceptance runs


def sources(setting, header=None):
    """The carrier benches' sources, with the point's parameters that the header does not set already."""
    defined = set(re.findall(r"(?im)^\.param\s+(\w+)\s*=", open(header).read())) if header else set()
    point = {"vdd": setting.vdd, "range": setting.range, "drive": setting.drive, "cycles": CYCLES, "tail": TAIL}
    params = " ".join(f"{name}={value}" for name, value in point.items() if name.lower() not in defined)
    return f".param {params}\n" + open(SOURCES).read()


def write_control(columns):
    return f"""linearize {columns}
set wr_singlescale
set wr_vecnames
wrdata waves.txt {columns}
"""


def model_run(setting, parameters):
    folder = os.path.join(setting.folder, "model")
    os.makedirs(folder, exist_ok=True)
    osdi = os.path.join(folder, "jabifa_pa.osdi")
    result = subprocess.run(["openvaf", os.path.abspath(MODEL_SOURCE), "-o", osdi], capture_output=True, text=True)
    if result.returncode != 0 or not os.path.exists(osdi):
        raise BenchError(f"OpenVAF failed on {MODEL_SOURCE}: {(result.stdout + result.stderr).strip()[-300:]}")
    values = " ".join(f"{name}={value:.6g}" for name, value in sorted(parameters.items()))
    deck = f"""* JABIFA behavioural model on the acceptance harness
.subckt jabifa_top VPA VDD VSS RFIN RANGE EN RFOUT
npa VPA VDD VSS RFIN RANGE RFOUT jabifa_fitted
.ends jabifa_top
.model jabifa_fitted jabifa_pa {values}
{sources(setting)}
rload rfout 0 50
.save {WAVE_COLUMNS}
.control
run
{write_control(WAVE_COLUMNS)}.endc
.end
"""
    run_deck(folder, "model", deck, osdi=os.path.abspath(osdi))
    return folder


def stack_devices(setting):
    """Current vectors of the stack's fingers at D and at segment A's cascode drain."""
    vectors = []
    for line in subcircuit(open(setting.netlist).read(), "jabifa_switch"):
        fields = line.split()
        if fields[0][0] not in "xXmM" or "nfet" not in line:
            continue
        if {"d", "da"} & {fields[1].lower(), fields[3].lower()}:
            model = next(field for field in fields if "nfet" in field)
            vectors.append(f"@m.xdut.xswitch.{fields[0].lower()}.m{model.lower()}[id]")
    if not vectors:
        raise BenchError("no stack device sits at D or da in the switch netlist")
    return vectors


def transistor_run(setting):
    folder = os.path.join(setting.folder, "transistors")
    harness = open(HARNESS).read()
    harness = re.sub(r'(?m)^\.include\s+"\.\./spice/jabifa_top\.spice"\s*$', "", harness)
    harness = re.sub(r'(?m)^\.include\s+"rf_sources\.inc"\s*$', lambda _: sources(setting, setting.header), harness)
    peaks = open(os.path.join(os.path.dirname(HARNESS), "stack_peaks.inc")).read()
    harness = re.sub(r'(?m)^\.include\s+"stack_peaks\.inc"\s*$', lambda _: peaks, harness)
    if ".endc" not in harness or re.search(r"(?im)^\.include", harness):
        raise BenchError(f"{HARNESS} has changed shape; the bench cannot place its drain probes")
    vectors = stack_devices(setting)
    saves = "\n".join(f".save {vector}" for vector in vectors)

    # ngspice gives a BSIM4 finger's [id] toward whichever terminal conducts as its drain, so fingers drawn
    # either way round add alike
    total = " + ".join(vectors)
    probe = f"""setplot tran1
let stack = {total}
linearize v(xdut.d) stack
wrdata drain.txt v(xdut.d) stack
"""
    harness = harness.replace(".endc", probe + ".endc", 1)
    deck = deck_head(setting, "JABIFA transistors on the acceptance harness") + top_body() + saves + "\n" + harness
    run_deck(folder, "transistors", deck)

    # name the summed current as the load-line measurement reads it
    path = os.path.join(folder, "drain.txt")
    with open(path) as handle:
        header, rest = handle.readline(), handle.read()
    if header.split() != ["time", "v(xdut.d)", "stack"]:
        raise BenchError(f"{path} has the header {header.strip()}")
    with open(path, "w") as handle:
        handle.write("time v(xdut.d) i(stack)\n" + rest)
    return folder


def fourier_figures(folder):
    waves = fourier.read_waves(os.path.join(folder, "waves.txt"))
    figures = fourier.measure(waves, FIRST, LAST)
    change = fourier.settling_db(waves, LAST)
    if abs(change) > fourier.SETTLE_DB:
        raise BenchError(f"the output in {folder} moved {change:+.3f} dB over the last cycles, so it has not settled")
    return figures


def device_terms(setting):
    """Switch device and drain terms at this corner, on the schematic, for the load line's C_out."""
    folder = os.path.join(setting.folder, "terms")
    paths = []
    for bench in ("switch_op", "switch_drain"):
        deck = f"* switch {bench} at the corner\n.include {setting.header}\n.include {os.path.abspath('spice/jabifa_switch.spice')}\n" \
            + open(f"benches/{bench}.sp").read().split("\n", 1)[1].replace('.include "../spice/jabifa_switch.spice"', "")
        run_deck(folder, bench, deck)
        paths.append(os.path.join(folder, f"{bench}.log"))
    return loadline.output_capacitance(*paths)


def emit(lines):
    print("\n".join(lines), flush=True)


def transistor_figures(setting):
    """The transistors on the acceptance harness, and their load line against the devices' own C_out."""
    log("running the transistors")
    folder = transistor_run(setting)
    extracted = fourier_figures(folder)
    emit([f"extracted_{name} = {value:.4f}" for name, value in extracted.items()])
    c_out = device_terms(setting)
    drain = loadline.read_waves(os.path.join(folder, "drain.txt"))
    line = loadline.measure(*drain, c_out, FIRST, LAST)
    emit([f"load_c_out_pf = {1e12 * c_out:.4f}", f"load_resistance_ohm = {line.resistance_ohm:.2f}",
          f"load_phase_deg = {line.phase_deg:.2f}", f"knee_v = {line.knee_v:.4f}", f"knee_ma = {1e3 * line.knee_a:.3f}"])
    return extracted


def model_figures(setting):
    """Fit the model's parameters from block runs at this point, and run it on the acceptance harness."""
    log(f"fitting at vdd {setting.vdd} V, range {setting.range}, drive {setting.drive} dBm")
    parameters, measured, vcas = driver_parameters(setting)
    level = parameters["gate_level"] * setting.vdd
    droop, settled = forced_drain(setting, vcas, level, measured)
    switch, quality = switch_parameters(setting, vcas, level, droop)
    quality.update({f"droop_{name}_v": value for name, value in droop.items()})
    switch["r_loss"], excess = loss_resistance(setting, switch, settled)
    quality["forced_excess_mw"] = 1e3 * excess
    parameters.update(switch)
    parameters.update(network_parameters(setting))
    with open(os.path.join(setting.folder, "parameters.txt"), "w") as handle:
        for name, value in sorted(parameters.items()):
            handle.write(f"{name} = {value:.6g}\n")

    log("running the model")
    model = fourier_figures(model_run(setting, parameters))
    lines = [f"model_{name} = {value:.4f}" for name, value in model.items()]
    lines += [f"gate_{name}_duty_pct = {100 * measured[name][2]:.2f}" for name in "ab"]
    lines += [f"{name} = {value:.4f}" for name, value in quality.items()]
    emit(lines)
    return model


def main():
    try:
        setting = setting_from_environment()
        with open(os.path.join(setting.folder, "point.txt"), "w") as handle:
            handle.write(f"corner = {os.environ.get('SIGNOFF_CORNER', '')}\nrange = {setting.range}\n"
                         f"drive = {setting.drive}\nvdd = {setting.vdd}\ntemp = {os.environ.get('SIGNOFF_TEMP', '')}\n")

        # run the transistors first, so that a point where the model cannot be fitted keeps their figures
        extracted = transistor_figures(setting) if setting.transistors else None
        model = model_figures(setting)
        if extracted:
            emit([f"pout_error_db = {abs(model['pout_dbm'] - extracted['pout_dbm']):.4f}"])
    except (BenchError, MeasurementError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
