import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import bench, dickson  # noqa: E402
from model.bench import worst  # noqa: E402
from model.curves import BodyDiode, Clamp, CurveError, Diode  # noqa: E402
from model.netlist import (NetlistError, capacitors, clamp_devices, diode_chain, mims, pump_loads,  # noqa: E402
                           read_subckt, resistor_path, spice_number, with_meter)
from model.spice import SimulationError, check_log, figures, table  # noqa: E402
from model.waves import WaveError, end_levels, last_fall, mean, read_waves  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "model"
F = 1e-15


def near(value, rel=1e-9):
    # pytest.approx alone passes anything within 1e-12 of a femtofarad figure
    return pytest.approx(value, rel=rel, abs=0)


def chain_text():
    return (CASES / "chain.spice").read_text()


# equations

def ladder(stages, c_pump=1e-12, c_stray=0.0):
    return dickson.Couplings.ladder([c_pump] * stages, [c_stray] * stages)


def steps_of(stages, i_out, c_stray=0.0, v_phase=1.8, frequency=250e3):
    return dickson.node_steps(v_phase, ladder(stages, c_stray=c_stray), i_out / frequency)


def test_four_stages_without_load_or_strays():
    assert dickson.pump_output(1.8, steps_of(4, 0.0), [0.5] * 5) == pytest.approx(6.5)


def test_load_term_is_charge_over_capacitance_without_two_pi():
    # 100 nA at 250 kHz into 1 pF leaves 0.4 V a stage; 2 pi would give 64 mV
    step = dickson.stage_step(1.8, 1e-12, 0.0, 100e-9, 250e3)
    assert 1.8 - step == pytest.approx(0.4, rel=1e-9)
    assert dickson.pump_output(1.8, steps_of(4, 100e-9), [0.5] * 5) == pytest.approx(6.5 - 4 * 0.4)


def test_stray_divides_the_swing_and_the_load_term():
    assert dickson.swing_ratio(1e-12, 0.25e-12) == pytest.approx(0.8)
    # 1.8 V x 0.8 less 100 nA / (250 kHz x 1.25 pF)
    assert dickson.stage_step(1.8, 1e-12, 0.25e-12, 100e-9, 250e3) == pytest.approx(1.44 - 0.32)
    assert steps_of(4, 100e-9, c_stray=0.25e-12) == pytest.approx([1.44 - 0.32] * 4)


def test_coupling_between_opposite_phases_counts_twice():
    # two nodes of opposite phases, 1 pF each to its phase and 50 fF between them:
    # each sees its neighbour fall as it rises, x = (C V - Q) / (C + 2 Cb)
    between = [[0.0, 50e-15], [50e-15, 0.0]]
    pair = dickson.Couplings([1, -1], [1e-12] * 2, [0.0] * 2, [0.0] * 2, between)
    expected = (1e-12 * 1.8 - 400e-15) / (1e-12 + 100e-15)
    assert dickson.node_steps(1.8, pair, 400e-15) == pytest.approx([expected] * 2, rel=1e-12)
    # on the same phase the two move together and the coupling carries nothing
    same = dickson.Couplings([1, 1], [1e-12] * 2, [0.0] * 2, [0.0] * 2, between)
    assert dickson.node_steps(1.8, same, 400e-15) == pytest.approx([1.4] * 2, rel=1e-12)


def test_unequal_neighbours_each_get_their_own_step():
    # 1 pF and 2 pF nodes of opposite phases, 100 fF between, no charge:
    # (1.1 x1 + 0.1 x2 = 1.8, 0.1 x1 + 2.1 x2 = 3.6) in pF and V
    between = [[0.0, 100e-15], [100e-15, 0.0]]
    pair = dickson.Couplings([1, -1], [1e-12, 2e-12], [0.0] * 2, [0.0] * 2, between)
    x1, x2 = np.linalg.solve([[1.1, 0.1], [0.1, 2.1]], [1.8, 3.6])
    assert dickson.node_steps(1.8, pair, 0.0) == pytest.approx([x1, x2], rel=1e-12)
    assert x1 < x2


