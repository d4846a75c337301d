"""The model bench: block simulations into the Dickson model, and one
transistor run of the whole circuit to compare it with.

signoff runs it once a corner as `python3 -m model.bench` from the project's
root. It runs by hand the same way, after `make netlist layout` and one
`signoff sim signoff/cenboost.toml model --corner CORNER`, whose run folder
build/signoff/cenboost-clamp.sim.model/spec/model/CORNER keeps the header and the
netlist:

    run=build/signoff/cenboost-clamp.sim.model/spec/model/typical
    SIGNOFF_HEADER=$run/header.spice SIGNOFF_NETLIST=$run/cells.spice \\
    SIGNOFF_VDD=1.8 SIGNOFF_DIR=/tmp/model_typical python3 -m model.bench

Every figure named *_model comes from the model, on parameters from the
block runs at the corner: the kit's MIM unit and the drawn Rf, the transfer
diodes (cp_stage_n and cp_stage_p) and the clamp as schematics, cp_clkgen as
its schematic into the capacitance of its phases, and the capacitance of
each pump node from the extracted core, measured with its transistors at the
model's own levels. The figures without the suffix come from the transistor
run, with the extracted core.
"""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import dickson
from .curves import BodyDiode, Clamp, Diode
from .netlist import clamp_devices, diode_chain, mims, pump_loads, read_subckt, resistor_path, with_meter
from .spice import SimulationError, compose, figures, finish, run, start, table
from .waves import end_levels, mean, read_waves

FREQUENCY = 250e3
I_LOAD = 50e-9
DECKS = Path("benches/model")
LEAVES = Path("build/netlist")
CELLS = Path("cells")
ROOT = Path(__file__).resolve().parent.parent
PHASES = ("phi1", "phi2")
# passes of the coupling measurement, each at the levels of the one before
PASSES = 2
AC_FREQUENCY = 1e6
# heights of the output diode's well above its anode in the drop sweep
WELL_OFFSETS = (0.0, 0.25, 0.5, 1.0, 1.5)


def setting(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise SimulationError(f"{name} is not set")
    return value


def timing():
    return [("period", 1 / FREQUENCY), ("i_load", I_LOAD)]


def passives(folder, header, elements, netlist_text):
    """Capacitance of each MIM size in the core, and Rf."""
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
    return units, r_filter


def phase_loads(folder, loads):
    """One subcircuit a phase, loaded by a grounded capacitor of LOADS[phase]."""
    text = []
    for index, phase in enumerate(PHASES, 1):
        text += [f".subckt phase_load{index} phase", f"cload phase 0 {loads[phase]:.6g}", f".ends phase_load{index}"]
    path = folder / "phase_load.spice"
    folder.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(text) + "\n")
    return path


def grounded_loads(loads):
    """Each phase's bottom plates and wiring, and every capacitor between it
    and a pump node, as if the node were grounded."""
    couplings = loads.couplings
    totals = {}
    for phase, sign in zip(PHASES, (1, -1)):
        totals[phase] = loads.bottom[phase] + sum(
            own if node_sign == sign else other
            for own, other, node_sign in zip(couplings.own, couplings.other, couplings.signs))
    return totals


def worst(values, low=False):
    """The largest of a set of positive figures, or with LOW the smallest;
    raises if there are none or one is not positive."""
    values = list(values)
    if not values:
        raise ValueError("nothing to take the worst of")
    if not all(value > 0 for value in values):
        raise ValueError("a figure is not positive")
    return min(values) if low else max(values)


def clock_generator(folder, header, netlist, loads, vdd):
    """Switch resistance and own power of cp_clkgen, each phase on its load,
    and the end of its sample pulse after phi1's rise."""
    deck = compose(DECKS / "clkgen.sp", folder, [header, netlist, phase_loads(folder, loads)], timing())
    names = [f"{phase}_{edge}_s" for phase in PHASES for edge in ("rise", "fall")]
    values = figures(run(deck), names + ["p_total", "phi1_high", "phi2_high", "sample_end_s"])
    # 10 to 90 % of a first-order edge spans ln 9 time constants
    r_switch = worst(values[f"{phase}_{edge}_s"] / (math.log(9) * loads[phase])
                     for phase in PHASES for edge in ("rise", "fall"))
    p_load = FREQUENCY * vdd * sum(values[f"{phase}_high"] * loads[phase] for phase in PHASES)
    return r_switch, values["p_total"] - p_load, values["sample_end_s"]


