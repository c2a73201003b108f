#!/usr/bin/env python3
"""Current of each device on vr at balance, at 0, 27 and 70 C, from the pixel netlist that is simulated."""

import os
import re
import sys
from pathlib import Path

from netlist import NetlistError, logical_lines, printed_figures, run_deck

DEVICES = {"sg13_lv_nmos": ("d", "g", "s", "b"), "sg13_lv_pmos": ("d", "g", "s", "b"), "cap_cmim": ("plus", "minus")}
PIXEL = "pixel_core"
NET = "vr"
TEMPERATURES = (0, 27, 70)

# bench nodes of the pixel's ports: bias_gen enabled, the pixel in reset at 1 nA
PORT_NODES = {
    "vdd": "vdd", "vss": "0", "pd": "pd", "ack": "0", "hold": "vdd", "bias_en": "vdd", "vb_pr": "vb_pr",
    "vb_sf": "vb_sf", "vb_d": "vb_d", "vb_on": "vb_on", "vb_off": "vb_off", "req_on": "req_on", "req_off": "req_off",
}

# the copies see the pixel as armed at balance, with vd at vr's level and the reset switch off
# (rst_n high, rst low), which the pixel in reset cannot show
ARMED = {"vd": "bal", "rst_n": "vdd", "rst": "0"}

FIGURE = re.compile(r"^(vr_\w+|vsg_balance_\w+) = (\S+)$", re.M)


class Subckt:
    def __init__(self, name, ports, params):
        self.name, self.ports, self.params = name, ports, params
        self.instances = []
        self.elements = []


class Device:
    def __init__(self, path, model, nets, params):
        self.path, self.model, self.nets, self.params = path, model, nets, params

    @property
    def label(self):
        return re.sub(r"\W", "_", self.path)

    @property
    def role(self):
        """gate, channel or cap, by the terminal that sits on vr."""
        if self.model == "cap_cmim":
            return "cap"
        terminals = [terminal for terminal, net in zip(DEVICES[self.model], self.nets) if net == NET]
        if terminals == ["g"]:
            return "gate"
        if set(terminals) <= {"d", "s"}:
            return "channel"
        raise NetlistError(f"{self.path}: {'/'.join(terminals)} on {NET}, neither the gate nor the channel alone")


def split_params(words):
    """Positional words and key=value pairs, with spaces around = allowed."""
    text = " ".join(word for word in words if word != "params:")
    text = re.sub(r"\s*=\s*", "=", text)
    positional, params = [], {}
    for word in text.split():
        if "=" in word:
            key, value = word.split("=", 1)
            params[key] = value
        elif params:
            raise NetlistError(f"{word!r} follows the parameters")
        else:
            positional.append(word)
    return positional, params


def parse(path):
    """Subcircuits of a SPICE netlist by name."""
    if not os.path.isfile(path):
        raise NetlistError(f"{path}: no such file")
    subckts, current = {}, None
    for line in logical_lines(Path(path).read_text(errors="replace")):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise NetlistError(f"{path}: .subckt {words[1]} opens inside {current.name}")
            positional, params = split_params(words[1:])
            if not positional:
                raise NetlistError(f"{path}: .subckt without a name")
            current = Subckt(positional[0], positional[1:], params)
            subckts[current.name] = current
        elif words[0] == ".ends":
            if current is None:
                raise NetlistError(f"{path}: .ends outside a subcircuit")
            current = None
        elif current is None or words[0].startswith("."):
            continue
        elif words[0].startswith("x"):
            positional, params = split_params(words)
            if len(positional) < 3:
                raise NetlistError(f"{path}: instance {words[0]} has no nodes")
            current.instances.append((positional[0], positional[1:-1], positional[-1], params))
        else:
            current.elements.append((words[0], words[1:3]))
    if current is not None:
        raise NetlistError(f"{path}: .subckt {current.name} is never closed")
    return subckts


