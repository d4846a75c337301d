import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import curves  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "curves"


@pytest.mark.parametrize("text, value", [("10n", 1e-8), ("0.0", 0.0), ("1.62", 1.62), ("2.5u", 2.5e-6),
                                         ("1e-08", 1e-8), ("1meg", 1e6), ("200N", 2e-7)])
def test_spice_number_reads_suffixes(text, value):
    assert curves.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["ten", "10 n", "", "1.6.2"])
def test_spice_number_refuses_garbage(text):
    with pytest.raises(curves.CurveError):
        curves.spice_number(text)


# signoff output

def test_runs_read_figures_and_failures():
    found = curves.runs(CASES / "load.log")
    figures, failure, folder = found[("typical", (("iload", 1e-8),))]
    assert figures["vout"] == 5.2239 and figures["eff_pct"] == 4.7348 and figures["t90_us"] == 182.54
    assert failure == "" and folder == "typical_iload_10n"
    assert found[("typical", (("iload", 0.0),))][2] == "typical_iload_0.0"
    figures, failure, folder = found[("slow", (("iload", 5e-8),))]
    assert figures is None and failure.startswith("ngspice: Timestep too small (see ")
    assert folder == "slow_iload_50n"


def test_runs_sort_the_at_values():
    found = curves.runs(CASES / "supply.log")
    figures, _, folder = found[("typical", (("iload", 5e-8), ("vdd", 1.62)))]
    assert figures["vout"] == 4.5 and folder == "typical_vdd_1.62_iload_50n"


def test_find_run_matches_suffix_and_exponent():
    found = curves.runs(CASES / "load.log")
    assert curves.find_run(found, "typical", {"iload": curves.spice_number("1e-08")})[0]["vout"] == 5.2239
    assert curves.find_run(found, "fast", {"iload": 1e-8}) is None
    assert curves.find_run(found, "typical", {"iload": 1e-8, "vdd": 1.8}) is None


def test_runs_count_a_figure_of_nan_as_a_failure(tmp_path):
    path = tmp_path / "signoff.log"
    path.write_text("load_sweep fast iload=200n: vout=nan, ripple_mv=25.6, pin_uw=2.6, eff_pct=25, t90_us=289\n")
    figures, failure, _ = curves.runs(path)[("fast", (("iload", 2e-7),))]
    assert figures is None and "vout" in failure


def test_runs_refuse_a_garbled_figure():
    with pytest.raises(curves.CurveError):
        curves.runs(CASES / "load_garbled.log")


@pytest.mark.parametrize("line", [
    "load_sweep typical iload=10n vout=5.2\n",
    "SIGNOFF ERROR: the deck of bench load_sweep never uses {iload}\n",
])
def test_runs_refuse_an_unreadable_line(tmp_path, line):
    path = tmp_path / "signoff.log"
    path.write_text(line)
    with pytest.raises(curves.CurveError):
        curves.runs(path)


def test_runs_refuse_a_run_printed_twice(tmp_path):
    path = tmp_path / "signoff.log"
    text = (CASES / "supply.log").read_text().splitlines()
    path.write_text("\n".join([text[0], text[0]]) + "\n")
    with pytest.raises(curves.CurveError):
        curves.runs(path)


def test_runs_missing_log_fails(tmp_path):
    with pytest.raises(OSError):
        curves.runs(tmp_path / "absent.log")


def test_view_names_the_extracted_core():
    assert curves.view(CASES / "load.log") == "cp_core extracted, cp_clkgen schematic"


@pytest.mark.parametrize("text", [
    "Not a sign-off. Schematic of cp_clkgen, cp_core; runs in build/curves/load/spec\n",
    "load_sweep typical iload=10n: vout=5.2\n",
])
def test_view_refuses_a_schematic_core_or_no_view(tmp_path, text):
    path = tmp_path / "signoff.log"
    path.write_text(text)
    with pytest.raises(curves.CurveError):
        curves.view(path)


# worst point

def test_lowest_in_both_orders():
    high, low, failed = {"vout_v": 5.1, "corner": "fast"}, {"vout_v": 4.3, "corner": "slow"}, {"vout_v": None}
    assert curves.lowest([high, low, failed])["corner"] == "slow"
    assert curves.lowest([failed, low, high])["corner"] == "slow"


def test_lowest_with_nothing_measured_fails():
    with pytest.raises(curves.CurveError):
        curves.lowest([{"vout_v": None}])


# rail

def test_startup_known_answer():
    times, values, final, rise = curves.startup(CASES / "rail.txt")
    assert len(times) == len(values) == 13
    # the rail overshoots to 6 V, so a level taken from the peak would give 540 us
    assert final == pytest.approx(5.0, rel=1e-12)
    assert rise == pytest.approx(450e-6, rel=1e-9)


