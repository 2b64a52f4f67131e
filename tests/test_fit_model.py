import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))

import fit_model  # noqa: E402
from fit_model import FitError  # noqa: E402

KNOWN = {"f0": 32.0e6, "c0": 28.0, "alpha": 0.9, "s_v": 0.025, "v0": 1.8, "s_t": 0.0017, "t0": 27.0}


def sweep(params=KNOWN, codes=(28, 0, 13, 16, 32, 42, 63)):
    points = [{"code": code, "vdd": params["v0"], "temp": params["t0"]} for code in codes]
    points += [{"code": 28, "vdd": vdd, "temp": params["t0"]} for vdd in (1.62, 1.98)]
    points += [{"code": 28, "vdd": params["v0"], "temp": temp} for temp in (-20.0, 85.0)]
    for point in points:
        point["hz"] = fit_model.model_frequency(params, point["code"], point["vdd"], point["temp"])
    return {"corner": "tt", "vdd": params["v0"], "temp": params["t0"], "c0": 28, "points": points}


def test_fit_recovers_a_known_model():
    params, deviations = fit_model.fit(sweep())
    for key in ("f0", "alpha", "s_v", "s_t"):
        assert params[key] == pytest.approx(KNOWN[key], rel=1e-6)
    assert fit_model.worst(deviations) < 1e-6


def test_fit_sees_a_doubled_exponent():
    params, _ = fit_model.fit(sweep(dict(KNOWN, alpha=1.8)))
    assert params["alpha"] == pytest.approx(1.8, rel=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_slopes_keep_their_sign(sign):
    params, _ = fit_model.fit(sweep(dict(KNOWN, s_v=sign * 0.03, s_t=-sign * 0.002)))
    assert params["s_v"] == pytest.approx(sign * 0.03, rel=1e-6)
    assert params["s_t"] == pytest.approx(-sign * 0.002, rel=1e-6)


def test_worst_deviation_is_reported_in_both_orders():
    data = sweep()
    for index in (1, len(data["points"]) - 1):
        bent = json.loads(json.dumps(data))
        bent["points"][index]["hz"] *= 1.02
        _, deviations = fit_model.fit(bent)
        assert fit_model.worst(deviations) > 0.8


def test_sweep_without_reference_code_fails():
    data = sweep(codes=(0, 13, 16, 32))
    with pytest.raises(FitError):
        fit_model.fit(data)


def test_sweep_without_supply_points_fails():
    data = sweep()
    data["points"] = [point for point in data["points"] if point["vdd"] == 1.8]
    with pytest.raises(FitError):
        fit_model.fit(data)


def test_missing_or_garbled_sweep_file_fails(tmp_path):
    with pytest.raises(FitError):
        fit_model.load_sweep(tmp_path)
    (tmp_path / "sweep.json").write_text("{not json")
    with pytest.raises(FitError):
        fit_model.load_sweep(tmp_path)


def test_table_needs_all_three_corners(tmp_path):
    folder = tmp_path / "tt"
    folder.mkdir()
    (folder / "sweep.json").write_text(json.dumps(sweep()))
    assert fit_model.main([str(folder), "--table", str(tmp_path / "table.svh")]) == 1
    assert not (tmp_path / "table.svh").exists()


def test_table_reads_back_what_it_wrote(tmp_path):
    fits = {corner: dict(KNOWN, f0=KNOWN["f0"] * scale) for corner, scale in (("tt", 1.0), ("ss", 0.9), ("ff", 1.1))}
    path = tmp_path / "params.svh"
    fit_model.write_table(path, fits, "Generated from test sweeps.")
    rows = fit_model.read_table(path)
    for corner in ("tt", "ss", "ff"):
        assert rows[corner]["f0"] == pytest.approx(fits[corner]["f0"], rel=1e-4)
        assert rows[corner]["alpha"] == pytest.approx(KNOWN["alpha"], rel=1e-4)


def test_table_without_a_corner_fails(tmp_path):
    path = tmp_path / "params.svh"
    path.write_text("    SS:      row(28.5e6, 28.0, 0.91, 0.03, 1.62, 0.0017, -20.0);\n")
    with pytest.raises(FitError):
        fit_model.read_table(path)
