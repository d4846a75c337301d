"""The typed-out netlist of cp_ctrl and the load testbench's helpers for its power run."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

CASES = ROOT / "tests" / "cases" / "ctrl"
KIT = Path("/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


def type_out(tmp_path, source):
    out = tmp_path / "cp_ctrl.spice"
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "ctrlnet.py"), str(source), str(KIT), str(out)],
                          capture_output=True, text=True)
    return done, out


@pytest.mark.skipif(not KIT.exists(), reason="the kit's cell library is not installed")
def test_escaped_names_and_power_pins(tmp_path):
    done, out = type_out(tmp_path, CASES / "final.v")
    assert done.returncode == 0, done.stderr
    lines = [line for line in out.read_text().splitlines() if line.startswith("x")]
    assert len(lines) == 5
    # the kit's pin order, with the wells on the rails and dots and brackets in names mended
    assert "xgate_kit_gate clk n00 vss vss vdd vdd gate_gclk sky130_fd_sc_hd__dlclkp_1" in lines
    assert "xcount_0___DFFE_PN0P gate_gclk en rst_n vss vss vdd vdd count_0 sky130_fd_sc_hd__dfrtp_1" in lines
    assert out.read_text().count(".subckt cp_ctrl clk rst_n en regulate skip pump_en rdy vdd vss") == 1


@pytest.mark.skipif(not KIT.exists(), reason="the kit's cell library is not installed")
def test_unknown_statement_fails(tmp_path):
    source = tmp_path / "final.v"
    source.write_text((CASES / "final.v").read_text().replace("endmodule", " assign rdy = skip;\nendmodule"))
    done, _ = type_out(tmp_path, source)
    assert done.returncode != 0
    assert "assign" in done.stderr


def test_replay_keeps_every_step():
    import load
    time = np.linspace(0, 10e-6, 1001)
    value = np.where((time > 3e-6) & (time < 6e-6), 1.8, 0.0)
    points = [float(word) for word in load.replay(time, value).split()]
    pairs = list(zip(points[::2], points[1::2]))
    assert pairs[0] == (0.0, 0.0) and pairs[-1][0] == pytest.approx(10e-6)
    assert [t for t, _ in pairs] == sorted(t for t, _ in pairs)
    # both edges survive, the flat stretches do not
    assert any(v == pytest.approx(1.8) for _, v in pairs)
    assert len(pairs) < 12


def test_flops_named_from_the_extraction(tmp_path):
    import load
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join([
        ".subckt cp_ctrl clk rst_n en regulate skip pump_en rdy vdd vss",
        "X1 a xcount_8___dffe_pn0p_a_1108_47 b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
        "X2 a xrun__dff_nn0_a_1108_47 b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
        ".ends cp_ctrl", ""]))
    assert load.flops(netlist) == {"xcount_8___dffe_pn0p_": ("count_8", False), "xrun__dff_nn0_": ("run", True)}
    lines = load.initial_conditions(netlist, {"count_8": 1, "run": 0}, 1.8)
    assert ".ic v(xctrl.xcount_8___dffe_pn0p_a_1108_47)=1.8" in lines
    assert ".ic v(xctrl.xrun__dff_nn0_a_761_289)=0" in lines
    with pytest.raises(load.SimulationError):
        load.initial_conditions(netlist, {"count_8": 1, "run": 0, "rdy": 1}, 1.8)
