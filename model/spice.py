import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model.tank import Coil

DEVICE_PREFIX = "sky130_fd_pr__"
UNNAMED_PREFIX = "net_"
TANK_NETS = ("tankp", "tankn")
BANK_BITS = (3, 2, 1, 0)


class ModelInputError(RuntimeError):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ModelInputError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def subckt_body(text, name):
    ports, body, inside = None, [], False
    for line in logical_lines(text):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt" and len(tokens) > 1 and tokens[1] == name:
            ports = [token for token in tokens[2:] if "=" not in token]
            inside = True
        elif keyword == ".ends" and inside:
            return ports, body
        elif inside:
            body.append(line)
    raise ModelInputError(f"no complete subcircuit {name}")


def element_nodes(line):
    tokens = line.split()
    kind = tokens[0][0].lower()
    if kind == "x":
        for index, token in enumerate(tokens[1:], start=1):
            if token.startswith(DEVICE_PREFIX):
                return tokens[1:index]
        raise ModelInputError(f"instance of no kit device: {line}")
    if kind in "crlvi":
        return tokens[1:3]
    if kind == "k":
        return []
    raise ModelInputError(f"element the model does not read: {line}")


def with_nodes(line, nodes):
    tokens = line.split()
    return " ".join([tokens[0], *nodes, *tokens[1 + len(nodes):]])


# parts of the extracted core

@dataclass
class Block:
    name: str
    ports: list
    lines: list

    def subckt(self):
        return "\n".join([f".subckt {self.name} {' '.join(self.ports)}", *self.lines,
                          f".ends {self.name}"])


def unnamed_reach(body, nets):
    """Unnamed nets that devices join to a block, such as the joints of a split resistor."""
    reached = set(nets)
    grown = True
    while grown:
        grown = False
        for line in body:
            if line[0].lower() != "x":
                continue
            nodes = element_nodes(line)
            if set(nodes) & reached:
                for node in nodes:
                    if node.startswith(UNNAMED_PREFIX) and node not in reached:
                        reached.add(node)
                        grown = True
    return reached - set(nets)


BANK_DRIVER_NETS = ("gate", "bias", "clear", "late", "edge", "sharp", "drive", "drop")


def bank_nets(bit):
    return {f"bit{bit}_p", f"bit{bit}_n"} | {f"{name}{bit}" for name in BANK_DRIVER_NETS}


def split_core(netlist_text, core="vco_core"):
    """Cut the extracted core into the varactor, the bank bits, the fixed part and the rest.

    A block owns its named nets and the unnamed nets that its devices reach. An element
    joins the first block whose own nets it touches. Its other nets keep their
    names where they are block ports and go to vss otherwise, which is exact for the
    parasitic capacitors that make up nearly all such cases.
    """
    ports, body = subckt_body(netlist_text, core)
    groups = [("model_varactor", {"varp", "varn"}, ["tankp", "tankn", "vtune", "vvar", "vss"])]
    for bit in BANK_BITS:
        groups.append((f"model_bit{bit}", bank_nets(bit),
                       ["tankp", "tankn", f"bank{bit}", "vbank", "vdd", "vss"]))
    for _, nets, _ in groups:
        missing = nets - {node for line in body for node in element_nodes(line)}
        if missing:
            raise ModelInputError(f"{core} has no net {', '.join(sorted(missing))}")
        nets |= unnamed_reach(body, nets)

    blocks = {name: Block(name, block_ports, []) for name, _, block_ports in groups}
    fixed = Block("model_fixed", ["tankp", "tankn", "vss"], [])
    rest = []
    fixed_nets = set(TANK_NETS) | {"vss", "vdd"}
    for line in body:
        nodes = element_nodes(line)
        owner = next(((name, nets) for name, nets, _ in groups if set(nodes) & nets), None)
        if owner is not None:
            block = blocks[owner[0]]
            mapped = [node if node in owner[1] or node in block.ports else "vss"
                      for node in nodes]
            block.lines.append(with_nodes(line, mapped))
        elif set(nodes) <= fixed_nets and set(nodes) & set(TANK_NETS):
            mapped = ["vss" if node == "vdd" else node for node in nodes]
            fixed.lines.append(with_nodes(line, mapped))
        else:
            rest.append(line)
    if not fixed.lines:
        raise ModelInputError(f"{core} has no fixed or parasitic element on the tank")
    active = Block("model_active", ports, rest)
    return active, [blocks[name] for name, _, _ in groups], fixed


# lumped coils

