# ============================================================================
# test_datasheet.py
# Parsing and selection of the datasheet generator
# ============================================================================
import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"

spec = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
sys.modules["datasheet"] = datasheet
spec.loader.exec_module(datasheet)
DatasheetError = datasheet.DatasheetError
MeasureError = datasheet.measure.MeasureError

SETTLE = {"name": "settle", "figure": "settle.t_settle_ns", "max": 400, "unit": "ns"}
PM_DM = {"name": "pm_dm", "figure": "stb_dm.pm_deg", "min": 55, "unit": "deg"}
BAND = {"name": "resistor_noise", "figure": "resnoise.ratio", "min": 0.95, "max": 1.05}


# ---- values and worst -----------------------------------------------------------

def test_values_keep_corner_and_conditions():
    values = datasheet.read_values(CASES / "values.csv")
    first = values[0]
    assert (first["row"], first["corner"], first["value"]) == ("settle", "tt", 113.5)
    offsets = [v for v in values if v["row"] == "offset"]
    assert [v["corner"] for v in offsets] == ["tt", "ss_cold", "ff_hot"]


@pytest.mark.parametrize("name", ["values_garbled.csv", "values_not_a_table.csv", "missing.csv"])
def test_values_unreadable_fail(name):
    with pytest.raises(DatasheetError, match=name):
        datasheet.read_values(CASES / name)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_max_row_is_the_largest(order):
    entries = [{"value": 100.0, "where": "a"}, {"value": 300.0, "where": "b"}][::order]
    assert datasheet.worst(entries, SETTLE)["where"] == "b"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_min_row_is_the_smallest(order):
    entries = [{"value": 60.0, "where": "a"}, {"value": 70.0, "where": "b"}][::order]
    assert datasheet.worst(entries, PM_DM)["where"] == "a"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_band_is_nearest_either_edge(order):
    entries = [{"value": 0.97, "where": "low"}, {"value": 1.04, "where": "high"}][::order]
    assert datasheet.worst(entries, BAND)["where"] == "high"


def test_typical_and_worst_of_a_row_with_conditions(tmp_path):
    config = {"spec": [SETTLE, PM_DM], "bench": [{"name": "settle"}, {"name": "stb_dm"}]}
    report = datasheet.read_report(CASES / "report.json")
    values = datasheet.read_values(CASES / "values.csv")
    for bench in ("settle", "stb_dm"):
        run = tmp_path / bench / "tt"
        run.mkdir(parents=True)
        for name in ("run.sp", "cells.spice"):
            (run / name).write_text((CASES / "runs" / "extracted" / name).read_text())
    lines = {ln["name"]: ln for ln in datasheet.characteristics(config, report, values, tmp_path, "run")}
    # typical: the median at tt over its conditions; min and max over every corner
    assert lines["settle"]["typical"] == "113.2 ns"
    assert lines["settle"]["worst"] == "123.2 ns (ss_cold vicm=0.4)"
    assert lines["settle"]["min"] == "108 ns (ff_hot vicm=0.4)"
    assert lines["settle"]["max"] == "123.2 ns (ss_cold vicm=0.4)"
    assert lines["pm_dm"]["min"] == "64.2 deg (ff_hot)"
    assert lines["pm_dm"]["max"] == "72.2 deg (ss_cold)"
    assert lines["pm_dm"]["typical"] == "69.3 deg"
    assert lines["pm_dm"]["worst"] == "64.2 deg (ff_hot)"
    assert lines["settle"]["source"] == "extracted"
    assert lines["settle"]["limit"] == "<= 400 ns"
    assert lines["pm_dm"]["limit"] == ">= 55 deg"


def test_a_met_row_without_values_fails(tmp_path):
    config = {"spec": [{"name": "offset", "figure": "offset.vos_mv", "max": 3}], "bench": []}
    report = datasheet.read_report(CASES / "report.json")
    with pytest.raises(DatasheetError, match="offset"):
        datasheet.characteristics(config, report, [], tmp_path, "run")


def test_fmt():
    assert datasheet.fmt(2.0e-9) == "2e-9"
    assert datasheet.fmt(113.491) == "113.5"
    assert datasheet.fmt(-0.5) == "-0.5"


# ---- report and pending ------------------------------------------------------------

def test_row_status_words():
    report = datasheet.read_report(CASES / "report.json")
    assert datasheet.row_status(PM_DM, report) == "met"
    assert datasheet.row_status({"name": "model_settle"}, report) == "pending"
    assert datasheet.row_status({"name": "dc_gain"}, report) == "fail"
    assert datasheet.row_status({"name": "thd_stretch", "stretch": True}, report) == "stretch, met"
    assert datasheet.row_status({"name": "dynamic_range_stretch", "stretch": True}, report) == "stretch, missed"
    with pytest.raises(DatasheetError, match="headroom"):
        datasheet.row_status({"name": "headroom"}, report)


@pytest.mark.parametrize("name", ["report_garbled.json", "report_no_verdict.json", "missing.json"])
def test_report_unreadable_fails(name):
    with pytest.raises(DatasheetError, match=name):
        datasheet.read_report(CASES / name)


