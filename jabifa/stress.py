"""Terminal voltage stress of a block's transistors"""

import argparse
import os
import re
import sys
from collections import Counter

import numpy as np
from spicelib import RawRead

TRANSISTORS = ("sky130_fd_pr__nfet", "sky130_fd_pr__pfet")
TERMINALS = "dgsb"
PAIRS = ((0, 1), (0, 2), (0, 3), (1, 2), (1, 3), (2, 3))
GROUND = "0"
HEADER = ("title", "date", "plotname", "flags", "no. variables", "no. points")
SHOWN = 5


class StressError(Exception):
    pass


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise StressError(message)


def read_raw(path):
    """Time and node voltages of an ngspice raw file (binary or ascii, real data), by lower-case node name. spicelib
    reads the file; the checks here are those that it does not make itself."""
    raw = _spicelib(path, lambda: RawRead(path, traces_to_read=None, dialect="ngspice", verbose=False))

    # check the header as spicelib read it
    if not raw.plots:
        raise StressError(f"{path}: the header ends before Binary: or Values:")
    if len(raw.plots) > 1:
        raise StressError(f"{path} holds {len(raw.plots)} runs, not one")
    plot = raw.plots[0]
    header = plot.header[:plot.header.index("Variables:")]
    if unreadable := [line for line in header if ":" not in line]:
        raise StressError(f"{path}: unreadable header line '{unreadable[0][:60]}'")
    fields = {key.lower(): value for key, value in plot.get_raw_properties().items()}
    if missing := [key for key in HEADER if key not in fields]:
        raise StressError(f"{path}: the header lacks {', '.join(missing)}")
    flags = fields["flags"].lower().split()
    if "complex" in flags:
        raise StressError(f"{path} holds complex data, not a transient run")
    if "real" not in flags or not set(flags) <= {"real", "padded", "unpadded"}:
        raise StressError(f"{path}: unknown flags '{fields['flags']}'")
    count, points, names = plot.nVariables, plot.nPoints, plot.get_trace_names()
    if points < 1:
        raise StressError(f"{path} holds no points")
    if len(names) != count:
        raise StressError(f"{path}: {len(names)} variables listed, not {count}")
    for index, line in enumerate(plot.header[len(header) + 1:-1]):
        if line.split()[:1] != [str(index)]:
            raise StressError(f"{path}: variable {index} is not listed")
    if count < 2 or names[0].lower() != "time":
        raise StressError(f"{path} is not a transient run: its scale is {names[0] if names else 'missing'}")
    if twice := sorted(name for name, times in Counter(name.lower() for name in names).items() if times > 1):
        raise StressError(f"{path} lists {twice[0]} twice")

    # spicelib reads the points that the header declares and passes over what follows them
    data = _data(path)
    if plot.raw_type == "binary:":
        size = points * count * 8
        if len(data) < size:
            raise StressError(f"{path} is truncated: {len(data)} of {size} data bytes")
        if len(data) > size:
            raise StressError(f"{path} holds {len(data) - size} bytes after its data")
    elif len(data.split()) != points * (count + 1):
        raise StressError(f"{path} holds {len(data.split())} words of values, not {points * (count + 1)}")

    # read the values, as they are: spicelib's get_wave() returns the magnitude of time
    _spicelib(path, lambda: plot.read_trace_data(names))
    traces = [plot.get_trace(name) for name in names]
    if traces[0].whattype.lower() != "time":
        raise StressError(f"{path} is not a transient run: its scale is a {traces[0].whattype}")
    if any(trace.data.dtype != np.float64 for trace in traces):
        raise StressError(f"{path}: spicelib read values that are not real doubles")
    if not all(np.all(np.isfinite(trace.data)) for trace in traces):
        raise StressError(f"{path}: a value is not finite")
    time = np.asarray(traces[0].data)
    if np.any(np.diff(time) < 0):
        raise StressError(f"{path}: time runs backwards")

    # name the node voltages
    voltages = {}
    for trace in traces[1:]:
        if trace.whattype.lower() != "voltage":
            continue
        name = trace.name.lower()
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        if node in voltages:
            raise StressError(f"{path} holds the node {node} twice")
        voltages[node] = np.asarray(trace.data)
    return time, voltages


def _spicelib(path, read):
    """What spicelib reads, or a StressError with its reason on one line."""
    try:
        return read()
    except OSError as error:
        raise StressError(f"cannot read {path}: {error.strerror}") from None
    except KeyError as error:
        # spicelib looks the header's fields up without a check
        raise StressError(f"{path}: the header lacks {error.args[0]}") from None
    except Exception as error:
        # its own errors, and Python's and numpy's on what it parses without a check: garbled values or counts
        reason = " ".join(str(error).split()).removeprefix("Invalid RAW file. ")
        raise StressError(f"{path}: spicelib cannot read it: {reason[:200]}") from None


