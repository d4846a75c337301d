import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import dickson  # noqa: E402
from model.bench import worst  # noqa: E402
from model.curves import Clamp, CurveError, Diode  # noqa: E402
from model.netlist import (NetlistError, capacitors, diode_chain, mims, pump_loads,  # noqa: E402
                           read_subckt, resistor_path, spice_number)
from model.spice import SimulationError, check_log, figures, table  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "model"
F = 1e-15


def near(value, rel=1e-9):
    # pytest.approx alone passes anything within 1e-12 of a femtofarad figure
    return pytest.approx(value, rel=rel, abs=0)


def chain_text():
    return (CASES / "chain.spice").read_text()


# equations

def test_four_stages_without_load_or_strays():
    drops = [0.5] * 5
    assert dickson.pump_output(1.8, 1.8, 250e3, [1e-12] * 4, [0.0] * 4, drops, 0.0) == pytest.approx(6.5)


def test_load_term_is_charge_over_capacitance_without_two_pi():
    # 100 nA at 250 kHz into 1 pF leaves 0.4 V a stage; 2 pi would give 64 mV
    step = dickson.stage_step(1.8, 1e-12, 0.0, 100e-9, 250e3)
    assert 1.8 - step == pytest.approx(0.4, rel=1e-9)
    loaded = dickson.pump_output(1.8, 1.8, 250e3, [1e-12] * 4, [0.0] * 4, [0.5] * 5, 100e-9)
    assert loaded == pytest.approx(6.5 - 4 * 0.4)


def test_stray_divides_the_swing_and_the_load_term():
    assert dickson.swing_ratio(1e-12, 0.25e-12) == pytest.approx(0.8)
    # 1.8 V x 0.8 less 100 nA / (250 kHz x 1.25 pF)
    assert dickson.stage_step(1.8, 1e-12, 0.25e-12, 100e-9, 250e3) == pytest.approx(1.44 - 0.32)
    bare = dickson.pump_output(1.8, 1.8, 250e3, [1e-12] * 4, [0.0] * 4, [0.5] * 5, 0.0)
    stray = dickson.pump_output(1.8, 1.8, 250e3, [1e-12] * 4, [0.1e-12] * 4, [0.5] * 5, 0.0)
    assert stray < bare


def test_cathode_levels_climb_to_the_output():
    levels = dickson.cathode_levels(1.8, 1.8, 250e3, [1e-12] * 4, [0.0] * 4, [0.3, 0.4, 0.5, 0.6, 0.7], 0.0)
    assert levels == pytest.approx([1.5, 2.9, 4.2, 5.4, 6.5])


def test_counts_are_checked():
    with pytest.raises(ValueError):
        dickson.pump_output(1.8, 1.8, 250e3, [1e-12] * 4, [0.0] * 4, [0.5] * 4, 0.0)
    with pytest.raises(ValueError):
        dickson.pump_output(1.8, 1.8, 250e3, [1e-12] * 4, [0.0] * 3, [0.5] * 5, 0.0)


def test_phase_swing_after_two_time_constants():
    # 1 Mohm into 1 pF for half of 4 us is two time constants
    assert dickson.phase_swing(1.8, 1e6, 1e-12, 250e3) == pytest.approx(1.8 * (1 - math.exp(-2)))


def test_end_current_against_a_stepped_transfer():
    c_series, slope, frequency = 0.5e-12, 0.04, 250e3
    assert dickson.end_current(c_series, slope, frequency) == near(1e-8)
    # an exponential diode discharging 0.5 pF from 1 V above its end drop
    saturation = 1e-15
    voltage = 1.0
    steps = 200000
    step = 0.5 / frequency / steps
    for _ in range(steps):
        voltage -= saturation * math.exp(voltage / slope) / c_series * step
    current = saturation * math.exp(voltage / slope)
    assert current == near(1e-8, rel=0.02)


def test_input_power_hand_case():
    # 4 stages, 100 nA: 5 x 1.8 V x 100 nA = 0.9 uW of pump charge
    bare = dickson.input_power(1.8, 1.8, 250e3, 100e-9, [1e-12] * 4, [0.0] * 4, [0.0, 0.0], 0.0)
    assert bare == near(0.9e-6)
    # 0.1 pF of stray on each of 4 nodes, each swinging 1.8 V / 1.1; 20 fF of bottom plate on
    # each phase; 50 nW of clock generator
    node = 4 * 0.1e-12 * 1.8 / 1.1
    bottom = 2 * 20e-15 * 1.8
    full = dickson.input_power(1.8, 1.8, 250e3, 100e-9, [1e-12] * 4, [0.1e-12] * 4, [20e-15, 20e-15], 50e-9)
    assert full == near(0.9e-6 + 250e3 * 1.8 * (node + bottom) + 50e-9)


