"""Tests of the transistor stress measurement"""

import math
import re

import numpy as np
import pytest

from jabifa import stress

TIME = np.arange(4001) * 1e-12
GATE = 0.6 + np.sin(2 * math.pi * 1e9 * TIME)

TOP = """* stress test top
.include "block.spice"

.subckt top VDD VSS RFIN RFOUT
xblock RFIN RFOUT MID VDD VSS block
cwire MID VSS 1f
.ends top
"""

BLOCK = """* stress test block
.subckt core A B VSS
XCORE A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends core

.subckt block IN OUT MID VDD VSS
{devices}
.ends block
"""

DECK = """stress test deck
.lib nokit.lib tt
vsupply supply_dd 0 1.5
xdut supply_dd 0 rfin_pad rfout top
.control
run
write stress.raw
.endc
.end
"""

KNOWN = "XN1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=1\n+ l=0.15 $ gate to -0.4 V, drain at 1.65 V"


def nodes(**changes):
    """Deck nodes, and wrong nodes at the levels below with other values, so a mapping error shows in the figure."""
    flat = np.full_like(TIME, 0.0)
    voltages = {"supply_dd": flat + 1.5, "rfin_pad": GATE, "rfout": flat + 1.65, "xdut.mid": flat + 1.0,
                "xdut.xblock.local": flat + 0.2, "xdut.rfin": flat, "xdut.rfout": flat, "xdut.vdd": flat,
                "xdut.xblock.in": flat, "xdut.xblock.out": flat, "xdut.xblock.mid": flat}
    voltages.update(changes)
    return {name: value for name, value in voltages.items() if value is not None}