def test_couplings_are_checked():
    with pytest.raises(ValueError):
        dickson.Couplings([1, -1], [1e-12] * 2, [0.0] * 2, [0.0])
    with pytest.raises(ValueError):
        dickson.Couplings([1, 0], [1e-12] * 2, [0.0] * 2, [0.0] * 2)
    with pytest.raises(ValueError):
        dickson.Couplings([1, -1], [1e-12] * 2, [0.0] * 2, [0.0] * 2, [[0.0, 1e-15], [2e-15, 0.0]])
    with pytest.raises(ValueError):
        dickson.Couplings([1, -1], [1e-12] * 2, [0.0] * 2, [0.0] * 2, [[1e-15, 0.0], [0.0, 0.0]])


def test_cathode_levels_climb_to_the_output():
    levels = dickson.cathode_levels(1.8, steps_of(4, 0.0), [0.3, 0.4, 0.5, 0.6, 0.7])
    assert levels == pytest.approx([1.5, 2.9, 4.2, 5.4, 6.5])


def test_counts_are_checked():
    with pytest.raises(ValueError):
        dickson.pump_output(1.8, [1.8] * 4, [0.5] * 4)
    with pytest.raises(ValueError):
        dickson.cathode_levels(1.8, [], [0.5])
    with pytest.raises(ValueError):
        dickson.Couplings.ladder([1e-12] * 4, [0.0] * 3)


def test_phase_swing_after_two_time_constants():
    # 1 Mohm into 1 pF for half of 4 us is two time constants
    assert dickson.phase_swing(1.8, 1e6, 1e-12, 250e3) == pytest.approx(1.8 * (1 - math.exp(-2)))


def test_a_following_plate_loads_its_phase_by_the_series_value():
    # no charge passed: each node rises by V C / (C + Cs), so its phase delivers V C Cs / (C + Cs),
    # not the V C of a grounded plate
    couplings = ladder(2, c_stray=0.1e-12)
    steps = dickson.node_steps(1.8, couplings, 0.0)
    series = 1e-12 * 0.1e-12 / 1.1e-12
    assert dickson.phase_charge(1.8, couplings, steps, [0.0, 0.0]) == pytest.approx([1.8 * series] * 2, rel=1e-9)
    # at 10 MHz through 20 kohm the grounded 1 pF swings 1.8 (1 - e^-2.5), the following plate all but fully
    grounded = dickson.phase_swing(1.8, 20e3, 1e-12, 10e6)
    following = dickson.phase_swing(1.8, 20e3, series, 10e6)
    assert grounded == pytest.approx(1.8 * (1 - math.exp(-2.5)))
    assert following > 1.79


def test_phase_charge_counts_the_charge_passed_and_the_bottom_plate():
    # 100 nA at 250 kHz, 1 pF and no stray: each node passes 0.4 pC, and a 20 fF bottom plate takes 36 fC
    couplings = ladder(4)
    steps = dickson.node_steps(1.8, couplings, 400e-15)
    charges = dickson.phase_charge(1.8, couplings, steps, [20e-15, 10e-15])
    assert charges == pytest.approx([2 * 400e-15 + 36e-15, 2 * 400e-15 + 18e-15], rel=1e-9)


def test_phase_draws_nothing_for_the_dip_at_the_other_phase_fall():
    # C = 1 pF to each phase, Cb = 0.1 pF between: when phi2 falls alone the phi1 node dips by
    # V Cb / (C + 2 Cb) through the ground side of phi1, which costs its supply nothing
    between = [[0.0, 0.1e-12], [0.1e-12, 0.0]]
    pair = dickson.Couplings([1, -1], [1e-12] * 2, [0.0] * 2, [0.0] * 2, between)
    steps = dickson.node_steps(1.8, pair, 0.0)
    dip = 1.8 * 0.1 / 1.2
    charges = dickson.phase_charge(1.8, pair, steps, [0.0, 0.0])
    assert charges == pytest.approx([1e-12 * (1.8 - steps[0] - dip)] * 2, rel=1e-9)
    assert charges[0] < 1e-12 * (1.8 - steps[0])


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


