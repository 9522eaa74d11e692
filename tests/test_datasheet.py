import pytest

from diophase import datasheet
from diophase.phase import MeasurementError


def test_worst_against_each_kind_of_limit():
    assert datasheet.worst({"max": 3}, [1.0, 2.5, 0.5]) == 2.5
    assert datasheet.worst({"max": 3}, [2.5, 1.0]) == 2.5
    assert datasheet.worst({"min": 300}, [350.0, 475.0]) == 350.0
    assert datasheet.worst({"min": 300}, [475.0, 350.0]) == 350.0
    assert datasheet.worst({"min": 47, "max": 53}, [49.0, 52.0, 48.0]) == 52.0
    assert datasheet.worst({"min": 47, "max": 53}, [52.0, 47.5]) == 47.5


def test_corner_cells_take_the_worst_temperature():
    row = {"name": "tuning_low", "figure": "tune.f_low", "max": 200}
    found = [("tt temp=-20", 81.9), ("tt temp=85", 73.4), ("ss_cold temp=-20", 56.2), ("ss_cold temp=85", 53.6)]
    assert datasheet.cells(row, found) == ["81.9", "56.2", "not run"]


def test_statistic_cells_give_both_ends_at_each_corner():
    row = {"name": "rms_phase_error_mismatch", "figure": "model.mc_rms_err_deg", "max": 3, "samples": 8,
           "statistic": "3sigma", "corners": ["tt", "ss_cold", "ff_hot"]}
    found = [("tt, 3sigma of 8 samples", 1.18), ("tt, 3sigma of 8 samples", 1.67),
             ("ff_hot, 3sigma of 8 samples", 1.27), ("ff_hot, 3sigma of 8 samples", 1.55)]
    assert datasheet.cells(row, found) == ["1.18 to 1.67 (3sigma of 8 samples)", "not run",
                                           "1.27 to 1.55 (3sigma of 8 samples)"]


def test_garbled_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nrms_phase_error,tt,one,deg,schematic\n")
    with pytest.raises(MeasurementError, match="not a number"):
        datasheet.read_values(path)
    path.write_text("name,corner\nrms_phase_error,tt\n")
    with pytest.raises(MeasurementError, match="not a values table"):
        datasheet.read_values(path)
    with pytest.raises(MeasurementError, match="no such values file"):
        datasheet.read_values(tmp_path / "absent.csv")


def test_samples_without_corners_run_at_tt_only():
    row = {"name": "quadrature_error", "figure": "quad.iq_err_deg", "min": -4, "max": 4, "samples": 24,
           "statistic": "3sigma"}
    found = [("tt, 3sigma of 24 samples", -2.25), ("tt, 3sigma of 24 samples", 2.79)]
    assert datasheet.cells(row, found) == ["-2.25 to 2.79 (3sigma of 24 samples)", "row at tt only",
                                           "row at tt only"]


def write_checks(folder, slow, fast):
    checks = folder / "spec" / "flow" / "tt" / "checks"
    checks.mkdir(parents=True, exist_ok=True)
    (checks / "slow.log").write_text(f"[INFO] extraction\nsetup_slack_ns = {slow}\nantenna_nets = 0\n")
    (checks / "fast.log").write_text(f"setup_slack_ns = {fast}\n")


def test_liberty_cell_gives_each_corner_in_order(tmp_path):
    row = {"name": "flow_setup_slack", "figure": "flow.setup_slack_ns", "min": 0}
    write_checks(tmp_path, 0.2006, 1.3194)
    assert datasheet.liberty_cell(row, [("tt", 0.201), ("tt", 0.201)], tmp_path) == "0.201 (slow), 1.319 (fast)"
    write_checks(tmp_path, 1.3194, 0.2006)
    assert datasheet.liberty_cell(row, [("tt", 0.201)], tmp_path) == "1.319 (slow), 0.201 (fast)"


def test_liberty_cell_keeps_a_figure_that_the_logs_do_not_split(tmp_path):
    row = {"name": "flow_violations", "figure": "flow.violations", "max": 0}
    write_checks(tmp_path, 0.2, 1.3)
    assert datasheet.liberty_cell(row, [("tt", 0.0)], tmp_path) == "0"


def test_liberty_cell_fails_without_its_logs(tmp_path):
    row = {"name": "flow_setup_slack", "figure": "flow.setup_slack_ns", "min": 0}
    with pytest.raises(MeasurementError, match="no such check log"):
        datasheet.liberty_cell(row, [("tt", 0.201)], tmp_path)
    checks = tmp_path / "spec" / "flow" / "tt" / "checks"
    checks.mkdir(parents=True)
    (checks / "slow.log").write_text("setup_slack_ns = slow\n")
    (checks / "fast.log").write_text("setup_slack_ns = 1.3\n")
    with pytest.raises(MeasurementError, match="not a number"):
        datasheet.liberty_cell(row, [("tt", 0.201)], tmp_path)
    (checks / "slow.log").write_text("hold_slack_ns = 0.2\n")
    with pytest.raises(MeasurementError, match="at fast only"):
        datasheet.liberty_cell(row, [("tt", 0.201)], tmp_path)
