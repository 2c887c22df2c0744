"""Tests of scripts/sense_statistics.py on sample folders written here with known figures."""
import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("sense_statistics", ROOT / "scripts" / "sense_statistics.py")
sense_statistics = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sense_statistics)


def write_samples(folder, rows):
    for index, (split0, split1, offset) in enumerate(rows, start=1):
        split = min(split0, split1)
        run = folder / f"ss_temp_0_sample_{index}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(
            f"trial 1: split 0 mV, reads 1\nsplit0_mv = {split0}\nsplit1_mv = {split1}\nsplit_mv = {split}\n"
            f"offset_mv = {offset}\nmargin_mv = {split - abs(offset)}\n")


def test_known_spreads(tmp_path):
    # splits 100 and 140 mV (mean 120, sample sigma 28.28), offsets +10 and -20 mV (mean -5, sigma 21.21)
    write_samples(tmp_path, [(100.0, 150.0, 10.0), (160.0, 140.0, -20.0)])
    table = sense_statistics.spreads(sense_statistics.collect(tmp_path))
    assert table["split_mv"]["mean"] == pytest.approx(120.0)
    assert table["split_mv"]["sigma"] == pytest.approx(math.sqrt(800.0))
    assert table["offset_mv"]["mean"] == pytest.approx(-5.0)
    assert table["offset_mv"]["min"] == -20.0 and table["offset_mv"]["max"] == 10.0
    assert table["margin_mv"]["min"] == pytest.approx(90.0)
    assert sense_statistics.margin_at(table, 2.0) == pytest.approx(115.0 - 2.0 * math.sqrt(800.0 + 450.0))


def test_order_of_samples_does_not_matter(tmp_path):
    write_samples(tmp_path / "a", [(100.0, 150.0, 10.0), (160.0, 140.0, -20.0)])
    write_samples(tmp_path / "b", [(160.0, 140.0, -20.0), (100.0, 150.0, 10.0)])
    first = sense_statistics.spreads(sense_statistics.collect(tmp_path / "a"))
    second = sense_statistics.spreads(sense_statistics.collect(tmp_path / "b"))
    assert first == second


def test_missing_figure_fails(tmp_path):
    write_samples(tmp_path, [(100.0, 150.0, 10.0)])
    log = tmp_path / "ss_temp_0_sample_1" / "run.log"
    log.write_text(log.read_text().replace("offset_mv", "offset"))
    assert sense_statistics.main([str(tmp_path)]) == 1


def test_garbled_figure_fails(tmp_path):
    write_samples(tmp_path, [(100.0, 150.0, 10.0)])
    log = tmp_path / "ss_temp_0_sample_1" / "run.log"
    log.write_text(log.read_text().replace("split0_mv = 100.0", "split0_mv = nan"))
    assert sense_statistics.main([str(tmp_path)]) == 1


def test_empty_folder_fails(tmp_path):
    assert sense_statistics.main([str(tmp_path)]) == 1
