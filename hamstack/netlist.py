import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from hamstack import MeasureError

NPN_MODEL = "npn13g2"
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
GLOBAL_NODES = {"0", "gnd"}
KIT_LEAVES = {
    "npn13g2", "npn13g2_5t", "npn13g2l", "npn13g2l_5t", "npn13g2v", "npn13g2v_5t",
    "rppd", "rsil", "rhigh", "cap_cmim", "cap_rfcmim",
    "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos", "sg13_hv_svaricap",
    "dantenna", "dpantenna", "schottky_nbl1", "pnpmpa", "ntap1", "ptap1",
}
MAX_DEPTH = 32


class NetlistError(MeasureError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    collector: str
    base: str
    emitter: str
    substrate: str
    nx: str


@dataclass(frozen=True)
class MosDevice:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str


@dataclass
class Subcircuit:
    name: str
    ports: list
    lines: list


@dataclass
class Netlist:
    subcircuits: dict
    top: list
    global_nodes: set


# READING
def strip_comment(line):
    line = line.split(";", 1)[0]
    match = re.search(r"(^|\s)\$(\s|$)", line)
    if match:
        line = line[:match.start()]
    return line.rstrip()


def tokenize(line):
    line = re.sub(r"\s*=\s*", "=", line)
    return re.findall(r"(?:\{[^}]*\}|'[^']*'|\"[^\"]*\"|[^\s{'\"])+", line)


def logical_lines(path, is_deck):
    try:
        raw = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: cannot read ({error})") from error
    first = 1
    if is_deck:
        raw = raw[1:]  # title line
        first = 2

    joined = []
    for number, line in enumerate(raw, first):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        text = strip_comment(stripped)
        if text.startswith("+"):
            if not joined:
                raise NetlistError(f"{path}:{number}: continuation line with nothing to continue")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + text[1:].strip())
        elif text:
            joined.append((f"{path}:{number}", text))
    return joined


def expand(path, is_deck=True, depth=0):
    if depth > MAX_DEPTH:
        raise NetlistError(f"{path}: includes nest deeper than {MAX_DEPTH}")
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")

    lines = []
    in_control = False
    for origin, text in logical_lines(path, is_deck):
        words = text.split(None, 1)
        keyword = words[0].lower()
        if keyword == ".control":
            in_control = True
        elif keyword == ".endc":
            in_control = False
        elif in_control:
            continue
        elif keyword in (".include", ".inc"):
            if len(words) < 2:
                raise NetlistError(f"{origin}: .include without a file")
            included = path.parent / os.path.expandvars(words[1].strip().strip("'\""))
            if not included.is_file():
                raise NetlistError(f"{origin}: included file {included} not found")
            lines += expand(included, is_deck=False, depth=depth + 1)
        elif keyword == ".end":
            break
        else:
            lines.append((origin, text.lower()))
    return lines


def read_netlist(deck):
    subcircuits = {}
    top = []
    global_nodes = set(GLOBAL_NODES)
    stack = []
    for origin, text in expand(deck):
        tokens = tokenize(text)
        keyword = tokens[0]
        if keyword == ".subckt":
            if len(tokens) < 2:
                raise NetlistError(f"{origin}: .subckt without a name")
            ports = [token for token in tokens[2:] if "=" not in token and token != "params:"]
            stack.append(Subcircuit(tokens[1], ports, []))
        elif keyword == ".ends":
            if not stack:
                raise NetlistError(f"{origin}: .ends without .subckt")
            subcircuit = stack.pop()
            previous = subcircuits.get(subcircuit.name)
            if previous is not None and [line for _, line in previous.lines] != [line for _, line in subcircuit.lines]:
                raise NetlistError(f"{origin}: subcircuit {subcircuit.name} is defined twice, differently")
            subcircuits[subcircuit.name] = subcircuit
        elif keyword == ".global":
            global_nodes.update(tokens[1:])
        elif stack:
            stack[-1].lines.append((origin, tokens))
        else:
            top.append((origin, tokens))
    if stack:
        raise NetlistError(f"{deck}: .subckt {stack[-1].name} has no .ends")
    return Netlist(subcircuits, top, global_nodes)


