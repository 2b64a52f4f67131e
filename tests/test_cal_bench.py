import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, os.path.join(ROOT, "bench"))

import cal_bench  # noqa: E402
import fit_model  # noqa: E402

FITTED = {"f0": 28.9e6, "c0": 28.0, "alpha": 0.95, "s_v": 0.03, "v0": 1.62, "s_t": 0.0018, "t0": -20.0}


def search_lines(params, vdd, temp):
    return [f"search model code {code} mhz {fit_model.model_frequency(params, code, vdd, temp) / 1e6:.6f}"
            for code in range(64)]


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def test_search_table_replaces_only_the_corner_row(folder):
    row = cal_bench.search_table("ss", FITTED)
    assert row.startswith("SS: row(28.9000e6, 28.0, 0.9500,")
    rows = fit_model.read_table(folder / "guevo_osc_params.svh")
    committed = fit_model.read_table(cal_bench.TABLE)
    assert rows["ss"]["f0"] == pytest.approx(FITTED["f0"], rel=1e-6)
    assert rows["ss"]["alpha"] == pytest.approx(FITTED["alpha"], rel=1e-6)
    assert rows["tt"] == committed["tt"] and rows["ff"] == committed["ff"]


def test_search_on_the_fitted_row_passes(folder):
    cal_bench.search_table("ss", FITTED)
    cal_bench.check_search_row(search_lines(FITTED, 1.62, -20.0), "ss", 1.62, -20.0)


def test_search_on_the_committed_row_fails(folder):
    cal_bench.search_table("ss", FITTED)
    committed = fit_model.read_table(cal_bench.TABLE)["ss"]
    with pytest.raises(cal_bench.Failure):
        cal_bench.check_search_row(search_lines(committed, 1.62, -20.0), "ss", 1.62, -20.0)


def test_search_without_model_lines_fails(folder):
    cal_bench.search_table("ss", FITTED)
    lines = search_lines(FITTED, 1.62, -20.0)
    with pytest.raises(cal_bench.Failure):
        cal_bench.check_search_row(lines[:40], "ss", 1.62, -20.0)
    with pytest.raises(cal_bench.Failure):
        cal_bench.check_search_row([line.replace("mhz", "MHz:") for line in lines], "ss", 1.62, -20.0)
