"""Datasheet table and run reading tests"""

import shutil
from pathlib import Path

import numpy as np
import pytest

from ilmrect import characteristics, measure, results
from ilmrect.results import RunError

CASES = Path(__file__).parent / "cases" / "plots"


def make_run(tmp_path, values="values.csv", extracted=("rectifier",)):
    """A run folder with the test values, status table, one pce deck, model logs and netlists."""
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    shutil.copy(CASES / values, run / "spec" / "values.csv")
    shutil.copy(CASES / "table.md", run / "spec" / "table.md")
    (run / "spec" / "pce" / "tt").mkdir(parents=True)
    shutil.copy(CASES / "run.sp", run / "spec" / "pce" / "tt" / "run.sp")
    for corner in results.CORNERS:
        (run / "spec" / "model" / corner).mkdir(parents=True)
        shutil.copy(CASES / "command.log", run / "spec" / "model" / corner / "command.log")
    (run / "netlists").mkdir()
    for cell in ["rectifier", "limiter", "reference", "pgood", "loadswitch"]:
        name = f"{cell}.spice" if cell in extracted else f"{cell}.schematic.spice"
        (run / "netlists" / name).write_text("* test netlist\n")
    return run


def config():
    return results.load_config(CASES / "config.toml", root=CASES)


def rows_of(run):
    print(f"reading the test run {run}")
    return characteristics.characteristic_rows(
        run, config(), results.read_values(run / "spec" / "values.csv"),
        results.read_status(run / "spec" / "table.md"), results.extracted_cells(run))


# least, typical and greatest

@pytest.mark.parametrize("order", [1, -1])
def test_summary_picks_least_typical_greatest_in_either_order(order):
    figures = [("tt", 75.5, "%"), ("ss_cold", 72.7, "%"), ("ff_hot", 78.1, "%")][::order]
    least, typical, greatest = results.summarize(figures, results.CORNERS)
    assert (least, typical, greatest) == (72.7, (75.5, 75.5), 78.1)


@pytest.mark.parametrize("order", [1, -1])
def test_summary_spans_several_typical_cases(order):
    figures = [("tt cstore=10p", 1.77, "V"), ("tt cstore=100p", 1.76, "V"),
               ("ss_cold cstore=10p", 1.75, "V"), ("ff_hot cstore=10p", 1.79, "V")][::order]
    assert results.summarize(figures, results.CORNERS) == (1.75, (1.76, 1.77), 1.79)


def test_summary_reads_corner_of_a_mismatch_statistic():
    figures = [("tt, 3sigma of 30 samples", 1.34, "V"), ("tt, 3sigma of 30 samples", 1.61, "V")]
    assert results.summarize(figures, ["tt"]) == (1.34, (1.34, 1.61), 1.61)


def test_summary_has_no_typical_off_tt():
    figures = [("ff_hot temp=70", 1754.0, "nA")]
    assert results.summarize(figures, ["ff_hot"]) == (1754.0, None, 1754.0)


def test_summary_fails_without_a_corner_the_row_runs_at():
    with pytest.raises(RunError, match="no figure at ff_hot"):
        results.summarize([("tt", 1.0, "V"), ("ss_cold", 2.0, "V")], results.CORNERS)
    with pytest.raises(RunError, match="no tt figure"):
        results.summarize([("ss_cold", 2.0, "V"), ("ff_hot", 3.0, "V")], results.CORNERS)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_case_over_rows_in_either_order(order):
    names = ["limiter_stability", "limiter_stability_open"][::order]
    values = {
        "limiter_stability": [("tt cstore=100p ishunt=500u", 85.95, "deg"), ("ff_hot cstore=10p ishunt=1u", 151.7, "deg")],
        "limiter_stability_open": [("tt cstore=100p ishunt=1u rout=100k", 81.09, "deg")],
    }
    assert results.worst_case(values, names) == ("tt cstore=100p ishunt=1u rout=100k", 81.09)
    assert results.worst_case(values, names, lowest=False) == ("ff_hot cstore=10p ishunt=1u", 151.7)