def test_pending():
    assert datasheet.read_pending(CASES / "pending") == [
        ("hailin:spec:model_settle", "no real-number model yet."),
        ("model", "not built: real-number model.")]
    with pytest.raises(DatasheetError, match="pending_no_reason:1"):
        datasheet.read_pending(CASES / "pending_no_reason")


# ---- sources, diagram and template ---------------------------------------------------

@pytest.mark.parametrize("run, source", [("extracted", "extracted"), ("schematic", "schematic"),
                                         ("resistor", "schematic")])
def test_source_of_a_run(run, source):
    assert datasheet.source_of(CASES / "runs" / run) == source


def test_source_of_a_missing_run_fails():
    with pytest.raises(DatasheetError, match="run.sp"):
        datasheet.source_of(CASES / "runs" / "missing")


def test_diagram_from_the_readme(tmp_path):
    (tmp_path / "README.md").write_text((CASES / "README.md").read_text())
    assert datasheet.diagram(tmp_path) == " IN ──► A ──► OUT"
    (tmp_path / "README.md").write_text((CASES / "README_no_diagram.md").read_text())
    with pytest.raises(DatasheetError, match="block diagram"):
        datasheet.diagram(tmp_path)


def test_fill_needs_every_marker_once():
    template = "<!-- banner -->\n# title\n@A@ and @B@\n"
    assert datasheet.fill(template, {"A": "one", "B": "two"}) == "# title\none and two\n"
    with pytest.raises(DatasheetError, match="@C@"):
        datasheet.fill(template, {"A": "one", "B": "two", "C": "three"})
    with pytest.raises(DatasheetError, match="@B@"):
        datasheet.fill(template, {"A": "one"})


# ---- curve data ---------------------------------------------------------------------

def test_loop_phase_shifted_to_the_benches_range():
    f, tdb, tph = datasheet.loop_gain(CASES / "loop" / "above", "stb_cm")
    at_crossover = np.interp(0.0, tdb[::-1], tph[::-1])
    assert at_crossover == pytest.approx(-120.0, abs=0.5)
    assert tph[0] == pytest.approx(-180.0)
    f, tdb, tph = datasheet.loop_gain(CASES / "loop" / "below", "stb_dm")
    assert tph[0] == pytest.approx(-90.0)


def test_loop_gain_that_never_crosses_fails():
    with pytest.raises(DatasheetError, match="0 dB"):
        datasheet.loop_gain(CASES / "loop" / "never", "stb_dm")


def test_loop_gain_missing_file_fails():
    with pytest.raises(MeasureError, match="stb_dm.dat"):
        datasheet.loop_gain(CASES / "loop" / "above", "stb_dm")


def test_noise_density_in_nanovolts():
    f, density = datasheet.noise_density(CASES / "noise")
    assert f[0] == 100.0
    assert density == pytest.approx(np.full(5, 10.0))


def test_step_response_from_the_input_step():
    t, vd = datasheet.step_response(CASES / "settle")
    assert t[2] == pytest.approx(0.0)
    assert t[4] == pytest.approx(100.0)
    assert vd[3] == 0.5 and vd[2] == -0.5


def test_power_up_output_common_mode():
    t, vdd, cm = datasheet.power_up(CASES / "main")
    assert t[3] == pytest.approx(3.0)
    assert vdd[1] == pytest.approx(1.0)
    assert cm == pytest.approx(np.full(5, 0.8))


def test_si_suffixes():
    assert datasheet.si("5u") == pytest.approx(5e-6)
    assert datasheet.si("2meg") == pytest.approx(2e6)
    with pytest.raises(DatasheetError):
        datasheet.si("fast")


def test_offset_samples_by_input_cm():
    samples = datasheet.offset_samples(CASES / "offset")
    assert sorted(samples) == ["0.0", "0.4"]
    assert sorted(samples["0.0"]) == [-0.5, 1.25, 2.0]
    assert sorted(samples["0.4"]) == [-1.5, 0.75]


def test_offset_samples_of_the_lower_setting_kept_apart():
    samples = datasheet.offset_samples(CASES / "offset", lower=True)
    assert samples == {"0.0": [9.5]}


def test_offset_sample_that_did_not_work_fails():
    with pytest.raises(DatasheetError, match="sample_1"):
        datasheet.offset_samples(CASES / "offset_broken")


def test_offset_run_missing_asks_for_crossings():
    with pytest.raises(DatasheetError, match="make crossings"):
        datasheet.offset_samples(CASES / "no_such_run")


# ---- THD sweeps of the model ------------------------------------------------------------

def test_thd_sweeps_included_when_made():
    text = "\n".join(datasheet.thd_section(CASES / "sweeps", {"bench": []}))
    assert "| tt | -1.00 dB | -2.00 dB |" in text
    assert "thd_amplitude.png" in text and "thd_frequency.png" in text
    # the model's bias beside the sweeps, and the resistor caveat
    assert "-1.5 dB at tt, +1.0 dB at ss_cold, -0.2 dB at ff_hot" in text
    assert "voltage coefficient" in text


