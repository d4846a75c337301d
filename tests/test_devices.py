import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import devices  # noqa: E402

CELLS = """.subckt stage in out well vss
xp out out in well sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=10 ad='int((nf+1)/2) * w/nf * 0.29' m=1
xn in in out vss sky130_fd_pr__nfet_05v0_nvt l=1 w=10
xc out in sky130_fd_pr__cap_mim_m3_1 w=18.2 l=18.2 mf=1
cwire out vss 10f
.ends
"""

DECK = """* test deck
.include cells.spice
.subckt top a b c
xs a b c 0 stage
.ends
xdut n1 n2 nw top
.control
tran 1n 1u
.endc
"""

PAIRS = {"pfet_g5v0d10v5": ["ds", "gs", "gd", "gb", "db", "sb", "well-sub"],
         "nfet_05v0_nvt": ["ds", "gs", "gd", "gb", "db", "sb"], "cap_mim_m3_1": ["c0-c1"]}


def ratings(folder, **chosen):
    """Every pair at 20 V but those chosen, as model__pair=volts."""
    rows = ["model,pair,rating_v,source"]
    for model, pairs in PAIRS.items():
        for pair in pairs:
            key = f"{model}__{pair}".replace("-", "_")
            if chosen.get(key, 20) is not None:
                rows.append(f"{model},{pair},{chosen.get(key, 20)},test")
    (folder / "ratings.csv").write_text("\n".join(rows) + "\n")
    return str(folder / "ratings.csv")


def write_raw(path, time, signals):
    names = ["time", *signals]
    lines = ["Title: test", "Date: now", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(time)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    table = np.column_stack([time, *signals.values()]).astype("<f8")
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.tobytes())


def run_folder(tmp_path, signals, time=None):
    (tmp_path / "cells.spice").write_text(CELLS)
    (tmp_path / "run.sp").write_text(DECK)
    time = np.linspace(0, 1e-3, 1001) if time is None else time
    full = {f"v(xdut.{name})" if not name.startswith("v(") else name: np.broadcast_to(value, time.shape)
            for name, value in signals.items()}
    write_raw(tmp_path / "devices.raw", time, full)
    return tmp_path


def figures(capsys, argv):
    code = devices.main(argv)
    out = capsys.readouterr().out
    found = {}
    for line in out.split("\n"):
        if " = " in line:
            name, value = line.split(" = ")
            found[name] = float(value)
    return code, found


def base(**changes):
    # n1 is the anode, n2 the cathode, nw the well of the pmos; all reverse biased
    signals = {"v(n1)": 3.0, "v(n2)": 2.5, "v(nw)": 3.2}
    signals.update(changes)
    return signals


def test_parses_hierarchy_and_expressions(tmp_path):
    folder = run_folder(tmp_path, base())
    found = devices.flatten(*devices.parse(devices.logical_lines(folder / "run.sp")))
    assert [(path, model) for path, model, _ in found] == [
        ("xdut.xs.xp", "sky130_fd_pr__pfet_g5v0d10v5"),
        ("xdut.xs.xn", "sky130_fd_pr__nfet_05v0_nvt"),
        ("xdut.xs.xc", "sky130_fd_pr__cap_mim_m3_1")]
    assert found[0][2] == {"d": "n2", "g": "n2", "s": "n1", "b": "nw"}
    assert found[1][2]["b"] == "0"


EXTRACTED = """* cp_core, extracted by Magic
.subckt core vdd n5 vout vss
X0 xout_well vdd n5 xout_well sky130_fd_pr__pfet_g5v0d10v5 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.5
X1 vout net_1_2 vss sky130_fd_pr__res_high_po_0p35 l=102.57
X2 vss vss sky130_fd_pr__cap_mim_m3_1 l=18.2 w=18.2
Cw0 n5 vss 3.4e-15
.ends core
"""


def test_parses_flat_extracted_netlist(tmp_path):
    (tmp_path / "cells.spice").write_text(EXTRACTED)
    (tmp_path / "run.sp").write_text("* test deck\n.include cells.spice\nxdut a b c 0 core\n")
    found = devices.flatten(*devices.parse(devices.logical_lines(tmp_path / "run.sp")))
    assert [(path, model) for path, model, _ in found] == [
        ("xdut.x0", "sky130_fd_pr__pfet_g5v0d10v5"),
        ("xdut.x1", "sky130_fd_pr__res_high_po_0p35"),
        ("xdut.x2", "sky130_fd_pr__cap_mim_m3_1")]
    assert found[0][2] == {"d": "xdut.xout_well", "g": "a", "s": "b", "b": "xdut.xout_well"}
    assert found[1][2] == {"r0": "c", "r1": "xdut.net_1_2", "b": "0"}
    assert found[2][2] == {"c0": "0", "c1": "0"}


def test_junction_known_answer(tmp_path, capsys):
    time = np.linspace(0, 1e-3, 1001)
    well = np.full_like(time, 3.2)
    well[time > 0.95e-3] = 2.8  # anode 0.2 V above the well
    well[time < 0.1e-3] = 2.3
    folder = run_folder(tmp_path, base(**{"v(nw)": well}), time)
    code, found = figures(capsys, ["junction", "--dir", str(folder), "--under", "xdut."])
    assert code == 0
    assert found["junction_fwd_mv"] == pytest.approx(200, abs=0.5)
    assert found["junction_fwd_startup_mv"] == pytest.approx(700, abs=0.5)


