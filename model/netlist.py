"""HACIF netlist reading for the model"""

import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# the IP's leaf cells: signoff supplies them in $SIGNOFF_NETLIST, so their files are not inlined
LEAF_CELLS = ("gm_main", "gm_in", "gm_cpl", "cmfb", "negres", "bias", "calosc", "sq", "sq_load", "gmcell", "sq_front")

# differential nodes of the filter, by their nets in hacif_core
NODES = {
    "s": ("inp", "inn"),
    "g": ("gip", "gin"),
    "a1": ("a1p", "a1n"),
    "b1": ("b1p", "b1n"),
    "a2": ("outp", "outn"),
    "b2": ("b2p", "b2n"),
}


class NetlistError(ValueError):
    """The netlist cannot be read into the model."""


def logical_lines(text):
    """The lines of a SPICE text with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line has nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def inline(path, leaves=LEAF_CELLS):
    """A deck's text with every .include inlined, except the leaf cells' own files."""
    folder = os.path.dirname(os.path.abspath(path))
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error}") from error
    out = []
    for line in text.splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if not match:
            out.append(line)
            continue
        target = os.path.normpath(os.path.join(folder, match.group(1).strip("'\"")))
        if os.path.splitext(os.path.basename(target))[0] in leaves and os.path.dirname(target) == os.path.join(ROOT, "src"):
            out.append(f"* {match.group(1)}: from the cells' netlist")
            continue
        out.append(f"* {match.group(1)}")
        out.append(inline(target, leaves))
    return "\n".join(out)


def subcircuits(text):
    """The subcircuits of a SPICE text: name -> (ports, instance lines)."""
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            current = (words[1], ports, [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            found[current[0]] = (current[1], current[2])
            current = None
        elif current is not None and keyword.startswith("x"):
            current[2].append(line)
    if current is not None:
        raise NetlistError(f"subcircuit {current[0]} has no .ends")
    return found


def instance(line):
    """An instance line as (name, nets, subcircuit, parameter text)."""
    words = line.split()
    plain = [word for word in words[1:] if "=" not in word]
    if not plain:
        raise NetlistError(f"instance without a subcircuit: {line}")
    params = " ".join(word for word in words[1:] if "=" in word)
    return words[0], plain[:-1], plain[-1], params


def flatten(subckts, top, prefix, mapping, stop):
    """The instances below `top` down to the subcircuits in `stop` (and any not defined here).

    Returns (path, nets, subcircuit, parameter text, line) with nets named as in the deck:
    a net of a port by its net outside, an inner one by its hierarchical name.
    """
    ports, lines = subckts[top]
    flat = []
    for line in lines:
        name, nets, cell, params = instance(line)
        named = [mapping.get(net, net if net in ("0",) else f"{prefix}{net}") for net in nets]
        if cell in subckts and cell not in stop:
            inner_ports = subckts[cell][0]
            if len(inner_ports) != len(named):
                raise NetlistError(f"{name}: {len(named)} nets for the {len(inner_ports)} ports of {cell}")
            flat += flatten(subckts, cell, f"{prefix}{name}.", dict(zip(inner_ports, named)), stop)
        else:
            flat.append((f"{prefix}{name}", named, cell, params, line))
    return flat


def filter_instances():
    """Every instance of the filter that is a leaf cell or a kit device, as placed by the benches.

    The benches place hacif as xdut on top nets named as its ports; hacif_core's nets are then
    xdut.xcore.NET, and the CMFB control nets of hacif xdut.NET.
    """
    text = inline(os.path.join(ROOT, "src", "hacif.sp"))
    subckts = subcircuits(text)
    for needed in ("hacif", "hacif_core", "resonator"):
        if needed not in subckts:
            raise NetlistError(f"src/hacif.sp defines no {needed}")
    ports = subckts["hacif"][0]
    mapping = {port: ("0" if port == "vss" else port) for port in ports}
    return flatten(subckts, "hacif", "xdut.", mapping, set(LEAF_CELLS))


def core_net(node, side):
    """The deck's name of one side of a differential node."""
    net = NODES[node][0 if side == "p" else 1]
    return net if node == "a2" or node == "s" else f"xdut.xcore.{net}"


def side_of(net):
    """(node, side) of a net that is one side of a differential node, else None."""
    for node in NODES:
        for side in ("p", "n"):
            if core_net(node, side) == net:
                return node, side
    return None


def pair_of(net_p, net_n):
    """(node, sign) of a differential port on two nets: +1 straight, -1 crossed."""
    first, second = side_of(net_p), side_of(net_n)
    if first is None or second is None or first[0] != second[0] or first[1] == second[1]:
        raise NetlistError(f"the port on {net_p}, {net_n} is not one differential node")
    return first[0], (1 if first[1] == "p" else -1)
