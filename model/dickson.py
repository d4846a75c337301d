"""Loaded output, ripple and efficiency of an N-stage Dickson charge pump.

The output follows Dickson (1976), "On-chip high-voltage generation in MNOS
integrated circuits using an improved voltage multiplier technique", with one
drop for each of the N + 1 diodes taken at its own bias:

    vpump = Vdd + (x_1 + ... + x_N) - (Vd_0 + ... + Vd_N)

x_k is the step of node k, from the end of its charge to the end of its
discharge. For a node with pump capacitance C and stray Cs to quiet nets,

    x = Vphi C/(C + Cs) - Iout/(f (C + Cs))

The load term has no 2 pi: each stage passes Iout/f of charge a cycle, and
that charge leaves the whole node capacitance. "Design Analysis of Dickson
Charge Pump in 90nm Technology" (Singh, Kumar, Kaur) prints it as
Iout/(2 pi f C), which is 2 pi too small. Capacitance between nodes of
opposite phases (the transfer devices' own, and the wiring) sees both steps,
so node_steps() solves the charge balance of all nodes at once.

vpump here is its level at the end of the output diode's conduction. Its
average over the cycle lies lower by the sag that output_wave() gives, and
vout = vpump - Iload Rf.

Units are SI throughout. Lists run from the first stage to the last.
"""

import math
from dataclasses import dataclass, field

import numpy as np


def swing_ratio(c_pump, c_stray):
    return c_pump / (c_pump + c_stray)


def stage_step(v_phase, c_pump, c_stray, i_out, frequency):
    return v_phase * swing_ratio(c_pump, c_stray) - i_out / (frequency * (c_pump + c_stray))


@dataclass
class Couplings:
    """Capacitance of each pump node: to its own phase (OWN), to the other
    phase (OTHER), to each other pump node (BETWEEN, symmetric, zero
    diagonal) and to nets that hold still over the cycle (QUIET). SIGNS holds
    +1 for a node on the first phase and -1 for one on the second."""
    signs: list
    own: list
    other: list
    quiet: list
    between: list = field(default=None)

    def __post_init__(self):
        n = len(self.signs)
        if not n or any(len(values) != n for values in (self.own, self.other, self.quiet)):
            raise ValueError("one sign and one capacitance of each kind a node")
        if any(sign not in (1, -1) for sign in self.signs):
            raise ValueError("a node's sign is +1 or -1")
        if self.between is None:
            self.between = [[0.0] * n for _ in range(n)]
        matrix = np.asarray(self.between, dtype=float)
        if matrix.shape != (n, n) or np.any(np.diag(matrix) != 0) or not np.allclose(matrix, matrix.T, rtol=1e-6,
                                                                                         atol=0):
            raise ValueError("the coupling between nodes must be a symmetric matrix with a zero diagonal")

    @classmethod
    def ladder(cls, c_pump, c_stray):
        """Nodes that alternate between the phases, each with its pump
        capacitor and a stray to quiet nets only."""
        if len(c_stray) != len(c_pump):
            raise ValueError("one pump and one stray capacitance a stage")
        signs = [1 if k % 2 == 0 else -1 for k in range(len(c_pump))]
        return cls(signs, list(c_pump), [0.0] * len(c_pump), list(c_stray))

    def total(self, k):
        return self.own[k] + self.other[k] + self.quiet[k] + sum(self.between[k])


def node_moves(couplings, own_moves, other_moves, charges):
    """Move of every node when each node's own phase moves by OWN_MOVES[k],
    the other phase by OTHER_MOVES[k], and it takes in CHARGES[k]: the
    charge balance

        total_k dv_k - sum_j between_kj dv_j = own_k own_move_k + other_k other_move_k + charge_k
    """
    c = couplings
    n = len(c.signs)
    matrix = -np.asarray(c.between, dtype=float)
    matrix[np.diag_indices(n)] = [c.total(k) for k in range(n)]
    right = [c.own[k] * own_moves[k] + c.other[k] * other_moves[k] + charges[k] for k in range(n)]
    return [float(move) for move in np.linalg.solve(matrix, right)]


def node_steps(v_phase, couplings, charge):
    """Step of every node over the half cycle from the second phase's fall to
    the first phase's fall. The first phase rises, and each of its nodes
    rises by its step and passes CHARGE on. The second phase falls, and each
    of its nodes falls by its step and takes CHARGE in. The capacitance
    between neighbours of opposite phases sees both steps, so it counts
    about twice, and a lone node gives stage_step().
    """
    signs = couplings.signs
    moves = node_moves(couplings, [sign * v_phase for sign in signs], [-sign * v_phase for sign in signs],
                       [-sign * charge for sign in signs])
    return [sign * move for sign, move in zip(signs, moves)]


def _check(steps, drops):
    if not steps:
        raise ValueError("a pump needs a stage")
    if len(drops) != len(steps) + 1:
        raise ValueError("N + 1 drops for N stages")