def resolve(value, scope):
    """A parameter value with the names of the enclosing subcircuit's parameters replaced by theirs."""
    if not value.startswith("{"):
        return value
    return re.sub(r"[a-z_]\w*", lambda match: f"({scope[match[0]]})" if match[0] in scope else match[0], value)


def flatten(subckts, top=PIXEL, net=NET):
    """Every kit device of top through every level of subcircuits, with its nets named from top;
    anything else on net fails, since its current could not be read."""
    if top not in subckts:
        raise NetlistError(f"no .subckt {top} in the netlist")
    found = []

    def walk(subckt, nets, prefix, scope):
        for name, nodes, model, params in subckt.instances:
            outer = [nets.get(node, prefix + node) for node in nodes]
            values = {key: resolve(value, scope) for key, value in params.items()}
            if model in DEVICES:
                if len(nodes) != len(DEVICES[model]):
                    raise NetlistError(f"{prefix}{name}: {len(nodes)} nodes for {model}")
                found.append(Device(prefix + name, model, outer, values))
            elif model in subckts:
                inner = subckts[model]
                if len(nodes) != len(inner.ports):
                    raise NetlistError(f"{prefix}{name}: {len(nodes)} nodes for the {len(inner.ports)} ports of {model}")
                inner_scope = {key: resolve(value, scope) for key, value in inner.params.items()}
                inner_scope.update(values)
                walk(inner, dict(zip(inner.ports, outer)), f"{prefix}{name}.", inner_scope)
            elif net in outer:
                raise NetlistError(f"{prefix}{name}: {model} on {net} is neither a kit device nor a subcircuit")
        for name, nodes in subckt.elements:
            if net in [nets.get(node, prefix + node) for node in nodes] and not name.startswith("c"):
                raise NetlistError(f"{prefix}{name}: an element other than a capacitor on {net}")

    pixel = subckts[top]
    if net not in pixel.ports and not any(net in nodes for _, nodes, _, _ in pixel.instances):
        raise NetlistError(f"no net {net} in {top}")
    walk(pixel, {port: port for port in pixel.ports}, "", dict(pixel.params))
    return found


def devices_on(devices, net=NET):
    found = [device for device in devices if net in device.nets]
    if not found:
        raise NetlistError(f"no kit device on {net}")
    return found


def floating_helpers(devices, probed, ports):
    """Devices to copy with the probed ones, so that a node between channels that the armed pixel
    leaves floating, such as the one between the two reset switches, floats in the copy too.
    Returns the helpers and the copy's node for each such net."""
    chosen, helpers, floating = list(probed), [], {}
    for device in chosen:
        if device.model == "cap_cmim":
            continue
        for terminal, net in zip(DEVICES[device.model], device.nets):
            if terminal not in ("d", "s") or net == NET or net in ARMED or net in ports or net in floating:
                continue
            floating[net] = f"float_{len(floating)}"
            for other in devices:
                if net in other.nets and other not in chosen:
                    chosen.append(other)
                    helpers.append(other)
    return helpers, floating


def pixel_line(subckts):
    ports = subckts[PIXEL].ports
    missing = [port for port in ports if port not in PORT_NODES]
    if missing or len(ports) != len(PORT_NODES):
        raise NetlistError(f"{PIXEL} has ports {' '.join(ports)}, the bench knows {' '.join(PORT_NODES)}")
    return "xpix " + " ".join(PORT_NODES[port] for port in ports) + f" {PIXEL}"


def copy_lines(devices, probed, ports):
    """Copies of the probed devices, each vr terminal taking the balance through a probe of its own,
    with their floating helpers; other terminals follow the pixel's nets, but for the armed
    pixel's vd, rst_n and rst."""
    helpers, floating = floating_helpers(devices, probed, ports)
    followed, lines = {}, []
    for index, device in enumerate(probed + helpers):
        nodes = []
        for net in device.nets:
            if net == NET:
                nodes.append(f"probe_{index}")
            elif net in ARMED:
                nodes.append(ARMED[net])
            elif net in ports:
                nodes.append(PORT_NODES[net])
            elif net in floating:
                nodes.append(floating[net])
            else:
                nodes.append(followed.setdefault(net, f"follow_{len(followed)}"))
        params = " ".join(f"{key}={value}" for key, value in device.params.items())
        role = device.role if device in probed else "helper"
        lines.append(f"* {device.path}, {role}")
        if NET in device.nets:
            lines.append(f"vprobe_{index} bal probe_{index} 0")
        lines.append(f"xcopy_{index} {' '.join(nodes)} {device.model} {params}".rstrip())
    lines += [f"e{node} {node} 0 xpix.{net} 0 1" for net, node in followed.items()]
    return lines


