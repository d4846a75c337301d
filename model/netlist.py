"""Capacitors, resistors and transfer diodes read from an extracted SPICE subcircuit."""

import re
from collections import namedtuple
from dataclasses import dataclass, field

from .dickson import Couplings

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?([a-df-z][a-z]*)?$")

MIM = "sky130_fd_pr__cap_mim_m3_1"


class NetlistError(ValueError):
    pass


Link = namedtuple("Link", "anode cathode model body element")


def spice_number(text):
    """A SPICE value: 2.5e-15, 2.5f or 2.5fF."""
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    mantissa, scale, _unit = match.groups()
    return float(mantissa) * SCALE.get(scale, 1.0)


@dataclass
class Element:
    name: str
    nodes: list
    model: str = ""
    value: float = 0.0
    params: dict = field(default_factory=dict)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_element(line):
    tokens = line.split()
    name = tokens[0]
    kind = name[0].lower()
    positional = [token for token in tokens[1:] if "=" not in token]
    params = {}
    for token in tokens[1:]:
        if "=" in token:
            key, _, value = token.partition("=")
            params[key.lower()] = value
    if kind in "cr":
        if len(positional) < 3:
            raise NetlistError(f"too few fields: {line!r}")
        return Element(name, positional[:2], value=spice_number(positional[2]), params=params)
    if kind == "x":
        if len(positional) < 2:
            raise NetlistError(f"too few fields: {line!r}")
        return Element(name, positional[:-1], model=positional[-1], params=params)
    return Element(name, positional, params=params)


def read_subckt(text, name):
    """Elements of subcircuit NAME, in order; raises if it is absent or unterminated."""
    elements = []
    inside = False
    for line in logical_lines(text):
        words = line.lower().split()
        if inside and words[0] == ".subckt":
            raise NetlistError(f"subcircuit {name} has no .ends before {words[1:2]}")
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name.lower():
            inside = True
            continue
        if inside and words[0] == ".ends":
            if len(words) > 1 and words[1] != name.lower():
                raise NetlistError(f"subcircuit {name} ends as {words[1]}")
            return elements
        if inside and not line.startswith("."):
            elements.append(parse_element(line))
    if inside:
        raise NetlistError(f"subcircuit {name} has no .ends")
    raise NetlistError(f"no subcircuit {name}")


def mims(elements, model=MIM):
    """(net, net, w, l) of every MIM instance, in um."""
    found = []
    for element in elements:
        if element.model.lower() != model:
            continue
        if len(element.nodes) != 2 or "w" not in element.params or "l" not in element.params:
            raise NetlistError(f"MIM {element.name} lacks two nets, w or l")
        found.append((*element.nodes, spice_number(element.params["w"]), spice_number(element.params["l"])))
    return found


def capacitors(elements):
    """(net, net, farads) of every plain capacitor."""
    return [(*element.nodes, element.value) for element in elements if element.name[0].lower() == "c"]


def resistor_path(elements, text, start):
    """Follow the kit's poly resistors from net START to the far end of the
    string: the first net that something else than a resistor touches.

    Returns that net and the resistors' instance lines as they stand in TEXT.
    Net names other than the ports are not relied on, since a layout that
    fails LVS keeps the extractor's own names.
    """
    resistors = [element for element in elements
                 if element.name[0].lower() == "x" and "__res_" in element.model.lower()]
    others = [element for element in elements if element not in resistors]
    touched = {node for element in others for node in element.nodes
               if element.name[0].lower() != "c"}
    names = set()
    net = start
    while True:
        steps = [element for element in resistors if element.name not in names and net in element.nodes[:2]]
        if net != start and (net in touched or not steps):
            break
        if len(steps) != 1:
            raise NetlistError(f"{len(steps)} resistors lead on from {net}, not one")
        element = steps[0]
        names.add(element.name)
        a, b = element.nodes[:2]
        net = b if a == net else a
    lines = [line for line in logical_lines(text) if line.split()[0] in names]
    if not names or len(lines) != len(names):
        raise NetlistError(f"no resistor string from {start}")
    return net, lines


def diode_chain(elements, start, end):
    """Walk the diode-connected transistors from START to END.

    Returns a Link a diode, in order. A transistor is a transfer diode when
    its gate is on one of its channel terminals.
    """
    diodes = []
    for element in elements:
        if element.name[0].lower() != "x" or "fet" not in element.model.lower() or len(element.nodes) != 4:
            continue
        drain, gate, source, _body = element.nodes
        if drain != source and gate in (drain, source):
            diodes.append(element)
    chain = []
    net = start
    visited = {start}
    while net != end:
        steps = [element for element in diodes if net in (element.nodes[0], element.nodes[2])
                 and sum(element.nodes[place] not in visited for place in (0, 2)) == 1]
        if len(steps) != 1:
            raise NetlistError(f"{len(steps)} diodes lead on from {net}, not one")
        element = steps[0]
        following = element.nodes[2] if element.nodes[0] == net else element.nodes[0]
        chain.append(Link(net, following, element.model, element.nodes[3], element))
        visited.add(following)
        net = following
    return chain