def test_settled_is_weighted_by_time():
    times = [0.0, 1.12e-3, 1.18e-3, 1.19e-3, 1.2e-3]
    values = [0.0, 4.0, 4.0, 6.0, 6.0]
    assert curves.settled(times, values, 1.12e-3, 1.2e-3) == pytest.approx(4.375, rel=1e-9)


def test_settled_clips_the_window_inside_a_step():
    assert curves.settled([0.0, 2.0], [0.0, 2.0], 0.5, 1.5) == pytest.approx(1.0, rel=1e-12)


def test_settled_refuses_a_short_run():
    with pytest.raises(curves.CurveError):
        curves.settled([0.0, 1.0e-3], [0.0, 4.0], 1.12e-3, 1.2e-3)


def test_rise_time_takes_the_first_crossing():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert curves.rise_time(times, [0.0, 2.0, 0.0, 2.0, 2.0], 1.0) == pytest.approx(0.5)
    assert curves.rise_time(times, [0.0, 0.0, 0.0, 2.0, 0.0], 1.0) == pytest.approx(2.5)


@pytest.mark.parametrize("values", [[0.0, 0.5, 0.9, 0.5], [1.5, 2.0, 2.0, 2.0]])
def test_rise_time_refuses_no_rise(values):
    with pytest.raises(curves.CurveError):
        curves.rise_time([0.0, 1.0, 2.0, 3.0], values, 1.0)


def test_waveform_garbled_fails():
    with pytest.raises(curves.CurveError):
        curves.waveform(CASES / "rail_garbled.txt")


@pytest.mark.parametrize("text", [
    "",
    " 0.0 0.0\n 1.0 1.0\n",
    " time v(rail)\n 0.0 0.0\n",
    " time v(rail)\n 0.0 0.0\n 1.0 1.0 2.0\n",
    " time v(rail)\n 0.0 0.0\n 1.0 1.0\n 1.0 2.0\n",
])
def test_waveform_refuses_a_bad_file(tmp_path, text):
    path = tmp_path / "rail.txt"
    path.write_text(text)
    with pytest.raises(curves.CurveError):
        curves.waveform(path)


def test_waveform_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        curves.waveform(tmp_path / "rail.txt")


# sweeps and table

def test_sweeps_cover_every_point():
    load, supply = curves.expected("load"), curves.expected("supply")
    assert len(load) == 18 and {corner for corner, _ in load} == {"typical", "slow", "fast"}
    assert sorted({values["iload"] for _, values in load}) == pytest.approx([0, 1e-8, 2.5e-8, 5e-8, 1e-7, 2e-7])
    assert len(supply) == 15 and all(values["iload"] == pytest.approx(5e-8) for _, values in supply)
    assert {corner for corner, _ in supply} == {"typical", "slow", "fast"}
    assert sorted({values["vdd"] for _, values in supply}) == pytest.approx([1.62, 1.71, 1.8, 1.89, 1.98])


# model

def test_model_figures_of_a_point():
    found = curves.runs(CASES / "model_load.log", curves.MODEL_BENCH)
    model, failure = curves.model_figures(found, "typical", {"iload": 5e-8})
    assert model == {"vout_model_v": 5.0691, "ripple_model_mv": 6.4071, "eff_model_pct": 21.371} and failure == ""
    # no efficiency without a load
    model, _ = curves.model_figures(found, "typical", {"iload": 0.0})
    assert model["vout_model_v"] == 5.2512 and model["eff_model_pct"] is None


@pytest.mark.parametrize("corner, reason", [("slow", "failed"), ("fast", "printed no ripple_mv_model"),
                                            ("typical_hot", "printed no line")])
def test_model_figures_missing_or_failed(corner, reason):
    found = curves.runs(CASES / "model_load.log", curves.MODEL_BENCH)
    model, failure = curves.model_figures(found, corner, {"iload": 5e-8})
    assert model is None and reason in failure


def test_model_commands_write_their_own_folder():
    transistors, model = curves.command("load"), curves.command("load", curves.MODEL_BENCH)
    assert model[3] == "model_sweep" and transistors[3] == "load_sweep"
    assert model[model.index("--out") + 1] == "build/curves/load_model"
    assert transistors[transistors.index("--out") + 1] == "build/curves/load"


def test_read_table_refuses_other_columns(tmp_path):
    path = tmp_path / "curves.csv"
    path.write_text("sweep,corner,vout_v\nload,typical,5.1\n")
    with pytest.raises(curves.CurveError):
        curves.read_table(path)


def test_run_note_needs_its_commit(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("command: make curves\ntree: clean\nwall_s: 600\n")
    with pytest.raises(curves.CurveError):
        curves.run_note(path)