@pytest.mark.parametrize("order", [1, -1])
def test_thd_bias_is_the_mean_of_each_corner(order):
    table = ["| corner | a | b |", "|---|---|---|"] + ["| tt | -3.00 dB | +1.00 dB |",
                                                      "| ff_hot | +2.00 dB | +4.00 dB |"][::order]
    assert datasheet.thd_bias(table) == {"tt": -1.0, "ff_hot": 3.0}


def test_thd_bias_fails_on_a_garbled_cell():
    with pytest.raises(DatasheetError, match="not a difference"):
        datasheet.thd_bias(["| corner | a |", "|---|---|", "| tt | -110 |"])


def test_thd_sweeps_missing_once_the_model_exists_fail():
    with pytest.raises(DatasheetError, match="make sweeps"):
        datasheet.thd_section(CASES / "model_only", {"bench": []})
    with pytest.raises(DatasheetError, match="thd_sweeps.md"):
        datasheet.thd_section(CASES / "no_model", {"bench": [{"name": "model"}]})


def test_thd_sweeps_before_the_model_leave_their_place():
    text = "\n".join(datasheet.thd_section(CASES / "no_model", {"bench": []}))
    assert "not built yet" in text


# ---- the whole document ------------------------------------------------------------------

def test_missing_sign_off_report_is_named(tmp_path):
    with pytest.raises(DatasheetError, match="report.json.*make test"):
        datasheet.build(ROOT, tmp_path, tmp_path / "offset", tmp_path / "datasheet.md")
    assert not (tmp_path / "datasheet.md").exists()


# ---- rows an integrator looks for, ratings and modes ---------------------------------------

DATASHEET_ROWS = ("bandwidth", "slew_rise", "slew_fall", "output_swing", "vocm_low", "vocm_high",
                  "psrr", "cmrr", "noise_density", "input_impedance", "supply_current",
                  "supply_current_lp", "model_kickback", "model_swing", "model_settle_lp",
                  "thd_agreement_amplitude")


def test_every_datasheet_row_is_in_the_configuration():
    config = datasheet.load_config(datasheet.CONFIG, ROOT)
    names = {s["name"] for s in config["spec"]}
    missing = [r for r in DATASHEET_ROWS if r not in names]
    assert not missing, missing
    benches = {b["name"] for b in config["bench"]}
    for spec in config["spec"]:
        if spec["name"] in DATASHEET_ROWS:
            assert spec["figure"].split(".")[0] in benches, spec["name"]
            assert "min" in spec or "max" in spec, spec["name"]


def test_every_datasheet_row_gets_a_line(tmp_path):
    config = datasheet.load_config(datasheet.CONFIG, ROOT)
    specs = [s for s in config["spec"] if s["name"] in DATASHEET_ROWS]
    report = {"checks": {"spec": {"items": [{"name": s["name"], "status": "pending", "pending": True}
                                            for s in specs]}}}
    lines = datasheet.characteristics({"spec": specs, "bench": config["bench"]}, report, [],
                                      tmp_path, "run")
    assert [ln["name"] for ln in lines] == [s["name"] for s in specs]
    table = datasheet.characteristics_table(lines)
    for name in DATASHEET_ROWS:
        assert f"(`{name}`)" in table


def test_ratings_follow_the_corners():
    config = {"corner": [{"name": "tt", "vdd": 1.8, "temp": 27},
                         {"name": "ff_hot", "vdd": 1.98, "temp": 125},
                         {"name": "ss_cold", "vdd": 1.62, "temp": -40}]}
    text = datasheet.ratings(config)
    assert "| Supply VDD - VSS (V) | 0 | 1.98 |" in text
    assert "| Junction temperature (C) | -40 | 125 |" in text


def test_modes_name_their_rows_or_say_why_not():
    config = {"spec": [{"name": "supply_current", "figure": "main.idd_ma", "max": 1.2, "unit": "mA"},
                       {"name": "power_up", "figure": "main.power_up_us", "max": 12, "unit": "us"},
                       {"name": "supply_current_lp", "figure": "main.idd_ma", "max": 0.6, "unit": "mA"}]}
    values = [{"row": "supply_current", "where": "tt vicm=0.0", "corner": "tt", "value": 1.02},
              {"row": "supply_current", "where": "tt vicm=0.4", "corner": "tt", "value": 1.05},
              {"row": "power_up", "where": "tt", "corner": "tt", "value": 5.0},
              {"row": "power_up", "where": "ss_cold", "corner": "ss_cold", "value": 8.0}]
    text = datasheet.modes(config, values)
    assert "| Full setting | LP low, PD low | 1.05 mA (tt vicm=0.4) | 8 us (ss_cold) |" in text
    assert "| Lower setting | LP high, PD low | not measured | not a row yet |" in text
    assert "| Power-down | PD high | not a row yet | not a row yet |" in text