def transfer_into_a_load(c_node, c_out, i_out, slope, frequency, sample=None):
    """Time-stepped output diode: the last node (its phase at rest) into an
    output drained by I_OUT, from a large overdrive, for half a period.
    Returns the end current, the charge passed, and the charge passed by SAMPLE."""
    saturation = 1e-15
    drop = 1.0
    moment, charge, early = 0.0, 0.0, None
    half = 0.5 / frequency
    while moment < half:
        current = saturation * math.exp(drop / slope)
        # steps short against the transfer's own time constant
        step = min(half - moment, 0.02 * dickson.series(c_node, c_out) * slope / current, half / 20000)
        drop += (i_out / c_out - current / c_node - current / c_out) * step
        charge += current * step
        moment += step
        if sample is not None and early is None and moment >= sample:
            early = charge
    return saturation * math.exp(drop / slope), charge, early


def test_end_current_with_the_load_floor():
    # 1 pF into 3 pF drained by 100 nA: the floor is 25 nA, and the end current
    # 25 nA / (1 - exp(-25 / 15)) = 30.8 nA, twice the 15 nA of 2 f C S
    c_node, c_out, i_out, slope, frequency = 1e-12, 3e-12, 100e-9, 0.04, 250e3
    floor = dickson.floor_current(i_out, c_node, c_out)
    assert floor == near(25e-9)
    c_series = dickson.series(c_node, c_out)
    expected = dickson.end_current(c_series, slope, frequency, floor)
    assert expected == pytest.approx(25e-9 / (1 - math.exp(-25 / 15)), rel=1e-9)
    measured, _, _ = transfer_into_a_load(c_node, c_out, i_out, slope, frequency)
    assert measured == pytest.approx(expected, rel=0.02)
    assert dickson.end_current(c_series, slope, frequency) < 0.6 * measured


def test_output_charge_passes_a_cycle_and_matches_the_end_current():
    c_node, c_out, i_out, slope, frequency = 1e-12, 3e-12, 100e-9, 0.04, 250e3
    half = 0.5 / frequency
    charge = dickson.output_charge([0.0, half / 2, half], i_out, frequency, c_node, c_out, slope)
    assert charge[0] == 0.0
    assert charge[-1] == near(i_out / frequency, rel=1e-9)
    assert 0 < charge[1] < charge[2]
    # the slope of the charge at the end is the end current of the same law
    late = dickson.output_charge([half - 1e-9, half], i_out, frequency, c_node, c_out, slope)
    floor = dickson.floor_current(i_out, c_node, c_out)
    end = dickson.end_current(dickson.series(c_node, c_out), slope, frequency, floor)
    assert (late[1] - late[0]) / 1e-9 == pytest.approx(end, rel=0.01)


def test_sample_droop_against_a_stepped_transfer():
    # the charge that passes after a sample 50 ns into the transfer, over the 1 pF node
    c_node, c_out, i_out, slope, frequency = 1e-12, 3e-12, 100e-9, 0.04, 250e3
    _, total, early = transfer_into_a_load(c_node, c_out, i_out, slope, frequency, sample=50e-9)
    expected = (total - early) / c_node
    assert dickson.sample_droop(50e-9, i_out, frequency, c_node, c_out, slope) == pytest.approx(expected, rel=0.03)


def sharp_wave(i_out=100e-9, c_node=3e-12, c_out=1e-12, r_filter=1e12, c_hold=1e-12, g_clamp=0.0):
    # a diode so steep that its burst is instant; the floor then carries the rest of the half period
    return dickson.output_wave(i_out, 250e3, c_node, c_out, 1e-4, r_filter, c_hold, g_clamp)


def test_vpump_ends_its_burst_above_its_mean():
    # without filter or clamp vpump falls at Iout / (C_node + C_out) while the diode conducts and at
    # Iout / C_out after, so its end level stands Iout T C_node / (8 C_out (C_node + C_out)) above its mean
    pump, _ = sharp_wave()
    expected = 100e-9 * 4e-6 * 3e-12 / (8 * 1e-12 * 4e-12)
    assert dickson.output_sag(pump) == pytest.approx(expected, rel=0.01)