def diodes(folder, header, output_diode):
    """Drop tables of the natives, the PMOS stages and the output diode, this
    last one at each height of its well above its anode."""
    folder.mkdir(parents=True, exist_ok=True)
    device = folder / "output_diode.spice"
    params = " ".join(f"{key}={value}" for key, value in output_diode.element.params.items())
    device.write_text(f".subckt output_diode anode cathode well\n"
                      f"x1 cathode cathode anode well {output_diode.model} {params}\n.ends output_diode\n")
    deck = compose(DECKS / "drops.sp", folder,
                   [header, LEAVES / "cp_stage_n.spice", LEAVES / "cp_stage_p.spice", device])
    run(deck)
    curves = {}
    for kind in ("native", "pmos", *(f"well{k}" for k in range(len(WELL_OFFSETS)))):
        columns = table(folder / f"{kind}.txt", 4)
        curves[kind] = Diode.from_sweep(columns[:, 0], columns[:, 1], columns[:, 3])
    curves["output"] = BodyDiode(WELL_OFFSETS, [curves.pop(f"well{k}") for k in range(len(WELL_OFFSETS))])
    return curves


def clamp_curve(folder, header):
    deck = compose(DECKS / "clamp.sp", folder, [header, LEAVES / "cp_clamp.spice"])
    run(deck)
    columns = table(folder / "clamp.txt", 2)
    return Clamp(columns[:, 0], columns[:, 1])


def skip_comparator(folder, header):
    """cp_skip's trip point on its own testbench, its sense current there, and
    its supply with the flip-flop input that it drives, in SI units."""
    deck = compose(Path("benches/cells/skip.sp"), folder,
                   [header, LEAVES / "cp_skip.spice", LEAVES / "cp_clamp.spice", CELLS / "cp_flop_input.spice"])
    found = figures(run(deck), ["trip_up_v", "trip_down_v", "sense_na", "supply_na", "flop_input_na"])
    return {"trip": 0.5 * (found["trip_up_v"] + found["trip_down_v"]), "sense": 1e-9 * found["sense_na"],
            "supply": 1e-9 * (found["supply_na"] + found["flop_input_na"])}


def regulated(header):
    """True when the corner's header selects the regulated mode (reg high)."""
    for line in Path(header).read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and Path(words[1].strip('"')).parent.name == "modes":
            for text in Path(words[1].strip('"')).read_text().splitlines():
                if text.replace(" ", "").lower().startswith(".paramregulated="):
                    return text.split("=")[1].strip() == "1"
    raise SimulationError(f"{header} includes no mode file with .param regulated")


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
    output: str
    loads: object
    grounded: dict
    r_switch: float
    p_clock: float
    sample_end: float
    curves: dict
    clamp: Clamp


def chain_of(netlist):
    """The core's elements, the net at Rf's far end and the diode chain to it."""
    text = Path(netlist).read_text()
    elements = read_subckt(text, "cp_core")
    output, _ = resistor_path(elements, text, "vout")
    return elements, output, diode_chain(elements, "vdd", output)


