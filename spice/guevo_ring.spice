.subckt guevo_ring vdd vss rail en tap tap_b
XMENN en_b en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMENP en_b en vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSENSEP hold rail vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSENSEN hold rail vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSTART node0 hold vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCLAMP rail en_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTAGEN0 node0 node6 vss vss sky130_fd_pr__nfet_01v8 W=20.0 L=0.28 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSTAGEP0 node0 node6 rail rail sky130_fd_pr__pfet_01v8 W=46.0 L=0.28 ad=13.34 as=13.34 pd=92.58 ps=92.58
XSTAGEN1 node1 node0 vss vss sky130_fd_pr__nfet_01v8 W=20.0 L=0.28 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSTAGEP1 node1 node0 rail rail sky130_fd_pr__pfet_01v8 W=46.0 L=0.28 ad=13.34 as=13.34 pd=92.58 ps=92.58
XSTAGEN2 node2 node1 vss vss sky130_fd_pr__nfet_01v8 W=20.0 L=0.28 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSTAGEP2 node2 node1 rail rail sky130_fd_pr__pfet_01v8 W=46.0 L=0.28 ad=13.34 as=13.34 pd=92.58 ps=92.58
XSTAGEN3 tap node2 vss vss sky130_fd_pr__nfet_01v8 W=20.0 L=0.28 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSTAGEP3 tap node2 rail rail sky130_fd_pr__pfet_01v8 W=46.0 L=0.28 ad=13.34 as=13.34 pd=92.58 ps=92.58
XSTAGEN4 node4 tap vss vss sky130_fd_pr__nfet_01v8 W=20.0 L=0.28 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSTAGEP4 node4 tap rail rail sky130_fd_pr__pfet_01v8 W=46.0 L=0.28 ad=13.34 as=13.34 pd=92.58 ps=92.58
XSTAGEN5 node5 node4 vss vss sky130_fd_pr__nfet_01v8 W=20.0 L=0.28 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSTAGEP5 node5 node4 rail rail sky130_fd_pr__pfet_01v8 W=46.0 L=0.28 ad=13.34 as=13.34 pd=92.58 ps=92.58
XSTAGEN6 node6 node5 vss vss sky130_fd_pr__nfet_01v8 W=20.0 L=0.28 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSTAGEP6 node6 node5 rail rail sky130_fd_pr__pfet_01v8 W=46.0 L=0.28 ad=13.34 as=13.34 pd=92.58 ps=92.58
XMTBN tap_b tap vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTBP tap_b tap rail rail sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDN0 dummy0 node0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDP0 dummy0 node0 rail rail sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDA0 vss node0 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDB0 vss dummy0 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDN1 dummy1 node1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDP1 dummy1 node1 rail rail sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDA1 vss node1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDB1 vss dummy1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDN2 dummy2 node2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDP2 dummy2 node2 rail rail sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDA2 vss node2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDB2 vss dummy2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDN4 dummy4 node4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDP4 dummy4 node4 rail rail sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDA4 vss node4 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDB4 vss dummy4 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDN5 dummy5 node5 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDP5 dummy5 node5 rail rail sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDA5 vss node5 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDB5 vss dummy5 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDN6 dummy6 node6 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDP6 dummy6 node6 rail rail sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDA6 vss node6 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDB6 vss dummy6 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
CW0 node0 vss 2f
CW1 node1 vss 2f
CW2 node2 vss 2f
CW3 tap vss 2f
CW4 node4 vss 2f
CW5 node5 vss 2f
CW6 node6 vss 2f
CWR rail vss 5f
CWT tap_b vss 3f
CWD0 dummy0 vss 3f
CWD1 dummy1 vss 3f
CWD2 dummy2 vss 3f
CWD4 dummy4 vss 3f
CWD5 dummy5 vss 3f
CWD6 dummy6 vss 3f
.ends