def _data(path):
    """The bytes after the header's line Binary: or Values:, where spicelib starts to read."""
    try:
        with open(path, "rb") as handle:
            while line := handle.readline():
                if line.rstrip(b"\r\n").lower() in (b"binary:", b"values:"):
                    return handle.read()
    except OSError as error:
        raise StressError(f"cannot read {path}: {error.strerror}") from None
    raise StressError(f"{path}: the header ends before Binary: or Values:")


def _lines(path, title=False):
    """Lines of a SPICE file with continuations joined and comments removed."""
    try:
        with open(path) as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise StressError(f"cannot read {path}: {getattr(error, 'strerror', None) or 'not text'}") from None
    lines = []
    for line in text.splitlines()[1 if title else 0:]:
        line = re.sub(r"(^|\s)[$;].*", "", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise StressError(f"{path}: a continuation line has nothing to continue")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def _instance(line):
    """Name, nodes and subcircuit of an X line."""
    words = re.sub(r"\s*=\s*", "=", line).split()
    cut = next((index for index, word in enumerate(words) if "=" in word or word == "params:"), len(words))
    if cut < 3:
        raise StressError(f"'{line}' names no nodes and subcircuit")
    return words[0], words[1:cut - 1], words[cut - 1]


class Netlist:
    """Subcircuits and global nodes of a SPICE file and the files that it includes."""

    def __init__(self, path):
        self.subcircuits, self.globals = {}, set()
        self._read(path, ())

    def _read(self, path, parents):
        path = os.path.abspath(path)
        if path in parents:
            raise StressError(f"{path} includes itself")
        inside, control = None, False
        for line in _lines(path):
            words = line.split()
            first = words[0].lower()

            # skip control blocks and the kit's libraries
            if first == ".control" or control:
                control = first != ".endc"
                continue
            if first == ".end":
                break
            if first == ".lib":
                continue

            # read included files in place
            if first in (".include", ".inc"):
                if len(words) < 2:
                    raise StressError(f"{path}: '{line}' names no file")
                name = os.path.expandvars(words[1].strip("'\""))
                other = os.path.join(os.path.dirname(path), name)
                if not os.path.exists(other):
                    raise StressError(f"{path}: the included file {name} is not there")
                if inside is not None:
                    raise StressError(f"{path}: '{line}' stands inside the subcircuit {inside}")
                self._read(other, (*parents, path))
                continue

            # ngspice lowers the case of names
            line = line.lower()
            words = line.split()
            if first == ".global":
                self.globals.update(words[1:])
            elif first == ".subckt":
                if inside is not None:
                    raise StressError(f"{path}: the subcircuit {words[1]} is defined inside {inside}")
                if len(words) < 2:
                    raise StressError(f"{path}: '{line}' names no subcircuit")
                inside = words[1]
                ports = re.sub(r"\s*=\s*", "=", line).split()[2:]
                ports = ports[:next((index for index, word in enumerate(ports) if "=" in word or word == "params:"),
                                    len(ports))]
                body = []

                # ngspice keeps the first definition of a subcircuit
                self.subcircuits.setdefault(inside, (ports, body))
            elif first == ".ends":
                if inside is None:
                    raise StressError(f"{path}: .ends outside a subcircuit")
                inside = None
            elif inside is not None:
                body.append(line)
        if inside is not None:
            raise StressError(f"{path}: the subcircuit {inside} has no .ends")


def deck_instance(path, instance):
    """Nodes and subcircuit of the instance at the deck's top level, in the deck's own lines (as signoff writes
    run.sp, with the bench's included files read in). ngspice reads the first line as the title."""
    inside, control = False, False
    for line in _lines(path, title=True):
        line = line.lower()
        first = line.split()[0]
        if first == ".control" or control:
            control = first != ".endc"
        elif first == ".subckt":
            inside = True
        elif first == ".ends":
            inside = False
        elif not inside and first == instance:
            _, nodes, subcircuit = _instance(line)
            return [GROUND if node in ("0", "gnd") else node for node in nodes], subcircuit
    raise StressError(f"{path} has no instance {instance} at its top level")


def block_transistors(netlist, top, deck_nodes, instance, block):
    """Every transistor of the block instance of the top subcircuit, with the nodes of its terminals d, g, s, b as
    the raw file names them."""
    if top not in netlist.subcircuits:
        raise StressError(f"the netlist defines no subcircuit {top}")
    body, scope = _scope(netlist, top, deck_nodes, instance)
    lines = [line for line in body if line.split()[0] == block]
    if not lines:
        raise StressError(f"{top} has no instance {block}")
    _, nodes, subcircuit = _instance(lines[0])
    devices = []
    _walk(netlist, subcircuit, [_node(netlist, node, instance, scope) for node in nodes], f"{instance}.{block}",
          devices, (top,))
    if not devices:
        raise StressError(f"{instance}.{block} holds no transistor")
    return devices


def _scope(netlist, subcircuit, nodes, instance):
    """The subcircuit's body and its ports mapped onto the instance's nodes."""
    ports, body = netlist.subcircuits[subcircuit]
    if len(nodes) != len(ports):
        raise StressError(f"{instance} has {len(nodes)} nodes, and {subcircuit} has {len(ports)} ports")
    return body, dict(zip(ports, nodes))


def _node(netlist, node, prefix, scope):
    if node in ("0", "gnd"):
        return GROUND
    if node in netlist.globals:
        return node
    return scope.get(node, f"{prefix}.{node}")


def _walk(netlist, subcircuit, nodes, prefix, devices, parents):
    """Add the transistors of one instance and of the project's subcircuits below it. The kit's other devices
    (resistors, capacitors) are passed over."""
    if subcircuit in parents:
        raise StressError(f"the subcircuit {subcircuit} instantiates itself")
    if subcircuit not in netlist.subcircuits:
        raise StressError(f"the subcircuit {subcircuit} of {prefix} is not defined")
    body, scope = _scope(netlist, subcircuit, nodes, prefix)
    for line in body:
        if line[0] == "m":
            raise StressError(f"{subcircuit}: '{line}' is a bare MOSFET, and the kit's transistors are subcircuits")
        if line[0] != "x":
            continue
        name, terminals, model = _instance(line)
        terminals = [_node(netlist, node, prefix, scope) for node in terminals]
        if model.startswith(TRANSISTORS):
            if len(terminals) != 4:
                raise StressError(f"{subcircuit}: '{line}' has {len(terminals)} terminals, not 4")
            devices.append((f"{prefix}.{name}", terminals))
        elif model in netlist.subcircuits:
            _walk(netlist, model, terminals, f"{prefix}.{name}", devices, (*parents, subcircuit))
        elif not model.startswith("sky130_"):
            raise StressError(f"{subcircuit}: the subcircuit {model} of {name} is not defined")


def stress(time, voltages, devices):
    """(peak, device, pair, time of the peak) of every device, worst first."""
    missing = sorted({node for _, nodes in devices for node in nodes if node != GROUND and node not in voltages})
    if missing:
        more = f" and {len(missing) - SHOWN} more" if len(missing) > SHOWN else ""
        raise StressError(f"the raw file lacks {len(missing)} terminal node{'s' * (len(missing) > 1)}: "
                          f"{', '.join(missing[:SHOWN])}{more}")
    zero = np.zeros_like(time)
    rows = []
    for name, nodes in devices:
        waves = [zero if node == GROUND else voltages[node] for node in nodes]
        worst = (-1.0, "", 0.0)
        for first, second in PAIRS:
            difference = np.abs(waves[first] - waves[second])
            index = int(np.argmax(difference))
            if difference[index] > worst[0]:
                worst = (float(difference[index]), TERMINALS[first] + "-" + TERMINALS[second], float(time[index]))
        rows.append((worst[0], name, worst[1], worst[2]))
    return sorted(rows, key=lambda row: -row[0])


def main(argv=None):
    parser = _Parser(description="Peak voltage across any two terminals of every transistor of one block.")
    parser.add_argument("raw", nargs="?", help="ngspice raw file of the run (default: stress.raw in $SIGNOFF_DIR)")
    parser.add_argument("--deck", help="deck that instantiates the top (default: run.sp in $SIGNOFF_DIR)")
    parser.add_argument("--top", default="spice/jabifa_top.spice", help="netlist of the top subcircuit")
    parser.add_argument("--instance", default="xdut", help="instance of the top subcircuit in the deck")
    parser.add_argument("--block", required=True, help="instance of the block in the top subcircuit")
    parser.add_argument("--name", required=True, help="name of the printed figure")
    try:
        arguments = parser.parse_args(argv)
        if not re.fullmatch(r"[a-z_]\w*", arguments.name, re.I):
            raise StressError(f"'{arguments.name}' is no figure name")
        folder = os.environ.get("SIGNOFF_DIR", ".")
        raw = arguments.raw or os.path.join(folder, "stress.raw")
        deck = arguments.deck or os.path.join(folder, "run.sp")
        instance, block = arguments.instance.lower(), arguments.block.lower()

        # map the block's transistors onto the deck's nodes
        deck_nodes, top = deck_instance(deck, instance)
        devices = block_transistors(Netlist(arguments.top), top, deck_nodes, instance, block)

        # take each device's peak over the run
        time, voltages = read_raw(raw)
        print(f"{raw}: {len(voltages)} node voltages over {len(time)} points to {1e9 * time[-1]:.3f} ns, "
              f"{len(devices)} transistors in {instance}.{block}", file=sys.stderr)
        rows = stress(time, voltages, devices)
    except StressError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    for peak, name, pair, moment in rows[:SHOWN]:
        print(f"  {name:32} {pair}  {peak:.4f} V at {1e9 * moment:.4f} ns", file=sys.stderr)
    print(f"{arguments.name} = {rows[0][0]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