def clamp_devices(elements, rail, ground, chain):
    """Names of the transistors through which the clamp draws its current
    from RAIL: those with a channel terminal on RAIL whose other one reaches
    GROUND through channels that avoid RAIL and every net of the diode
    CHAIN, its bodies included. The output diode's well devices end on its
    well, and the output filter is resistors, so neither counts."""
    transistors = [element for element in elements
                   if element.name[0].lower() == "x" and "fet" in element.model.lower() and len(element.nodes) == 4]
    avoid = ({rail} | {net for link in chain for net in (link.anode, link.cathode, link.body)}) - {ground}
    links = {}
    for element in transistors:
        a, b = element.nodes[0], element.nodes[2]
        links.setdefault(a, set()).add(b)
        links.setdefault(b, set()).add(a)

    def grounded(net):
        seen, queue = {net}, [net]
        while queue:
            here = queue.pop()
            if here == ground:
                return True
            for following in links.get(here, ()):
                if following not in seen and following not in avoid:
                    seen.add(following)
                    queue.append(following)
        return False

    found = []
    for element in transistors:
        a, b = element.nodes[0], element.nodes[2]
        if rail in (a, b) and a != b and grounded(b if a == rail else a):
            found.append(element.name)
    if not found:
        raise NetlistError(f"no clamp draws from {rail}")
    return found


@dataclass
class Loads:
    """Capacitance seen by the chain, in farads: the couplings of each node
    and the phases' own bottom plates and wiring, vpump's and vout's."""
    nodes: list
    phases: list
    couplings: object
    bottom: dict
    output: float
    hold: float


def pump_loads(elements, nodes, phase_nets, output, hold, unit):
    """Couplings of each node of NODES from the netlist's capacitors.

    UNIT(w, l) gives a MIM's capacitance. The phase of a node is the phase
    net that its MIM is on. Coupling to a phase net or to another node keeps
    its place in the matrix of dickson.Couplings, and every other net counts
    as quiet. That holds for the supplies, vpump and vout, but not for the
    switched wells of the PMOS stages, which follow their higher terminal, and
    the transfer devices' own capacitance is not in an extracted netlist at
    all. The model bench measures both on the transistors.
    """
    phase = {}
    pump = {node: 0.0 for node in nodes}
    bottom = {net: 0.0 for net in phase_nets}
    out_total = 0.0
    hold_total = 0.0
    for a, b, w, l in mims(elements):
        value = unit(w, l)
        for node, other in ((a, b), (b, a)):
            if node in pump:
                if other not in phase_nets or phase.setdefault(node, other) != other:
                    raise NetlistError(f"pump node {node} has a MIM to {other}")
                pump[node] += value
        if output in (a, b):
            out_total += value
        if hold in (a, b):
            hold_total += value
    missing = [node for node in nodes if node not in phase]
    if missing:
        raise NetlistError(f"no pump capacitor on {', '.join(missing)}")

    index = {node: k for k, node in enumerate(nodes)}
    other_phase = {node: next(net for net in phase_nets if net != phase[node]) for node in nodes}
    other = {node: 0.0 for node in nodes}
    quiet = {node: 0.0 for node in nodes}
    between = [[0.0] * len(nodes) for _ in nodes]
    for a, b, value in capacitors(elements):
        if a == b:
            continue
        for node, far in ((a, b), (b, a)):
            if node in pump:
                if far == phase[node]:
                    pump[node] += value
                elif far == other_phase[node]:
                    other[node] += value
                elif far in index:
                    between[index[node]][index[far]] += value
                else:
                    quiet[node] += value
            elif node in bottom and far not in phase:
                bottom[node] += value
        if output in (a, b):
            out_total += value
        if hold in (a, b):
            hold_total += value
    signs = [1 if phase[node] == phase_nets[0] else -1 for node in nodes]
    couplings = Couplings(signs, [pump[node] for node in nodes], [other[node] for node in nodes],
                          [quiet[node] for node in nodes], between)
    return Loads(list(nodes), [phase[node] for node in nodes], couplings, bottom, out_total, hold_total)


def with_meter(text, subckt, devices, net, meter):
    """TEXT with the channel terminals on NET of the transistors DEVICES in
    subcircuit SUBCKT moved to a net of their own, and a 0 V source METER
    from NET to it, whose current is then theirs."""
    own = f"{meter}_{net}"
    lines, inside, moved = [], False, set()
    for line in text.splitlines():
        words = line.split()
        lowered = [word.lower() for word in words]
        if lowered[:2] == [".subckt", subckt.lower()]:
            inside = True
            lines += [line, f"v{meter} {net} {own} 0"]
            continue
        if inside and lowered[:1] == [".ends"]:
            inside = False
        if inside and words and words[0] in devices:
            if len(words) < 5 or net not in (words[1], words[3]):
                raise NetlistError(f"{words[0]} has no channel terminal on {net}")
            words = [own if place in (1, 3) and word == net else word for place, word in enumerate(words)]
            moved.add(words[0])
            line = " ".join(words)
        lines.append(line)
    if moved != set(devices):
        raise NetlistError(f"no device {', '.join(sorted(set(devices) - moved))} in {subckt}")
    return "\n".join(lines) + "\n"