def test_junction_window_excludes_start_up(tmp_path, capsys):
    time = np.linspace(0, 1e-3, 1001)
    cathode = np.full_like(time, 2.5)
    cathode[time < 0.1e-3] = -0.3  # native source below the substrate at start-up
    folder = run_folder(tmp_path, base(**{"v(n2)": cathode}), time)
    code, found = figures(capsys, ["junction", "--dir", str(folder), "--under", "xdut."])
    assert code == 0
    assert found["junction_fwd_mv"] == 0
    assert found["junction_fwd_startup_mv"] == pytest.approx(300, abs=0.5)


@pytest.mark.parametrize("first, second", [(0.15, 0.05), (0.05, 0.15)])
def test_junction_takes_the_worst_in_either_order(tmp_path, capsys, first, second):
    # first: anode above the well (source junction), second: substrate above the native's source
    signals = base(**{"v(nw)": 3.0 - first, "v(n2)": -second})
    folder = run_folder(tmp_path, signals)
    code, found = figures(capsys, ["junction", "--dir", str(folder), "--under", "xdut."])
    assert code == 0
    assert found["junction_fwd_mv"] == pytest.approx(1000 * max(first, second), abs=0.5)
    # and each well on its own, the pfet's well and the native's substrate
    assert found["junction_fwd_nw_mv"] == pytest.approx(1000 * first, abs=0.5)
    assert found["junction_fwd_substrate_mv"] == pytest.approx(1000 * second, abs=0.5)


def test_well_names_agree_in_both_views():
    assert devices.well_name("xdut.xcore.xd3.well", "xdut.xcore.") == "xd3_well"
    assert devices.well_name("xdut.xcore.xd3_well", "xdut.xcore.") == "xd3_well"
    assert devices.well_name("0", "xdut.xcore.") == "substrate"


def test_junction_is_clipped_at_zero(tmp_path, capsys):
    folder = run_folder(tmp_path, base())
    code, found = figures(capsys, ["junction", "--dir", str(folder), "--under", "xdut."])
    assert code == 0 and found["junction_fwd_mv"] == 0


@pytest.mark.parametrize("across", [4.0, -4.0])
def test_stress_known_answer_either_sign(tmp_path, capsys, across):
    folder = run_folder(tmp_path, base(**{"v(n1)": 3.0, "v(n2)": 3.0 + across, "v(nw)": 7.0}))
    table = ratings(folder, cap_mim_m3_1__c0_c1=5.0)
    code, found = figures(capsys, ["stress", "--dir", str(folder), "--ratings", table])
    assert code == 0
    assert found["stress_margin_v"] == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("gate, worst", [(3.0, 5.5 - 4.0), (7.0, 11.0 - 7.0)])
def test_stress_takes_the_least_margin(tmp_path, capsys, gate, worst):
    # gate-body (5.5 V) is worst with the gate low, well-substrate (11 V) with the gate at the well
    folder = run_folder(tmp_path, base(**{"v(n1)": 3.0, "v(n2)": gate, "v(nw)": 7.0}))
    table = ratings(folder, pfet_g5v0d10v5__gb=5.5, pfet_g5v0d10v5__well_sub=11.0)
    code, found = figures(capsys, ["stress", "--dir", str(folder), "--ratings", table])
    assert code == 0
    assert found["stress_margin_v"] == pytest.approx(worst, abs=1e-6)


def test_missing_node_fails(tmp_path, capsys):
    folder = run_folder(tmp_path, {"v(n1)": 3.0, "v(n2)": 2.5})
    assert devices.main(["junction", "--dir", str(folder), "--under", "xdut."]) == 1
    assert "nw" in capsys.readouterr().err


def test_garbled_raw_fails(tmp_path, capsys):
    folder = run_folder(tmp_path, base())
    data = (folder / "devices.raw").read_bytes()
    (folder / "devices.raw").write_bytes(data[:-12])
    assert devices.main(["stress", "--dir", str(folder), "--ratings", ratings(folder)]) == 1
    assert "bytes" in capsys.readouterr().err


def test_unrated_pair_fails(tmp_path, capsys):
    folder = run_folder(tmp_path, base())
    table = ratings(folder, cap_mim_m3_1__c0_c1=None)
    assert devices.main(["stress", "--dir", str(folder), "--ratings", table]) == 1
    assert "no rating" in capsys.readouterr().err


def test_reads_what_ngspice_writes(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text("""divider
.subckt half a b
r1 a mid 1k
r2 mid b 1k
.ends
v1 in 0 pwl(0 0 1u 2)
x1 in 0 half
.save v(in) v(x1.mid)
.control
tran 10n 1u
write divider.raw
.endc
.end
""")
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, check=True, capture_output=True)
    time, nodes = devices.read_raw(tmp_path / "divider.raw")
    assert time[-1] == pytest.approx(1e-6)
    assert nodes["x1.mid"][-1] == pytest.approx(1.0, rel=1e-6)
    assert nodes["in"][-1] == pytest.approx(2.0, rel=1e-6)
