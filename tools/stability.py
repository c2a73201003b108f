#!/usr/bin/env python3
"""The stability bench on the pixel that is simulated: the loops opened in copies of the schematic's
sub-blocks, with the capacitance that the pixel's netlist gives each of their nets."""

import math
import os
import re
import sys
from pathlib import Path

from netlist import NetlistError, logical_lines, printed_figures, run_deck, spice_value

PIXEL = "pixel_core"
DECK = "benches/stability.sp"
SCHEMATIC = "circuits/pixel_core.sp"
FIGURES = ("master_mv", "pr_phase_margin_deg", "diff_phase_margin_deg")
REPORTED = ("pd", "vp", "vsf", "vr", "vd", "cmp_on", "cmp_off")
FIGURE = re.compile(r"^(\w+) = (.*)$", re.M)

# each loop copy of the deck: its instance of each pixel sub-block, and its node for each pixel net;
# the opened gate is driven by the test source, so the net's capacitance goes on the driving side
LOOPS = {
    "photoreceptor": {
        "instances": {"xpr": "xp_amp", "xfb": "xp_fb", "xsf": "xp_sf", "xcap": "xp_cap", "xamp": "xp_amp2"},
        "nets": {"pd": "p_pd", "vp": "p_vp", "vsf": "p_vsf", "vr": "p_vr", "vd": "p_vd"},
    },
    "amplifier": {
        "instances": {"xpr": "xd_pr", "xfb": "xd_fb", "xsf": "xd_sf", "xcap": "xd_cap", "xamp": "xd_amp",
                      "xrst": "xd_switch", "xcon": "xd_on", "xcoff": "xd_off", "xpwr": "xd_clamps"},
        "nets": {"pd": "d_pd", "vp": "d_vp", "vsf": "d_vsf", "vr": "d_vr", "vd": "d_vd",
                 "cmp_on": "d_con", "cmp_off": "d_coff"},
    },
}


def subcircuits(path):
    """Each subcircuit of a netlist by name, as its ports, its element lines and its text."""
    if not os.path.isfile(path):
        raise NetlistError(f"{path}: no such file")
    found, current = {}, None
    for line in logical_lines(Path(path).read_text(errors="replace")):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise NetlistError(f"{path}: .subckt opens inside {current}")
            if len(words) < 2:
                raise NetlistError(f"{path}: .subckt without a name")
            current = words[1]
            if current in found:
                raise NetlistError(f"{path}: .subckt {current} is defined twice")
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            found[current] = {"ports": ports, "elements": [], "text": [line]}
        elif words[0] == ".ends":
            if current is None:
                raise NetlistError(f"{path}: .ends outside a subcircuit")
            found[current]["text"].append(".ends")
            current = None
        elif current is not None:
            found[current]["text"].append(line)
            if not words[0].startswith("."):
                found[current]["elements"].append(words)
    if current is not None:
        raise NetlistError(f"{path}: .subckt {current} is never closed")
    return found


def instance_nodes(words):
    """Nodes and subcircuit of an instance line."""
    positional = [word for word in words[1:] if "=" not in word]
    if len(positional) < 2:
        raise NetlistError(f"instance {words[0]} has no nodes")
    return positional[:-1], positional[-1]


def inner_nets(subckts, model, path=()):
    """Every net inside a subcircuit that is not a port, through its instances, each as its path."""
    if model not in subckts:
        return {}
    block = subckts[model]
    found = {}
    for words in block["elements"]:
        nodes = instance_nodes(words)[0] if words[0].startswith("x") else words[1:3]
        for node in nodes:
            if node not in block["ports"] and node not in ("0", "gnd"):
                found[path + (node,)] = True
        if words[0].startswith("x"):
            nodes, inner = instance_nodes(words)
            found.update(inner_nets(subckts, inner, path + (words[0],)))
    return found


def loop_nodes(schematic, loop):
    """The deck node of each pixel net that a loop copy holds, by the net's name in the extracted
    netlist, where a net inside an instance joins its path with underscores (x1/n is x1_n)."""
    pixel = schematic.get(PIXEL)
    if pixel is None:
        raise NetlistError(f"no .subckt {PIXEL} in {SCHEMATIC}")
    nodes, paths = dict(loop["nets"]), {}
    for words in pixel["elements"]:
        if words[0] not in loop["instances"]:
            continue
        copy = loop["instances"][words[0]]
        for path in inner_nets(schematic, instance_nodes(words)[1]):
            flat = "_".join((words[0],) + path)
            if flat in paths:
                raise NetlistError(f"{'/'.join(paths[flat])} and {words[0]}/{'/'.join(path)} are both {flat}")
            paths[flat] = (words[0],) + path
            nodes[flat] = ".".join((copy,) + path)
    missing = [instance for instance in loop["instances"] if not any(words[0] == instance for words in pixel["elements"])]
    if missing:
        raise NetlistError(f"{PIXEL} in {SCHEMATIC} has no {' '.join(missing)}")
    return nodes


