* units, fingers and a dummy, as Magic writes them
.subckt block vdd vss vbp rail node
X0 vdd vbp rail vdd sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.2 ps=2 w=0.42 l=5.5
X1 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=0.3 pd=3 as=0.1218 ps=1.42 w=0.42 l=5.5
X2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=9.5 ps=90 w=0.42 l=5.5
X3 node vbp vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
C0 rail vss 2.5f
C1 node rail 0.4f
.ends
