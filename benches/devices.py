"""Junction forward bias and voltage stress of every kit device in a testbench run."""

import argparse
import csv
import os
import re
import sys
from pathlib import Path

import numpy as np

GROUND = "0"
KIT = "sky130_fd_pr__"
TERMINALS = {"fet": ("d", "g", "s", "b"), "cap": ("c0", "c1"), "res": ("r0", "r1", "b")}
FET_PAIRS = {"gs": ("g", "s"), "gd": ("g", "d"), "ds": ("d", "s"), "gb": ("g", "b"), "db": ("d", "b"), "sb": ("s", "b")}


class CheckError(Exception):
    pass


def kind(model):
    name = model[len(KIT):]
    if "fet" in name:
        return "fet"
    if name.startswith("cap_mim"):
        return "cap"
    if name.startswith("res_"):
        return "res"
    raise CheckError(f"no rule for the device model {model}")


# netlist

def logical_lines(path, seen=()):
    """The deck's lines in lower case, continuations joined, comments and .control blocks dropped."""
    if path in seen:
        return []
    lines, control = [], False
    for raw in path.read_text(errors="replace").lower().split("\n"):
        line = re.sub(r"\s+(\$\s|;).*", "", raw).strip()
        if not line or line[0] == "*":
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
            continue
        lines.append(line)
    joined = []
    for line in lines:
        word = line.split()[0]
        control = word == ".control" or (control and word != ".endc")
        if control or word == ".endc":
            continue
        include = re.match(r"""\.inc\w*\s+['"]?([^'"\s]+)""", line)
        if include:
            target = (path.parent / include[1]).resolve()
            if "/libs.tech/" not in str(target):
                if not target.exists():
                    raise CheckError(f"{path}: the include {include[1]} is missing")
                joined += logical_lines(target, (*seen, path))
            continue
        joined.append(line)
    return joined


def parse(lines):
    """({subcircuit: (ports, elements)}, top-level elements); an element is (name, nodes, model)."""
    subcircuits, top, inside = {}, [], None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            inside = words[1]
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            subcircuits[inside] = (ports, [])
        elif words[0] == ".ends":
            inside = None
        elif words[0][0] == "x":
            bare = re.sub(r"'[^']*'|\{[^}]*\}|\"[^\"]*\"", "0", line)
            plain = [word for word in re.sub(r"\s*=\s*", "=", bare).split() if "=" not in word]
            element = (plain[0], plain[1:-1], plain[-1])
            (subcircuits[inside][1] if inside else top).append(element)
    return subcircuits, top


def flatten(subcircuits, elements, prefix="", nets=None):
    """Every kit device under the elements, as (path, model, {terminal: full net name})."""
    nets = nets or {}
    devices = []

    def full(net):
        if net in (GROUND, "gnd"):
            return GROUND
        return nets.get(net, prefix + net)

    for name, nodes, model in elements:
        path = prefix + name
        if model.startswith(KIT):
            terminals = TERMINALS[kind(model)]
            if len(nodes) != len(terminals):
                raise CheckError(f"{path}: {model} has {len(nodes)} nodes, not {len(terminals)}")
            devices.append((path, model, {terminal: full(node) for terminal, node in zip(terminals, nodes)}))
        elif model in subcircuits:
            ports, inner = subcircuits[model]
            if len(ports) != len(nodes):
                raise CheckError(f"{path}: {model} has {len(ports)} ports, the instance {len(nodes)} nodes")
            mapping = {port: full(node) for port, node in zip(ports, nodes)}
            devices += flatten(subcircuits, inner, path + ".", mapping)
        else:
            raise CheckError(f"{path}: no subcircuit or kit device {model}")
    return devices


# waveforms