def test_efficiency_hand_case():
    assert dickson.efficiency(6.0, 100e-9, 0.9e-6) == pytest.approx(2 / 3)


def test_ripple_hand_case():
    # 100 nA, 4 us, 2.5 pF, 2 Mohm, 3.2 pF: 1.6e-18 / 1.28e-16 = 12.5 mV
    assert dickson.output_ripple(100e-9, 250e3, 2.5e-12, 2e6, 3.2e-12) == near(12.5e-3)


def test_ripple_against_a_filtered_sawtooth():
    i_out, frequency, c_out, r_filter, c_hold = 100e-9, 250e3, 2.5e-12, 2e6, 3.2e-12
    period = 1 / frequency
    steps = 4000
    dt = period / steps
    vpump = vout = 0.0
    trace = []
    for cycle in range(60):
        vpump += i_out * period / c_out
        for _ in range(steps):
            vpump -= i_out / c_out * dt
            vout += (vpump - vout) / (r_filter * c_hold) * dt
            if cycle == 59:
                trace.append(vout)
    measured = max(trace) - min(trace)
    # the closed form assumes Rf Chold well above the period; here it is 1.6 periods
    assert measured == pytest.approx(dickson.output_ripple(i_out, frequency, c_out, r_filter, c_hold), rel=0.1)


def test_solve_without_clamp_is_the_plain_output():
    vpump, i_out, drops, levels = dickson.solve_output(
        1.8, 1.8, 250e3, [1e-12] * 4, [0.0] * 4, 100e-9, lambda v: 0.0, lambda levels: [0.5] * 5, 10.0)
    assert vpump == pytest.approx(6.5 - 1.6, abs=1e-5)
    assert i_out == near(100e-9)
    assert levels[-1] == pytest.approx(vpump, abs=1e-5)


def test_solve_balances_the_clamp():
    def clamp(v):
        return max(v - 4.0, 0.0) * 100e-9

    vpump, i_out, _, _ = dickson.solve_output(
        1.8, 1.8, 250e3, [1e-12] * 4, [0.0] * 4, 50e-9, clamp, lambda levels: [0.5] * 5, 10.0)
    # four stages of 4 Mohm: 6.5 - 16e6 (50n + 100n (v - 4)) = v, so v = 12.1 / 2.6
    assert vpump == pytest.approx(12.1 / 2.6, abs=1e-5)
    assert i_out == near(50e-9 + clamp(vpump), rel=1e-6)


def test_solve_follows_drops_that_depend_on_bias():
    def drops(levels):
        return [0.2 + 0.1 * level for level in levels]

    vpump, _, values, levels = dickson.solve_output(
        1.8, 1.8, 250e3, [1e-12] * 2, [0.0] * 2, 0.0, lambda v: 0.0, drops, 10.0)
    assert values == pytest.approx(drops(levels), abs=1e-5)
    assert vpump == pytest.approx(dickson.pump_output(1.8, 1.8, 250e3, [1e-12] * 2, [0.0] * 2, values, 0.0), abs=1e-5)


def test_solve_refuses_an_output_out_of_range():
    with pytest.raises(ValueError):
        dickson.solve_output(1.8, 1.8, 250e3, [1e-12] * 4, [0.0] * 4, 0.0, lambda v: 0.0,
                             lambda levels: [0.5] * 5, 5.0)


# netlist

@pytest.mark.parametrize("text, value", [("2.5e-15", 2.5e-15), ("2.5f", 2.5e-15), ("2.5fF", 2.5e-15),
                                         ("1meg", 1e6), ("3m", 3e-3), ("20", 20.0), (".5p", 0.5e-12)])
def test_spice_numbers(text, value):
    assert spice_number(text) == near(value)


@pytest.mark.parametrize("text", ["", "f", "1.2.3", "abc", "1e"])
def test_spice_number_refuses_garbage(text):
    with pytest.raises(NetlistError):
        spice_number(text)