def test_ripple_against_a_stepped_filter():
    # the same half-period transfer through 2 Mohm and 3.2 pF, stepped in time
    i_out, c_node, c_out, r_filter, c_hold, g_clamp = 100e-9, 3e-12, 1e-12, 2e6, 3.2e-12, 0.05e-6
    period, half = 4e-6, 2e-6
    floor = dickson.floor_current(i_out, c_node, c_out)
    steps = 4000
    dt = period / steps
    vpump = vout = 0.0
    for cycle in range(80):
        vpump += (i_out * period - floor * half) / c_out
        trace = []
        for index in range(steps):
            delivered = floor if index * dt < half else 0.0
            vpump += (delivered - i_out - g_clamp * vpump - (vpump - vout) / r_filter) / c_out * dt
            vout += ((vpump - vout) / r_filter) / c_hold * dt
            trace.append(vout)
    measured = max(trace) - min(trace)
    _, out = sharp_wave(i_out, c_node, c_out, r_filter, c_hold, g_clamp)
    assert dickson.output_ripple(out) == pytest.approx(measured, rel=0.03)
    # a burst of the whole charge at the edge, as a short-burst model has it, gives far more
    burst = i_out * period ** 2 / (8 * r_filter * c_hold * c_out)
    assert burst > 1.5 * measured


def test_efficiency_hand_case():
    assert dickson.efficiency(6.0, 100e-9, 0.9e-6) == pytest.approx(2 / 3)


def test_efficiency_formula_reference_case():
    # six stages from 1.2 V to 7.36 V with bottom plates of 0.1 C: 55 %
    assert dickson.efficiency_formula(7.36 / 1.2, 6, 0.1) == pytest.approx(0.55, abs=0.002)


@pytest.mark.parametrize("stages, i_out", [(4, 50e-9), (6, 20e-9)])
def test_input_power_reduces_to_the_efficiency_formula(stages, i_out):
    # ideal diodes, bottom plates of alpha C and no clock generator
    vdd, frequency, c_pump, alpha = 1.8, 250e3, 1e-12, 0.1
    couplings = ladder(stages)
    steps = dickson.node_steps(vdd, couplings, i_out / frequency)
    vout = dickson.pump_output(vdd, steps, [0.0] * (stages + 1))
    per_phase = [alpha * c_pump * sum(1 for sign in couplings.signs if sign == want) for want in (1, -1)]
    p_in = dickson.input_power(vdd, frequency, i_out, dickson.phase_charge(vdd, couplings, steps, per_phase), 0.0)
    assert dickson.efficiency(vout, i_out, p_in) == pytest.approx(
        dickson.efficiency_formula(vout / vdd, stages, alpha), rel=1e-9)


def test_efficiency_formula_refuses_a_gain_out_of_reach():
    with pytest.raises(ValueError):
        dickson.efficiency_formula(7.0, 6, 0.1)
    with pytest.raises(ValueError):
        dickson.efficiency_formula(0.0, 6, 0.1)


def test_input_power_hand_case():
    # 100 nA from vdd, 2 pC of phase charge a cycle at 250 kHz and 1.8 V, 50 nW of clock generator
    assert dickson.input_power(1.8, 250e3, 100e-9, [1.2e-12, 0.8e-12], 50e-9) == near(
        0.18e-6 + 250e3 * 1.8 * 2e-12 + 50e-9)


def no_sag(i_out, vpump):
    return 0.0


def test_solve_without_clamp_is_the_plain_output():
    vpump, i_out, steps, drops, levels = dickson.solve_output(
        1.8, 1.8, 250e3, ladder(4), 100e-9, lambda v: 0.0, lambda levels, i_out: [0.5] * 5, 10.0)
    assert vpump == pytest.approx(6.5 - 1.6, abs=1e-5)
    assert i_out == near(100e-9)
    assert levels[-1] == pytest.approx(vpump, abs=1e-5)


def test_solve_balances_the_clamp():
    def clamp(v):
        return max(v - 4.0, 0.0) * 100e-9

    vpump, i_out, _, _, _ = dickson.solve_output(
        1.8, 1.8, 250e3, ladder(4), 50e-9, clamp, lambda levels, i_out: [0.5] * 5, 10.0)
    # four stages of 4 Mohm: 6.5 - 16e6 (50n + 100n (v - 4)) = v, so v = 12.1 / 2.6
    assert vpump == pytest.approx(12.1 / 2.6, abs=1e-5)
    assert i_out == near(50e-9 + clamp(vpump), rel=1e-6)


