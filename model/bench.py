"""The model bench: block simulations into the Dickson model, and one
transistor run of the whole circuit to compare it with.

signoff runs it once a corner as `python3 -m model.bench` from the project's
root. It runs by hand the same way, after `make netlist layout` and one
`signoff sim signoff/cenboost.toml model --corner CORNER`, whose run folder
build/signoff/cenboost.sim.model/spec/model/CORNER keeps the header and the
netlist:

    run=build/signoff/cenboost.sim.model/spec/model/typical
    SIGNOFF_HEADER=$run/header.spice SIGNOFF_NETLIST=$run/cells.spice \\
    SIGNOFF_VDD=1.8 SIGNOFF_DIR=/tmp/model_typical python3 -m model.bench

Every figure named *_model comes from the model, on parameters from the
block runs at the corner: the kit's MIM unit and the drawn Rf, the transfer
diodes (cp_stage_n and cp_stage_p) and the clamp as schematics, cp_clkgen as
its schematic into the capacitance of its phases, and the capacitance of
each node from the extracted core. vout, ripple_mv, pin_uw and
eff_pct come from the transistor run, with the extracted core.
"""

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from . import dickson
from .curves import Clamp, Diode
from .netlist import diode_chain, mims, pump_loads, read_subckt, resistor_path
from .spice import compose, figures, finish, run, start, table

FREQUENCY = 250e3
I_LOAD = 50e-9
DECKS = Path("benches/model")
LEAVES = Path("build/netlist")
PHASES = ("phi1", "phi2")


def setting(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise RuntimeError(f"{name} is not set")
    return value


def timing():
    return [("period", 1 / FREQUENCY), ("i_load", I_LOAD)]


def passives(folder, header, elements, netlist_text):
    """Capacitance of each MIM size in the core, Rf, and the net at Rf's far end."""
    output, lines = resistor_path(elements, netlist_text, "vout")
    chain = folder / "rf_chain.spice"
    folder.mkdir(parents=True, exist_ok=True)
    chain.write_text("\n".join([f".subckt rf_chain {output} vout vss", *lines, ".ends rf_chain", ""]))
    units = {}
    r_filter = None
    for w, l in sorted({(w, l) for _, _, w, l in mims(elements)}):
        deck = compose(DECKS / "passives.sp", folder / f"mim_{w:g}_{l:g}", [header, chain],
                       [("mim_w", w), ("mim_l", l)])
        values = figures(run(deck), ["c_unit_ff", "r_filter_mohm"])
        units[(w, l)] = values["c_unit_ff"] * 1e-15
        r_filter = values["r_filter_mohm"] * 1e6
    return units, r_filter, output


def phase_loads(folder, elements, units):
    """One subcircuit a phase with every MIM and wiring capacitor on it, the
    far side grounded, and the total of each."""
    totals = {}
    text = []
    for index, phase in enumerate(PHASES, 1):
        body = []
        total = 0.0
        for a, b, w, l in mims(elements):
            if phase in (a, b) and a != b:
                body.append(f"xmim{len(body)} phase 0 sky130_fd_pr__cap_mim_m3_1 w={w:g} l={l:g}")
                total += units[(w, l)]
        wiring = sum(element.value for element in elements
                     if element.name[0].lower() == "c" and phase in element.nodes
                     and element.nodes[0] != element.nodes[1])
        body.append(f"cwiring phase 0 {wiring:.6g}")
        totals[phase] = total + wiring
        text += [f".subckt phase_load{index} phase", *body, f".ends phase_load{index}"]
    path = folder / "phase_load.spice"
    folder.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(text) + "\n")
    return path, totals


def worst(values, low=False):
    """The largest of a set of positive figures, or with LOW the smallest;
    raises if there are none or one is not positive."""
    values = list(values)
    if not values:
        raise ValueError("nothing to take the worst of")
    if not all(value > 0 for value in values):
        raise ValueError("a figure is not positive")
    return min(values) if low else max(values)


def clock_generator(folder, header, netlist, loads, totals, vdd):
    deck = compose(DECKS / "clkgen.sp", folder, [header, netlist, loads], timing())
    names = [f"{phase}_{edge}_s" for phase in PHASES for edge in ("rise", "fall")]
    values = figures(run(deck), names + ["p_total", "phi1_high", "phi2_high"])
    # 10 to 90 % of a first-order edge spans ln 9 time constants
    r_switch = worst(values[f"{phase}_{edge}_s"] / (math.log(9) * totals[phase])
                     for phase in PHASES for edge in ("rise", "fall"))
    swing = worst((values[f"{phase}_high"] for phase in PHASES), low=True)
    p_load = FREQUENCY * vdd * swing * sum(totals.values())
    return r_switch, values["p_total"] - p_load


def diodes(folder, header):
    deck = compose(DECKS / "drops.sp", folder, [header, LEAVES / "cp_stage_n.spice", LEAVES / "cp_stage_p.spice"])
    run(deck)
    curves = {}
    for kind in ("native", "pmos"):
        columns = table(folder / f"{kind}.txt", 4)
        curves[kind] = Diode.from_sweep(columns[:, 0], columns[:, 1], columns[:, 3])
    return curves


def clamp_curve(folder, header):
    deck = compose(DECKS / "clamp.sp", folder, [header, LEAVES / "cp_clamp.spice"])
    run(deck)
    columns = table(folder / "clamp.txt", 2)
    return Clamp(columns[:, 0], columns[:, 1])


