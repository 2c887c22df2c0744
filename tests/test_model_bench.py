import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import characterise  # noqa: E402
import model_bench  # noqa: E402


def test_figures_read_from_a_log():
    log = "access_ns = 1.80172\nq_read_vdd_fc = 2047.18\nsae_ns = 5.9e-01\nnoise line\nt_clk0 = 2.1e-08 from= 1e-9\n"
    figures = model_bench.figures_of(log)
    assert figures == {"access_ns": 1.80172, "q_read_vdd_fc": 2047.18, "sae_ns": 0.59}


def test_garbled_figure_is_not_read():
    assert model_bench.figures_of("access_ns = 1.8 ns\naccess_ns = one\n") == {}


def test_missing_figure_fails():
    with pytest.raises(model_bench.BenchError, match="sae_ns"):
        model_bench.need({"access_ns": 1.0}, ["access_ns", "sae_ns"], "read_path")


def test_error_in_both_directions():
    assert model_bench.error_pct(1.1, 1.0) == pytest.approx(10.0)
    assert model_bench.error_pct(0.9, 1.0) == pytest.approx(10.0)
    assert model_bench.error_pct(2.0, 1.0) == pytest.approx(100.0)
    assert model_bench.error_pct(1.0, 2.0) == pytest.approx(50.0)


def test_error_against_no_time_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.error_pct(1.0, 0.0)


def record(folder, corner, supply, access=1.5):
    folder.mkdir(parents=True)
    lines = [f"corner {corner}", f"vdd {supply}", f"vdda {supply}"]
    lines += [f"{name} {access if name == 'access_ns' else 1.0}" for name in characterise.FIGURES]
    (folder / "model_figures.txt").write_text("\n".join(lines) + "\n")


def test_characterise_collects_every_corner(tmp_path):
    for corner in characterise.CORNERS:
        for supply in (1.62, 1.98):
            record(tmp_path / f"{corner}_{supply}", corner, supply, access=2.0 if supply == 1.62 else 1.0)
    records = characterise.collect(tmp_path, [1.62, 1.98])
    assert records[("ss", 1.62)]["access_ns"] == 2.0
    assert records[("ss", 1.98)]["access_ns"] == 1.0


def test_characterise_fails_on_a_missing_record(tmp_path):
    for corner in characterise.CORNERS[:-1]:
        record(tmp_path / corner, corner, 1.8)
    with pytest.raises(characterise.CharacteriseError, match="fs at 1.80 V"):
        characterise.collect(tmp_path, [1.8])


def test_characterise_fails_on_a_garbled_record(tmp_path):
    record(tmp_path / "tt", "tt", 1.8)
    path = tmp_path / "tt" / "model_figures.txt"
    path.write_text(path.read_text() + "access_ns\n")
    with pytest.raises(characterise.CharacteriseError, match="unreadable"):
        characterise.collect(tmp_path, [1.8])