def read_raw(path):
    """(time, {node: voltage}) from an ngspice binary raw file with one real plot."""
    data = path.read_bytes()
    mark = data.find(b"Binary:\n")
    if mark < 0:
        raise CheckError(f"{path} is not an ngspice binary raw file")
    header = data[:mark].decode(errors="replace").split("\n")
    fields = dict(line.split(":", 1) for line in header if ":" in line and not line.startswith("\t"))
    if "complex" in fields.get("Flags", ""):
        raise CheckError(f"{path} holds complex data")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise CheckError(f"{path} has no variable or point count") from None
    names = [line.split("\t")[2] for line in header if line.startswith("\t") and len(line.split("\t")) > 3]
    if len(names) != count or names[0] != "time":
        raise CheckError(f"{path} lists {len(names)} variables, not {count} starting with time")
    body = data[mark + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise CheckError(f"{path} holds {len(body)} bytes of data, not {8 * count * points}")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    nodes = {}
    for index, name in enumerate(names[1:], 1):
        voltage = re.fullmatch(r"v\((.*)\)", name)
        if voltage:
            nodes[voltage[1].lower()] = table[:, index]
    return np.abs(table[:, 0]), nodes


def voltage(nodes, time, net):
    if net == GROUND:
        return np.zeros_like(time)
    if net not in nodes:
        raise CheckError(f"the run saved no voltage of {net}")
    return nodes[net]


# checks

def junctions(devices, under):
    """(device, junction, p side, n side) of every pn junction of the fets under the path."""
    found = []
    for path, model, net in devices:
        if not path.startswith(under) or kind(model) != "fet":
            continue
        if "pfet" in model:
            found += [(path, "d-b", net["d"], net["b"]), (path, "s-b", net["s"], net["b"]),
                      (path, "well-sub", GROUND, net["b"])]
        else:
            found += [(path, "b-d", net["b"], net["d"]), (path, "b-s", net["b"], net["s"])]
    if not found:
        raise CheckError(f"no fet under {under}")
    return found


def worst_forward(found, time, nodes, start):
    window = time >= start
    worst = (0.0, "", "", 0.0)
    for path, name, anode, cathode in found:
        bias = (voltage(nodes, time, anode) - voltage(nodes, time, cathode))[window]
        at = int(np.argmax(bias))
        if bias[at] > worst[0]:
            worst = (float(bias[at]), path, name, float(time[window][at]))
    return worst


def well_name(net, under):
    """A body net as the same word in either view: xd3.well and xd3_well are xd3_well."""
    if net == GROUND:
        return "substrate"
    return net[len(under):].replace(".", "_") if net.startswith(under) else net.replace(".", "_")


def by_well(found, devices, under):
    """The junctions of each well (or of the substrate), keyed by the well's name."""
    body = {path: net["b"] for path, model, net in devices if kind(model) == "fet"}
    groups = {}
    for junction in found:
        groups.setdefault(well_name(body[junction[0]], under), []).append(junction)
    return groups


def channel(devices, path):
    for name, _, net in devices:
        if name == path:
            return f"d {net['d']}, g {net['g']}, s {net['s']}"
    return ""


def read_ratings(path):
    ratings = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            value = row["rating_v"].strip()
            ratings[(row["model"].strip(), row["pair"].strip())] = float(value) if value else None
    if not ratings:
        raise CheckError(f"{path} holds no rating")
    return ratings


def pairs(model, net):
    if kind(model) == "fet":
        found = {name: (net[a], net[b]) for name, (a, b) in FET_PAIRS.items()}
        if "pfet" in model:
            found["well-sub"] = (net["b"], GROUND)
        return found
    if kind(model) == "cap":
        return {"c0-c1": (net["c0"], net["c1"])}
    return {"r0-r1": (net["r0"], net["r1"]), "r0-b": (net["r0"], net["b"]), "r1-b": (net["r1"], net["b"])}


def worst_stress(devices, time, nodes, ratings):
    worst = (float("inf"), "", "", 0.0)
    for path, model, net in devices:
        name = model[len(KIT):]
        for pair, (a, b) in pairs(model, net).items():
            if (name, pair) not in ratings:
                raise CheckError(f"no rating for {name} {pair} ({path})")
            rating = ratings[(name, pair)]
            if rating is None:
                continue
            across = np.abs(voltage(nodes, time, a) - voltage(nodes, time, b))
            at = int(np.argmax(across))
            margin = rating - float(across[at])
            if margin < worst[0]:
                worst = (margin, path, pair, float(time[at]))
    if worst[1] == "":
        raise CheckError("no device pair was rated")
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("check", choices=("junction", "stress"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--under", default="xdut.xcore.", help="junction: devices under this instance path")
    parser.add_argument("--settled-us", type=float, default=80.0, help="junction: the settled window at the end")
    parser.add_argument("--ratings", default=str(Path(__file__).resolve().parent.parent / "doc" / "ratings.csv"))
    args = parser.parse_args(argv)

    try:
        folder = Path(args.dir)
        subcircuits, top = parse(logical_lines(folder / "run.sp"))
        devices = flatten(subcircuits, top)
        time, nodes = read_raw(folder / "devices.raw")

        if args.check == "junction":
            found = junctions(devices, args.under)
            start = time[-1] - args.settled_us * 1e-6
            settled = worst_forward(found, time, nodes, start)
            startup = worst_forward(found, time, nodes, time[0])
            print(f"junction_fwd_mv = {1000 * settled[0]:.4g}")
            print(f"junction_fwd_startup_mv = {1000 * startup[0]:.4g}")
            for label, worst in (("settled", settled), ("start-up", startup)):
                if worst[1]:
                    print(f"worst {label} junction: {worst[1]} {worst[2]} at {worst[3] * 1e6:.2f} us")

            # each well on its own, so that a second device never hides behind the first
            for well, group in sorted(by_well(found, devices, args.under).items()):
                bias, path, name, at = worst_forward(group, time, nodes, start)
                print(f"junction_fwd_{well}_mv = {1000 * bias:.4g}")
                if path:
                    print(f"  {well}: {path} ({channel(devices, path)}) {name} at {at * 1e6:.2f} us")
        else:
            margin, path, pair, at = worst_stress(devices, time, nodes, read_ratings(args.ratings))
            print(f"stress_margin_v = {margin:.4g}")
            print(f"least margin: {path} {pair} at {at * 1e6:.2f} us")
    except (CheckError, OSError) as error:
        print(f"devices.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
