#!/usr/bin/env python3
"""Datasheet curves of the whole circuit, from signoff sim runs made outside CI."""

import argparse
import csv
import datetime
import math
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.netlist import NetlistError, spice_number as netlist_number  # noqa: E402

CONFIG = "benches/curves.toml"
BENCH = "load_sweep"
MODEL_BENCH = "model_sweep"
LIMITS = ROOT / "signoff" / "cenboost.limits.toml"
OUT = ROOT / "build" / "curves"
DOC = ROOT / "doc"
TABLE = DOC / "curves.csv"
SLOTS = 6

LOADS = ("0", "10n", "25n", "50n", "100n", "200n")
SUPPLIES = ("1.62", "1.71", "1.8", "1.89", "1.98")
SWEEPS = {
    "load": (("typical", "slow", "fast"), {"iload": LOADS}),
    "supply": (("typical", "slow", "fast"), {"vdd": SUPPLIES, "iload": ("50n",)}),
    "load_regulated": (("typical", "slow", "fast"), {"iload": LOADS}),
}
# sweeps in the regulated mode, which the model does not follow along a sweep
REGULATED = ("load_regulated",)
STARTUP = ("load", "slow", 50e-9)
FIGURES = ("vout", "ripple_mv", "pin_uw", "eff_pct", "t90_us")
# the model's figure beside each transistor column that it has
MODEL_FIGURES = {"vout_model": "vout_model_v", "ripple_mv_model": "ripple_model_mv", "eff_pct_model": "eff_model_pct"}

SETTLED = (1.12e-3, 1.2e-3)
RISE_FRACTION = 0.9
VOUT_MIN = 4.0
EFFICIENCY_MIN = 20.0

COLUMNS = ("sweep", "corner", "process", "vdd_v", "temp_c", "iload_na", "vout_v", "ripple_mv", "pin_uw", "eff_pct",
           "t90_us", "vout_model_v", "ripple_model_mv", "eff_model_pct", "status", "note", "folder", "commit", "view")

RUN_LINE = re.compile(r"^(\w+) (\w+)((?: \w+=\S+)*): (.*)$")
FAILED_TEXT = re.compile(r"^(.*); see (\S+)$")
FIGURE_ITEM = re.compile(r"(\w+)=(\S+)")
VIEW_LINE = re.compile(r"^Not a sign-off\. Schematic of (.*); runs in ")
# signoff shortens a long run line, and a command bench's run folder keeps all it printed
MORE = re.compile(r"^(.*) and \d+ more$")
PRINTED = re.compile(r"^\s*(\w+) = (\S+)\s*$")


class CurveError(Exception):
    pass


def spice_number(text):
    try:
        value = netlist_number(text)
    except NetlistError as error:
        raise CurveError(str(error)) from None
    # rounded to 15 digits, so that 50n and 5e-08, which signoff may print for the same run, are one key
    return float(f"{value:.15g}")


def corners():
    with open(LIMITS, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def git(*args):
    return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()


def out(sweep, bench=BENCH):
    return OUT / (sweep if bench == BENCH else f"{sweep}_model")


def command(sweep, bench=BENCH):
    names, at = SWEEPS[sweep]
    words = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(names)]
    if sweep in REGULATED:
        words += ["-D", "mode=regulated"]
    for name, values in at.items():
        words += ["--at", f"{name}={','.join(values)}"]
    return words + ["--samples", "0", "-j", str(SLOTS), "--out", str(out(sweep, bench).relative_to(ROOT))]


# runs

