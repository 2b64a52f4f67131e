import os
import sys
import tomllib

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, os.path.join(ROOT, "bench"))

import cal_bench  # noqa: E402
import fit_model  # noqa: E402
import table_bench  # noqa: E402
from fit_model import FitError  # noqa: E402
from guevo.measure import MeasureError  # noqa: E402

KNOWN = {"f0": 31.77e6, "c0": 28.0, "alpha": 0.8941, "s_v": 0.02507, "v0": 1.8, "s_t": 0.00169, "t0": 27.0}
STEP = 0.02e-9


def law(params, code):
    return params["f0"] * ((80 + code) / (80 + params["c0"])) ** params["alpha"]


def clock(params, stretch=1.0):
    """clk32 through the bench's code slots, each slot at the law's frequency times stretch."""
    plan = cal_bench.slots(table_bench.CODES, table_bench.FIRST_SLOT, table_bench.SLOT)
    time = np.arange(0.0, plan[-1][2], STEP)
    hertz = np.zeros_like(time)
    for code, start, stop in plan:
        hertz[(time >= start) & (time < stop)] = law(params, code) * stretch
    phase = np.cumsum(hertz) * STEP
    volts = 0.9 * (1 + np.tanh(20 * np.sin(2 * np.pi * phase)))
    return time, volts


def write_clock(folder, params, stretch=1.0):
    time, volts = clock(params, stretch)
    np.savetxt(folder / "sweep_codes.dat", np.column_stack([time, volts]), header="time v(clk32)", comments="")


def test_code_law_recovers_a_known_law():
    points = [{"code": code, "hz": law(KNOWN, code)} for code in table_bench.CODES]
    f0, alpha = fit_model.code_law(points, 28)
    assert f0 == pytest.approx(KNOWN["f0"], rel=1e-9)
    assert alpha == pytest.approx(KNOWN["alpha"], rel=1e-9)


@pytest.mark.parametrize("codes", [(0, 15, 42, 63), (28, 63)])
def test_code_law_needs_c0_and_three_codes(codes):
    with pytest.raises(FitError):
        fit_model.code_law([{"code": code, "hz": law(KNOWN, code)} for code in codes], 28)


@pytest.mark.parametrize("bad", [0.0, -1.0, float("nan")])
def test_code_law_rejects_a_point_without_frequency(bad):
    points = [{"code": code, "hz": law(KNOWN, code)} for code in table_bench.CODES]
    points[2]["hz"] = bad
    with pytest.raises(FitError):
        fit_model.code_law(points, 28)


def test_gaps_are_magnitudes():
    fitted = dict(KNOWN, f0=KNOWN["f0"] * 1.005, alpha=KNOWN["alpha"] + 0.01)
    f0_gap, alpha_gap = table_bench.gaps(KNOWN, fitted)
    assert f0_gap == pytest.approx(100 * (1 / 1.005 - 1) * -1, rel=1e-9)
    assert alpha_gap == pytest.approx(0.01, rel=1e-9)
    assert table_bench.gaps(fitted, KNOWN)[1] == pytest.approx(0.01, rel=1e-9)


def test_gaps_need_the_same_reference_code():
    with pytest.raises(FitError):
        table_bench.gaps(KNOWN, dict(KNOWN, c0=32.0))


def test_code_points_read_each_slot():
    time, volts = clock(KNOWN)
    waves = {"time": time, "clk32": volts}
    plan = cal_bench.slots(table_bench.CODES, table_bench.FIRST_SLOT, table_bench.SLOT)
    for point in table_bench.code_points(waves, 1.8, plan):
        assert point["hz"] == pytest.approx(law(KNOWN, point["code"]), rel=1e-4)


# WHOLE BENCH ON A WRITTEN CLOCK

@pytest.fixture
def bench(tmp_path, monkeypatch):
    table = tmp_path / "table.svh"
    fit_model.write_table(table, {"tt": KNOWN, "ss": dict(KNOWN, v0=1.62, t0=-20.0),
                                  "ff": dict(KNOWN, v0=1.98, t0=85.0)}, "test table")
    monkeypatch.setattr(cal_bench, "TABLE", table)
    for key, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_PROCESS", "tt"),
                       ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_TEMP", "27"), ("SIGNOFF_HEADER", "header.spice"),
                       ("SIGNOFF_NETLIST", "cells.spice"), ("PDK_ROOT", "pdk")):
        monkeypatch.setenv(key, value)
    return tmp_path


def figures(text):
    values = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


def run_on(bench, monkeypatch, capsys, stretch):
    monkeypatch.setattr(cal_bench, "run_ngspice",
                        lambda name, deck: (write_clock(bench, KNOWN, stretch), ("", 100.0))[1])
    table_bench.main()
    return figures(capsys.readouterr().out)


def test_bench_finds_the_table_on_its_own_law(bench, monkeypatch, capsys):
    values = run_on(bench, monkeypatch, capsys, 1.0)
    assert values["table_f0_gap_pct"] < 0.01
    assert values["table_alpha_gap"] < 0.001
    assert values["cpu_s"] == 100.0


def test_bench_sees_a_ring_half_a_percent_fast(bench, monkeypatch, capsys):
    with open(os.path.join(ROOT, "signoff/guevo.toml"), "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    values = run_on(bench, monkeypatch, capsys, 1.005)
    assert values["table_f0_gap_pct"] == pytest.approx(100 * (1 - 1 / 1.005), abs=0.01)
    assert values["table_f0_gap_pct"] > rows["model_table_f0"]["max"]


def test_bench_fails_without_its_waveform(bench, monkeypatch):
    monkeypatch.setattr(cal_bench, "run_ngspice", lambda name, deck: ("", 100.0))
    with pytest.raises(MeasureError):
        table_bench.main()


def test_bench_fails_on_a_garbled_waveform(bench, monkeypatch):
    def garbled(name, deck):
        (bench / "sweep_codes.dat").write_text("time v(clk32)\n0 0\n1e-9 x\n")
        return "", 100.0
    monkeypatch.setattr(cal_bench, "run_ngspice", garbled)
    with pytest.raises(MeasureError):
        table_bench.main()


def test_bench_fails_on_a_row_taken_elsewhere(bench, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "-20")
    with pytest.raises(cal_bench.Failure):
        table_bench.main()


def test_bench_fails_on_a_table_without_the_corner(bench, monkeypatch):
    cal_bench.TABLE.write_text(cal_bench.TABLE.read_text().replace("FF:", "XX:"))
    with pytest.raises(FitError):
        table_bench.main()