COIL_LINE = re.compile(r"^(\w+)\s+(\S+)\s+(\S+)\s+(\S+)$")


def spice_number(token):
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
             "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", token.lower())
    if not match:
        raise ModelInputError(f"not a number: {token!r}")
    return float(match.group(1)) * scale.get(match.group(2) or "", 1.0)


def read_coil(path, name):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelInputError(f"cannot read coil {name}: {error}") from None
    _, body = subckt_body(text, name)
    values = {}
    for line in body:
        tokens = line.split()
        values[tokens[0].lower()] = tokens
    try:
        series = spice_number(values["rsp"][3])
        half = spice_number(values["lp"][3])
        coupling = spice_number(values["kpn"][3])
        parallel = spice_number(values["rpp"][3])
    except (KeyError, IndexError):
        raise ModelInputError(f"coil {name} lacks rsp, lp, kpn or rpp") from None
    if min(series, half, parallel) <= 0 or not 0 <= coupling < 1:
        raise ModelInputError(f"coil {name} has values out of range")
    return Coil(series, half, coupling, parallel)


# the macro at top level

# Every bias pin of the core, and the L3 centre tap, reaches its block through a 0 V source,
# so that a run can push it or refer noise to it. The node on the core's side is NAME_core
# (the tap's NAME_coil).
PUSH_PINS = ("vtail", "vsink", "vgate", "vvar", "vbank")
RF_TAP = "vrf"


def push_node(pin):
    return f"{pin}_coil" if pin == RF_TAP else f"{pin}_core"


def push_source(pin):
    return f"vpush_{pin}"


@dataclass
class Macro:
    body: list
    routes: str
    coil_files: list

    def lines(self, core_ports, tank_coil=True, core="vco_core", waveforms=None):
        """The top level with a push source on each bias pin; waveforms replace their 0 V."""
        waveforms = waveforms or {}
        unknown = set(waveforms) - set(PUSH_PINS) - {RF_TAP}
        if unknown:
            raise ModelInputError(f"no push source for {', '.join(sorted(unknown))}")
        missing = [pin for pin in PUSH_PINS if pin not in core_ports]
        if missing:
            raise ModelInputError(f"the core has no pin {', '.join(missing)}")
        out, nets = [], {}
        for line in self.body:
            tokens = [("0" if token == "vss" else token) for token in line.split()]
            name = tokens[0].lower()
            if name == "xtank" and not tank_coil:
                continue
            if name == "xcore":
                tokens[-1] = core
                for pin in PUSH_PINS:
                    position = 1 + core_ports.index(pin)
                    nets[pin], tokens[position] = tokens[position], push_node(pin)
            if tokens[-1] == "coil_rfnr":
                nets[RF_TAP], tokens[-2] = tokens[-2], push_node(RF_TAP)
            out.append(" ".join(re.sub(r"\{noise_rms\}", "0", token) for token in tokens))
        if set(nets) != set(PUSH_PINS) | {RF_TAP}:
            raise ModelInputError("the top level lacks the core or the L3 coil")
        for pin, net in nets.items():
            source = waveforms.get(pin, "dc 0 ac 1")
            out.append(f"{push_source(pin)} {push_node(pin)} {net} {source}")
        return out


def read_macro(root):
    root = Path(root)
    try:
        text = (root / "spice" / "vco.spice").read_text()
    except OSError as error:
        raise ModelInputError(f"cannot read the top level: {error}") from None
    _, body = subckt_body(text, "vco")
    _, routes = subckt_body(text, "vco_routes")
    route_ports, _ = subckt_body(text, "vco_routes")
    routes_text = "\n".join([f".subckt vco_routes {' '.join(route_ports)}", *routes,
                             ".ends vco_routes"])
    coils = [root / "spice" / "coil_tank.spice", root / "spice" / "coil_rfnr.spice"]
    for path in coils:
        if not path.is_file():
            raise ModelInputError(f"missing coil model {path}")
    return Macro(body, routes_text, coils)


def pin_lines(root):
    path = Path(root) / "bench" / "macro_pins.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelInputError(f"cannot read the pin harness: {error}") from None
    lines = []
    for line in logical_lines(text):
        tokens = line.split()
        if tokens[0].lower() == ".include":
            lines.append(f".include {path.parent / tokens[1]}")
        elif tokens[0].lower() != "xvco":
            lines.append(line)
    return lines