def block_parameters(folder, header, netlist, vdd):
    """Every parameter of the model but the couplings at the operating point,
    from the netlist and the block runs."""
    netlist_text = Path(netlist).read_text()
    elements, output, chain = chain_of(netlist)
    read_subckt(netlist_text, "cp_clkgen")
    units, r_filter = passives(folder / "passives", header, elements, netlist_text)
    nodes = [link.cathode for link in chain[:-1]]
    loads = pump_loads(elements, nodes, PHASES, output, "vout", lambda w, l: units[(w, l)])
    grounded = grounded_loads(loads)
    r_switch, p_clock, sample_end = clock_generator(folder / "clkgen", header, netlist, grounded, vdd)
    if kind_of(chain[-1].model) != "pmos" or chain[-1].body in ("vss", "0"):
        raise RuntimeError("the output diode is not a PMOS in a well of its own")
    curves = diodes(folder / "drops", header, chain[-1])
    clamp = clamp_curve(folder / "clamp", header)
    return Parameters(vdd, units, r_filter, chain, nodes, output, loads, grounded, r_switch, p_clock, sample_end,
                      curves, clamp)


# capacitance at the operating point

def deck_net(net, p):
    """A net of the core as the decks name it: vpump is a port of cp_core, wired to vpump."""
    return net if net == p.output else f"xcore.{net}"


def held_deck(folder, header, netlist, p, voltages, well):
    """An AC deck of the core with every pump node and vpump held at
    VOLTAGES and the output diode's well at WELL (net, level), each node
    driven in turn, and the current of every holding source printed as a
    capacitance, c_DRIVE_PROBE in farads."""
    probes = [*p.nodes, p.output]
    lines = [f"vnode{k} {deck_net(net, p)} 0 dc {voltages[net]:.6g}" + (" ac 1" if k == 0 else "")
             for k, net in enumerate(probes)]
    lines.append(f"vwell xcore.{well[0]} 0 dc {well[1]:.6g}")
    # the middle of the series pair in cp_outdiode touches only capacitors, and an ac
    # analysis needs its operating point
    lines.append(".option rshunt=1e12")
    omega = 2 * math.pi * AC_FREQUENCY
    control = [".control"]
    for drive in range(len(probes)):
        if drive:
            control += [f"alter vnode{drive - 1} acmag=0", f"alter vnode{drive} acmag=1"]
        control.append(f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}")
        names = []
        for probe, source in [*((str(k), f"vnode{k}") for k in range(len(probes))),
                              ("p1", "vphase1"), ("p2", "vphase2")]:
            control.append(f"let c_{drive}_{probe} = imag(i({source}))/{omega:.9g}")
            names.append(f"c_{drive}_{probe}")
        control.append("print " + " ".join(names))
    control.append(".endc")
    params = [("phase1", voltages[PHASES[0]]), ("phase2", voltages[PHASES[1]]),
              ("vout", voltages["vout"])]
    return compose(DECKS / "couplings.sp", folder, [header, netlist], params, lines + control)


def read_held(text, count):
    """The capacitance matrix of a held deck's log: [drive][probe], the phases
    last, with each node's total on the diagonal as a positive figure."""
    names = [f"c_{drive}_{probe}" for drive in range(count)
             for probe in [*map(str, range(count)), "p1", "p2"]]
    values = figures(text, names)
    matrix = []
    for drive in range(count):
        row = [values[f"c_{drive}_{probe}"] for probe in [*map(str, range(count)), "p1", "p2"]]
        row[drive] = -row[drive]
        matrix.append(row)
    return matrix


def simpson(low, middle, high):
    return [[(a + 4 * b + c) / 6 for a, b, c in zip(*rows)] for rows in zip(low, middle, high)]


