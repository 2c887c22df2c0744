import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import datasheet_figures  # noqa: E402

ROWS = [{"name": "wake", "figure": "macro.wake_ns", "max": 20, "unit": "ns"},
        {"name": "hold_snm", "figure": "hold_snm.snm_mv", "min": 80, "unit": "mV"},
        {"name": "edges", "figure": "macro.sleep_entry_edges", "min": 2, "max": 2}]


def write(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return path


def test_worst_in_both_orders():
    assert datasheet_figures.worst([16.6, 16.2], ROWS[0]) == 16.6
    assert datasheet_figures.worst([16.2, 16.6], ROWS[0]) == 16.6
    assert datasheet_figures.worst([392.0, 401.0], ROWS[1]) == 392.0
    assert datasheet_figures.worst([401.0, 392.0], ROWS[1]) == 392.0
    assert datasheet_figures.worst([2, 3], ROWS[2]) == 3
    assert datasheet_figures.worst([3, 2], ROWS[2]) == 3


def test_corners_grouped_over_temperatures(tmp_path):
    values = write(tmp_path / "values.csv", ["wake,ss temp=0,16.6,ns,schematic", "wake,ss temp=85,16.2,ns,schematic",
                                             "hold_snm,ss sample 1,401,mV,schematic", "hold_snm,ss sample 2,392,mV,schematic"])
    by_row = datasheet_figures.collect(values, ROWS)
    assert by_row["wake"]["ss"] == [16.6, 16.2]
    text = datasheet_figures.table(ROWS, by_row)
    assert "16.6" in text and "392" in text and "16.2" not in text


def test_garbled_value_fails(tmp_path):
    values = write(tmp_path / "values.csv", ["wake,ss temp=0,fast,ns,schematic"])
    with pytest.raises(datasheet_figures.FiguresError):
        datasheet_figures.collect(values, ROWS)


def test_row_outside_the_configuration_fails(tmp_path):
    values = write(tmp_path / "values.csv", ["speed,tt,1,ns,schematic"])
    with pytest.raises(datasheet_figures.FiguresError, match="speed"):
        datasheet_figures.collect(values, ROWS)


def test_not_a_values_table_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("a,b\n1,2\n")
    with pytest.raises(datasheet_figures.FiguresError):
        datasheet_figures.collect(path, ROWS)


def model_record(folder, corner, access):
    folder.mkdir(parents=True)
    lines = [f"corner {corner}"] + [f"{name} {access if name == 'access_ns' else 1.0}"
                                    for name, _, _ in datasheet_figures.MODEL_COLUMNS]
    (folder / "model_figures.txt").write_text("\n".join(lines) + "\n")


def test_model_table_per_corner(tmp_path):
    for index, corner in enumerate(datasheet_figures.CORNERS):
        model_record(tmp_path / corner, corner, 1.0 + index)
    records = datasheet_figures.model_records(tmp_path)
    assert records["ss"]["access_ns"] == 2.0
    assert "5.000" in datasheet_figures.model_table(records)


def test_model_table_fails_without_a_corner(tmp_path):
    for corner in datasheet_figures.CORNERS[1:]:
        model_record(tmp_path / corner, corner, 1.0)
    with pytest.raises(datasheet_figures.FiguresError, match="tt"):
        datasheet_figures.model_records(tmp_path)
