"""The load testbench: the whole circuit at 50 nA, with cp_ctrl's own supply counted.

signoff runs it for each corner, supply and sample with $SIGNOFF_HEADER and $SIGNOFF_NETLIST
(cp_clkgen, cp_core, cp_skip and cp_ctrl). Two ngspice runs, each in a folder of $SIGNOFF_DIR:

whole/  benches/load.sp, with cp_ctrl co-simulated in Icarus through d_cosim. It gives the deck's
        figures and benches/devices.py's junction figures. Its input power, pin_cosim_uw, leaves
        cp_ctrl out, since the bridges draw no current.
ctrl/   benches/ctrl_alone.sp, cp_ctrl as built (the stock flow's layout, extracted) alone on the
        run's clock source and skip, started with every flop at its settled value and measured
        over eight periods. It gives ctrl_nw.

The extracted logic inside whole/ ran at a fourteenth of the usual pace (a scratch run), and over
1.2 ms alone it took 12 minutes and, with ngspice's default tolerances, let a flop of the ready
count flip within one long step at 1.62 V. The short run keeps reltol at 1e-4 for that reason,
and is held to whole/: rdy must stay high in it and over whole/'s settled window, and the share
of periods pumped must agree within one period in eight.

pin_uw = pin_cosim_uw + ctrl_nw and eff_pct = pload / pin_uw are printed on top. With --rail
it also writes the rail to rail.txt for the curves' start-up plot.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import devices  # noqa: E402
from model.bench import regulated, setting  # noqa: E402
from model.spice import SimulationError, check_log, start  # noqa: E402
from model.spice import figures as named  # noqa: E402

DECK = ROOT / "benches" / "load.sp"
ALONE = ROOT / "benches" / "ctrl_alone.sp"
TOP = ROOT / "cells" / "cenboost.spice"
RTL = ROOT / "rtl" / "cp_ctrl.sv"
# the deck's clock, which ctrl/ copies
SOURCES = ("vclk", "rclk")
SETTLED = (1.12e-3, 1.2e-3)
# ctrl/ runs 60 us and measures its last eight periods; whole/'s skip from REPLAY_FROM on is
# replayed from 0 (a whole number of periods earlier, so that the clock's phase is the same)
REPLAY_FROM = 1.14e-3
# the kit's own ngspice settings, which signoff gives a deck too, and one thread
INIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
FIGURE = re.compile(r"^\s*([a-z_][a-z_0-9]*)\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)\b", re.I | re.M)
# the highest difference in the share of periods pumped, in points: one period in eight
PUMPED_TOLERANCE = 12.5


def run(folder, title, lines):
    """Write FOLDER/run.sp from a title and lines, run ngspice on it, return the log."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    deck.write_text("\n".join([title, *lines, ".end", ""]))
    (folder / ".spiceinit").write_text(INIT)
    process = start(deck)
    code = process.wait()
    process.log.close()
    log = (folder / "run.log").read_text(errors="replace")
    if code != 0:
        raise SimulationError(f"ngspice exited with {code} on {deck}")
    # a failed first method of the operating point is no failure when a later one completes
    judged = log
    if re.search(r"^Note: (True gmin|Source) stepping completed", log, re.M):
        judged = re.sub(r"^Warning: Dynamic gmin stepping failed\n", "", log, flags=re.M)
    check_log(judged, deck)
    return log


def figures(log):
    """The last number printed under each name, every name that the log prints."""
    return {name.lower(): float(value) for name, value in FIGURE.findall(log)}


def body(path):
    """A deck's title and the rest of its lines."""
    title, *rest = path.read_text().split("\n")
    return title, rest


def replay(time, value, tolerance=2e-3):
    """A piecewise-linear source's points for a waveform: every point beside a step."""
    keep = np.zeros(len(time), dtype=bool)
    keep[[0, -1]] = True
    step = np.abs(np.diff(value)) > tolerance
    keep[1:] |= step
    keep[:-1] |= step
    points, last = [], -1.0
    for t, v in zip(time[keep], value[keep]):
        if t > last:
            points.append(f"{t:.12g} {v:.5g}")
            last = t
    return " ".join(points)