def measured_couplings(folder, header, netlist, p, levels, steps, vpump, well_level, i_load):
    """Couplings of the pump nodes and vpump's own capacitance, on the
    transistors of the extracted core.

    Each node's charge over the half cycle is the integral of its
    capacitance along its swing, so the core is held at the start of the
    swing (second phase high), its middle and its end (first phase high),
    and Simpson's rule weights the three. The transfer devices, their
    switched wells and the wiring all count. Dout's well stands where its
    sample left it, at WELL_LEVEL, and vpump and vout stand still.
    """
    signs = p.loads.couplings.signs
    lows = levels[:-1]
    ends = {}
    for name, share in (("start", 0.0), ("middle", 0.5), ("end", 1.0)):
        voltages = {PHASES[0]: share * p.vdd, PHASES[1]: (1 - share) * p.vdd,
                    p.output: vpump, "vout": vpump - i_load * p.r_filter}
        for net, low, step, sign in zip(p.nodes, lows, steps, signs):
            # a node of the first phase rises over this half cycle, one of the second falls
            voltages[net] = low + (share if sign > 0 else 1 - share) * step
        ends[name] = voltages
    well = (p.chain[-1].body, well_level)
    count = len(p.nodes) + 1
    decks = [held_deck(folder / name, header, netlist, p, voltages, well) for name, voltages in ends.items()]
    with ThreadPoolExecutor(len(decks)) as pool:
        logs = list(pool.map(run, decks))
    matrix = simpson(*(read_held(text, count) for text in logs))
    return couplings_from(matrix, signs), matrix[count - 1][count - 1]


def couplings_from(matrix, signs):
    """Couplings of the pump nodes from a held matrix of nodes, vpump and the
    two phases: each node's own and other phase by its sign, the mean of the
    two readings between nodes, and the rest of its total as quiet."""
    n = len(signs)
    own, other, quiet = [], [], []
    between = [[0.0] * n for _ in range(n)]
    for k in range(n):
        first, second = matrix[k][-2], matrix[k][-1]
        own.append(first if signs[k] > 0 else second)
        other.append(second if signs[k] > 0 else first)
        for j in range(n):
            if j != k:
                between[k][j] = (matrix[k][j] + matrix[j][k]) / 2
        quiet.append(matrix[k][k] - own[k] - other[k] - sum(between[k]))
        if quiet[k] < 0:
            raise SimulationError(f"node {k + 1} holds less capacitance than its couplings add up to")
    return dickson.Couplings(signs, own, other, quiet, between)


# the model

def operating_point(p, couplings, c_out, v_phase, p_clock, sample_end, i_load, clamp=None):
    """The model's figures for one set of couplings, in SI units. CLAMP(v) is
    the current that vpump sheds besides the load, the clamp's own curve unless given."""
    clamp = clamp or p.clamp.current
    node_total = [couplings.total(k) for k in range(len(p.nodes))]
    c_series = [node_total[0]]
    c_series += [dickson.series(a, b) for a, b in zip(node_total, node_total[1:])]
    c_series.append(dickson.series(node_total[-1], c_out))
    kinds = [kind_of(link.model) for link in p.chain[:-1]]
    currents = [10e-9] * len(p.chain)
    slopes = [0.05] * len(p.chain)
    droop = [0.0]

    def drops(levels, i_out):
        values = []
        # the end current depends on the slope only weakly, so a few passes settle it
        for k, (bias, kind) in enumerate(zip(levels, kinds)):
            curve = p.curves[kind]
            for _ in range(8):
                slopes[k] = curve.slope(bias, currents[k])
                currents[k] = dickson.end_current(c_series[k], slopes[k], FREQUENCY)
            values.append(curve.drop(bias, currents[k]))
        # the output diode against its load, its well left at the last node's level when the sample ended
        bias, curve = levels[-1], p.curves["output"]
        floor = dickson.floor_current(i_out, node_total[-1], c_out)
        for _ in range(8):
            slopes[-1] = curve.slope(bias, currents[-1], droop[0])
            currents[-1] = dickson.end_current(c_series[-1], slopes[-1], FREQUENCY, floor)
            droop[0] = dickson.sample_droop(sample_end, i_out, FREQUENCY, node_total[-1], c_out, slopes[-1])
        values.append(curve.drop(bias, currents[-1], droop[0]))
        return values

    def wave(i_out, vpump):
        return dickson.output_wave(i_out, FREQUENCY, node_total[-1], c_out, slopes[-1], p.r_filter,
                                   p.loads.hold, p.clamp.conductance(vpump))

    vpump, i_out, steps, drop_values, levels = dickson.solve_output(
        p.vdd, v_phase, FREQUENCY, couplings, i_load, clamp, drops, p.clamp.voltage[-1],
        sag=lambda i_out, vpump: dickson.output_sag(wave(i_out, vpump)[0]))
    pump_wave, out_wave = wave(i_out, vpump)
    bottom = [p.loads.bottom[phase] for phase in PHASES]
    charges = dickson.phase_charge(v_phase, couplings, steps, bottom)
    p_in = dickson.input_power(p.vdd, FREQUENCY, i_out, charges, p_clock)
    vout = vpump - i_load * p.r_filter
    return {"vout": vout, "vpump": vpump, "i_out": i_out, "steps": steps, "drops": drop_values,
            "levels": levels, "currents": list(currents), "p_in": p_in, "charges": charges,
            "ripple": dickson.output_ripple(out_wave), "sag": dickson.output_sag(pump_wave),
            "well": levels[-2] + steps[-1] + droop[0], "droop": droop[0], "totals": node_total}


