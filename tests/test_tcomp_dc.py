import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))

import tcomp_dc  # noqa: E402
from cal_bench import Failure  # noqa: E402
from guevo.netlist import NetlistError  # noqa: E402

SIZE = "W=40 L=0.5 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64"


def tcomp(*devices):
    return "\n".join([".subckt guevo_tcomp iref nbias vss", *devices,
                      "XRSHARE src vss vss sky130_fd_pr__res_high_po w=0.69 l=26", ".ends guevo_tcomp", ""])


SHARE = f"XMSHARE iref nbias src vss sky130_fd_pr__nfet_01v8 {SIZE}"


def test_replica_takes_the_size_from_the_netlist():
    text = tcomp_dc.deck(tcomp(SHARE), "/run/header.spice", "/run/cells.spice")
    lines = text.splitlines()
    assert lines[0].startswith("* Guevo temperature share")
    assert lines[1:3] == ['.include "/run/header.spice"', '.include "/run/cells.spice"']
    replicas = [line for line in lines if line.startswith("XSHARECOPY")]
    assert replicas == [f"XSHARECOPY share_drain share_gate share_source vss sky130_fd_pr__nfet_01v8 {SIZE}"]
    assert not any(line.lower().startswith(".include spice/") for line in lines)


def test_missing_or_doubled_share_fails():
    with pytest.raises(NetlistError):
        tcomp_dc.deck(tcomp(), "h", "n")
    with pytest.raises(NetlistError):
        tcomp_dc.deck(tcomp(SHARE, SHARE.replace("src vss", "src2 vss")), "h", "n")
    with pytest.raises(NetlistError):
        tcomp_dc.deck(".subckt guevo_mirror vdd vss\n.ends\n", "h", "n")


def test_share_on_another_body_fails():
    with pytest.raises(Failure):
        tcomp_dc.deck(tcomp(SHARE.replace("src vss sky130", "src src sky130")), "h", "n")
    with pytest.raises(Failure):
        tcomp_dc.replica_line("XSHARECOPY share_drain share_gate share_source", tcomp(SHARE))


def test_figure_lines():
    log = "Circuit: x\nshare_ua = 5.0547\nNo. of Data Rows : 1\n  cpu_s = 21.77\nres = a\n"
    assert tcomp_dc.figure_lines(log) == ["share_ua = 5.0547", "cpu_s = 21.77"]
    with pytest.raises(Failure):
        tcomp_dc.figure_lines("Circuit: x\nerror: nothing\n")
