"""Loaded output, ripple and efficiency of an N-stage Dickson charge pump.

The output follows Dickson (1976), "On-chip high-voltage generation in MNOS
integrated circuits using an improved voltage multiplier technique", with one
drop for each of the N + 1 diodes taken at its own bias:

    vpump = Vdd + sum_k (Vphi C_k/(C_k + Cs_k) - Iout/(f (C_k + Cs_k))) - (Vd_0 + ... + Vd_N)

Iout is the load plus the clamp, and vout = vpump - Iload Rf. The load term
has no 2 pi: each stage passes Iout/f of charge a cycle, and that charge
leaves the whole node capacitance C_k + Cs_k. "Design Analysis of Dickson
Charge Pump in 90nm Technology" (Singh, Kumar, Kaur) prints it as
Iout/(2 pi f C), which is 2 pi too small.

Units are SI throughout. Lists run from the first stage to the last.
"""

import math


def swing_ratio(c_pump, c_stray):
    return c_pump / (c_pump + c_stray)


def stage_step(v_phase, c_pump, c_stray, i_out, frequency):
    return v_phase * swing_ratio(c_pump, c_stray) - i_out / (frequency * (c_pump + c_stray))


def _check(c_pump, c_stray, drops):
    if not c_pump or len(c_stray) != len(c_pump):
        raise ValueError("one pump and one stray capacitance a stage")
    if len(drops) != len(c_pump) + 1:
        raise ValueError("N + 1 drops for N stages")


def cathode_levels(vdd, v_phase, frequency, c_pump, c_stray, drops, i_out):
    """Cathode of each diode at the end of its conduction: the low level of
    every pump node, then vpump. vpump at that moment is also its average over
    the cycle, since it ramps down evenly between the output diode's bursts."""
    _check(c_pump, c_stray, drops)
    level = vdd - drops[0]
    levels = [level]
    for c, cs, drop in zip(c_pump, c_stray, drops[1:]):
        level += stage_step(v_phase, c, cs, i_out, frequency) - drop
        levels.append(level)
    return levels


def pump_output(vdd, v_phase, frequency, c_pump, c_stray, drops, i_out):
    _check(c_pump, c_stray, drops)
    gain = sum(stage_step(v_phase, c, cs, i_out, frequency) for c, cs in zip(c_pump, c_stray))
    return vdd + gain - sum(drops)


def phase_swing(vdd, r_switch, c_phase, frequency):
    """Swing that a buffer of on-resistance R_SWITCH reaches on C_PHASE in half a period."""
    return vdd * (1 - math.exp(-1 / (2 * frequency * r_switch * c_phase)))


def series(a, b):
    return a * b / (a + b)


def end_current(c_series, slope, frequency):
    """Diode current at the end of a transfer of half a period.

    Two nodes share charge through the diode, so C_SERIES dv/dt = -I(v).
    With I = I0 exp(v/S), where S is the diode's dV/d(ln I),
    exp(-v/S) grows linearly in time, and once the first overdrive is spent
    the current is C_SERIES S / t whatever the load. At t = T/2 that gives
    the current at which the drop is read.
    """
    return 2 * frequency * c_series * slope


def input_power(vdd, v_phase, frequency, i_out, c_pump, c_stray, c_bottom, p_clock):
    """Power from the supply and the clock input.

    Three terms: the pump charge, Iout from vdd into the first diode and Iout
    from each of the N phase buffers; the strays, each node's stray charged
    through its pump capacitor and each phase's bottom-plate and wiring
    capacitance (C_BOTTOM) charged directly, once a cycle at Vdd; and the
    clock generator's own power P_CLOCK.
    """
    n = len(c_pump)
    pump = (n + 1) * vdd * i_out
    node = sum(cs * v_phase * swing_ratio(c, cs) for c, cs in zip(c_pump, c_stray))
    strays = frequency * vdd * (node + v_phase * sum(c_bottom))
    return pump + strays + p_clock


def efficiency(v_out, i_load, p_in):
    return v_out * i_load / p_in


def output_ripple(i_out, frequency, c_out, r_filter, c_hold):
    """Peak to peak at vout.

    The output diode delivers Iout T into C_OUT once a cycle in a burst
    short against T, and Iout drains it evenly, so vpump is a sawtooth of
    Iout T / C_OUT. With Rf Chold well above T the filter integrates it, and
    the integral of a sawtooth of peak to peak V over one cycle spans
    V T / 8, so vout moves by Iout T^2 / (8 Rf Chold C_OUT). The clamp's own
    conductance, which also smooths vpump, and coupling from the pump nodes
    into vpump are left out.
    """
    period = 1 / frequency
    return i_out * period ** 2 / (8 * r_filter * c_hold * c_out)


def solve_output(vdd, v_phase, frequency, c_pump, c_stray, i_load, clamp, drops, v_max, iterations=50,
                 tolerance=1e-6):
    """Loaded pump output with the clamp and the drops found self-consistently.

    CLAMP(v) is the clamp current at vpump. DROPS(levels) returns the N + 1
    drops for the cathode levels of cathode_levels(). vpump is sought between
    0 V and V_MAX, the top of the clamp's curve. Returns vpump, Iout,
    the drops and the levels. vpump is bisected for each set of drops, since
    the clamp's steep curve makes plain iteration on its current diverge.
    """
    n = len(c_pump)
    # any start will do, since the drops settle in a few passes
    present = [0.5] * (n + 1)
    for _ in range(iterations):
        def excess(v):
            return pump_output(vdd, v_phase, frequency, c_pump, c_stray, present, i_load + clamp(v)) - v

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
        levels = cathode_levels(vdd, v_phase, frequency, c_pump, c_stray, present, i_out)
        following = drops(levels)
        if max(abs(a - b) for a, b in zip(following, present)) < tolerance:
            return vpump, i_out, following, levels
        present = following
    raise ValueError(f"the drops did not settle in {iterations} iterations")