def regulated_point(p, couplings, c_out, v_phase, p_clock, sample_end, i_load, skip):
    """The regulated mode's figures, in SI units.

    cp_skip samples vpump as a pumped cycle ends and skips the next cycle
    while vpump stands above its trip point. A pumped cycle costs what a
    cycle at full rate costs with vpump held there, so the pump runs at full
    rate for the share of cycles that the load, the sense path and the
    clamp's standing current need, and cp_skip's latch and the flip-flop it
    drives draw their own supply every cycle.
    """
    trip, held = skip["trip"], skip["trip"]
    for _ in range(2):
        # vpump ends each burst at the trip point, so its average lies a sag under it
        def stiff(v, held=held):
            return p.clamp.current(v) + max(0.0, v - held) * 1e-3
        full = operating_point(p, couplings, c_out, v_phase, p_clock, sample_end, i_load, stiff)
        held = trip - full["sag"]
    i_clamp = p.clamp.current(full["vpump"])
    i_pump = i_load + skip["sense"] + i_clamp
    share = i_pump / full["i_out"]
    p_in = share * full["p_in"] + skip["supply"] * p.vdd
    vout = full["vpump"] - i_load * p.r_filter
    return {"vout": vout, "vpump": full["vpump"], "share": share, "i_full": full["i_out"],
            "i_clamp": i_clamp, "p_in": p_in}


