import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import step_study  # noqa: E402

CASE = os.path.join(ROOT, "tests/cases/step_deck.sp")


def case_text():
    with open(CASE) as handle:
        return handle.read()


def test_setting_names():
    assert step_study.setting("c050_t7") == {"step": "0.05n", "cap": "0.05n", "trtol": 7, "method": "trap"}
    assert step_study.setting("e500_t1") == {"step": "0.1n", "cap": "0.5n", "trtol": 1, "method": "trap"}
    assert step_study.setting("g200_t1") == {"step": "0.2n", "cap": "0.2n", "trtol": 1, "method": "gear"}


@pytest.mark.parametrize("name", ["x100_t7", "c100", "c10_t7", "c000_t7", "c100_t0", ""])
def test_garbled_setting_fails(name):
    with pytest.raises(step_study.StudyError):
        step_study.setting(name)


def test_fixed_cap_variant():
    lines = step_study.variant(case_text(), "c200_t1").split("\n")
    assert lines[1] == ".options trtol=1 method=trap"
    assert [line.strip() for line in lines if line.strip().startswith("tran")] == ["tran 0.2n 1.5u", "tran 0.2n 1u"]
    assert lines.count("set xtrtol=1") == 1
    assert lines[lines.index(".control") + 1] == "set xtrtol=1"
    assert [line for line in lines if "trtol" in line] == [".options trtol=1 method=trap", "set xtrtol=1"]


def test_error_control_variant_keeps_output_step():
    text = step_study.variant(case_text(), "e500_t7")
    assert "tran 0.1n 1.5u 0 0.5n" in text
    assert "  tran 0.1n 1u 0 0.5n" in text
    assert "method=gear" in step_study.variant(case_text(), "g200_t7")


def test_deck_without_tran_or_with_odd_tran_fails():
    with pytest.raises(step_study.StudyError):
        step_study.variant("* title\n.control\nop\n.endc\n.end", "c100_t7")
    with pytest.raises(step_study.StudyError):
        step_study.variant("* title\n.control\ntran 0.1n\n.endc\n.end", "c100_t7")


def test_readings_of_a_count():
    assert step_study.readings(255.4) == "255 (60%), 256 (40%)"
    assert step_study.readings(256.9) == "256 (10%), 257 (90%)"
    assert step_study.kept_share(255.4) == 1.0
    assert step_study.kept_share(256.9) == pytest.approx(0.1)
    assert step_study.kept_share(256.2) == pytest.approx(0.8)
    assert step_study.kept_share(257.0) == 0.0


@pytest.mark.parametrize("count", [math.nan, -3.0, 0.0, math.inf])
def test_readings_of_a_bad_count_fail(count):
    with pytest.raises(step_study.StudyError):
        step_study.read_fraction(count)


def write_run(runs, stem, text, status):
    bench, corner, _ = stem.split(".")
    folder = runs / stem / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)
    (runs.parent / "logs").mkdir(exist_ok=True)
    (runs.parent / "logs" / f"{stem}.log").write_text(status)


def test_run_figures(tmp_path):
    runs = tmp_path / "runs"
    write_run(runs, "step_search.tt.c050_t7", "held_count = 255.2\nnoise line\ncpu_s = 150.5\n", "done\n")
    assert step_study.run_figures(runs, "step_search.tt.c050_t7") == {"held_count": 255.2, "cpu_s": 150.5}
    write_run(runs, "step_search.ss.c050_t7", "held_count = 255.2\n", "FAILED\n")
    assert step_study.run_figures(runs, "step_search.ss.c050_t7") is None
    write_run(runs, "step_search.ff.c050_t7", "held_count = nan-ish\n", "done\n")
    with pytest.raises(step_study.StudyError):
        step_study.run_figures(runs, "step_search.ff.c050_t7")


def test_table_marks_failed_runs_and_compares_with_the_reference(tmp_path, capsys):
    runs = tmp_path / "runs"
    write_run(runs, "step_range.ss.c050_t7", "code0_mhz = 20.0\ncode63_mhz = 40.0\ncpu_s = 200\n", "done\n")
    write_run(runs, "step_range.ss.c100_t7", "code0_mhz = 20.2\ncode63_mhz = 39.6\ncpu_s = 100\n", "done\n")
    write_run(runs, "step_range.ss.c200_t7", "code0_mhz = 20.4\n", "FAILED\n")
    assert step_study.print_tables(runs) == 1
    out = capsys.readouterr().out
    assert "20.2 (+1.000%)" in out and "39.6 (-1.000%)" in out
    assert "   ss, c050_t7, 20 (+0.000%), 40 (+0.000%), 200, 0.50\n" in out
    assert "   ss, c200_t7, failed, failed, failed, failed\n" in out