def test_case_folder_of_a_sample():
    assert results.case_folder("ff_hot cstore=10p sample 7") == "ff_hot_cstore_10p_sample_7"
    with pytest.raises(RunError, match="statistic"):
        results.case_folder("tt, 3sigma of 30 samples")


# the table

def test_rows_of_a_complete_run(tmp_path):
    entries = rows_of(make_run(tmp_path))
    by_name = {entry["name"]: entry for entry in entries}
    assert [entry["name"] for entry in entries] == ["pce", "clamp", "wakeup_model"]
    assert (by_name["pce"]["least"], by_name["pce"]["typical"], by_name["pce"]["greatest"]) == ("72.7", "75.5", "75.5")
    assert by_name["clamp"]["typical"] == "1.762 to 1.766"
    assert by_name["clamp"]["limit"] == "at most 1.95 (project row)"
    assert by_name["pce"]["limit"] == "at least 30"
    assert by_name["pce"]["netlist"] == "extracted rectifier"
    assert by_name["wakeup_model"]["netlist"] == "model"
    assert by_name["wakeup_model"]["status"] == "missed, stretch"


def test_rows_name_their_bench_condition(tmp_path, monkeypatch):
    monkeypatch.setattr(characteristics, "BENCH_CONDITIONS", {"pce": "read at a test condition"})
    by_name = {entry["name"]: entry for entry in rows_of(make_run(tmp_path))}
    assert by_name["pce"]["about"].endswith(", read at a test condition")
    assert "test condition" not in by_name["wakeup_model"]["about"]


def test_deck_on_schematics_only_is_schematic(tmp_path):
    entries = rows_of(make_run(tmp_path, extracted=()))
    assert {entry["name"]: entry["netlist"] for entry in entries}["pce"] == "schematic"


def test_missing_row_fails(tmp_path):
    with pytest.raises(RunError, match="no figure for row clamp"):
        rows_of(make_run(tmp_path, values="values_missing_row.csv"))


def test_garbled_value_fails(tmp_path):
    with pytest.raises(RunError, match="line 3.*not a number"):
        rows_of(make_run(tmp_path, values="values_garbled.csv"))


def test_missing_values_file_fails(tmp_path):
    run = make_run(tmp_path)
    (run / "spec" / "values.csv").unlink()
    with pytest.raises(RunError, match="cannot read"):
        rows_of(run)


def test_short_values_line_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\npce,tt,75.5\n")
    with pytest.raises(RunError, match="line 2 has 3 fields"):
        results.read_values(path)


def test_unknown_status_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text((CASES / "table.md").read_text().replace("met on the schematic |\n| Peak", "waived |\n| Peak"))
    with pytest.raises(RunError, match="unknown status 'waived'"):
        results.read_status(path)


def test_unknown_model_figure_fails(tmp_path):
    run = make_run(tmp_path)
    with pytest.raises(RunError, match="not known"):
        results.bench_netlist(run, "model", "new_figure_us", results.extracted_cells(run))


@pytest.mark.parametrize("value, unit, text", [
    (72.6732, "%", "72.67"), (1753.937, "nA", "1754"), (0.0561153, "%", "0.05612"),
    (0.0, "us", "0"), (1.0, "", "1"), (2.0, "", "2"), (12345.6, "nA", "12346"), (-0.0221, "us", "-0.0221"),
])
def test_number_format(value, unit, text):
    assert characteristics.format_number(value, unit) == text


def test_limit_text():
    assert characteristics.limit_text({"name": "a", "min": 1.25, "max": 1.65}) == "1.25 to 1.65"
    assert characteristics.limit_text({"name": "a", "min": 1, "max": 1, "project": True}) == "exactly 1 (project row)"
    assert characteristics.limit_text({"name": "a", "max": 100, "stretch": True}) == "at most 100 (stretch)"
    with pytest.raises(RunError, match="no limit"):
        characteristics.limit_text({"name": "a"})


# curves

def test_model_curve_reads_printed_points(tmp_path):
    run = make_run(tmp_path)
    curve = results.model_curve(run, "tt")
    assert curve["dbm"] == [-15, -12, -9, -6, -3, 0]
    assert curve["pce_pct"] == [22.7, 38.6, 58.5, 75.7, 43.8, 23.0]
    assert curve["vrec_v"] is None