def test_solve_follows_drops_that_depend_on_bias():
    def drops(levels, i_out):
        return [0.2 + 0.1 * level for level in levels]

    vpump, _, steps, values, levels = dickson.solve_output(
        1.8, 1.8, 250e3, ladder(2), 0.0, lambda v: 0.0, drops, 10.0)
    assert values == pytest.approx(drops(levels, 0.0), abs=1e-5)
    assert vpump == pytest.approx(dickson.pump_output(1.8, steps, values), abs=1e-5)


def test_solve_takes_the_average_under_the_end_level():
    # a sag of 20 mV a 100 nA: the average sits that far under the plain output
    vpump, _, _, _, levels = dickson.solve_output(
        1.8, 1.8, 250e3, ladder(4), 100e-9, lambda v: 0.0, lambda levels, i_out: [0.5] * 5, 10.0,
        sag=lambda i_out, vpump: 0.2 * i_out / 1e-6)
    assert levels[-1] == pytest.approx(4.9, abs=1e-5)
    assert vpump == pytest.approx(4.9 - 0.02, abs=1e-5)


def test_solve_refuses_an_output_out_of_range():
    with pytest.raises(ValueError):
        dickson.solve_output(1.8, 1.8, 250e3, ladder(4), 0.0, lambda v: 0.0,
                             lambda levels, i_out: [0.5] * 5, 5.0)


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
    assert [(link.anode, link.cathode) for link in chain] == [("vdd", "n1"), ("n1", "n2"), ("n2", "pump")]
    assert [link.model.split("__")[1] for link in chain] == ["nfet_05v0_nvt", "nfet_05v0_nvt", "pfet_g5v0d10v5"]
    assert [link.body for link in chain] == ["vss", "vss", "well"]
    assert [link.element.name for link in chain] == ["X0", "X1", "X2"]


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
    couplings = loads.couplings
    assert loads.phases == ["phi1", "phi2"]
    assert couplings.signs == [1, -1]
    # n1: unit 800 and 30 of wiring on phi1, 2 to phi2, 5 to n2 and 10 to vss
    # n2: unit 400 and 20 on phi2, 5 to n1, 1.5 to vdd and 4 to pump
    assert couplings.own == [near(830 * F), near(420 * F)]
    assert couplings.other == [near(2 * F), 0.0]
    assert couplings.between == [[0.0, near(5 * F)], [near(5 * F), 0.0]]
    assert couplings.quiet == [near(10 * F), near(5.5 * F)]
    assert couplings.total(0) == near(847 * F)
    assert loads.bottom == {"phi1": near(11 * F), "phi2": near(9 * F)}
    assert loads.output == near(845 * F)
    assert loads.hold == near(1621 * F)


def test_grounded_loads_of_each_phase():
    elements = read_subckt(chain_text(), "core")
    loads = pump_loads(elements, ["n1", "n2"], ("phi1", "phi2"), "pump", "vout", lambda w, l: 2 * F * w * l)
    # phi1: bottom 11, n1's 830; phi2: bottom 9, n2's 420 and the 2 from n1
    assert bench.grounded_loads(loads) == {"phi1": near(841 * F), "phi2": near(431 * F)}


def test_clamp_devices_by_their_path_to_ground():
    elements = read_subckt(chain_text(), "core")
    chain = diode_chain(elements, "vdd", "pump")
    # the stack top and the shunt; the well diode X15 ends on the output diode's well
    assert clamp_devices(elements, "pump", "vss", chain) == ["X12", "X14"]


def test_clamp_devices_missing_fails():
    text = "\n".join(line for line in chain_text().splitlines() if not line.startswith(("X12", "X14")))
    elements = read_subckt(text, "core")
    with pytest.raises(NetlistError):
        clamp_devices(elements, "pump", "vss", diode_chain(elements, "vdd", "pump"))