def test_subckt_elements_and_continuation():
    elements = read_subckt(chain_text(), "core")
    assert [a for a in mims(elements) if a[0] == "n2"] == [("n2", "phi2", 10.0, 20.0)]
    assert len(mims(elements)) == 6
    assert ("n1", "phi1", near(30 * F)) in capacitors(elements)
    assert len(capacitors(elements)) == 14


def test_subckt_missing_or_open_fails():
    with pytest.raises(NetlistError):
        read_subckt(chain_text(), "cp_core")
    with pytest.raises(NetlistError):
        read_subckt(chain_text().replace(".ends core", ""), "core")


def test_mim_without_width_fails():
    text = chain_text().replace("X4 n1 phi1 sky130_fd_pr__cap_mim_m3_1 l=20 w=20", "X4 n1 phi1 sky130_fd_pr__cap_mim_m3_1 l=20")
    with pytest.raises(NetlistError):
        mims(read_subckt(text, "core"))


def test_garbled_capacitor_fails():
    with pytest.raises(NetlistError):
        read_subckt(chain_text().replace("Cw3 n1 vss 10f", "Cw3 n1 vss ten"), "core")


def test_diode_chain_in_order():
    chain = diode_chain(read_subckt(chain_text(), "core"), "vdd", "pump")
    assert [(a, b) for a, b, _ in chain] == [("vdd", "n1"), ("n1", "n2"), ("n2", "pump")]
    assert [model.split("__")[1] for _, _, model in chain] == ["nfet_05v0_nvt", "nfet_05v0_nvt", "pfet_g5v0d10v5"]


def test_diode_chain_refuses_a_fork_and_a_gap():
    forked = chain_text().replace(".ends core", "X12 n3 n1 n1 vss sky130_fd_pr__nfet_05v0_nvt w=10 l=1\n.ends core")
    with pytest.raises(NetlistError):
        diode_chain(read_subckt(forked, "core"), "vdd", "pump")
    broken = chain_text().replace("X1 n2 n1 n1 vss", "X1 n2 n2 n1 vss").replace("X0 n1 vdd vdd vss", "X0 n1 vss vdd vss")
    with pytest.raises(NetlistError):
        diode_chain(read_subckt(broken, "core"), "vdd", "pump")


def test_resistor_path_finds_the_far_end():
    text = chain_text()
    net, lines = resistor_path(read_subckt(text, "core"), text, "vout")
    assert net == "pump"
    assert [line.split()[0] for line in lines] == ["X10", "X11"]


def test_resistor_path_refuses_a_branch():
    text = chain_text().replace(".ends core", "X12 r1 vdd vss sky130_fd_pr__res_high_po_0p35 l=10\n.ends core")
    with pytest.raises(NetlistError):
        resistor_path(read_subckt(text, "core"), text, "vout")


def test_pump_loads_by_hand():
    elements = read_subckt(chain_text(), "core")
    loads = pump_loads(elements, ["n1", "n2"], ("phi1", "phi2"), "pump", "vout", lambda w, l: 2 * F * w * l)
    assert loads.phases == ["phi1", "phi2"]
    # n1: unit 800 + own phase 30; other phase 2 and node n2 5, both twice, and vss 10
    assert loads.pump[0] == near(830 * F)
    assert loads.stray[0] == near(24 * F)
    # n2: unit 400 + own phase 20; node n1 twice, vdd 1.5, pump 4
    assert loads.pump[1] == near(420 * F)
    assert loads.stray[1] == near(15.5 * F)
    assert loads.bottom == {"phi1": near(11 * F), "phi2": near(9 * F)}
    assert loads.output == near(845 * F)
    assert loads.hold == near(1621 * F)


def test_pump_node_without_its_unit_fails():
    text = chain_text().replace("X5 n2 phi2", "X5 n2 vss")
    with pytest.raises(NetlistError):
        pump_loads(read_subckt(text, "core"), ["n1", "n2"], ("phi1", "phi2"), "pump", "vout", lambda w, l: F)


# ngspice output

def test_figures_from_a_log():
    values = figures((CASES / "figures.log").read_text(), ["vout", "ripple_mv", "pin_uw", "phi1_rise_s"])
    assert values == {"vout": near(5.064659), "ripple_mv": near(6.978075),
                      "pin_uw": near(1.142409), "phi1_rise_s": near(7.5e-9)}


def test_figures_keep_the_last_value():
    assert figures((CASES / "figures.log").read_text(), ["eff_pct"])["eff_pct"] == pytest.approx(23.0)