def predict(p, couplings_at, clock_at, i_load=I_LOAD, skip=None):
    """The model's figures, in the units that the bench prints.

    The first pass takes the couplings from the netlist's capacitors alone
    (the extracted wiring), and runs the clock generator on its pump
    capacitors as if their far sides were grounded. Each later pass
    measures the couplings on the transistors at the levels of the pass
    before, and runs the clock generator on the charge that its phases drew
    there, as a grounded capacitor of that charge over the swing.
    COUPLINGS_AT(levels, steps, vpump, well, index) returns the couplings and
    vpump's capacitance, and CLOCK_AT(loads, index) the switch resistance,
    the clock generator's own power and the end of its sample pulse.
    """
    r_switch, p_clock, sample_end = p.r_switch, p.p_clock, p.sample_end
    v_phase = worst((dickson.phase_swing(p.vdd, r_switch, p.grounded[phase], FREQUENCY) for phase in PHASES), low=True)
    point = operating_point(p, p.loads.couplings, p.loads.output, v_phase, p_clock, sample_end, i_load)
    wiring = point["vout"]
    for index in range(PASSES):
        loads = {phase: charge / v_phase for phase, charge in zip(PHASES, point["charges"])}
        r_switch, p_clock, sample_end = clock_at(loads, index)
        couplings, c_out = couplings_at(point["levels"], point["steps"], point["vpump"], point["well"], index)
        v_phase = worst((dickson.phase_swing(p.vdd, r_switch, loads[phase], FREQUENCY) for phase in PHASES), low=True)
        previous = point
        point = operating_point(p, couplings, c_out, v_phase, p_clock, sample_end, i_load)

    stages = len(p.nodes)
    alpha = sum(p.loads.bottom.values()) / sum(couplings.own)
    formula = dickson.efficiency_formula(point["vout"] / p.vdd, stages, alpha)
    result = {"vout_model": point["vout"], "vpump_model": point["vpump"],
              "vpump_end_model": point["vpump"] + point["sag"],
              "ripple_mv_model": 1e3 * point["ripple"],
              "eff_pct_model": 100 * dickson.efficiency(point["vout"], i_load, point["p_in"]),
              "pin_uw_model": 1e6 * point["p_in"], "i_clamp_na_model": 1e9 * (point["i_out"] - i_load),
              "eff_formula_pct_model": 100 * formula, "alpha": alpha,
              "vout_wiring_model": wiring,
              "pass_shift_mv": 1e3 * max(abs(a - b) for a, b in zip(point["levels"], previous["levels"])),
              "vphi_model": v_phase, "r_switch_kohm": 1e-3 * r_switch, "p_clock_uw": 1e6 * p_clock,
              "r_filter_mohm": 1e-6 * p.r_filter, "sample_end_ns": 1e9 * sample_end,
              "well_droop_mv_model": 1e3 * point["droop"], "c_out_ff": 1e15 * c_out, "c_hold_ff": 1e15 * p.loads.hold}
    names = [f"d{k}" for k in range(len(p.chain) - 1)] + ["dout"]
    result.update((f"drop_{name}_mv_model", 1e3 * value) for name, value in zip(names, point["drops"]))
    result.update((f"i_end_{name}_na_model", 1e9 * value) for name, value in zip(names, point["currents"]))
    # nodes by place in the chain, since a layout that fails LVS loses their names
    result.update((f"level_n{k}_model", value) for k, value in enumerate(point["levels"][:-1], 1))
    result.update((f"step_n{k}_model", value) for k, value in enumerate(point["steps"], 1))
    result.update((f"c_pump_n{k}_ff", 1e15 * value) for k, value in enumerate(p.loads.couplings.own, 1))
    result.update((f"c_node_n{k}_ff", 1e15 * value) for k, value in enumerate(point["totals"], 1))
    if skip:
        point = regulated_point(p, couplings, c_out, v_phase, p_clock, sample_end, i_load, skip)
        result.update({"vout_regulated_model": point["vout"], "vpump_regulated_model": point["vpump"],
                       "eff_pct_regulated_model": 100 * dickson.efficiency(point["vout"], i_load, point["p_in"]),
                       "pin_uw_regulated_model": 1e6 * point["p_in"],
                       "i_clamp_na_regulated_model": 1e9 * point["i_clamp"],
                       "pumped_pct_regulated_model": 100 * point["share"],
                       "i_full_na_model": 1e9 * point["i_full"], "trip_v": skip["trip"],
                       "i_sense_na": 1e9 * skip["sense"], "i_skip_supply_na": 1e9 * skip["supply"]})
    if i_load <= 0:
        # no output power, so no efficiency
        del result["eff_pct_model"]
    return result


def model_at(folder, header, netlist, vdd, i_load=I_LOAD, mode_regulated=False):
    """The model's figures at the corner that HEADER sets, from its own block runs in FOLDER."""
    p = block_parameters(folder, header, netlist, vdd)
    skip = skip_comparator(folder / "skip", header) if mode_regulated else None
    return p, predict(p, lambda levels, steps, vpump, well, index: measured_couplings(
        folder / f"couplings{index + 1}", header, netlist, p, levels, steps, vpump, well, i_load),
        lambda loads, index: clock_generator(folder / f"clkgen{index + 1}", header, netlist, loads, vdd), i_load,
        skip)


# the transistors

def metered(folder, netlist):
    """FOLDER/cells.spice: the netlist with an ammeter in the clamp's supply,
    and the output and chain of the core."""
    elements, output, chain = chain_of(netlist)
    devices = clamp_devices(elements, output, "vss", chain)
    folder.mkdir(parents=True, exist_ok=True)
    cells = folder / "cells.spice"
    cells.write_text(with_meter(Path(netlist).read_text(), "cp_core", devices, output, "clamp"))
    return cells, output, chain


