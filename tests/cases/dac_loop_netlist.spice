* guevo_dac, reduced to its follower's pair, as an extraction names it
.subckt guevo_dac vdd vss vbp en t0 t1 t2 t3 t4 t5 rail
X0 tail dump fold_dump vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=4
X1 fold_rail rail tail vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=4
X2 dump out vss vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
C0 dump vss 12f
.ends