def cathode_levels(vdd, steps, drops):
    """Cathode of each diode at the end of its conduction: the low level of
    every pump node, then vpump at the end of the output diode's conduction."""
    _check(steps, drops)
    level = vdd - drops[0]
    levels = [level]
    for step, drop in zip(steps, drops[1:]):
        level += step - drop
        levels.append(level)
    return levels


def pump_output(vdd, steps, drops):
    _check(steps, drops)
    return vdd + sum(steps) - sum(drops)


def phase_swing(vdd, r_switch, c_phase, frequency):
    """Swing that a buffer of on-resistance R_SWITCH reaches on C_PHASE in half a period."""
    return vdd * (1 - math.exp(-1 / (2 * frequency * r_switch * c_phase)))


def phase_charge(v_phase, couplings, steps, c_bottom):
    """Charge that each phase draws from its supply while it is up, first
    phase first.

    Over a half cycle a node of the rising phase rises by its step. Part of
    that happens while the other phase falls, before the rising one leaves
    ground: no diode conducts then, and each node moves by its coupling to
    the falling phase and its nodes alone. The rest, while the phase is up,
    draws charge through each capacitor between the phase and a node, and
    C_BOTTOM[phase] V for the phase's own bottom plates and wiring. The far
    side of a pump capacitor follows the phase, so it loads the buffer by
    far less than its own value.
    """
    c = couplings
    n = len(c.signs)
    charges = []
    for phase, rising in enumerate((1, -1)):
        mine = [sign == rising for sign in c.signs]
        # the other phase falls alone first
        early = node_moves(c, [0.0 if own else -v_phase for own in mine],
                           [-v_phase if own else 0.0 for own in mine], [0.0] * n)
        charge = v_phase * c_bottom[phase]
        for k in range(n):
            move = rising * c.signs[k] * steps[k] - early[k]
            charge += (c.own[k] if mine[k] else c.other[k]) * (v_phase - move)
        charges.append(charge)
    return charges


def series(a, b):
    return a * b / (a + b)


def floor_current(i_out, c_node, c_out):
    """The output diode's current once its burst is spent: vpump and the last
    node then fall together under the load Iout, and the diode carries the
    last node's share of it."""
    return i_out * c_node / (c_node + c_out)


def end_current(c_series, slope, frequency, i_floor=0.0):
    """Diode current at the end of a transfer of half a period.

    Two nodes share charge through the diode, C_SERIES dv/dt = I_FLOOR - I(v),
    with I = I0 exp(v/S) and S the diode's dV/d(ln I). I_FLOOR is the load
    that drains the receiving node meanwhile, the floor_current() of the
    output diode and zero inside the chain. u = I_end/I then obeys
    C_SERIES S du/dt = I_end - u I_FLOOR, and from a large overdrive at the
    edge to u = 1 at t = T/2

        I_end = I_FLOOR / (1 - exp(-I_FLOOR T / (2 C_SERIES S)))

    which falls to 2 f C_SERIES S without a floor.
    """
    unloaded = 2 * frequency * c_series * slope
    if i_floor <= 0:
        return unloaded
    return i_floor / -math.expm1(-i_floor / unloaded)


def output_charge(times, i_out, frequency, c_node, c_out, slope):
    """Charge that the output diode has passed TIMES after the phase edge,
    within its half period, when it passes Iout/f a cycle.

    With the floor of end_current(), u(t) = k + (u0 - k) exp(-c t), where
    c = I_floor / (C_series S), k = I_end / I_floor and
    I = I_end / u. The charge is C_series S ln(1 + k (exp(c t) - 1) / u0),
    and u(T/2) = 1 with a charge of Iout/f fixes u0 and k.
    """
    times = np.asarray(times, dtype=float)
    if i_out <= 0:
        return np.zeros_like(times)
    c_series = series(c_node, c_out)
    i_floor = floor_current(i_out, c_node, c_out)
    scale = c_series * slope
    rate = i_floor / scale
    half = rate / (2 * frequency)
    log_start = half - i_out / frequency / scale
    # in logs, since u0 can lie far under the smallest float and exp(c t) far over the largest
    log_k = math.log(-math.expm1(log_start - half)) + half - _log_expm1(half)
    with np.errstate(divide="ignore"):
        rising = _log_expm1(rate * times)
    return scale * (np.logaddexp(log_start, log_k + rising) - log_start)


def _log_expm1(x):
    """ln(exp(x) - 1) for x >= 0, without overflow."""
    return x + np.log(-np.expm1(-np.asarray(x, dtype=float)))


def sample_droop(sample_end, i_out, frequency, c_node, c_out, slope):
    """How far the last node falls from the end of the output diode's well
    sample, SAMPLE_END after the edge, to the end of the transfer: the charge
    that the diode passes after the sample, over the node's capacitance. The
    well stays where the sample left it, so this is the diode's body bias
    at the end of its conduction."""
    passed = output_charge([sample_end], i_out, frequency, c_node, c_out, slope)[0]
    return (i_out / frequency - passed) / c_node


