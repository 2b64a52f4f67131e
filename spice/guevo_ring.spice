.subckt guevo_ring vdd vss rail en tap tap_b

* ENABLE
XENN en_b en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives two gates
XENP en_b en vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for a balanced edge
XCLAMP rail en_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sinks only DAC leakage in power-down

* START
* The start device holds node0 low until the rail passes about 0.6 V, not just while en is low.
* Released at en, the ring rises in common mode to its metastable point and starts from solver residue.
XSENSEP hold rail vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and weak, about 0.3 uA at ff with the rail up
XSENSEN hold rail vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets the trip point near an nfet threshold
XSTART node0 hold vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ outruns stage 0 while the rail is below 0.6 V

* RING
XSTAGEN0 node0 node6 vss vss sky130_fd_pr__nfet_01v8 W=16.36 L=0.27 ad=4.744 as=4.744 pd=33.3 ps=33.3 $ current balance for 32 MHz near code 28 with the extracted wiring
XSTAGEP0 node0 node6 rail rail sky130_fd_pr__pfet_01v8 W=37.6 L=0.27 ad=10.9 as=10.9 pd=75.78 ps=75.78 $ beta 2.3, L from the ring law
XSTAGEN1 node1 node0 vss vss sky130_fd_pr__nfet_01v8 W=16.36 L=0.27 ad=4.744 as=4.744 pd=33.3 ps=33.3 $ current balance
XSTAGEP1 node1 node0 rail rail sky130_fd_pr__pfet_01v8 W=37.6 L=0.27 ad=10.9 as=10.9 pd=75.78 ps=75.78 $ beta 2.3
XSTAGEN2 node2 node1 vss vss sky130_fd_pr__nfet_01v8 W=16.36 L=0.27 ad=4.744 as=4.744 pd=33.3 ps=33.3 $ current balance
XSTAGEP2 node2 node1 rail rail sky130_fd_pr__pfet_01v8 W=37.6 L=0.27 ad=10.9 as=10.9 pd=75.78 ps=75.78 $ beta 2.3
XSTAGEN3 tap node2 vss vss sky130_fd_pr__nfet_01v8 W=16.36 L=0.27 ad=4.744 as=4.744 pd=33.3 ps=33.3 $ current balance
XSTAGEP3 tap node2 rail rail sky130_fd_pr__pfet_01v8 W=37.6 L=0.27 ad=10.9 as=10.9 pd=75.78 ps=75.78 $ beta 2.3
XSTAGEN4 node4 tap vss vss sky130_fd_pr__nfet_01v8 W=16.36 L=0.27 ad=4.744 as=4.744 pd=33.3 ps=33.3 $ current balance
XSTAGEP4 node4 tap rail rail sky130_fd_pr__pfet_01v8 W=37.6 L=0.27 ad=10.9 as=10.9 pd=75.78 ps=75.78 $ beta 2.3
XSTAGEN5 node5 node4 vss vss sky130_fd_pr__nfet_01v8 W=16.36 L=0.27 ad=4.744 as=4.744 pd=33.3 ps=33.3 $ current balance
XSTAGEP5 node5 node4 rail rail sky130_fd_pr__pfet_01v8 W=37.6 L=0.27 ad=10.9 as=10.9 pd=75.78 ps=75.78 $ beta 2.3
XSTAGEN6 node6 node5 vss vss sky130_fd_pr__nfet_01v8 W=16.36 L=0.27 ad=4.744 as=4.744 pd=33.3 ps=33.3 $ current balance
XSTAGEP6 node6 node5 rail rail sky130_fd_pr__pfet_01v8 W=37.6 L=0.27 ad=10.9 as=10.9 pd=75.78 ps=75.78 $ beta 2.3

* TAP
XTAPN tap_b tap vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, loads tap with about 1 fF
XTAPP tap_b tap rail rail sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ short pfet, low threshold on the rail

* DUMMY LOADS
* Every other node carries a copy of the tap inverter and of both level shifter inputs.
XDUMMYN0 dummy0 node0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XTAPN
XDUMMYP0 dummy0 node0 rail rail sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XTAPP
XDUMMYA0 vss node0 vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XINA of the level shifter on tap
XDUMMYB0 vss dummy0 vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XINB of the level shifter on tap_b
XDUMMYN1 dummy1 node1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XTAPN
XDUMMYP1 dummy1 node1 rail rail sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XTAPP
XDUMMYA1 vss node1 vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XINA of the level shifter on tap
XDUMMYB1 vss dummy1 vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XINB of the level shifter on tap_b
XDUMMYN2 dummy2 node2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XTAPN
XDUMMYP2 dummy2 node2 rail rail sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XTAPP
XDUMMYA2 vss node2 vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XINA of the level shifter on tap
XDUMMYB2 vss dummy2 vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XINB of the level shifter on tap_b
XDUMMYN4 dummy4 node4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XTAPN
XDUMMYP4 dummy4 node4 rail rail sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XTAPP
XDUMMYA4 vss node4 vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XINA of the level shifter on tap
XDUMMYB4 vss dummy4 vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XINB of the level shifter on tap_b
XDUMMYN5 dummy5 node5 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XTAPN
XDUMMYP5 dummy5 node5 rail rail sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XTAPP
XDUMMYA5 vss node5 vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XINA of the level shifter on tap
XDUMMYB5 vss dummy5 vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XINB of the level shifter on tap_b
XDUMMYN6 dummy6 node6 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XTAPN
XDUMMYP6 dummy6 node6 rail rail sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XTAPP
XDUMMYA6 vss node6 vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XINA of the level shifter on tap
XDUMMYB6 vss dummy6 vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XINB of the level shifter on tap_b

.ends