def test_figures_missing_or_garbled_fail():
    text = (CASES / "figures.log").read_text()
    with pytest.raises(SimulationError):
        figures(text, ["t90_us"])
    with pytest.raises(SimulationError):
        figures(text.replace("ripple_mv = 6.978075e+00", "ripple_mv = 6.97x"), ["ripple_mv"])
    with pytest.raises(SimulationError):
        figures(text.replace("ripple_mv = 6.978075e+00", "ripple_mv = nan"), ["ripple_mv"])


@pytest.mark.parametrize("line", ["Error: argument out of range for divide",
                                  "doAnalyses: TRAN:  Timestep too small; initial timepoint",
                                  "Warning: no such vector v(xcore.vpump)",
                                  "run simulation(s) aborted"])
def test_log_failures_are_caught(line):
    with pytest.raises(SimulationError):
        check_log((CASES / "figures.log").read_text() + line + "\n", "run.sp")


def test_clean_log_passes():
    check_log((CASES / "figures.log").read_text(), "run.sp")


def test_table_columns():
    values = table(CASES / "diode.txt", 4)
    assert values.shape == (63, 4)
    assert values[2, 3] == near(1e-9)


@pytest.mark.parametrize("name, columns", [("diode.txt", 2), ("short_row.txt", 2), ("garbled.txt", 2),
                                           ("empty.txt", 2), ("absent.txt", 2)])
def test_table_refuses_bad_files(name, columns):
    with pytest.raises((SimulationError, OSError)):
        table(CASES / name, columns)


# curves

def synthetic_diode():
    columns = table(CASES / "diode.txt", 4)
    return Diode.from_sweep(columns[:, 0], columns[:, 1], columns[:, 3])


def test_diode_drop_and_slope():
    diode = synthetic_diode()
    # drop = 0.1 bias + 0.05 ln(I / 1 nA)
    assert diode.drop(2.0, 10e-9) == pytest.approx(0.2 + 0.05 * math.log(10), abs=1e-9)
    assert diode.drop(1.5, 3e-9) == pytest.approx(0.15 + 0.05 * math.log(3), abs=1e-9)
    assert diode.slope(2.5, 20e-9) == pytest.approx(0.05, rel=1e-6)


def test_diode_rises_with_bias_and_current():
    diode = synthetic_diode()
    assert diode.drop(1.0, 10e-9) < diode.drop(3.0, 10e-9)
    assert diode.drop(2.0, 1e-9) < diode.drop(2.0, 100e-9)


def test_diode_outside_the_sweep_fails():
    diode = synthetic_diode()
    for bias, current in ((0.5, 1e-9), (3.5, 1e-9), (2.0, 1.0), (2.0, 1e-15), (2.0, 0.0)):
        with pytest.raises(CurveError):
            diode.drop(bias, current)


def test_diode_sweep_must_be_whole_rows():
    columns = table(CASES / "diode.txt", 4)[:-1]
    with pytest.raises(CurveError):
        Diode.from_sweep(columns[:, 0], columns[:, 1], columns[:, 3])


def test_clamp_current_and_range():
    clamp = Clamp([4.0, 5.0, 6.0], [0.0, 10e-9, 110e-9])
    assert clamp.current(5.5) == near(60e-9)
    assert clamp.current(4.5) == near(5e-9)
    for voltage in (3.9, 6.1):
        with pytest.raises(CurveError):
            clamp.current(voltage)
    with pytest.raises(CurveError):
        Clamp([5.0, 4.0], [1e-9, 0.0])


# worst of

@pytest.mark.parametrize("values", [[7e-9, 3e-9], [3e-9, 7e-9], [3e-9, 7e-9, 5e-9]])
def test_worst_is_the_largest_in_either_order(values):
    assert worst(values) == 7e-9


@pytest.mark.parametrize("values", [[1.79, 1.81], [1.81, 1.79]])
def test_worst_low_is_the_smallest_in_either_order(values):
    assert worst(values, low=True) == 1.79


@pytest.mark.parametrize("values", [[], [3e-9, 0.0], [-1e-9], [float("nan")]])
def test_worst_refuses_nothing_or_nonsense(values):
    with pytest.raises(ValueError):
        worst(values)


def test_worst_takes_a_generator():
    assert worst(value for value in np.array([1.0, 2.0])) == 2.0
