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
           "statistic": "3sigma"}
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