def kind_of(model):
    if "nfet_05v0_nvt" in model:
        return "native"
    if "pfet_g5v0d10v5" in model:
        return "pmos"
    raise RuntimeError(f"no drop sweep for a transfer device {model}")


@dataclass
class Parameters:
    vdd: float
    units: dict
    r_filter: float
    chain: list
    nodes: list
    loads: object
    totals: dict
    r_switch: float
    p_clock: float
    curves: dict
    clamp: Clamp


def block_parameters(folder, header, netlist, vdd):
    """Every parameter of the model, from the netlist and the block runs."""
    netlist_text = Path(netlist).read_text()
    elements = read_subckt(netlist_text, "cp_core")
    read_subckt(netlist_text, "cp_clkgen")
    units, r_filter, output = passives(folder / "passives", header, elements, netlist_text)
    chain = diode_chain(elements, "vdd", output)
    nodes = [cathode for _, cathode, _ in chain[:-1]]
    loads = pump_loads(elements, nodes, PHASES, output, "vout", lambda w, l: units[(w, l)])
    load_path, totals = phase_loads(folder / "clkgen", elements, units)
    r_switch, p_clock = clock_generator(folder / "clkgen", header, netlist, load_path, totals, vdd)
    curves = diodes(folder / "drops", header)
    clamp = clamp_curve(folder / "clamp", header)
    return Parameters(vdd, units, r_filter, chain, nodes, loads, totals, r_switch, p_clock, curves, clamp)


def predict(p):
    """The model's figures, in the units that the bench prints."""
    loads = p.loads
    v_phase = worst((dickson.phase_swing(p.vdd, p.r_switch, p.totals[phase], FREQUENCY) for phase in PHASES), low=True)
    node_total = [c + cs for c, cs in zip(loads.pump, loads.stray)]
    c_series = [node_total[0]]
    c_series += [dickson.series(a, b) for a, b in zip(node_total, node_total[1:])]
    c_series.append(dickson.series(node_total[-1], loads.output))
    kinds = [kind_of(model) for _, _, model in p.chain]
    currents = [10e-9] * len(p.chain)

    def drops(levels):
        values = []
        for k, (bias, kind) in enumerate(zip(levels, kinds)):
            curve = p.curves[kind]
            # the end current depends on the slope only weakly, so a few passes settle it
            for _ in range(8):
                currents[k] = dickson.end_current(c_series[k], curve.slope(bias, currents[k]), FREQUENCY)
            values.append(curve.drop(bias, currents[k]))
        return values

    vpump, i_out, drop_values, _levels = dickson.solve_output(
        p.vdd, v_phase, FREQUENCY, loads.pump, loads.stray, I_LOAD, p.clamp.current, drops, p.clamp.voltage[-1])
    vout = vpump - I_LOAD * p.r_filter
    p_in = dickson.input_power(p.vdd, v_phase, FREQUENCY, i_out, loads.pump, loads.stray,
                               list(loads.bottom.values()), p.p_clock)
    ripple = dickson.output_ripple(i_out, FREQUENCY, loads.output, p.r_filter, loads.hold)

    result = {"vout_model": vout, "vpump_model": vpump, "ripple_mv_model": 1e3 * ripple,
               "eff_pct_model": 100 * dickson.efficiency(vout, I_LOAD, p_in), "pin_uw_model": 1e6 * p_in,
               "i_clamp_na_model": 1e9 * (i_out - I_LOAD), "vphi_model": v_phase,
               "r_switch_kohm": 1e-3 * p.r_switch, "p_clock_uw": 1e6 * p.p_clock,
               "r_filter_mohm": 1e-6 * p.r_filter}
    names = [f"d{k}" for k in range(len(p.chain) - 1)] + ["dout"]
    result.update((f"drop_{name}_mv", 1e3 * value) for name, value in zip(names, drop_values))
    result.update((f"i_end_{name}_na", 1e9 * value) for name, value in zip(names, currents))
    # nodes by place in the chain, since a layout that fails LVS loses their names
    result.update((f"c_pump_n{k}_ff", 1e15 * value) for k, value in enumerate(loads.pump, 1))
    result.update((f"stray_n{k}_pct", 100 * cs / c) for k, (c, cs) in enumerate(zip(loads.pump, loads.stray), 1))
    result.update(c_out_ff=1e15 * loads.output, c_hold_ff=1e15 * loads.hold)
    return result


def main():
    header = Path(setting("SIGNOFF_HEADER"))
    netlist = Path(setting("SIGNOFF_NETLIST"))
    folder = Path(setting("SIGNOFF_DIR"))
    vdd = float(setting("SIGNOFF_VDD"))

    # transistors in the background, the block runs beside them
    circuit_deck = compose(DECKS / "circuit.sp", folder / "circuit", [header, netlist], timing())
    circuit = start(circuit_deck)
    try:
        model = predict(block_parameters(folder, header, netlist, vdd))
    except BaseException:
        circuit.terminate()
        circuit.wait()
        raise
    measured = figures(finish(circuit, circuit_deck), ["vout", "ripple_mv", "pin_uw", "eff_pct"])

    error = 100 * abs(model["vout_model"] - measured["vout"]) / measured["vout"]
    print(f"err_pct = {error:.6g}")
    for name in ("vout", "ripple_mv", "eff_pct", "pin_uw"):
        print(f"{name}_model = {model.pop(name + '_model'):.6g}")
        print(f"{name} = {measured[name]:.6g}")
    for name, value in model.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except Exception as failure:
        print(f"model bench: {failure}", file=sys.stderr)
        sys.exit(1)
