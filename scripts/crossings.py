#!/usr/bin/env python3
"""Each block's shortest testbench at the crossings of the supply and temperature ranges."""

import argparse
import csv
import datetime
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings.toml"
LIMITS = ROOT / "signoff" / "cenboost.limits.toml"
OUT = ROOT / "build" / "crossings"
SLOTS = 3
MISMATCH_CROSSING = "slow_cold_1v62"
MISMATCH_ROW = "vout_loaded_mismatch"

# leaf figures: block, bench, label, printed names, unit
LEAF_FIGURES = [
    ("cp_stage_n", "drops", "native drop at 1.5 / 3.0 / 4.5 V",
     ("native_1v5_mv", "native_3v0_mv", "native_4v5_mv"), "mV"),
    ("cp_stage_p", "drops", "PMOS drop at 1.5 / 4.5 / 5.0 V",
     ("pmos_1v5_mv", "pmos_4v5_mv", "pmos_5v0_mv"), "mV"),
    ("cp_clamp", "clamp", "knee at 10 / 30 / 100 / 300 nA",
     ("knee_10na_v", "knee_30na_v", "knee_100na_v", "knee_300na_v"), "V"),
    ("cp_clkgen", "clkgen", "sample pulse delay after phi1 / width",
     ("pulse_delay_ns", "pulse_width_ns"), "ns"),
    ("cp_outdiode", "outdiode", "forward bias of Dout's well to n5 / vpump / gs",
     ("fwd_n5_mv", "fwd_vpump_mv", "fwd_gs_mv"), "mV"),
    ("cp_skip", "skip", "trip point rising / falling",
     ("trip_up_v", "trip_down_v"), "V"),
    ("cp_skip", "skip", "clamp / sense current at the rising trip",
     ("clamp_na", "sense_na"), "nA"),
]
DEAD_TIME = "dead_ns"
ROW_LINE = re.compile(r"^row (\w[\w.+-]*), (met|missed|measured|not measured)( on the schematic)?: (.*)$")
FIGURE_TEXT = re.compile(r"^(\S+) ?(\S*) \(([^)]*)\) at (.*?)(?:; .*)?$")
VIEW_LINE = re.compile(r"^Not a sign-off\. Schematic of (.*); runs in ")
WHOLE_CELLS = ("cp_clkgen", "cp_core", "cp_skip")
LEAF_VIEW = "schematic"


class CrossingError(Exception):
    pass


