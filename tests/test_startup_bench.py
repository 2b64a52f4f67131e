import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "bench"))

import startup  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_release_log_gives_the_starved_state_and_code():
    log = case("startup_release.log")
    assert startup.field(log, "cascode_start_v") == 0
    assert startup.field(log, "vbp_start_v") == 1.8
    assert startup.end_code(log, 1.8) == 30
    startup.check_release(0.0, 1.8, 1.8)


@pytest.mark.parametrize("cascode, vbp", [(0.06, 1.8), (0.0, 1.74), (0.9, 0.56)])
def test_a_run_not_starved_at_release_fails(cascode, vbp):
    with pytest.raises(startup.Failure):
        startup.check_release(cascode, vbp, 1.8)


def test_garbled_or_missing_lines_fail():
    log = case("startup_garbled.log")
    with pytest.raises(startup.Failure):
        startup.field(log, "vbp_start_v")
    with pytest.raises(startup.Failure):
        startup.end_code(log, 1.8)
    with pytest.raises(startup.Failure):
        startup.field(log, "settle_us")


def test_code_bits_keep_their_order():
    log = case("startup_release.log").replace("trim0_end_v = 2.401E-07", "trim0_end_v = 1.8")
    log = log.replace("trim4_end_v = 1.8", "trim4_end_v = 1e-7")
    assert startup.end_code(log, 1.8) == 15


@pytest.mark.parametrize("text", ["nan", "inf", "-nan", "1.8.0"])
def test_a_value_that_is_not_a_number_fails(text):
    with pytest.raises(startup.Failure):
        startup.field(f"vbp_start_v = {text}\n", "vbp_start_v")
