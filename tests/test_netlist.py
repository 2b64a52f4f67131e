import pytest

from guevo.netlist import NetlistError, subckt_lines, transistor, transistors

SHARE = "sky130_fd_pr__nfet_01v8 W=80 L=0.25 nf=16 ad=23.2 as=23.2 pd=169.28 ps=169.28"
TCOMP = f"""* two blocks
.subckt guevo_mirror vdd vss iref
XM1 iref iref vss vss sky130_fd_pr__nfet_01v8 W=4 L=1
.ends
.SUBCKT GUEVO_TCOMP iref nbias vss
* share device
XMSHARE iref nbias src vss sky130_fd_pr__nfet_01v8
+ W=80 L=0.25 nf=16 ad=23.2 as=23.2 pd=169.28 ps=169.28 $ half of iref
XRSHARE src vss vss sky130_fd_pr__res_high_po w=0.69 l=26
CWIRESRC src vss 5f
.ends guevo_tcomp
"""


def test_subckt_ports_and_joined_lines():
    ports, lines = subckt_lines(TCOMP, "guevo_tcomp")
    assert ports == ["iref", "nbias", "vss"]
    assert lines[0] == f"XMSHARE iref nbias src vss {SHARE}"
    assert len(lines) == 3


def test_transistors_skip_resistors_and_capacitors():
    _, lines = subckt_lines(TCOMP, "guevo_tcomp")
    found = transistors(lines)
    assert [device["name"] for device in found] == ["XMSHARE"]
    share = found[0]
    assert (share["drain"], share["gate"], share["source"], share["body"]) == ("iref", "nbias", "src", "vss")
    assert share["kind"] == "nfet"
    assert " ".join(share["params"]) == SHARE.split(" ", 1)[1]


def test_transistor_by_name():
    assert transistor(TCOMP, "guevo_tcomp", "xmshare")["model"] == "sky130_fd_pr__nfet_01v8"
    with pytest.raises(NetlistError):
        transistor(TCOMP, "guevo_tcomp", "XM1")
    twice = TCOMP.replace("XRSHARE", f"XMSHARE src nbias vss vss {SHARE}\nXRSHARE")
    with pytest.raises(NetlistError):
        transistor(twice, "guevo_tcomp", "XMSHARE")


def test_missing_or_doubled_subckt_fails():
    with pytest.raises(NetlistError):
        subckt_lines(TCOMP, "guevo_dac")
    with pytest.raises(NetlistError):
        subckt_lines(TCOMP.replace(".ends guevo_tcomp", ""), "guevo_tcomp")
    with pytest.raises(NetlistError):
        subckt_lines(TCOMP + TCOMP, "guevo_tcomp")
