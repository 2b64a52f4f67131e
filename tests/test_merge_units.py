import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import merge_units  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def unit(drain, source, ad=0.1, as_=0.2):
    return (f"X9 {drain} vbp {source} vdd sky130_fd_pr__pfet_01v8 ad={ad} pd=1 as={as_} ps=2 w=0.42 l=5.5")


def devices(lines):
    return [line for line in lines if line.startswith("X")]


def test_parallel_units_become_one_multiplied_unit_with_mean_areas():
    lines, read, written, dummies = merge_units.merge(
        [".subckt b vdd vbp rail", unit("vdd", "rail", 0.1, 0.2), unit("rail", "vdd", 0.3, 0.5), ".ends"])
    assert (read, written, dummies) == (2, 1, 0)
    merged = devices(lines)[0]
    assert "W=0.42 " in merged and "L=5.5 " in merged and "nf=" not in merged
    assert merged.endswith(" mult=2 m=2")
    # rail sorts before vdd, so ad is the rail side: 0.2 from the first unit and 0.3 from the second
    assert merged.startswith("X0 rail vbp vdd vdd ")
    assert "ad=0.25 " in merged and "as=0.3 " in merged


def test_shorted_dummy_is_dropped_and_capacitors_kept():
    with open(os.path.join(CASES, "extracted_units.spice")) as handle:
        lines, read, written, dummies = merge_units.merge(handle.read().splitlines())
    assert (read, written, dummies) == (4, 2, 1)
    assert "C0 rail vss 2.5f" in lines and "C1 node rail 0.4f" in lines
    assert lines[-1] == ".ends"


def test_different_gates_or_widths_stay_apart():
    other_gate = unit("vdd", "rail").replace(" vbp ", " en ")
    wider = unit("vdd", "rail").replace("w=0.42", "w=0.84")
    _, _, written, _ = merge_units.merge([unit("vdd", "rail"), other_gate, wider])
    assert written == 3


def test_eighty_units_stay_one_device_of_the_unit_width():
    lines, _, written, _ = merge_units.merge([unit("vdd", "rail")] * 80)
    assert written == 1
    assert "W=0.42 " in devices(lines)[0] and devices(lines)[0].endswith(" mult=80 m=80")


def test_single_device_gets_no_multiplier():
    lines, _, written, _ = merge_units.merge([unit("vdd", "rail")])
    assert written == 1 and " m=" not in devices(lines)[0] and "mult" not in devices(lines)[0]


def test_merged_or_garbled_device_fails(tmp_path):
    with pytest.raises(merge_units.MergeError):
        merge_units.merge([unit("vdd", "rail") + " nf=2"])
    with pytest.raises(merge_units.MergeError):
        merge_units.merge([unit("vdd", "rail") + " mult=2 m=2"])
    with pytest.raises(merge_units.MergeError):
        merge_units.merge(["X1 vdd vbp rail vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.5 junk"])
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    done = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "merge_units.py"), str(empty),
                           str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert done.returncode != 0 and "no subcircuit" in done.stderr


def test_capacitor_device_passes_unmerged_beside_merged_units():
    mim = "X5 dump out sky130_fd_pr__cap_mim_m3_1 l=11 w=11"
    lines, read, written, _ = merge_units.merge(
        [".subckt b vdd vbp dump out", unit("dump", "vdd"), mim, unit("vdd", "dump"), ".ends"])
    assert (read, written) == (2, 1)
    assert mim in lines and lines.count(mim) == 1
    assert devices(lines)[0].endswith(" mult=2 m=2")