def test_meter_takes_the_clamp_current():
    text = with_meter(chain_text(), "core", ["X12", "X14"], "pump", "clamp")
    elements = read_subckt(text, "core")
    named = {element.name: element.nodes for element in elements}
    assert named["vclamp"] == ["pump", "clamp_pump", "0"]
    # channel terminals move, the stack's body stays on the rail
    assert named["X12"] == ["k1", "k1", "clamp_pump", "pump"]
    assert named["X14"] == ["vss", "k1", "clamp_pump", "vss"]
    assert named["X2"] == ["pump", "pump", "n2", "well"]
    # the other subcircuit is left alone
    assert read_subckt(text, "other")[0].nodes == ["a", "b"]


def test_meter_refuses_a_device_off_the_rail_or_absent():
    with pytest.raises(NetlistError):
        with_meter(chain_text(), "core", ["X13"], "pump", "clamp")
    with pytest.raises(NetlistError):
        with_meter(chain_text(), "core", ["X99"], "pump", "clamp")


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


# body bias and clamp slope

def test_body_diode_between_offsets():
    diode = synthetic_diode()
    # the same table shifted up by 0.1 V for a well 0.5 V above the anode
    raised = Diode(diode.bias, diode.drop_grid + 0.1, diode.current)
    body = BodyDiode([0.0, 0.5], [diode, raised])
    assert body.drop(2.0, 10e-9, 0.25) == pytest.approx(diode.drop(2.0, 10e-9) + 0.05, abs=1e-9)
    assert body.drop(2.0, 10e-9, 0.5) == pytest.approx(diode.drop(2.0, 10e-9) + 0.1, abs=1e-9)
    assert body.slope(2.0, 10e-9, 0.3) == pytest.approx(0.05, rel=1e-6)
    for offset in (-0.1, 0.6):
        with pytest.raises(CurveError):
            body.drop(2.0, 10e-9, offset)
    with pytest.raises(CurveError):
        BodyDiode([0.5, 0.0], [diode, raised])


def test_clamp_conductance():
    clamp = Clamp([4.0, 5.0, 6.0], [0.0, 10e-9, 110e-9])
    assert clamp.conductance(4.5) == near(10e-9)
    assert clamp.conductance(5.5) == near(100e-9)


# held capacitance

def held_matrix():
    # rows n1, n2, vpump; columns n1, n2, vpump, phi1, phi2; totals on the diagonal
    return [[1000e-15, 5e-15, 2e-15, 950e-15, 3e-15],
            [7e-15, 1100e-15, 1e-15, 1e-15, 960e-15],
            [2e-15, 1e-15, 3000e-15, 0.0, 0.0]]


def test_couplings_from_a_held_matrix():
    couplings = bench.couplings_from(held_matrix(), [1, -1])
    assert couplings.own == [near(950e-15), near(960e-15)]
    assert couplings.other == [near(3e-15), near(1e-15)]
    # the two readings between the nodes are averaged
    assert couplings.between == [[0.0, near(6e-15)], [near(6e-15), 0.0]]
    assert couplings.quiet == [near(41e-15), near(133e-15)]
    assert couplings.total(0) == near(1000e-15)


def test_couplings_from_the_other_phase_order():
    couplings = bench.couplings_from(held_matrix(), [-1, 1])
    assert couplings.own == [near(3e-15), near(1e-15)]
    assert couplings.other == [near(950e-15), near(960e-15)]


def test_couplings_refuse_a_total_under_its_parts():
    matrix = held_matrix()
    matrix[0][0] = 900e-15
    with pytest.raises(SimulationError):
        bench.couplings_from(matrix, [1, -1])


def test_held_log_and_simpson():
    lines = []
    for drive in range(2):
        for probe, value in zip(["0", "1", "p1", "p2"], [-1e-12, 5e-15, 9e-13, 2e-15] if drive == 0
                                else [5e-15, -2e-12, 1e-15, 1.9e-12]):
            lines.append(f"c_{drive}_{probe} = {value:e}")
    matrix = bench.read_held("\n".join(lines), 2)
    assert matrix[0] == [near(1e-12), near(5e-15), near(9e-13), near(2e-15)]
    assert matrix[1][1] == near(2e-12)
    with pytest.raises(SimulationError):
        bench.read_held("\n".join(lines[:-1]), 2)
    # (1 + 4 x 2 + 4) / 6
    assert bench.simpson([[1.0]], [[2.0]], [[4.0]]) == [[pytest.approx(13 / 6)]]