def capacitors(subckts, netlist):
    """The capacitors of the pixel at its own level in the parsed netlist, as (net, net, farads)."""
    if PIXEL not in subckts:
        raise NetlistError(f"no .subckt {PIXEL} in {netlist}")
    found = []
    for words in subckts[PIXEL]["elements"]:
        if words[0].startswith("x"):
            continue
        if not words[0].startswith("c"):
            raise NetlistError(f"{words[0]}: an element other than a capacitor or an instance in {PIXEL}")
        if len(words) < 4:
            raise NetlistError(f"{words[0]}: capacitor without a value")
        value = spice_value(words[3].removeprefix("c="))
        if not math.isfinite(value) or value < 0:
            raise NetlistError(f"{words[0]}: capacitance {words[3]}")
        found.append((words[1], words[2], value))
    return found


def loop_capacitors(found, nodes):
    """Capacitors for one loop copy, lumped by node pair: both ends on the copy's nodes where the other
    net is in the copy too, else to ground, where supplies, bias lines and logic stand still at AC."""
    lumped = {}
    for first, second, value in found:
        ends = [nodes.get(first), nodes.get(second)]
        if ends == [None, None] or ends[0] == ends[1]:
            continue
        pair = tuple(sorted(node or "0" for node in ends))
        lumped[pair] = lumped.get(pair, 0.0) + value
    return lumped


def net_totals(found, nets):
    """Total capacitance on each net, coupling included, in farads."""
    totals = dict.fromkeys(nets, 0.0)
    for first, second, value in found:
        for net in {first, second}:
            if net in totals:
                totals[net] += value
    return totals


def deck(template, netlist, header, root, blocks, lumped):
    """The stability deck with the netlist and missing sub-blocks included and the parasitics before .control."""
    lines = template.replace("$ROOT", str(root)).splitlines()
    if not lines or lines[0].startswith((".", "*")):
        raise NetlistError(f"{DECK} has no title line")
    if sum(line.strip().lower() == ".control" for line in lines) != 1:
        raise NetlistError(f"{DECK} has no single .control line")
    added = [f".include {header}", f".include {netlist}", ""]
    for block in blocks:
        added += block + [""]
    parasitics = ["* capacitance of the loop nets from the pixel's netlist, with coupling to nets outside the copy taken to ground"]
    for loop, pairs in lumped.items():
        for index, ((first, second), value) in enumerate(sorted(pairs.items())):
            parasitics.append(f"cpar_{loop}_{index} {first} {second} {value:.6g}")
    parasitics.append("")
    body = []
    for line in lines[1:]:
        if line.strip().lower() == ".control":
            body += parasitics
        body.append(line)
    return "\n".join([lines[0]] + added + body) + "\n"


def missing_blocks(schematic, netlist_subckts):
    """Sub-blocks that the loop copies instance and the netlist lacks, in the schematic's order."""
    wanted = set()
    pixel = schematic[PIXEL]
    for loop in LOOPS.values():
        for words in pixel["elements"]:
            if words[0] in loop["instances"]:
                wanted.add(instance_nodes(words)[1])
    pending = list(wanted)
    while pending:
        model = pending.pop()
        for words in schematic.get(model, {}).get("elements", []):
            if words[0].startswith("x"):
                inner = instance_nodes(words)[1]
                if inner in schematic and inner not in wanted:
                    wanted.add(inner)
                    pending.append(inner)
    unknown = sorted(model for model in wanted if model not in schematic)
    if unknown:
        raise NetlistError(f"{SCHEMATIC} has no .subckt {' '.join(unknown)}")
    return [block["text"] for name, block in schematic.items() if name in wanted and name not in netlist_subckts]


def figures(output):
    """The bench's figures, each printed once and a finite number."""
    return printed_figures(output, FIGURE, FIGURES)


def main():
    try:
        netlist, header, folder = (os.environ[name] for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"))
    except KeyError as error:
        print(f"stability: {error.args[0]} is not set", file=sys.stderr)
        return 1
    root = Path.cwd()
    try:
        schematic = subcircuits(SCHEMATIC)
        simulated = subcircuits(netlist)
        found = capacitors(simulated, netlist)
        lumped, held = {}, {}
        for name, loop in LOOPS.items():
            nodes = loop_nodes(schematic, loop)
            lumped[name] = loop_capacitors(found, nodes)
            held.update(dict.fromkeys(nodes))
        totals = net_totals(found, held)
        blocks = missing_blocks(schematic, simulated)
        text = deck(Path(DECK).read_text(), netlist, header, root, blocks, lumped)

        for net, value in totals.items():
            print(f"loop net {net}: {value * 1e15:.3f} fF")
        output = run_deck(folder, "stability", text)
        values = figures(output)
    except NetlistError as error:
        print(f"stability: {error}", file=sys.stderr)
        return 1

    for name in REPORTED:
        print(f"cap_{name}_ff = {totals[name] * 1e15:.6g}")
    for name, value in values.items():
        print(f"{name} = {value + 0.0:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
