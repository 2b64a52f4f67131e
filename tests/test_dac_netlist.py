import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))

import dac_netlist  # noqa: E402
from guevo.netlist import NetlistError  # noqa: E402

DRAWN = "\n".join(["* guevo_dac, extracted by Magic",
                   ".subckt guevo_dac vdd vss vbp en t0 t1 t2 t3 t4 t5 rail",
                   "X0 vdd vbp rail vdd sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=5.5",
                   "C0 rail vss 2.5f",
                   ".ends", ""])


def figures(simulated, drawn):
    found = {}
    for code, value in zip(dac_netlist.CODES, simulated):
        found[f"simulated_code{code}_ua"] = value
    for code, value in zip(dac_netlist.CODES, drawn):
        found[f"drawn_code{code}_ua"] = value
    return found


def test_drawn_subckt_is_renamed_and_kept_whole():
    text = dac_netlist.drawn_subckt(DRAWN)
    lines = text.splitlines()
    assert lines[0] == ".subckt guevo_dac_drawn vdd vss vbp en t0 t1 t2 t3 t4 t5 rail"
    assert lines[-1] == ".ends guevo_dac_drawn"
    assert "C0 rail vss 2.5f" in lines and len(lines) == 4


def test_deck_includes_the_run_and_appends_the_drawn_dac_before_the_end():
    text = dac_netlist.deck("/run/header.spice", "/run/cells.spice", DRAWN)
    lines = text.splitlines()
    assert lines[0].startswith("* Guevo DAC current")
    assert lines[1:3] == ['.include "/run/header.spice"', '.include "/run/cells.spice"']
    assert lines[-1] == ".end" and lines[-2] == ".ends guevo_dac_drawn"
    assert any(line.startswith("Xdacdrawn ") and line.endswith(" guevo_dac_drawn") for line in lines)
    assert any(line.startswith("Xdac ") and line.endswith(" guevo_dac") for line in lines)


def test_missing_drawn_subckt_fails():
    with pytest.raises(NetlistError):
        dac_netlist.deck("h", "n", "* nothing\n")
    with pytest.raises(NetlistError):
        dac_netlist.deck("h", "n", DRAWN.replace(".ends", ""))


def test_gap_is_the_worst_code_in_either_direction():
    assert dac_netlist.netlist_gap(figures([20.0, 30.0, 40.0], [20.0, 30.0, 40.0])) == 0.0
    # 2% high at code 32, 1% low at code 63
    assert dac_netlist.netlist_gap(figures([20.0, 30.6, 39.6], [20.0, 30.0, 40.0])) == pytest.approx(2.0)
    assert dac_netlist.netlist_gap(figures([20.0, 30.0, 39.2], [20.0, 30.0, 40.0])) == pytest.approx(2.0)
    # a factor of 2 either way is caught, not folded
    assert dac_netlist.netlist_gap(figures([40.0, 30.0, 40.0], [20.0, 30.0, 40.0])) == pytest.approx(100.0)
    assert dac_netlist.netlist_gap(figures([10.0, 30.0, 40.0], [20.0, 30.0, 40.0])) == pytest.approx(50.0)


def test_missing_or_dead_current_fails():
    found = figures([20.0, 30.0, 40.0], [20.0, 30.0, 40.0])
    del found["drawn_code63_ua"]
    with pytest.raises(dac_netlist.Failure):
        dac_netlist.netlist_gap(found)
    with pytest.raises(dac_netlist.Failure):
        dac_netlist.netlist_gap(figures([20.0, 0.0, 40.0], [20.0, 30.0, 40.0]))
    with pytest.raises(dac_netlist.Failure):
        dac_netlist.netlist_gap(figures([20.0, 30.0, 40.0], [20.0, -30.0, 40.0]))