def circuit_run(folder, header, netlist):
    """Start the whole circuit in the background, with an ammeter in the
    clamp's supply."""
    cells, output, chain = metered(folder, netlist)
    saves = [f".save v({link.cathode if link.cathode == output else 'xcore.' + link.cathode})" for link in chain]
    deck = compose(DECKS / "circuit.sp", folder, [header, cells], timing(), saves)
    return deck, start(deck)


def regulated_run(folder, header, netlist):
    """Start the whole circuit with cp_skip and cp_ctrl in the regulated mode,
    the same ammeter in the clamp's supply."""
    cells, _, _ = metered(folder, netlist)
    logic = ROOT / "build" / "rtl" / "cp_ctrl.vvp"
    if not logic.is_file():
        raise SimulationError(f"{logic} is not built (make rtl)")
    lines = [f'.model cp_ctrl_logic d_cosim simulation="ivlng" sim_args=["{logic}"]']
    deck = compose(DECKS / "regulated.sp", folder, [header, cells, CELLS / "cp_flop_input.spice"], timing(), lines)
    return deck, start(deck)


def transistor_levels(folder, p):
    waves = read_waves(folder / "levels.txt")
    supply = mean(waves["time"], waves["vdd"])
    nodes = [f"xcore.{net}" for net in p.nodes]
    lows, highs, end = end_levels(waves, nodes, p.loads.couplings.signs, deck_net(p.output, p), PHASES, supply)
    drops = [supply - lows[0]] + [high - low for high, low in zip(highs, [*lows[1:], end])]
    # the settled window at slow still holds some of the start-up, so the last cycle is given too
    last = waves["time"] >= waves["time"][-1] - 1 / FREQUENCY
    result = {"vpump": mean(waves["time"], waves[deck_net(p.output, p)]), "vpump_end": end,
              "ripple_cycle_mv": 1e3 * float(np.ptp(waves["rail"][last]))}
    names = [f"d{k}" for k in range(len(p.chain) - 1)] + ["dout"]
    result.update((f"drop_{name}_mv", 1e3 * value) for name, value in zip(names, drops))
    result.update((f"level_n{k}", value) for k, value in enumerate(lows, 1))
    result.update((f"step_n{k}", high - low) for k, (low, high) in enumerate(zip(lows, highs), 1))
    return result


def main():
    header = Path(setting("SIGNOFF_HEADER"))
    netlist = Path(setting("SIGNOFF_NETLIST"))
    folder = Path(setting("SIGNOFF_DIR"))
    vdd = float(setting("SIGNOFF_VDD"))

    mode_regulated = regulated(header)

    # transistors in the background, the block runs beside them
    runs = [circuit_run(folder / "circuit", header, netlist)]
    if mode_regulated:
        runs.append(regulated_run(folder / "regulated", header, netlist))
    try:
        p, model = model_at(folder, header, netlist, vdd, mode_regulated=mode_regulated)
    except BaseException:
        for _, process in runs:
            process.terminate()
            process.wait()
        raise
    measured = figures(finish(runs[0][1], runs[0][0]), ["vout", "ripple_mv", "pin_uw", "eff_pct", "i_clamp_na"])
    measured.update(transistor_levels(folder / "circuit", p))
    if mode_regulated:
        found = figures(finish(runs[1][1], runs[1][0]), ["vout", "pin_uw", "eff_pct", "i_clamp_na", "pumped_pct"])
        measured.update((f"{name}_regulated", value) for name, value in found.items())

    error = 100 * abs(model["vout_model"] - measured["vout"]) / measured["vout"]
    print(f"err_pct = {error:.6g}")
    for name, value in measured.items():
        if f"{name}_model" in model:
            print(f"{name}_model = {model.pop(name + '_model'):.6g}")
        print(f"{name} = {value:.6g}")
    for name, value in model.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except Exception as failure:
        print(f"model bench: {failure}", file=sys.stderr)
        sys.exit(1)
