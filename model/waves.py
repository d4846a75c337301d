"""Settled levels of the pump nodes, read from a transient run's waveforms."""

import math
from pathlib import Path

import numpy as np


class WaveError(ValueError):
    pass


def read_waves(path):
    """{name: values} of a wrdata file written with wr_vecnames and
    wr_singlescale: a heading of names, then one row a time point. ngspice
    writes the scale again among the vectors, so a name may repeat with the
    same values."""
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise WaveError(f"{path} is empty")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise WaveError(f"{path}: the heading {lines[0]!r} does not start with time")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveError(f"{path}:{number}: {len(fields)} columns, not {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveError(f"{path}:{number}: not a number") from None
    if len(rows) < 2:
        raise WaveError(f"{path} holds fewer than two time points")
    values = np.array(rows)
    if not np.all(np.isfinite(values)):
        raise WaveError(f"{path} holds a value that is not finite")
    if np.any(np.diff(values[:, 0]) <= 0):
        raise WaveError(f"{path}: time does not advance")
    waves = {}
    for index, name in enumerate(names):
        if name in waves and not np.array_equal(waves[name], values[:, index]):
            raise WaveError(f"{path}: two columns named {name} differ")
        waves.setdefault(name, values[:, index])
    return waves


def last_fall(times, values, level):
    """Time of the last fall of VALUES through LEVEL, between samples."""
    above = values > level
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    if not len(falls):
        raise WaveError(f"no fall through {level:g}")
    j = falls[-1]
    return times[j] + (values[j] - level) * (times[j + 1] - times[j]) / (values[j] - values[j + 1])


def at(times, values, moment):
    if not times[0] <= moment <= times[-1]:
        raise WaveError(f"{moment:g} s is outside the waveform")
    return float(np.interp(moment, times, values))


def end_levels(waves, nodes, signs, output, phases, supply, guard=20e-9):
    """Settled ends of the chain, taken GUARD before a phase passes half of
    SUPPLY as it falls, which ends every transfer from the nodes of that
    phase. A node follows its phase at once, so the sample must precede the
    edge, and the end current moves it by well under 1 mV in 20 ns.

    Returns the low level of each node of NODES (at the other phase's fall,
    the end of its charge), its high level (at its own phase's fall), and
    OUTPUT's level at the last node's fall. SIGNS holds +1 for a node of
    PHASES[0] and -1 for one of PHASES[1].
    """
    times = waves["time"]
    missing = [name for name in (*nodes, output, *phases) if name not in waves]
    if missing:
        raise WaveError(f"no waveform of {', '.join(missing)}")
    falls = [last_fall(times, waves[phase], 0.5 * supply) - guard for phase in phases]
    lows, highs = [], []
    for node, sign in zip(nodes, signs):
        own, other = (falls[0], falls[1]) if sign > 0 else (falls[1], falls[0])
        lows.append(at(times, waves[node], other))
        highs.append(at(times, waves[node], own))
    last = falls[0] if signs[-1] > 0 else falls[1]
    return lows, highs, at(times, waves[output], last)


def mean(times, values):
    """Time-weighted mean, as ngspice's meas avg takes it."""
    span = times[-1] - times[0]
    if not span > 0 or not math.isfinite(span):
        raise WaveError("a mean needs a time span")
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / (2 * span))