# FLATTENING
def split_instance(origin, tokens):
    positional = []
    for token in tokens[1:]:
        if "=" in token or token == "params:":
            break
        positional.append(token)
    if len(positional) < 2:
        raise NetlistError(f"{origin}: instance {tokens[0]} has no model")
    parameters = dict(token.split("=", 1) for token in tokens[1 + len(positional):] if "=" in token)
    return positional[:-1], positional[-1], parameters


def kit_instances(netlist):
    """Every kit device of the flattened deck, in netlist order, named and wired as ngspice names them.

    Yields (origin, name, model, nodes, parameters).
    """
    found = []

    def visit(lines, prefix, node_map, depth):
        if depth > MAX_DEPTH:
            raise NetlistError(f"subcircuits nest deeper than {MAX_DEPTH} at {prefix}")
        for origin, tokens in lines:
            if not tokens[0].startswith("x"):
                continue
            nodes, model, parameters = split_instance(origin, tokens)
            name = f"{prefix}.{tokens[0]}" if prefix else tokens[0]
            mapped = [node_map.get(node, node if node in netlist.global_nodes or not prefix else f"{prefix}.{node}")
                      for node in nodes]

            if model in netlist.subcircuits:
                subcircuit = netlist.subcircuits[model]
                if len(mapped) != len(subcircuit.ports):
                    raise NetlistError(f"{origin}: {tokens[0]} has {len(mapped)} nodes, "
                                       f"{model} has {len(subcircuit.ports)} ports")
                visit(subcircuit.lines, name, dict(zip(subcircuit.ports, mapped)), depth + 1)
            elif model in KIT_LEAVES:
                found.append((origin, name, model, mapped, parameters))
            else:
                raise NetlistError(f"{origin}: {tokens[0]} uses {model}, which is neither defined nor a kit device")

    visit(netlist.top, "", {}, 0)
    return found


def npn_devices(netlist):
    """Every npn13G2 of the flattened deck, in netlist order."""
    devices = []
    for origin, name, model, nodes, parameters in kit_instances(netlist):
        if model == NPN_MODEL:
            if len(nodes) != 4:
                raise NetlistError(f"{origin}: {name.rpartition('.')[2]} has {len(nodes)} nodes, "
                                   f"npn13G2 takes C B E S")
            devices.append(Device(name, *nodes, parameters.get("nx", "1")))
    return devices


def mos_devices(netlist):
    """Every sg13_lv and sg13_hv MOS device of the flattened deck, in netlist order."""
    devices = []
    for origin, name, model, nodes, _ in kit_instances(netlist):
        if model in MOS_MODELS:
            if len(nodes) != 4:
                raise NetlistError(f"{origin}: {name.rpartition('.')[2]} has {len(nodes)} nodes, "
                                   f"{model} takes D G S B")
            devices.append(MosDevice(name, model, *nodes))
    return devices


def read_devices(deck):
    return npn_devices(read_netlist(deck))


def read_mos_devices(deck):
    return mos_devices(read_netlist(deck))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hamstack.netlist",
                                     description="List every npn13G2 and MOS device of a deck with its nodes.")
    parser.add_argument("deck", type=Path)
    args = parser.parse_args(argv)
    try:
        netlist = read_netlist(args.deck)
        devices = npn_devices(netlist)
        mos = mos_devices(netlist)
    except MeasureError as error:
        print(f"hamstack.netlist: {error}", file=sys.stderr)
        return 1
    for device in devices:
        print(f"{device.name} {device.collector} {device.emitter} nx={device.nx}")
    for device in mos:
        print(f"{device.name} {device.model} d={device.drain} g={device.gate} s={device.source} b={device.bulk}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
