import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench"))

import jitter_bench  # noqa: E402
from cal_bench import Failure  # noqa: E402
from guevo.netlist import NetlistError  # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8 w=2 l=0.27 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"
PFET = "sky130_fd_pr__pfet_01v8 w=4 l=0.27 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58"


def ring(stages=3, pfet=PFET):
    nodes = [f"n{index}" for index in range(stages - 1)] + ["tap"]
    lines = [".subckt guevo_ring vdd vss rail en tap tap_b"]
    for index, output in enumerate(nodes):
        gate = nodes[index - 1]
        lines.append(f"XN{index} {output} {gate} vss vss {NFET}")
        lines.append(f"XP{index} rail {gate} {output} rail {pfet if index == 0 else PFET}")
    lines += [f"XTN tap_b tap vss vss {NFET}",
              f"XTP tap_b tap rail rail {PFET}",
              f"XLN load n0 vss vss {NFET}",
              f"XLP load n0 rail rail {PFET}",
              f"XLB vss load vss vss {NFET}",
              "XSTART n0 hold vss vss " + NFET,
              "Cw0 n0 vss 1f",
              ".ends"]
    return "\n".join(lines) + "\n"


def test_ring_stage_found():
    found = jitter_bench.ring_stage(ring())
    assert found["nodes"] == ["n0", "n1", "tap"]
    assert found["node"] == "n0"
    assert found["driver"]["nfet"]["name"] == "XN0"
    assert found["follower"]["pfet"]["name"] == "XP1"
    assert [device["name"] for device in found["loads"]] == ["XLN", "XLP", "XLB"]


def test_stage_lines_keep_orientation():
    lines = "\n".join(jitter_bench.stage_lines(jitter_bench.ring_stage(ring())))
    assert f"XSP stage_rail stage_in stage_out stage_rail {PFET}" in lines
    assert f"XSN stage_out stage_in 0 0 {NFET}" in lines
    assert f"XLOAD2 0 load_load 0 0 {NFET}" in lines


def test_even_ring_fails():
    with pytest.raises(Failure):
        jitter_bench.ring_stage(ring(stages=4))


def test_unequal_stages_fail():
    with pytest.raises(Failure):
        jitter_bench.ring_stage(ring(pfet=PFET.replace("w=4", "w=5")))


def test_missing_ring_fails():
    with pytest.raises(NetlistError):
        jitter_bench.ring_stage(ring().replace(".ends", ""))
    with pytest.raises(NetlistError):
        jitter_bench.ring_stage(".subckt guevo_dac vdd vss\n.ends\n")


FREQUENCY = np.logspace(0, 9, 91)


def test_white_period_jitter():
    density = np.full_like(FREQUENCY, 7e-15)
    period = 62.5e-9
    jitter = period * math.sqrt(jitter_bench.average_variance(FREQUENCY, density, period))
    assert jitter == pytest.approx(math.sqrt(7e-15 * period / 2), rel=0.01)


def test_white_period_jitter_through_pole():
    density = np.full_like(FREQUENCY, 7e-15)
    period, pole = 62.5e-9, 8e6
    tau = 1 / (2 * math.pi * pole)
    expected = 7e-15 / 2 * (period - tau * (1 - math.exp(-period / tau)))
    found = period ** 2 * jitter_bench.average_variance(FREQUENCY, density, period, pole)
    assert found == pytest.approx(expected, rel=0.01)


def test_flicker_window():
    # A 1/f density averaged over a window w from f1 up gives ln(1/(pi f1 w)) + 3/2 - gamma - ln 2.
    density = 1e-12 / FREQUENCY
    window = 8e-6
    expected = 1e-12 * (math.log(1 / (math.pi * 1.0 * window)) + 1.5 - 0.5772156649 - math.log(2))
    found = jitter_bench.average_variance(FREQUENCY, density, window, start=1.0)
    assert found == pytest.approx(expected, rel=0.01)


def test_garbled_density_fails():
    density = np.full_like(FREQUENCY, 7e-15)
    with pytest.raises(Failure):
        jitter_bench.average_variance(FREQUENCY, np.where(FREQUENCY > 1e6, np.nan, density), 62.5e-9)
    with pytest.raises(Failure):
        jitter_bench.average_variance(FREQUENCY, np.zeros_like(FREQUENCY), 62.5e-9)
    with pytest.raises(Failure):
        jitter_bench.average_variance(FREQUENCY[::-1], density, 62.5e-9)
    with pytest.raises(Failure):
        jitter_bench.average_variance(FREQUENCY, density[:-1], 62.5e-9)


def spectrum(path, rows):
    names = ["frequency", "frequency", "onoise_spectrum", "onoise.m.xa.m1", "onoise.m.xa.m1.1overf",
             "onoise.m.xa.m1.id", "onoise_r.xbias_tcomp.xr.r1", "onoise_r.xbias_tcomp.xr.r1_thermal"]
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n"
    path.write_text(text)
    return path


def rows_for(frequency):
    rows = []
    for value in frequency:
        flicker, thermal, resistor = 4e-11 / math.sqrt(value), 3e-12, 1e-12
        device = math.hypot(flicker, thermal)
        rows.append([value, value, math.hypot(device, resistor), device, flicker, thermal, resistor, resistor])
    return rows


def test_split_noise(tmp_path):
    noise = jitter_bench.split_noise(jitter_bench.read_spectrum(spectrum(tmp_path / "n.dat", rows_for([1, 1e3, 1e6]))),
                                     "xbias_tcomp")
    assert noise["white"] == pytest.approx([1e-23, 1e-23, 1e-23], rel=1e-4)
    assert noise["flicker"] == pytest.approx([16e-22, 16e-25, 16e-28], rel=1e-4)
    assert noise["block_white"] == pytest.approx([1e-24] * 3, rel=1e-4)


def test_garbled_spectrum_fails(tmp_path):
    rows = rows_for([1, 1e3, 1e6])
    rows[1][2] *= 2
    with pytest.raises(Failure):
        jitter_bench.split_noise(jitter_bench.read_spectrum(spectrum(tmp_path / "sum.dat", rows)), "xbias_tcomp")
    rows = rows_for([1, 1e3, 1e6])
    rows[2][2] = float("nan")
    with pytest.raises(Failure):
        jitter_bench.split_noise(jitter_bench.read_spectrum(spectrum(tmp_path / "nan.dat", rows)), "xbias_tcomp")
    with pytest.raises(Failure):
        jitter_bench.split_noise(jitter_bench.read_spectrum(spectrum(tmp_path / "tcomp.dat", rows_for([1, 10]))),
                                 "xtcomp")
    (tmp_path / "short.dat").write_text("frequency onoise_spectrum\n1 2 3\n")
    with pytest.raises(Failure):
        jitter_bench.read_spectrum(tmp_path / "short.dat")


def test_rail_pole():
    conductance, pole = jitter_bench.rail_pole(32e-6, 0.93, 0.9, 1e-12)
    assert conductance == pytest.approx(32e-6 / (0.1 * 0.93))
    assert pole == pytest.approx(conductance / (2 * math.pi * 1e-12))
    with pytest.raises(Failure):
        jitter_bench.rail_pole(32e-6, 0.93, 1.0, 1e-12)
    with pytest.raises(Failure):
        jitter_bench.rail_pole(32e-6, 0.93, 0.9, 0)
