import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "bench"))

import dac_loop  # noqa: E402


def two_pole(unity, second, dc_gain=1e4, sign=1):
    """An integrator-like loop with a second pole; at second = unity the margin is 51.83 degrees."""
    frequency = np.logspace(0, 10, 401)
    s = 1j * frequency
    first = unity / dc_gain
    return frequency, sign * dc_gain / ((1 + s / first) * (1 + s / second))


def test_two_pole_loop_gives_its_known_margin_and_crossing():
    gain, unity, margin = dac_loop.loop_margin(*two_pole(1e6, 1e6))
    assert margin == pytest.approx(51.83, abs=0.3)
    assert unity == pytest.approx(0.786e6, rel=0.01)
    assert gain == pytest.approx(80, abs=0.01)


def test_second_pole_twice_as_far_moves_the_margin():
    _, _, near = dac_loop.loop_margin(*two_pole(1e6, 1e6))
    _, _, far = dac_loop.loop_margin(*two_pole(1e6, 2e6))
    assert far == pytest.approx(90 - math.degrees(math.atan(0.4551)), abs=0.3)
    assert far - near > 10


def test_every_crossing_counts_and_the_least_margin_wins():
    frequency, loop = two_pole(1e6, 1e8)
    peak = 1 + 40 / (1 + ((frequency - 3e7) / 3e6) ** 2) * np.exp(-1j * np.pi * 0.9 * frequency / 3e7)
    _, unity, margin = dac_loop.loop_margin(frequency, loop * peak)
    _, _, clean = dac_loop.loop_margin(frequency, loop)
    assert unity < 3e7 and margin < clean


def test_positive_feedback_low_gain_or_garbled_sweeps_fail(tmp_path):
    frequency, loop = two_pole(1e6, 1e6, sign=-1)
    with pytest.raises(dac_loop.Failure):
        dac_loop.loop_margin(frequency, loop)
    frequency, loop = two_pole(1e6, 1e6)
    with pytest.raises(dac_loop.Failure):
        dac_loop.loop_margin(frequency, loop / 1e5)
    with pytest.raises(dac_loop.Failure):
        dac_loop.loop_margin(frequency[::-1], loop[::-1])
    with pytest.raises(dac_loop.Failure):
        dac_loop.read_loop(os.path.join(CASES, "garbled.dat"))
    with pytest.raises(dac_loop.Failure):
        dac_loop.read_loop(str(tmp_path / "missing.dat"))


def test_loop_data_reads_back(tmp_path):
    frequency, loop = two_pole(1e6, 1e6)
    path = tmp_path / "loop.dat"
    np.savetxt(path, np.column_stack([frequency, loop.real, loop.imag]))
    read_frequency, read_loop = dac_loop.read_loop(str(path))
    assert np.allclose(read_frequency, frequency) and np.allclose(read_loop, loop)


def test_loop_opens_at_the_pair_gate_on_dump_only():
    with open(os.path.join(CASES, "dac_loop_netlist.spice")) as handle:
        text = handle.read()
    opened = dac_loop.open_loop(text)
    assert "X0 tail dump_return fold_dump vss" in opened
    assert "X2 dump out vss vss" in opened and "C0 dump vss 12f" in opened
    assert "Rloop dump loop_held 1e9" in opened and "Eloop dump_return loop_test loop_held 0 1" in opened


def test_missing_or_doubled_pair_device_fails():
    with open(os.path.join(CASES, "dac_loop_netlist.spice")) as handle:
        text = handle.read()
    with pytest.raises(dac_loop.Failure):
        dac_loop.open_loop(text.replace("X0 tail dump fold_dump", "X0 tail rail fold_dump"))
    doubled = text.replace("X2 dump out", "X3 tail dump fold_dump vss sky130_fd_pr__nfet_01v8 w=1 l=4\nX2 dump out")
    with pytest.raises(dac_loop.Failure):
        dac_loop.open_loop(doubled)
