"""Current against voltage of the transfer diodes and the clamp, from DC sweeps."""

import math

import numpy as np


class CurveError(ValueError):
    pass


class Diode:
    """Drop against current and cathode bias.

    BIAS holds one cathode voltage a row, and DROP and CURRENT one row of
    the sweep of the anode at each bias.
    """

    def __init__(self, bias, drop, current):
        self.bias = np.asarray(bias, dtype=float)
        self.drop_grid = np.asarray(drop, dtype=float)
        self.current = np.asarray(current, dtype=float)
        rows = len(self.bias)
        if rows < 2 or self.drop_grid.shape != self.current.shape or self.current.shape[0] != rows:
            raise CurveError("a diode table needs two bias rows and one sweep a row")
        if np.any(np.diff(self.bias) <= 0):
            raise CurveError("bias rows are not in rising order")

    @classmethod
    def from_sweep(cls, drop, bias, current):
        """From the flat columns of a nested sweep, the drop the inner one."""
        drop, bias, current = (np.asarray(column, dtype=float) for column in (drop, bias, current))
        starts = np.flatnonzero(np.diff(bias)) + 1
        length = starts[0] if len(starts) else len(bias)
        if len(bias) % length:
            raise CurveError("the sweep is not a whole number of rows")
        shape = (len(bias) // length, length)
        grid = bias.reshape(shape)
        if np.any(grid != grid[:, :1]):
            raise CurveError("the bias changes within a row of the sweep")
        return cls(grid[:, 0], drop.reshape(shape), current.reshape(shape))

    def _row_drop(self, row, current):
        values = self.current[row]
        above = np.flatnonzero(values >= current)
        if not len(above) or above[0] == 0:
            raise CurveError(f"{current:.3g} A is outside the sweep at {self.bias[row]:g} V")
        j = above[0]
        low, high = values[j - 1], values[j]
        if low <= 0:
            raise CurveError(f"{current:.3g} A is in the leakage at {self.bias[row]:g} V")
        share = math.log(current / low) / math.log(high / low)
        return self.drop_grid[row, j - 1] + share * (self.drop_grid[row, j] - self.drop_grid[row, j - 1])

    def drop(self, bias, current):
        """Anode above cathode where the diode passes CURRENT at cathode voltage BIAS."""
        if current <= 0:
            raise CurveError("a drop needs a forward current")
        if not self.bias[0] <= bias <= self.bias[-1]:
            raise CurveError(f"bias {bias:.3g} V is outside {self.bias[0]:g} to {self.bias[-1]:g} V")
        row = min(int(np.searchsorted(self.bias, bias, side="right")) - 1, len(self.bias) - 2)
        share = (bias - self.bias[row]) / (self.bias[row + 1] - self.bias[row])
        below = self._row_drop(row, current)
        above = self._row_drop(row + 1, current)
        return below + share * (above - below)

    def slope(self, bias, current):
        """Drop per e-fold of current, dV/d(ln I), over a factor of two each side."""
        return (self.drop(bias, 2 * current) - self.drop(bias, current / 2)) / math.log(4)


class Clamp:
    """Clamp current against the voltage on its output."""

    def __init__(self, voltage, current):
        self.voltage = np.asarray(voltage, dtype=float)
        self.values = np.asarray(current, dtype=float)
        if len(self.voltage) < 2 or self.voltage.shape != self.values.shape:
            raise CurveError("a clamp curve needs two points, each with a current")
        if np.any(np.diff(self.voltage) <= 0):
            raise CurveError("clamp voltages are not in rising order")

    def current(self, voltage):
        if not self.voltage[0] <= voltage <= self.voltage[-1]:
            raise CurveError(f"{voltage:.3g} V is outside the clamp sweep")
        return float(np.interp(voltage, self.voltage, self.values))

    def conductance(self, voltage, step=0.01):
        """dI/dV over STEP each side."""
        return (self.current(voltage + step) - self.current(voltage - step)) / (2 * step)


class BodyDiode:
    """Drop against current, cathode bias and the body's height above the
    anode, from one Diode a body offset."""

    def __init__(self, offsets, diodes):
        self.offsets = np.asarray(offsets, dtype=float)
        self.diodes = list(diodes)
        if len(self.offsets) < 2 or len(self.diodes) != len(self.offsets):
            raise CurveError("a body sweep needs two offsets, each with its diode")
        if np.any(np.diff(self.offsets) <= 0):
            raise CurveError("body offsets are not in rising order")

    def _share(self, offset):
        if not self.offsets[0] <= offset <= self.offsets[-1]:
            raise CurveError(f"a body {offset:.3g} V above the anode is outside the sweep")
        row = min(int(np.searchsorted(self.offsets, offset, side="right")) - 1, len(self.offsets) - 2)
        return row, (offset - self.offsets[row]) / (self.offsets[row + 1] - self.offsets[row])

    def drop(self, bias, current, offset):
        row, share = self._share(offset)
        below, above = (self.diodes[k].drop(bias, current) for k in (row, row + 1))
        return below + share * (above - below)

    def slope(self, bias, current, offset):
        return (self.drop(bias, 2 * current, offset) - self.drop(bias, current / 2, offset)) / math.log(4)