def write_raw(path, voltages, binary=True, time=TIME):
    """A raw file as ngspice-45 writes it, with a branch current among the node voltages."""
    names = ["time"] + [f"v({name})" for name in voltages] + ["i(vsupply)"]
    kinds = ["time"] + ["voltage"] * len(voltages) + ["current"]
    table = np.column_stack([time, *voltages.values(), np.full_like(TIME, -1e-3)])
    header = ["Title: * stress test deck", "Date: Thu Jan  1 00:00:00  2026", "Command: ngspice-45",
              "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
              f"No. Points: {len(TIME)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))]
    if binary:
        path.write_bytes("\n".join(header + ["Binary:"]).encode() + b"\n" + table.astype("<f8").tobytes())
    else:
        rows = [f" {index}" + "".join(f"\t{value:.15e}\n" for value in row) for index, row in enumerate(table)]
        path.write_text("\n".join(header + ["Values:"]) + "\n" + "\n".join(rows) + "\n")
    return path


def write_design(folder, devices=KNOWN, voltages=None, binary=True):
    (folder / "top.spice").write_text(TOP)
    (folder / "block.spice").write_text(BLOCK.format(devices=devices))
    (folder / "run.sp").write_text(DECK)
    write_raw(folder / "stress.raw", nodes() if voltages is None else voltages, binary)
    return ["--top", str(folder / "top.spice"), "--deck", str(folder / "run.sp"), str(folder / "stress.raw"),
            "--block", "xblock", "--name", "oxide_v"]


def measure(folder):
    deck_nodes, top = stress.deck_instance(folder / "run.sp", "xdut")
    devices = stress.block_transistors(stress.Netlist(folder / "top.spice"), top, deck_nodes, "xdut", "xblock")
    return stress.stress(*stress.read_raw(folder / "stress.raw"), devices)


# swap drain and gate too, so the peak reads the same in either direction
@pytest.mark.parametrize("binary", [True, False])
@pytest.mark.parametrize("device", [KNOWN, "XN1 IN OUT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15"])
def test_known_answer(tmp_path, binary, device):
    write_design(tmp_path, device, binary=binary)
    rows = measure(tmp_path)
    assert len(rows) == 1
    peak, name, pair, moment = rows[0]
    assert peak == pytest.approx(2.05, abs=1e-9)
    assert (name, pair) == ("xdut.xblock.xn1", "d-g")
    assert moment == pytest.approx(0.75e-9, abs=1e-15)


def test_nets_mapped_through_both_levels(tmp_path):
    write_design(tmp_path, KNOWN + "\nxsub MID LOCAL VSS core\nXP1 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15")
    deck_nodes, top = stress.deck_instance(tmp_path / "run.sp", "xdut")
    devices = stress.block_transistors(stress.Netlist(tmp_path / "top.spice"), top, deck_nodes, "xdut", "xblock")
    assert devices == [("xdut.xblock.xn1", ["rfout", "rfin_pad", "0", "0"]),
                       ("xdut.xblock.xsub.xcore", ["xdut.mid", "xdut.xblock.local", "0", "0"]),
                       ("xdut.xblock.xp1", ["rfout", "rfin_pad", "supply_dd", "supply_dd"])]


def test_nested_device_found(tmp_path, capsys):
    arguments = write_design(tmp_path, KNOWN + "\nxsub MID LOCAL VSS core",
                             nodes(**{"xdut.mid": np.full_like(TIME, 1.9), "xdut.xblock.local": np.full_like(TIME, -0.2)}))
    assert stress.main(arguments) == 0
    captured = capsys.readouterr()
    assert captured.out == "oxide_v = 2.1000\n"
    assert "xdut.xblock.xsub.xcore" in captured.err.split("\n")[1]


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_worst_device_in_either_place(tmp_path, order):
    devices = [KNOWN, "XN2 MID VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15",
               "XN3 VDD MID VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15"]
    write_design(tmp_path, "\n".join(devices[index] for index in order))
    rows = measure(tmp_path)
    assert [row[1] for row in rows] == ["xdut.xblock.xn1", "xdut.xblock.xn3", "xdut.xblock.xn2"]
    assert [row[0] for row in rows] == pytest.approx([2.05, 1.5, 1.0])


def test_ground_absent_from_the_file_reads_zero(tmp_path):
    write_design(tmp_path, "XG MID 0 gnd VSS sky130_fd_pr__pfet_01v8 w=1 l=0.15",
                 nodes(**{"xdut.mid": np.full_like(TIME, 1.7)}))
    assert measure(tmp_path)[0][:3] == (pytest.approx(1.7), "xdut.xblock.xg", "d-g")


def test_missing_node_fails(tmp_path, capsys):
    arguments = write_design(tmp_path, voltages=nodes(rfout=None))
    assert stress.main(arguments) == 1
    assert capsys.readouterr().err.endswith("\nstress: the raw file lacks 1 terminal node: rfout\n")


def test_truncated_binary_file_fails(tmp_path):
    arguments = write_design(tmp_path)
    path = tmp_path / "stress.raw"
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(stress.StressError, match="truncated"):
        stress.read_raw(path)
    assert stress.main(arguments) == 1


def test_garbled_ascii_value_fails(tmp_path):
    arguments = write_design(tmp_path, binary=False)
    path = tmp_path / "stress.raw"
    lines = path.read_text().split("\n")
    lines[300] = lines[300].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    word = lines[300].split()[-1]
    with pytest.raises(stress.StressError, match=f"cannot read it: .*'{re.escape(word)}'"):
        stress.read_raw(path)
    assert stress.main(arguments) == 1


def bent(values, index, value):
    values = values.copy()
    values[index] = value
    return values


# the checks that spicelib does not make: it reads such files without a word
SPOILED = {
    "node twice": (lambda data, binary: data.replace(b"v(rfout)", b"V(RFIN_PAD)", 1), "lists v\\(rfin_pad\\) twice"),
    "fewer points declared": (lambda data, binary: data.replace(b"No. Points: 4001", b"No. Points: 4000", 1),
                              "bytes after its data|words of values"),
    "bytes after the data": (lambda data, binary: data + (b"\0" * 8 if binary else b"\t1.0\n"),
                             "bytes after its data|words of values"),
    "two runs": (lambda data, binary: data + data, "holds 2 runs"),
    "scale not time": (lambda data, binary: data.replace(b"\t0\ttime\ttime", b"\t0\tfrequency\tfrequency", 1),
                       "not a transient run"),
    "date missing": (lambda data, binary: data.replace(b"Date: ", b"Dated ", 1), "the header lacks date"),
    "count missing": (lambda data, binary: data.replace(b"No. Points: 4001\n", b"", 1), "the header lacks No. Points"),
    "variable misnumbered": (lambda data, binary: data.replace(b"\t2\tv(", b"\t3\tv(", 1), "variable 2 is not listed"),
    "value not finite": (nodes(rfout=bent(np.full_like(TIME, 1.65), 7, np.nan)), "not finite"),
    # spicelib's get_wave() returns the magnitude of time
    "time backwards": (bent(TIME, 2, -TIME[2]), "time runs backwards"),
}


@pytest.mark.parametrize("binary", [True, False])
@pytest.mark.parametrize("spoil", SPOILED)
def test_spoiled_file_fails(tmp_path, capsys, binary, spoil):
    edit, reason = SPOILED[spoil]
    if callable(edit):
        arguments = write_design(tmp_path, binary=binary)
        path = tmp_path / "stress.raw"
        path.write_bytes(edit(path.read_bytes(), binary))
    elif isinstance(edit, dict):
        arguments = write_design(tmp_path, voltages=edit, binary=binary)
    else:
        arguments = write_design(tmp_path, binary=binary)
        write_raw(tmp_path / "stress.raw", nodes(), binary, time=edit)
    with pytest.raises(stress.StressError, match=reason):
        stress.read_raw(tmp_path / "stress.raw")
    assert stress.main(arguments) == 1
    err = capsys.readouterr().err
    assert err.count("\n") == 1 and re.match(f"stress: .*({reason})", err)


def test_complex_file_fails(tmp_path):
    write_design(tmp_path)
    path = tmp_path / "stress.raw"
    path.write_bytes(path.read_bytes().replace(b"Flags: real", b"Flags: complex", 1))
    with pytest.raises(stress.StressError, match="complex"):
        stress.read_raw(path)


def test_block_without_transistor_fails(tmp_path, capsys):
    arguments = write_design(tmp_path, "XR1 IN OUT VSS sky130_fd_pr__res_high_po w=1 l=1")
    assert stress.main(arguments) == 1
    assert capsys.readouterr().err == "stress: xdut.xblock holds no transistor\n"