def deck(subckts, devices, probed, header, netlist, root):
    ports = subckts[PIXEL].ports
    lines = [
        "vr_leak: current of each device on vr at balance, 0, 27 and 70 C",
        f".include {header}",
        f".include {netlist}",
        f".include {root}/benches/photodiode.sp",
        "",
        "vdd vdd 0 {vdd}",
        "",
        "* bias generator, enabled",
        "vbias_en bias_en 0 {vdd}",
        "vboost boost 0 0",
        "xbias vdd 0 bias_en boost vb_pr vb_sf vb_d vb_on vb_off bias_gen",
        "",
        "* pixel in reset at 1 nA, which sets the balance",
        "vlight lnip 0 0",
        "xpd pd 0 lnip photodiode",
        pixel_line(subckts),
        f"ebal bal 0 xpix.{NET} 0 1",
        "",
        "* each device on vr alone at the balance voltage",
    ]
    lines += copy_lines(devices, probed, ports)
    lines += ["",
              "* rshunt draws its share from every probe node, and this empty probe reads it",
              "vprobe_shunt bal probe_shunt 0",
              "", ".control", "set wr_singlescale", "foreach celsius " + " ".join(map(str, TEMPERATURES)),
              "  option temp=$celsius", "  op"]
    for index, device in enumerate(probed):
        lines.append(f"  let device_{index} = -1e15 * (i(vprobe_{index}) - i(vprobe_shunt))")
        lines.append(f"  echo \"vr_device_{device.label}_{{$celsius}}c_fa = $&device_{index}\"")
    for role, name in (("gate", "input"), ("channel", "switch"), ("cap", "caps")):
        chosen = [f"device_{index}" for index, device in enumerate(probed) if device.role == role]
        lines.append(f"  let {name}_fa = {' + '.join(chosen) if chosen else '0'}")
        lines.append(f"  echo \"vr_{name}_{{$celsius}}c_fa = $&{name}_fa\"")
    lines += ["  let net_fa = input_fa + switch_fa + caps_fa",
              "  echo \"vr_net_{$celsius}c_fa = $&net_fa\"",
              "  let vsg_mv = 1000 * (v(vdd) - v(bal))",
              "  echo \"vsg_balance_{$celsius}c_mv = $&vsg_mv\"",
              "  destroy all", "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def expected_figures(devices):
    names = []
    for celsius in TEMPERATURES:
        names += [f"vr_device_{device.label}_{celsius}c_fa" for device in devices]
        names += [f"vr_{name}_{celsius}c_fa" for name in ("input", "switch", "caps", "net")]
        names.append(f"vsg_balance_{celsius}c_mv")
    return names


def figures(output, names):
    """The figures of an ngspice log, each once and finite."""
    return printed_figures(output, FIGURE, names)


def main():
    try:
        netlist, header, folder = (os.environ[name] for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"))
    except KeyError as error:
        print(f"vr_leak: {error.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        subckts = parse(netlist)
        devices = flatten(subckts)
        probed = devices_on(devices)
        text = deck(subckts, devices, probed, header, netlist, Path.cwd())
        for device in probed:
            print(f"vr device {device.label}: {device.path}, {device.model}, {device.role}")
        output = run_deck(folder, "vr_leak", text)
        for name, value in figures(output, expected_figures(probed)).items():
            print(f"{name} = {value + 0.0:.6g}")
    except NetlistError as error:
        print(f"vr_leak: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
