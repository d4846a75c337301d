import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import crossings  # noqa: E402

LOG = """load slow_cold_1v62 temp=0.0 vdd=1.62: vout=4.1892, ripple_mv=3.4324
row boost_corners, missed on the schematic: 3.882199 V (at least 4) at slow_passives_low temp=0.0 vdd=1.62
row ripple, met on the schematic: 6.203538 mV (at most 30) at slow_passives_low temp=0.0 vdd=1.62
row vout_loaded_mismatch, met on the schematic: 4.1 V (at least 4) at slow_cold_1v62 vdd=1.62; 3 values from 4.1 to 4.3
Not a sign-off. Schematic of cp_clkgen, cp_core; runs in build/crossings/load/signoff/spec
"""


def crossing(name, process, vdd, temp):
    return {"name": name, "process": process, "vdd": vdd, "temp": temp, "res": "high", "cap": "high"}


def test_printed_reads_names_and_numbers(tmp_path):
    path = tmp_path / "figures.txt"
    path.write_text("dead_ns = 1.527000e+01\nknee_10na_v         =  5.205290e+00\n")
    assert crossings.printed(path) == {"dead_ns": 15.27, "knee_10na_v": 5.20529}


@pytest.mark.parametrize("text", ["dead_ns = fast\n", "ngspice stopped\n"])
def test_printed_refuses_a_garbled_line(tmp_path, text):
    path = tmp_path / "figures.txt"
    path.write_text(text)
    with pytest.raises(crossings.CrossingError):
        crossings.printed(path)


def test_verdicts_keep_status_value_and_limit(tmp_path):
    path = tmp_path / "signoff.log"
    path.write_text(LOG)
    found = crossings.verdicts(path)
    assert found["boost_corners"] == ("missed", 3.882199, "V", "at least 4")
    assert found["ripple"] == ("met", 6.203538, "mV", "at most 30")
    assert found["vout_loaded_mismatch"] == ("met", 4.1, "V", "at least 4")


def test_verdicts_refuse_a_row_not_judged(tmp_path):
    path = tmp_path / "signoff.log"
    path.write_text(LOG + "row ripple, not measured: 1 of 1 runs gave no value: ngspice: Timestep too small\n")
    with pytest.raises(crossings.CrossingError):
        crossings.verdicts(path)


def test_verdicts_read_a_row_with_no_schematic_note(tmp_path):
    path = tmp_path / "signoff.log"
    path.write_text(LOG + "row ripple, met: 6.2 mV (at most 30) at slow_cold_1v62\n")
    assert crossings.verdicts(path)["ripple"] == ("met", 6.2, "mV", "at most 30")


@pytest.mark.parametrize("schematic, named", [
    ("cp_clkgen, cp_core, cp_skip", "cp_clkgen, cp_core, cp_skip schematic"),
    ("cp_clkgen, cp_skip", "cp_core extracted; cp_clkgen, cp_skip schematic"),
])
def test_view_names_extracted_and_schematic_cells(tmp_path, schematic, named):
    path = tmp_path / "signoff.log"
    path.write_text(LOG.replace("Schematic of cp_clkgen, cp_core", f"Schematic of {schematic}"))
    assert crossings.view(path) == named


def test_view_missing_fails(tmp_path):
    path = tmp_path / "signoff.log"
    path.write_text("row ripple, met: 6.2 mV (at most 30) at slow_cold_1v62\n")
    with pytest.raises(crossings.CrossingError):
        crossings.view(path)


def test_samples_sorted_by_number(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "ripple,slow_cold_1v62 vdd=1.62,3.4,mV,schematic\n"
                    "vout_loaded_mismatch,slow_cold_1v62 vdd=1.62 sample 10,4.31,V,schematic\n"
                    "vout_loaded_mismatch,slow_cold_1v62 vdd=1.62 sample 2,4.12,V,schematic\n")
    assert crossings.samples(path) == [(2, 4.12), (10, 4.31)]


def test_samples_missing_row_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nripple,slow_cold_1v62 vdd=1.62,3.4,mV,schematic\n")
    with pytest.raises(crossings.CrossingError):
        crossings.samples(path)


def test_rows_follow_their_own_supply_and_corner():
    limits = crossings.locked_rows()
    low = {row for _, _, row in crossings.held_rows(crossing("a", "ss", 1.62, 0), limits)}
    high = {row for _, _, row in crossings.held_rows(crossing("b", "ss", 1.98, 0), limits)}
    hot = {row for _, _, row in crossings.held_rows(crossing("c", "ff", 1.62, 70), limits)}
    assert {"startup", "ripple", "boost_corners"} <= low and "vout_unloaded" not in low
    assert {"vout_unloaded", "device_stress", "clamp_settled"} <= high and "startup" not in high
    assert "startup" not in hot
    assert not {"efficiency", "input_power", "boost_typical", "vout_loaded_mismatch"} & (low | high | hot)