def run_all():
    if OUT.exists():
        subprocess.run(["rm", "-rf", str(OUT)], check=True)
    OUT.mkdir(parents=True)
    started = time.time()
    stamp = datetime.datetime.now().astimezone().isoformat(timespec="seconds")
    commit = git("rev-parse", "--short", "HEAD")
    # untracked files are left out, since this testbench and script are themselves new until committed
    changed = git("status", "--porcelain", "--untracked-files=no")

    codes = {}
    for sweep in SWEEPS:
        for bench in (BENCH,) if sweep in REGULATED else (BENCH, MODEL_BENCH):
            name = out(sweep, bench).name
            with open(OUT / f"{name}.log", "w") as log:
                done = subprocess.run(command(sweep, bench), cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
            codes[name] = done.returncode

    wall = time.time() - started
    with open(OUT / "run.txt", "w") as note:
        note.write(f"command: scripts/curves.py run\nstarted: {stamp}\ncommit: {commit}\n")
        note.write(f"tree: {'modified' if changed else 'clean'}\nwall_s: {wall:.0f}\n")
        for name, code in codes.items():
            note.write(f"exit {name}: {code}\n")
    if changed:
        (OUT / "tree.txt").write_text(changed + "\n")
    print(f"curves: {len(codes)} signoff calls in {wall:.0f} s")
    # exit 1 is a failed run, which the table then names, and any exit but 0 fails the target
    return [f"{name} (exit {code})" for name, code in codes.items() if code != 0]


# reading signoff's output

def folder_name(corner, at_text):
    """signoff's run folder for a corner and its --at values as printed, for example slow_iload_50n."""
    return "_".join([corner, *(part.replace("=", "_") for part in at_text.split())])


def printed(path):
    """Every 'name = number' line of a command bench's log."""
    if not path.is_file():
        raise CurveError(f"{path} is missing")
    figures = {}
    for line in path.read_text().splitlines():
        match = PRINTED.match(line)
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise CurveError(f"{path}: {match[1]} is not a number ({match[2]})") from None
    return figures


def runs(path, bench=BENCH):
    """{(corner, ((name, value), ...)): (figures or None, failure, folder)} from the run lines of a signoff sim log."""
    found = {}
    for line in path.read_text().splitlines():
        if line.startswith("SIGNOFF ERROR"):
            raise CurveError(f"{path}: {line}")
        if not line.startswith(bench + " "):
            continue
        match = RUN_LINE.match(line)
        if not match or match[1] != bench:
            raise CurveError(f"{path}: unreadable run line {line!r}")
        corner, label, text = match[2], match[3], match[4]
        at = tuple(sorted((name, spice_number(value)) for name, value in FIGURE_ITEM.findall(label)))
        key = (corner, at)
        if key in found:
            raise CurveError(f"{path}: run {corner}{label} printed twice")
        folder = folder_name(corner, label)

        failed = FAILED_TEXT.match(text)
        if failed:
            found[key] = (None, f"{failed[1]} (see {failed[2]})", folder)
            continue
        figures = {}
        shortened = MORE.match(text)
        if shortened:
            text = shortened[1]
            figures.update(printed(path.with_suffix("") / "spec" / bench / folder / "command.log"))
        for item in text.split(", "):
            pair = FIGURE_ITEM.fullmatch(item)
            if not pair:
                raise CurveError(f"{path}: unreadable figure {item!r} in {line!r}")
            try:
                figures[pair[1]] = float(pair[2])
            except ValueError:
                raise CurveError(f"{path}: {pair[1]} is not a number ({pair[2]})") from None
        if broken := [name for name, value in figures.items() if not math.isfinite(value)]:
            found[key] = (None, f"ngspice printed {', '.join(broken)} as {figures[broken[0]]}", folder)
        else:
            found[key] = (figures, "", folder)
    return found


def view(path):
    """Which cells ran extracted and which as schematics, from signoff's closing line."""
    for line in path.read_text().splitlines():
        match = VIEW_LINE.match(line)
        if match:
            schematic = [cell.strip() for cell in match[1].split(",")]
            if "cp_core" in schematic:
                raise CurveError(f"{path}: cp_core ran as a schematic, not extracted")
            return f"cp_core extracted, {', '.join(schematic)} schematic"
    raise CurveError(f"{path}: signoff named no view")


def lowest(points):
    """The point of least output among those that have one."""
    measured = [point for point in points if point.get("vout_v") is not None]
    if not measured:
        raise CurveError("no point has an output")
    return min(measured, key=lambda point: point["vout_v"])


def run_note(path):
    note = {}
    for line in path.read_text().splitlines():
        name, colon, value = line.partition(": ")
        if not colon:
            raise CurveError(f"{path}: unreadable line {line!r}")
        note[name] = value
    for name in ("command", "commit", "tree", "wall_s"):
        if name not in note:
            raise CurveError(f"{path} holds no {name}")
    return note


# reading the rail

def waveform(path):
    """(times, values) of a two-column wrdata file with its vector names."""
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["time", "v(rail)"]:
        raise CurveError(f"{path}: no 'time v(rail)' heading")
    times, values = [], []
    for line_number, line in enumerate(lines[1:], start=2):
        place = f"{path}:{line_number}"
        fields = line.split()
        if len(fields) != 2:
            raise CurveError(f"{place}: expected 2 columns, found {len(fields)}")
        try:
            moment, value = float(fields[0]), float(fields[1])
        except ValueError:
            raise CurveError(f"{place}: not a number in {line.strip()!r}") from None
        if not (math.isfinite(moment) and math.isfinite(value)):
            raise CurveError(f"{place}: {line.strip()!r} is not finite")
        if times and moment <= times[-1]:
            raise CurveError(f"{place}: time does not advance")
        times.append(moment)
        values.append(value)
    if len(times) < 2:
        raise CurveError(f"{path}: fewer than two points")
    return times, values


def settled(times, values, start, stop):
    """Time-weighted mean over [start, stop], as ngspice's meas avg takes it."""
    if times[0] > start or times[-1] < stop * (1 - 1e-9) or stop <= start:
        raise CurveError(f"the waveform ({times[0]:g} to {times[-1]:g} s) does not cover {start:g} to {stop:g} s")
    area = 0.0
    for index in range(1, len(times)):
        t0, t1 = times[index - 1], times[index]
        low, high = max(t0, start), min(t1, stop)
        if high <= low:
            continue
        slope = (values[index] - values[index - 1]) / (t1 - t0)
        v_low = values[index - 1] + slope * (low - t0)
        v_high = values[index - 1] + slope * (high - t0)
        area += 0.5 * (v_low + v_high) * (high - low)
    return area / (min(stop, times[-1]) - start)


def rise_time(times, values, level):
    """First time the waveform reaches level, interpolated between samples."""
    if values[0] >= level:
        raise CurveError(f"the waveform starts at {values[0]:g}, already at or above {level:g}")
    for index in range(1, len(times)):
        if values[index] >= level:
            t0, t1, v0, v1 = times[index - 1], times[index], values[index - 1], values[index]
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    raise CurveError(f"the waveform never reaches {level:g}")


def startup(path):
    """(times, values, settled output, 90 % time) of a rail file."""
    times, values = waveform(path)
    final = settled(times, values, *SETTLED)
    return times, values, final, rise_time(times, values, RISE_FRACTION * final)


def start_run(rows):
    """(row, times, values, settled output, 90 % time) of the start-up run, checked against its tabled output."""
    row = next((row for row in rows if (row["sweep"], row["corner"]) == STARTUP[:2]
                and same(row["iload_na"] * 1e-9, STARTUP[2])), None)
    if row is None:
        raise CurveError("the table holds no start-up run")
    if row["status"] != "measured":
        raise CurveError(f"the start-up run {row['status']}")
    times, values, final, rise = startup(ROOT / row["folder"] / "rail.txt")
    # a rail left over from another run would not match the tabled output
    if abs(final - row["vout_v"]) > 1e-3:
        raise CurveError(f"{row['folder']}/rail.txt settles at {final:.4g} V, but the run printed {row['vout_v']:.4g} V")
    return row, times, values, final, rise


# table

def expected(sweep):
    names, at = SWEEPS[sweep]
    points = []
    for corner in names:
        for supply in at.get("vdd", (None,)):
            for load in at["iload"]:
                values = {"iload": spice_number(load)}
                if supply is not None:
                    values["vdd"] = spice_number(supply)
                points.append((corner, values))
    return points


def same(first, second):
    return math.isclose(first, second, rel_tol=1e-9, abs_tol=1e-15)


def find_run(found, corner, values):
    for (name, at), result in found.items():
        at = dict(at)
        if name == corner and at.keys() == values.keys() and all(same(at[key], values[key]) for key in values):
            return result
    return None


def model_figures(found, corner, values):
    """(the model's columns, or None, and why not) for one point of a model sweep."""
    result = find_run(found, corner, values)
    if result is None:
        return None, "the model printed no line for this point"
    if result[0] is None:
        return None, f"the model failed: {result[1]}"
    wanted = [name for name in MODEL_FIGURES if name != "eff_pct_model" or values["iload"] > 0]
    if missing := [name for name in wanted if name not in result[0]]:
        return None, f"the model printed no {', '.join(missing)}"
    return {column: result[0].get(name) for name, column in MODEL_FIGURES.items()}, ""


def number(value, digits=4):
    return "" if value is None else f"{value:.{digits}g}"


def table():
    known, note = corners(), run_note(OUT / "run.txt")
    commit = note["commit"] + (" (modified tree)" if note["tree"] == "modified" else "")
    rows, errors, views = [], [], set()

    for sweep in SWEEPS:
        log = OUT / f"{sweep}.log"
        absent = "signoff printed no line for this run"
        try:
            found, seen = runs(log), view(log)
            views.add(seen)
        except (CurveError, OSError) as error:
            found, seen, absent = {}, "", f"no readable log: {error}"
            errors.append(f"{sweep}: {error}")
        model_log = OUT / f"{out(sweep, MODEL_BENCH).name}.log"
        modelled = {}
        if sweep not in REGULATED:
            try:
                modelled = runs(model_log, MODEL_BENCH)
                views.add(view(model_log))
            except (CurveError, OSError) as error:
                errors.append(f"{sweep} model: {error}")

        for corner, values in expected(sweep):
            setting = known[corner]
            vdd = values.get("vdd", setting["vdd"])
            row = {"sweep": sweep, "corner": corner, "process": setting["process"], "vdd_v": vdd,
                   "temp_c": setting["temp"], "iload_na": values["iload"] * 1e9, "commit": commit, "view": seen,
                   "folder": "", "note": ""}
            for figure in ("vout_v", *FIGURES[1:], *MODEL_FIGURES.values()):
                row[figure] = None

            result = find_run(found, corner, values)
            if result is None:
                row["status"] = "missing"
                row["note"] = absent
            elif result[0] is None:
                row["status"] = "failed"
                row["note"] = result[1]
            elif missing := [figure for figure in FIGURES if figure not in result[0]]:
                row["status"] = "failed"
                row["note"] = f"printed no {', '.join(missing)}"
            else:
                row["status"] = "measured"
                row["vout_v"] = result[0]["vout"]
                for figure in FIGURES[1:]:
                    row[figure] = result[0][figure]
                if values["iload"] == 0:
                    row["eff_pct"] = None
                    row["note"] = "efficiency undefined at 0 A"
            if result is not None:
                row["folder"] = str((OUT / sweep / "spec" / BENCH / result[2]).relative_to(ROOT))
            if row["status"] != "measured":
                errors.append(f"{sweep} {corner} {values}: {row['status']}: {row['note']}")
            model, failure = model_figures(modelled, corner, values) if sweep not in REGULATED else ({}, "")
            if model is None:
                row["note"] = "; ".join(part for part in (row["note"], failure) if part)
                errors.append(f"{sweep} {corner} {values}: {failure}")
            else:
                row.update(model)
            rows.append(row)

    with open(TABLE, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({name: number(value, 5) if isinstance(value, float) else value for name, value in row.items()})

    try:
        row, _, _, final, rise = start_run(rows)
        start = (row, final, rise)
    except (CurveError, OSError) as error:
        start = str(error)
        errors.append(f"start-up: {error}")

    text = document(rows, start, note, commit, views)
    (DOC / "curves.rst").write_text(text)
    print(text)
    print(f"curves: {len(rows)} points, {sum(row['status'] == 'measured' for row in rows)} measured")
    if errors:
        raise CurveError("figures that are missing:\n  " + "\n  ".join(errors))


def csv_table(header, body):
    quoted = [", ".join('"' + str(cell).replace('"', '""') + '"' for cell in row) for row in [header, *body]]
    return [".. csv-table::", "   :header-rows: 1", "", *(f"   {row}" for row in quoted), ""]


def shown(row, figure, unit):
    if row["status"] != "measured":
        return row["status"]
    if row[figure] is None:
        return "undefined"
    return f"{number(row[figure])} {unit}"


def modelled(row, figure, unit):
    if row[figure] is None:
        return "undefined" if figure == "eff_model_pct" and row["iload_na"] == 0 else "none"
    return f"{number(row[figure])} {unit}"


def where(row):
    return f"{row['corner']}, {number(row['vdd_v'])} V, {number(row['iload_na'])} nA"


def document(rows, start, note, commit, views):
    load = [row for row in rows if row["sweep"] == "load"]
    supply = [row for row in rows if row["sweep"] == "supply"]
    regulated = [row for row in rows if row["sweep"] in REGULATED]
    tree = (["Tracked files held uncommitted changes at the time of the run (build/curves/tree.txt lists them)."]
            if note["tree"] == "modified" else [])
    cells = "; ".join(sorted(views)) if views else "unknown, because signoff named no view"

    lines = [
        "Datasheet curves",
        "================",
        "",
        "cenboost makes its rail from the core supply through five Dickson stages, the output diode",
        "and Rf. The curves below give the settled output, ripple, input power and efficiency of the",
        "whole circuit against load current and supply, and the rail during start-up. Every figure",
        "comes from the whole circuit in ngspice, with cp_ctrl co-simulated in Icarus and its own",
        "supply from a second run of cp_ctrl as built alone in its settled state, and with these",
        f"views: {cells}, except the columns and dashed lines marked model.",
        "Those come from the Python model, which takes its parameters from its own block runs at the",
        f"same corner, supply and load, as the model bench does (bench ``{MODEL_BENCH}``).",
        "",
        f"The figures come from one run of ``{note['command']}`` (``make curves``) on commit",
        f"{note['commit']}, {len(rows)} simulations of the whole circuit and {len(rows) - len(regulated)} of the model,",
        f"{SLOTS} at a time, in {note['wall_s']} s of wall time.",
        *tree,
        "The testbench is the load testbench with its sink set by the parameter ``iload``, under",
        f"``{CONFIG}``. Settled figures are taken over the last 20 cycles (1.12 to 1.2 ms).",
        "The specification's limits apply at 50 nA, and no row is judged here.",
        "",
        "Output and efficiency against load",
        "----------------------------------",
        "",
        "Each corner runs at its own supply: typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, 0 C) and",
        "fast (ff, 1.98 V, 70 C). Efficiency is the power into the load over the power drawn from the",
        "supply and the clock input, so it is undefined at 0 A. The efficiency plot also shows the",
        "regulated mode (reg high), whose figures are tabled under their own heading below.",
        "",
        f"    {' '.join(command('load'))}",
        f"    {' '.join(command('load', MODEL_BENCH))}",
        f"    {' '.join(command('load_regulated'))}",
        "",
        ".. image:: vout_vs_load.png",
        "",
        ".. image:: efficiency_vs_load.png",
        "",
    ]
    try:
        least = lowest([row for row in load if row["iload_na"] <= 50.0001])
        lines += [f"Up to 50 nA the lowest output is {number(least['vout_v'])} V ({where(least)}).", ""]
    except CurveError:
        lines += ["No output up to 50 nA was measured.", ""]
    lines += csv_table(
        ("Corner", "Load", "Output", "Output, model", "Ripple", "Ripple, model", "Input power", "Efficiency",
         "Efficiency, model", "Status"),
        [(row["corner"], f"{number(row['iload_na'])} nA", shown(row, "vout_v", "V"), modelled(row, "vout_model_v", "V"),
          shown(row, "ripple_mv", "mV"), modelled(row, "ripple_model_mv", "mV"), shown(row, "pin_uw", "uW"),
          shown(row, "eff_pct", "%"), modelled(row, "eff_model_pct", "%"), row["status"]) for row in load])

    lines += [
        "Regulated mode against load",
        "---------------------------",
        "",
        "The same sweep with reg high, so that the pump skips cycles while vpump stands above",
        "cp_skip's trip point. The model is not run along this sweep.",
        "",
    ]
    lines += csv_table(
        ("Corner", "Load", "Output", "Ripple", "Input power", "Efficiency", "Status"),
        [(row["corner"], f"{number(row['iload_na'])} nA", shown(row, "vout_v", "V"), shown(row, "ripple_mv", "mV"),
          shown(row, "pin_uw", "uW"), shown(row, "eff_pct", "%"), row["status"]) for row in regulated])

    lines += [
        "Output against supply",
        "---------------------",
        "",
        "Each corner at its own temperature with a 50 nA load, the supply set by ``--at``.",
        "",
        f"    {' '.join(command('supply'))}",
        f"    {' '.join(command('supply', MODEL_BENCH))}",
        "",
        ".. image:: vout_vs_supply.png",
        "",
    ]
    try:
        least = lowest(supply)
        lines += [f"The lowest output is {number(least['vout_v'])} V ({where(least)}).", ""]
    except CurveError:
        lines += ["No output was measured.", ""]
    lines += csv_table(
        ("Corner", "Supply", "Output", "Output, model", "Ripple", "Input power", "Efficiency", "Efficiency, model",
         "Status"),
        [(row["corner"], f"{number(row['vdd_v'])} V", shown(row, "vout_v", "V"), modelled(row, "vout_model_v", "V"),
          shown(row, "ripple_mv", "mV"), shown(row, "pin_uw", "uW"), shown(row, "eff_pct", "%"),
          modelled(row, "eff_model_pct", "%"), row["status"]) for row in supply])

    lines += [
        "Start-up",
        "--------",
        "",
        "The rail is that of the slow run at 50 nA in the load sweep, written by ``wrdata`` from",
        "0 to 1.2 ms. The supply ramps from 0 in 10 us and reset is released at 12 us. The 90 %",
        "time is read from the written rail against its mean over the settled window, beside the",
        "testbench's own ``t90_us``.",
        "",
    ]
    if isinstance(start, tuple):
        row, final, rise = start
        lines += [".. image:: startup_slow.png", ""]
        lines += csv_table(
            ("Run", "Settled output", "90 % time from the rail", "t90_us from the testbench", "Limit"),
            [(where(row), f"{number(final)} V", f"{number(rise * 1e6)} us", f"{number(row['t90_us'])} us",
              "at most 1000 us")])
        gap = abs(rise * 1e6 - row["t90_us"])
        lines += [f"The two 90 % times differ by {gap:.2g} us.", ""]
    else:
        lines += [f"No start-up figure is recorded, because {start}.", ""]

    failures = [row for row in rows if row["status"] != "measured"
                or (row["sweep"] not in REGULATED and row["vout_model_v"] is None)]
    lines += ["Failed runs", "-----------", ""]
    if failures:
        lines += ["The runs below gave no figures, of the circuit or of the model, and are left out of the plots.",
                  ""]
        lines += csv_table(("Sweep", "Run", "Status", "Reason"),
                           [(row["sweep"], where(row), row["status"], row["note"]) for row in failures])
    else:
        lines += ["Every run gave its figures.", ""]
    return "\n".join(lines).rstrip("\n") + "\n"


# plots

def read_table(path=None):
    path = path or TABLE
    rows = []
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            if set(row) != set(COLUMNS):
                raise CurveError(f"{path}: columns {sorted(row)} are not the table's")
            for name in ("vdd_v", "temp_c", "iload_na", "vout_v", "ripple_mv", "pin_uw", "eff_pct", "t90_us",
                         *MODEL_FIGURES.values()):
                row[name] = float(row[name]) if row[name] else None
            rows.append(row)
    if not rows:
        raise CurveError(f"{path} holds no point")
    return rows


def plot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    rows = read_table()
    first = rows[0]
    source = f"make curves at {first['commit']}: points whole circuit in ngspice, {first['view']}; lines the model"

    def figure():
        fig, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
        fig.text(0.01, 0.01, source, fontsize=7, color="0.4")
        return fig, axes

    def save(fig, axes, name, place="best"):
        axes.grid(True, color="0.85")
        axes.legend(fontsize=8, loc=place)
        fig.tight_layout(rect=(0, 0.03, 1, 1))
        fig.savefig(DOC / name)
        plt.close(fig)

    def series(sweep, corner, figure_name, x_name, skip_zero=False):
        chosen = [row for row in rows if row["sweep"] == sweep and row["corner"] == corner
                  and not (skip_zero and row["iload_na"] == 0)]
        # a failed point breaks the line rather than joining its neighbours
        return ([row[x_name] for row in chosen],
                [row[figure_name] if row[figure_name] is not None else math.nan for row in chosen])

    def overlay(axes, sweep, corner, figure_name, model_name, x_name, label, color, skip_zero=False):
        axes.plot(*series(sweep, corner, figure_name, x_name, skip_zero), marker="o", linestyle="none", color=color,
                  label=label)
        axes.plot(*series(sweep, corner, model_name, x_name, skip_zero), linestyle="--", color=color,
                  label=f"{label}, model")

    fig, axes = figure()
    for index, corner in enumerate(SWEEPS["load"][0]):
        overlay(axes, "load", corner, "vout_v", "vout_model_v", "iload_na", corner, f"C{index}")
    axes.axhline(VOUT_MIN, color="0.3", linestyle="--", linewidth=1, label="4.0 V minimum at 50 nA")
    axes.set_xlabel("load current (nA)")
    axes.set_ylabel("settled output (V)")
    save(fig, axes, "vout_vs_load.png")

    fig, axes = figure()
    for index, corner in enumerate(SWEEPS["load"][0]):
        overlay(axes, "load", corner, "eff_pct", "eff_model_pct", "iload_na", f"{corner}, clamp mode", f"C{index}",
                skip_zero=True)
        axes.plot(*series("load_regulated", corner, "eff_pct", "iload_na", skip_zero=True), marker="s",
                  linestyle=":", color=f"C{index}", label=f"{corner}, regulated")
    axes.axhline(EFFICIENCY_MIN, color="0.3", linestyle="--", linewidth=1, label="20 % minimum (typical, 50 nA)")
    axes.set_xlabel("load current (nA)")
    axes.set_ylabel("efficiency (%)")
    axes.set_ylim(bottom=0)
    save(fig, axes, "efficiency_vs_load.png")

    fig, axes = figure()
    for index, corner in enumerate(SWEEPS["supply"][0]):
        overlay(axes, "supply", corner, "vout_v", "vout_model_v", "vdd_v", f"{corner}, 50 nA", f"C{index}")
    axes.axhline(VOUT_MIN, color="0.3", linestyle="--", linewidth=1, label="4.0 V minimum")
    axes.set_xlabel("supply (V)")
    axes.set_ylabel("settled output (V)")
    save(fig, axes, "vout_vs_supply.png")

    # the old plot goes first, so that a failed start-up run leaves none behind
    (DOC / "startup_slow.png").unlink(missing_ok=True)
    _, times, values, final, rise = start_run(rows)
    fig, axes = figure()
    axes.plot([moment * 1e6 for moment in times], values, linewidth=1, label="rail, slow, 1.62 V, 0 C, 50 nA")
    axes.axhline(VOUT_MIN, color="0.3", linestyle="--", linewidth=1, label="4.0 V minimum")
    axes.plot([rise * 1e6], [RISE_FRACTION * final], marker="o", color="C3", linestyle="none",
              label=f"90 % of {final:.3g} V at {rise * 1e6:.0f} us")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("rail (V)")
    axes.set_xlim(0, 1200)
    axes.set_ylim(bottom=0)
    save(fig, axes, "startup_slow.png", "lower right")
    print("curves: doc/vout_vs_load.png, doc/efficiency_vs_load.png, doc/vout_vs_supply.png, doc/startup_slow.png")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("step", choices=("run", "table", "plot"))
    args = parser.parse_args(argv)
    steps = {"run": (run_all, table, plot), "table": (table,), "plot": (plot,)}[args.step]
    problems = []
    # every step runs even after a failure, so that failed runs are still tabled and the rest plotted
    for step in steps:
        try:
            broken = step()
            if broken:
                problems.append("signoff calls that failed: " + ", ".join(broken))
        except (CurveError, OSError, subprocess.CalledProcessError) as error:
            problems.append(str(error))
            if step is run_all:
                break
    for problem in problems:
        print(f"curves: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
