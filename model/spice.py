"""ngspice runs of the block testbenches and the figures read from them."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

FIGURE = re.compile(r"^\s*([a-z_][a-z_0-9]*)\s*=\s*(\S+)", re.IGNORECASE)
# an analysis that stops or a measure that finds nothing only shows in the log
FAILURE = re.compile(r"^\s*error|failed|no such vector|aborted|timestep too small|singular matrix",
                     re.IGNORECASE | re.MULTILINE)


class SimulationError(RuntimeError):
    pass


def compose(template, folder, includes, params=(), lines=()):
    """Write FOLDER/run.sp: the template's title line, the includes, .param
    lines, extra element lines, then the rest of the template."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    title, _, body = Path(template).read_text().partition("\n")
    text = [title]
    text += [f".include {Path(path).resolve()}" for path in includes]
    text += [f".param {name}={value:.6g}" for name, value in params]
    text += list(lines)
    text.append(body)
    deck = folder / "run.sp"
    deck.write_text("\n".join(text))
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    return deck


def start(deck):
    """Start ngspice in batch mode on DECK, in its own folder, one thread."""
    folder = Path(deck).parent
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    log = open(folder / "run.log", "w")
    process = subprocess.Popen(["ngspice", "-b", Path(deck).name], cwd=folder, stdout=log,
                               stderr=subprocess.STDOUT, env=environment)
    process.log = log
    return process


def finish(process, deck):
    """Wait for a run from start() and return its log; raise if it failed."""
    code = process.wait()
    process.log.close()
    log = Path(deck).parent / "run.log"
    text = log.read_text(errors="replace")
    if code != 0:
        raise SimulationError(f"ngspice exited with {code} on {deck}, see {log}")
    check_log(text, deck)
    return text


def check_log(text, deck):
    """Raise on the first line of an ngspice log that reports a failure."""
    failure = FAILURE.search(text)
    if failure:
        start_of_line = text.rfind("\n", 0, failure.start()) + 1
        end_of_line = text.find("\n", failure.end())
        line = text[start_of_line:end_of_line if end_of_line >= 0 else None]
        raise SimulationError(f"{deck}: {line.strip()}")


def run(deck):
    return finish(start(deck), deck)


def figures(text, names):
    """Values printed as 'name = number' in an ngspice log, the last of each.

    Raises if a name is missing or its value is not a number.
    """
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1).lower() in names:
            found[match.group(1).lower()] = match.group(2)
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"no figure {', '.join(missing)} in the log")
    values = {}
    for name in names:
        try:
            values[name] = float(found[name])
        except ValueError:
            raise SimulationError(f"figure {name} is not a number: {found[name]!r}") from None
        if not np.isfinite(values[name]):
            raise SimulationError(f"figure {name} is {found[name]}")
    return values


def table(path, columns):
    """Rows of a wrdata file as an array of COLUMNS columns; raises on a short,
    garbled or empty file."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != columns:
            raise SimulationError(f"{path}:{number}: {len(fields)} columns, not {columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise SimulationError(f"{path}:{number}: not a number") from None
    if not rows:
        raise SimulationError(f"{path} is empty")
    values = np.array(rows)
    if not np.all(np.isfinite(values)):
        raise SimulationError(f"{path} holds a value that is not finite")
    return values