# waveforms

def phase_waves(tmp_path, heading=None, rows=None):
    """Two cycles of two phases with 10 ns edges, and nodes that follow them:
    a on phi1 between 1.0 and 2.0 V, b on phi2 between 2.5 and 3.5 V."""
    times = np.arange(0, 8e-6 + 1e-12, 1e-9)
    cycle = times % 4e-6

    def phase(start, stop):
        rise = np.clip((cycle - start) / 10e-9, 0, 1)
        fall = np.clip((cycle - stop) / 10e-9, 0, 1)
        return 1.8 * (rise - fall)

    phi1, phi2 = phase(0.1e-6, 1.9e-6), phase(2.1e-6, 3.9e-6)
    columns = {"time": times, "phi1": phi1, "phi2": phi2, "a": 1.0 + phi1 / 1.8, "b": 2.5 + phi2 / 1.8,
               "out": 4.0 + 0.01 * phi1 / 1.8, "vdd": np.full_like(times, 1.8)}
    names = heading or [*columns, "time"]
    text = [" ".join(names)]
    text += [" ".join(f"{columns[name][k]:.9e}" for name in names) for k in range(len(times))]
    if rows:
        text = rows(text)
    path = tmp_path / "levels.txt"
    path.write_text("\n".join(text) + "\n")
    return path


def test_end_levels_of_two_phases(tmp_path):
    waves = read_waves(phase_waves(tmp_path))
    lows, highs, end = end_levels(waves, ["a", "b"], [1, -1], "out", ("phi1", "phi2"), 1.8)
    assert lows == [pytest.approx(1.0), pytest.approx(2.5)]
    assert highs == [pytest.approx(2.0), pytest.approx(3.5)]
    # the output at the last node's fall, which is phi2's, while phi1 is low
    assert end == pytest.approx(4.0)


def test_end_levels_in_the_other_order(tmp_path):
    waves = read_waves(phase_waves(tmp_path))
    lows, highs, end = end_levels(waves, ["b", "a"], [-1, 1], "out", ("phi1", "phi2"), 1.8)
    assert lows == [pytest.approx(2.5), pytest.approx(1.0)]
    assert highs == [pytest.approx(3.5), pytest.approx(2.0)]
    # now the last node is on phi1, whose fall finds the output 10 mV up
    assert end == pytest.approx(4.01)


def test_last_fall_and_mean():
    times = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 2.0, 0.0, 2.0, 1.0])
    assert last_fall(times, values, 1.5) == pytest.approx(3.5)
    assert mean(times, values) == pytest.approx((1 + 1 + 1 + 1.5) / 4)
    with pytest.raises(WaveError):
        last_fall(times, values, 2.5)


def test_waves_refuse_bad_files(tmp_path):
    with pytest.raises(WaveError):
        end_levels(read_waves(phase_waves(tmp_path)), ["a", "c"], [1, -1], "out", ("phi1", "phi2"), 1.8)
    with pytest.raises(WaveError):
        read_waves(phase_waves(tmp_path, heading=["phi1", "time", "phi2", "a", "b", "out", "vdd"]))
    with pytest.raises(WaveError):
        read_waves(phase_waves(tmp_path, rows=lambda text: text[:5] + [text[5] + " 1.0"] + text[6:]))
    with pytest.raises(WaveError):
        read_waves(phase_waves(tmp_path, rows=lambda text: text[:5] + [text[5].replace("e", "x", 1)] + text[6:]))
    with pytest.raises(WaveError):
        read_waves(phase_waves(tmp_path, rows=lambda text: text[:1]))
    with pytest.raises(WaveError):
        read_waves(phase_waves(tmp_path, rows=lambda text: [text[0], text[2], text[1], *text[3:]]))
    # the scale written again with other values
    with pytest.raises(WaveError):
        read_waves(phase_waves(tmp_path, rows=lambda text: [text[0]] + [row[:-3] + "999" for row in text[1:]]))
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(WaveError):
        read_waves(tmp_path / "empty.txt")