def whole_run(folder, header, netlist):
    folder.mkdir(parents=True, exist_ok=True)
    # d_cosim finds the compiled logic under the project's root
    (folder / "cenboost.spice").write_text(TOP.read_text().replace("$ROOT", str(ROOT)))
    title, rest = body(DECK)
    lines = [f".include {header}", f".include {netlist}"]
    for line in rest:
        words = line.split()
        if words[:2] == [".include", "../cells/cenboost.spice"]:
            line = ".include cenboost.spice"
        elif words and words[0] == ".include":
            line = f".include {(DECK.parent / words[1]).resolve()}"
        elif re.match(r"\.param\s+vdd\s*=", line):
            # the header sets the corner's supply
            continue
        elif re.match(r"\.param\s+iload\s*=", line) and os.environ.get("SIGNOFF_ILOAD"):
            # a sweep's load
            line = f".param iload={os.environ['SIGNOFF_ILOAD']}"
        lines.append(line)
    return run(folder, title, lines), rest


def flops(netlist):
    """{storage node stem: (state name, falling edge)} of cp_ctrl's flops in the extracted netlist,
    where each cell's inner nets are named after the flow's instance (xcount_0___dffe_pn0p_...)."""
    text = Path(netlist).read_text()
    body = re.search(r"^\.subckt cp_ctrl .*?^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise SimulationError(f"{netlist} has no subcircuit cp_ctrl")
    found = {}
    for stem, name, edge in re.findall(r"\b((x\w+?)__+dffe?_(p|n)n0p?_)a_1108_47\b", body[0]):
        found[stem] = (name[1:].rstrip("_"), edge == "n")
    return found


def rtl_parameter(name):
    match = re.search(rf"\b{name}\s*=\s*(\d+)", RTL.read_text())
    if not match:
        raise SimulationError(f"{RTL} sets no {name}")
    return int(match[1])


def settled_state(mode_regulated, time, nodes, vdd):
    """Each flop's value after the falling edge at REPLAY_FROM, as whole/ left it."""
    half = vdd / 2
    falling = 12e-6 + 4e-6 * np.arange(int((REPLAY_FROM - 12e-6) / 4e-6 + 0.5) + 1)
    pumped = np.interp(falling + 1e-6, time, nodes["xdut.pump_en"]) > half
    held = 0
    for value in pumped[::-1]:
        if value:
            break
        held += 1
    ready = rtl_parameter("READY_CYCLES")
    state = {"en_meta": 1, "en_sync": 1, "run": 1, "rdy": 1, "pump_en": int(pumped[-1]),
             "regulate_meta": int(mode_regulated), "regulate_sync": int(mode_regulated)}
    for bit in range(ready.bit_length()):
        state[f"count_{bit}"] = (ready >> bit) & 1
    for bit in range(rtl_parameter("MAX_SKIPS").bit_length()):
        state[f"skipped_{bit}"] = (held >> bit) & 1
    return state


def initial_conditions(netlist, state, vdd):
    lines = []
    for prefix, (name, falling) in sorted(flops(netlist).items()):
        if name not in state:
            raise SimulationError(f"no settled value for cp_ctrl's flop {name}")
        q = vdd * state.pop(name)
        # with clk low a rising-edge flop holds in its slave, a falling-edge one in its master
        if falling:
            lines += [f".ic v(xctrl.{prefix}a_761_289)={q:g}", f".ic v(xctrl.{prefix}a_543_47)={vdd - q:g}"]
        else:
            lines += [f".ic v(xctrl.{prefix}a_1108_47)={q:g}", f".ic v(xctrl.{prefix}a_1283_21)={vdd - q:g}"]
    if state:
        raise SimulationError(f"cp_ctrl as extracted has no flop for {', '.join(sorted(state))}")
    return lines


def ctrl_run(folder, header, netlist, deck_lines, time, nodes, state, vdd):
    sources = {}
    for line in deck_lines:
        words = line.split()
        if words and words[0].lower() in SOURCES:
            sources[words[0].lower()] = line
    missing = [name for name in SOURCES if name not in sources]
    if missing:
        raise SimulationError(f"{DECK} has no {', '.join(missing)}")
    late = time >= REPLAY_FROM
    skip = replay(time[late] - REPLAY_FROM, nodes["xdut.skip"][late])
    title, rest = body(ALONE)
    lines = [f".include {header}", f".include {netlist}", *(sources[name] for name in SOURCES),
             f"vskip skip 0 pwl({skip})", *initial_conditions(netlist, state, vdd), *rest]
    return named(run(folder, title, lines), ("ctrl_nw", "rdy_low", "pump_en_avg", "alone_from", "alone_to"))


def write_rail(path, time, nodes):
    """The rail as ngspice's wrdata writes it, for the curves' start-up plot."""
    rows = [" time v(rail)"] + [f" {t:.9e} {v:.9e}" for t, v in zip(time, nodes["rail"])]
    path.write_text("\n".join(rows) + "\n")


def main():
    rail = "--rail" in sys.argv[1:]
    header = Path(setting("SIGNOFF_HEADER")).resolve()
    netlist = Path(setting("SIGNOFF_NETLIST")).resolve()
    folder = Path(setting("SIGNOFF_DIR")).resolve()
    if not re.search(r"^\.param\s+vdd\s*=", header.read_text(), re.M):
        raise SimulationError(f"{header} sets no vdd")

    whole = folder / "whole"
    log, deck_lines = whole_run(whole, header, netlist)
    found = figures(log)
    found.update(named(log, ("pin_cosim_uw", "pload", "pumped_pct", "vsupply")))
    for name, value in found.items():
        print(f"{name} = {value:.8g}")
    sys.stdout.flush()
    if devices.main(["junction", "--dir", str(whole)]) != 0:
        raise SimulationError("the junction check failed on whole/")
    sys.stdout.flush()

    time, nodes = devices.read_raw(whole / "devices.raw")
    for net in ("xdut.skip", "xdut.pump_en", "rdy"):
        if net not in nodes:
            raise SimulationError(f"whole/ saved no v({net})")
    if time[-1] < SETTLED[1] * (1 - 1e-6):
        raise SimulationError(f"whole/ ends at {1e6 * time[-1]:.1f} us, before the settled window")
    if rail:
        write_rail(folder / "rail.txt", time, nodes)
    mode_regulated = regulated(header)
    state = settled_state(mode_regulated, time, nodes, found["vsupply"])
    logic = ctrl_run(folder / "ctrl", header, netlist, deck_lines, time, nodes, state, found["vsupply"])

    # the logic alone must do what the co-simulated logic did
    half = found["vsupply"] / 2
    window = (time >= SETTLED[0]) & (time <= SETTLED[1])
    if np.min(nodes["rdy"][window]) < half:
        raise SimulationError("rdy is not high throughout whole/'s settled window")
    if logic["rdy_low"] < half:
        raise SimulationError("rdy fell in ctrl/, which left the settled state")
    late = time >= SETTLED[1] - (logic["alone_to"] - logic["alone_from"])
    high = (nodes["xdut.pump_en"][late] > half).astype(float)
    pumped_whole = 100 * float(np.trapezoid(high, time[late]) / np.ptp(time[late]))
    pumped_alone = 100 * logic["pump_en_avg"] / found["vsupply"]
    print(f"ctrl_pumped_pct = {pumped_alone:.4g}")
    if abs(pumped_alone - pumped_whole) > PUMPED_TOLERANCE:
        raise SimulationError(f"ctrl/ pumps {pumped_alone:.1f} % of its last periods and whole/ "
                              f"{pumped_whole:.1f} % of the same periods")

    pin = found["pin_cosim_uw"] + 1e-3 * logic["ctrl_nw"]
    print(f"ctrl_nw = {logic['ctrl_nw']:.5g}")
    print(f"pin_uw = {pin:.6g}")
    print(f"eff_pct = {100 * found['pload'] / (1e-6 * pin):.5g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, devices.CheckError, OSError) as failure:
        print(f"load bench: {failure}", file=sys.stderr)
        sys.exit(1)