def crossings():
    with open(ROOT / CONFIG, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    if not corners:
        raise CrossingError(f"{CONFIG} defines no crossing")
    return corners


def locked_rows():
    with open(LIMITS, "rb") as handle:
        return tomllib.load(handle)


def held_rows(crossing, limits):
    """(bench, figure, row) of every whole-circuit row whose own conditions this crossing meets."""
    corners = {corner["name"]: corner for corner in limits["corner"]}
    held, seen = [], set()
    for row in limits["spec"]:
        bench, _, figure = row["figure"].partition(".")
        if bench not in ("load", "noload") or row.get("stretch") or row.get("samples"):
            continue
        if any(crossing[name] != value for name, value in row.get("at", {}).items()):
            continue
        if "corners" in row and not any(all(crossing[key] == corners[name][key] for key in ("process", "vdd", "temp"))
                                        for name in row["corners"]):
            continue
        if (bench, figure) not in seen:
            seen.add((bench, figure))
            held.append((bench, figure, row["name"]))
    return sorted(held, key=lambda entry: entry[0])


# runs

def leaf_run(bench, crossing):
    folder = OUT / f"{bench}_{crossing['name']}"
    folder.mkdir(parents=True)
    command = [str(ROOT / "scripts" / "cellsim"), bench, "--process", crossing["process"],
               "--vdd", str(crossing["vdd"]), "--temp", str(crossing["temp"]),
               "--passives", crossing["res"], "--out", str(folder)]
    with open(folder / "figures.txt", "w") as figures, open(folder / "cellsim.log", "w") as log:
        done = subprocess.run(command, cwd=ROOT, stdout=figures, stderr=log)
    return folder.name, done.returncode


def whole_run(bench, crossing, samples=0, cores=1):
    folder = OUT / f"{bench}_{crossing['name']}"
    folder.mkdir(parents=True)
    command = ["signoff", "sim", CONFIG, bench, "--corner", crossing["name"],
               "--at", f"vdd={crossing['vdd']}", "--at", f"temp={crossing['temp']}",
               "--samples", str(samples), "-j", str(cores), "--out", str(folder / "signoff")]
    with open(folder / "signoff.log", "w") as log:
        done = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    # signoff sim exits 1 on a missed row as well, so only 2 and above mean that nothing was judged
    return folder.name, done.returncode


def run_all():
    if OUT.exists():
        subprocess.run(["rm", "-rf", str(OUT)], check=True)
    OUT.mkdir(parents=True)
    limits, started = locked_rows(), time.time()
    stamp = datetime.datetime.now().astimezone().isoformat(timespec="seconds")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()

    jobs = []
    for crossing in crossings():
        jobs += [(leaf_run, bench, crossing) for bench in dict.fromkeys(bench for _, bench, *_ in LEAF_FIGURES)]
        for bench in dict.fromkeys(bench for bench, _, _ in held_rows(crossing, limits)):
            if not (bench == "load" and crossing["name"] == MISMATCH_CROSSING):
                jobs.append((whole_run, bench, crossing))
    with ThreadPoolExecutor(SLOTS) as pool:
        results = list(pool.map(lambda job: job[0](*job[1:]), jobs))

    # the nominal load run and its samples share one call, which takes every slot
    mismatch = next(crossing for crossing in crossings() if crossing["name"] == MISMATCH_CROSSING)
    samples = next(row["samples"] for row in limits["spec"] if row["name"] == MISMATCH_ROW)
    results.append(whole_run("load", mismatch, samples=samples, cores=SLOTS))

    wall = time.time() - started
    with open(OUT / "run.txt", "w") as note:
        note.write(f"command: make crossings\nstarted: {stamp}\ncommit: {commit}\nwall_s: {wall:.0f}\n")
        for name, code in results:
            note.write(f"exit {name}: {code}\n")
    print(f"crossings: {len(results)} runs in {wall:.0f} s")
    return [f"{name} (exit {code})" for name, code in results
            if code != 0 and not (name.startswith(("load_", "noload_")) and code == 1)]


# table

def printed(path):
    """{name: value} of the 'name = number' lines of a cellsim run."""
    values = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*([a-z_0-9]+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise CrossingError(f"{path}: unreadable line {line!r}")
        try:
            values[match[1]] = float(match[2])
        except ValueError:
            raise CrossingError(f"{path}: {match[1]} is not a number ({match[2]})") from None
    return values


def verdicts(path):
    """{row: (status, value, unit, limit)} from the row lines of a signoff sim log."""
    found = {}
    for line in path.read_text().splitlines():
        match = ROW_LINE.match(line)
        if not match:
            continue
        name, status, _, text = match.groups()
        figure = FIGURE_TEXT.match(text)
        if status not in ("met", "missed") or not figure:
            raise CrossingError(f"{path}: row {name} was not judged: {text}")
        found[name] = (status, float(figure[1]), figure[2], figure[3])
    return found


def view(path):
    """The netlists that a signoff sim run used, from its closing line: which cells were schematic."""
    for line in path.read_text().splitlines():
        match = VIEW_LINE.match(line)
        if match:
            schematic = [cell.strip() for cell in match[1].split(",")]
            drawn = [cell for cell in WHOLE_CELLS if cell not in schematic]
            return "; ".join(part for part in (f"{', '.join(drawn)} extracted" if drawn else "",
                                               f"{', '.join(schematic)} schematic") if part)
    raise CrossingError(f"{path}: signoff named no view")


def samples(path):
    """[(sample, value)] of the mismatch row, from signoff's values.csv."""
    with open(path, newline="") as handle:
        found = [(int(re.search(r"sample (\d+)", row["where"])[1]), float(row["value"]))
                 for row in csv.DictReader(handle) if row["row"] == MISMATCH_ROW]
    if not found:
        raise CrossingError(f"{path} holds no value of {MISMATCH_ROW}")
    return sorted(found)


def number(value):
    return f"{value:.4g}"


def table():
    limits, rows, errors = locked_rows(), [], []
    for crossing in crossings():
        name = crossing["name"]
        try:
            values = printed(OUT / f"clkgen_{name}" / "figures.txt")
            for figure in (DEAD_TIME, "dead10_ns"):
                if figure not in values:
                    raise CrossingError(f"clkgen_{name} printed no {figure}")
            dead = values[DEAD_TIME]
            rows.append(("cp_clkgen", "clkgen", LEAF_VIEW, name, "dead time between phases (50 %)", f"{number(dead)} ns",
                         "above 0 ns", "met" if dead > 0 else "missed"))
            rows.append(("cp_clkgen", "clkgen", LEAF_VIEW, name, "dead time between phases (10 %)",
                         f"{number(values['dead10_ns'])} ns", "recorded", "recorded"))
        except (CrossingError, OSError) as error:
            errors.append(str(error))

        for block, bench, label, names, unit in LEAF_FIGURES:
            try:
                values = printed(OUT / f"{bench}_{name}" / "figures.txt")
                if missing := [figure for figure in names if figure not in values]:
                    raise CrossingError(f"{bench}_{name} printed no {', '.join(missing)}")
                rows.append((block, bench, LEAF_VIEW, name, label, " / ".join(number(values[figure]) for figure in names) + f" {unit}",
                             "recorded", "recorded"))
            except (CrossingError, OSError) as error:
                errors.append(str(error))

        for bench, figure, row in held_rows(crossing, limits):
            try:
                log = OUT / f"{bench}_{name}" / "signoff.log"
                found = verdicts(log)
                if row not in found:
                    raise CrossingError(f"{bench}_{name}: signoff printed no row {row}")
                status, value, unit, limit = found[row]
                rows.append(("cenboost", bench, view(log), name, f"{bench}.{figure}", f"{number(value)} {unit}".strip(),
                             f"{limit} {unit}".strip(), status))
            except (CrossingError, OSError) as error:
                errors.append(str(error))

    spread, spread_view = [], ""
    try:
        folder = OUT / f"load_{MISMATCH_CROSSING}"
        status, value, unit, limit = verdicts(folder / "signoff.log")[MISMATCH_ROW]
        spread_view = view(folder / "signoff.log")
        spread = samples(folder / "signoff" / "spec" / "values.csv")
        worst = min(spread, key=lambda pair: pair[1])
        rows.append(("cenboost", "load", spread_view, f"{MISMATCH_CROSSING}, {len(spread)} samples",
                     f"load.vout, worst (sample {worst[0]})", f"{number(value)} {unit}", f"{limit} {unit}", status))
    except (CrossingError, OSError, KeyError) as error:
        errors.append(f"mismatch: {error}")

    with open(OUT / "table.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["block", "bench", "view", "crossing", "figure", "value", "limit", "status"])
        writer.writerows(rows)
        writer.writerows([("cenboost", "load", spread_view, f"{MISMATCH_CROSSING}, sample {sample}", "load.vout",
                           f"{number(value)} V", "", "") for sample, value in spread])

    def csv_table(header, body):
        quoted = [", ".join('"' + str(cell).replace('"', '""') + '"' for cell in row) for row in [header, *body]]
        return [".. csv-table::", "   :header-rows: 1", "", *(f"   {row}" for row in quoted)]

    lines = csv_table(("Block", "Bench", "View", "Crossing", "Figure", "Value", "Limit", "Status"), rows)
    if spread:
        lines += ["", *csv_table(("Sample", "load.vout"), [(sample, f"{number(value)} V") for sample, value in spread])]
    (OUT / "table.rst").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))

    missed = [row for row in rows if row[-1] == "missed"]
    print(f"crossings: {len(rows)} rows, {len(missed)} missed")
    for row in missed:
        print("missed: " + ", ".join(row))
    if errors:
        raise CrossingError("figures that are missing:\n  " + "\n  ".join(errors))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("step", choices=("run", "table"))
    args = parser.parse_args(argv)
    try:
        broken = run_all() if args.step == "run" else []
        table()
        if broken:
            raise CrossingError("runs that failed: " + ", ".join(broken))
    except (CrossingError, OSError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