def test_model_curve_reads_vrec_when_printed(tmp_path):
    run = make_run(tmp_path)
    log = run / "spec" / "model" / "tt" / "command.log"
    volts = [0.61, 0.92, 1.25, 1.69, 1.75, 1.78]
    extra = "".join(f"vrec_{name}_v = {volt}\n" for (name, _), volt in zip(results.CURVE_POINTS, volts))
    log.write_text(log.read_text() + extra)
    assert results.model_curve(run, "tt")["vrec_v"] == volts


def test_model_curve_with_part_of_vrec_fails(tmp_path):
    run = make_run(tmp_path)
    log = run / "spec" / "model" / "tt" / "command.log"
    log.write_text(log.read_text() + "vrec_m6_v = 1.69\n")
    with pytest.raises(RunError, match="only part"):
        results.model_curve(run, "tt")


def test_model_curve_missing_point_fails(tmp_path):
    run = make_run(tmp_path)
    log = run / "spec" / "model" / "ss_cold" / "command.log"
    log.write_text(log.read_text().replace("pce_m9_pct = 58.5\n", ""))
    with pytest.raises(RunError, match="prints no pce_m9_pct"):
        results.model_curve(run, "ss_cold")


def test_model_curve_garbled_point_fails(tmp_path):
    run = make_run(tmp_path)
    log = run / "spec" / "model" / "ff_hot" / "command.log"
    log.write_text(log.read_text().replace("pce_m3_pct = 43.8", "pce_m3_pct = 4.3.8"))
    with pytest.raises(RunError, match="not a number"):
        results.model_curve(run, "ff_hot")


def test_transistor_curve():
    name, points = results.read_curve(CASES / "curve.csv")
    assert name.startswith("test curve")
    assert [point["dbm"] for point in points] == [-15, -12, -9, -6, -3, 0]
    assert points[3]["pce_pct"] == 75.0 and points[3]["vrec_v"] == 1.69
    assert points[4]["note"] == "limiter shunting"


@pytest.mark.parametrize("name, message", [
    ("curve_no_run.csv", "naming its run"),
    ("curve_garbled.csv", "line 4.*not a number"),
    ("curve_missing.csv", "cannot read"),
])
def test_bad_transistor_curve_fails(name, message):
    with pytest.raises(RunError, match=message):
        results.read_curve(CASES / name)


# weak field

def weak_run(tmp_path, band_mv):
    """A weakfeed case with bursts of 3 and 2 us while the level climbs 10 mV/us, and its printed band."""
    time = np.linspace(0, 40e-6, 40001)
    level = np.where(time < 30e-6, 1.5 + 0.01e6 * time, 1.8 - 0.05e6 * (time - 30e-6))
    vrec = np.full_like(time, 1.45)
    pgood = np.zeros_like(time)
    for start, stop in [(5e-6, 8e-6), (12e-6, 14e-6), (20e-6, 36e-6)]:
        pgood[(time >= start) & (time < stop)] = 1.45
    folder = make_run(tmp_path) / "spec" / "weakfeed" / "tt"
    folder.mkdir(parents=True)
    rows = [" ".join(measure.COLUMNS["weakfeed"])]
    rows += [" ".join(f"{value:.9e}" for value in row) for row in np.column_stack([time, level, vrec, vrec, pgood])]
    (folder / "weakfeed.dat").write_text("\n".join(rows) + "\n")
    (folder / "post.log").write_text(f"measure weakfeed from weakfeed.dat\npgood_rises = 3\nband_mv = {band_mv}\n")
    return folder.parent.parent.parent


def test_weak_field_band_and_burst(tmp_path):
    figures = results.weak_field(weak_run(tmp_path, 90.0), config(), "tt")
    assert figures["band_mv"] == pytest.approx(90, abs=1)
    assert figures["burst_us"] == pytest.approx(2.0, abs=0.01)


def test_weak_field_differing_from_its_log_fails(tmp_path):
    with pytest.raises(RunError, match="prints band_mv = 180"):
        results.weak_field(weak_run(tmp_path, 180.0), config(), "tt")