def drive_lines(code, range_high, vtune, vdd_expression="{vdd}"):
    bits = [(code >> bit) & 1 for bit in BANK_BITS]
    lines = ["vdd vdd 0 {vdd}", "vref vref 0 {vdd}", f"ven en_drive 0 {vdd_expression}",
             f"vrange range_drive 0 {vdd_expression if range_high else 0}"]
    for bit, level in zip(BANK_BITS, bits):
        lines.append(f"vb{bit} b{bit}_drive 0 {vdd_expression if level else 0}")
    lines.append(f"vvt vt_drive 0 {vtune:.6g}")
    return lines


# ngspice runs and their output

def run_ngspice(deck_path, timeout_s):
    deck_path = Path(deck_path)
    log = deck_path.with_suffix(".log")
    try:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent,
                                capture_output=True, text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise ModelInputError(f"{deck_path.name}: ngspice ran past {timeout_s} s") from None
    except OSError as error:
        raise ModelInputError(f"cannot start ngspice: {error}") from None
    log.write_text(result.stdout + result.stderr)
    text = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^\s*Error", text, re.MULTILINE) \
            or "simulation(s) aborted" in text or "Timestep too small" in text:
        tail = "\n".join(text.strip().splitlines()[-5:])
        raise ModelInputError(f"{deck_path.name} failed (log {log}):\n{tail}")
    return text


def read_columns(path, names, scale="time"):
    path = Path(path)
    try:
        with path.open() as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ModelInputError(f"missing block simulation output {path}: {error}") from None
    if not header or not rows:
        raise ModelInputError(f"empty block simulation output {path}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise ModelInputError(f"garbled block simulation output {path}") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise ModelInputError(f"garbled block simulation output {path}")
    columns = {}
    for name in [scale, *names]:
        matches = [index for index, label in enumerate(header) if label == name]
        if not matches:
            raise ModelInputError(f"{path} has no column {name}")
        columns[name] = data[:, matches[0]]
    if not np.all(np.isfinite(data)):
        raise ModelInputError(f"non-finite values in {path}")
    return columns


def read_printed(text, name):
    match = re.search(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE)
    if not match:
        raise ModelInputError(f"ngspice printed no {name}")
    try:
        return float(match.group(1))
    except ValueError:
        raise ModelInputError(f"ngspice printed {name} = {match.group(1)!r}") from None


# noise generators of single devices

def gate_group(netlist_text, gate_nets, core="vco_core"):
    """Lower-case names of the core's transistors whose gate is on one of gate_nets, and of the
    resistors on those nets, the joints of split resistors included."""
    _, body = subckt_body(netlist_text, core)
    nets = set(gate_nets) | unnamed_reach(body, set(gate_nets))
    names = []
    for line in body:
        tokens = line.split()
        if tokens[0][0].lower() != "x":
            continue
        nodes = element_nodes(line)
        model = tokens[1 + len(nodes)]
        if ("fet" in model and nodes[1] in gate_nets) or ("res_" in model and set(nodes) & nets):
            names.append(tokens[0].lower())
    return names


def generator_psd(vectors, instances, parent="xcore"):
    """Summed output PSD of every noise generator of the given instances of parent.

    ngspice names a device's total like its generators (m.xcore.x20.msky130_fd_pr__nfet_01v8
    and its .id; r.xcore.x47.x0.rbody and its _thermal), so a name that another one extends
    is a total and is left out.
    """
    if not instances:
        raise ModelInputError("no device to read the noise of")
    total = 0.0
    for instance in instances:
        marker = f".{parent}.{instance}."
        names = [name for name in vectors
                 if name.startswith(("onoise.", "onoise_")) and marker in name]
        if not names:
            raise ModelInputError(f"the noise plot has no generator of {parent}.{instance}")
        leaves = [name for name in names
                  if not any(other.startswith((name + ".", name + "_")) for other in names)]
        total = total + sum(np.asarray(vectors[name]) ** 2 for name in leaves)
    return total


def read_raw(path):
    """Real vectors of an ASCII raw file, by name."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ModelInputError(f"missing noise output {path}: {error}") from None
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + number].split()[1] for number in range(count)]
        values = [line.split()[-1] for line in lines[lines.index("Values:") + 1:] if line.strip()]
        data = np.array(values, dtype=float)
    except (StopIteration, ValueError, IndexError):
        raise ModelInputError(f"garbled noise output {path}") from None
    if data.size != count * points or not np.all(np.isfinite(data)):
        raise ModelInputError(f"garbled noise output {path}")
    data = data.reshape(points, count)
    return {name: data[:, number] for number, name in enumerate(names)}