def output_wave(i_out, frequency, c_node, c_out, slope, r_filter, c_hold, g_clamp=0.0, points=4096):
    """vpump and vout over one cycle from the output diode's edge, less their
    means, as arrays of POINTS samples.

    The diode's charge of output_charge() arrives in the first half period.
    vpump carries C_OUT and the clamp's conductance G_CLAMP, and Rf with
    Chold filters it into vout, each harmonic through

        vpump = I / (j w C_out + g_clamp + 1 / (Rf + 1 / (j w Chold)))
        vout = vpump / (1 + j w Rf Chold)

    vpump steps at the edge, and the samples next to the step ring; the sag
    is read half a cycle away from it, and vout has no step.
    """
    period = 1 / frequency
    edges = np.linspace(0, period, points + 1)
    delivered = output_charge(np.minimum(edges, period / 2), i_out, frequency, c_node, c_out, slope)
    current = np.diff(delivered) / (period / points)
    spectrum = np.fft.rfft(current - current.mean())
    omega = 2 * np.pi * frequency * np.arange(len(spectrum))
    omega[0] = 1.0
    hold = 1 / (1j * omega * c_hold)
    pump = spectrum / (1j * omega * c_out + g_clamp + 1 / (r_filter + hold))
    out = pump / (1 + 1j * omega * r_filter * c_hold)
    pump[0] = out[0] = 0
    return np.fft.irfft(pump, points), np.fft.irfft(out, points)


def output_sag(pump_wave):
    """vpump at the end of the diode's half period above its mean over the cycle."""
    return pump_wave[len(pump_wave) // 2 - 1]


def output_ripple(out_wave):
    """Peak to peak of vout over the cycle."""
    return float(np.ptp(out_wave))


def input_power(vdd, frequency, i_out, phase_charges, p_clock):
    """Power from the supply and the clock input: Iout from vdd into the first
    diode, the charge that the phases draw a cycle at Vdd, and the clock
    generator's own power P_CLOCK."""
    return vdd * i_out + frequency * vdd * sum(phase_charges) + p_clock


def efficiency(v_out, i_load, p_in):
    return v_out * i_load / p_in


def efficiency_formula(ratio, stages, alpha):
    """Efficiency of an ideal Dickson pump with bottom-plate strays alpha C:

        eta = M / (N + 1 + alpha N^2 / (N + 1 - M)),   M = Vout / Vdd

    input_power() reduces to it for ideal diodes, no other stray and no
    clock generator."""
    if not 0 < ratio < stages + 1:
        raise ValueError(f"a gain of {ratio:g} is outside what {stages} stages can give")
    return ratio / (stages + 1 + alpha * stages ** 2 / (stages + 1 - ratio))


def solve_output(vdd, v_phase, frequency, couplings, i_load, clamp, drops, v_max, sag=lambda i_out, vpump: 0.0,
                 iterations=50, tolerance=1e-6):
    """Average of vpump with the clamp, the drops and the sag found
    self-consistently.

    CLAMP(v) is the clamp current at vpump. DROPS(levels, i_out) returns the
    N + 1 drops for the cathode levels of cathode_levels(), and
    SAG(i_out, vpump) the end level of vpump above its average. vpump is sought between 0 V
    and V_MAX, the top of the clamp's curve. Returns vpump's average, Iout,
    the steps, the drops and the levels. vpump is bisected for each set of
    drops, since the clamp's steep curve makes plain iteration on its current
    diverge.
    """
    n = len(couplings.signs)
    # any start will do, since the drops settle in a few passes
    present = [0.5] * (n + 1)
    present_sag = 0.0
    for _ in range(iterations):
        def excess(v):
            i_out = i_load + clamp(v)
            steps = node_steps(v_phase, couplings, i_out / frequency)
            return pump_output(vdd, steps, present) - present_sag - v

        low, high = 0.0, v_max
        if excess(low) < 0 or excess(high) > 0:
            raise ValueError(f"the pump output is not between 0 and {v_max:g} V")
        while high - low > tolerance / 10:
            middle = (low + high) / 2
            if excess(middle) > 0:
                low = middle
            else:
                high = middle
        vpump = (low + high) / 2
        i_out = i_load + clamp(vpump)
        steps = node_steps(v_phase, couplings, i_out / frequency)
        levels = cathode_levels(vdd, steps, present)
        following, following_sag = drops(levels, i_out), sag(i_out, vpump)
        moved = max(abs(a - b) for a, b in zip([*following, following_sag], [*present, present_sag]))
        if moved < tolerance:
            return vpump, i_out, steps, following, levels
        present, present_sag = following, following_sag
    raise ValueError(f"the drops did not settle in {iterations} iterations")
