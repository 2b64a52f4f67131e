.subckt guevo_dac vdd vss vbp en t0 t1 t2 t3 t4 t5 rail

* BASE UNITS
* Every source on vbp is built of W 0.42 L 5.5 units, each unit its own instance, as drawn. The
* kit's corner shift of the threshold follows each device's own width, so a device of k fingers
* would carry 2 to 4% apart from k separate units at ss and ff. As separate units the DAC copies
* the mirror's unit diode at every corner. A plain wide device would not do either: the narrow
* unit carries about twice the current per width.
XBASE1 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 80 units in all: code 0 near 24 uA, Vov near 0.28 V
XBASE2 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBASE3 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBASE4 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBASE5 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBASE6 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBASE7 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBASE8 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBASE9 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBASE10 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBASE11 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBASE12 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBASE13 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBASE14 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBASE15 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBASE16 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBASE17 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBASE18 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBASE19 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBASE20 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBASE21 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBASE22 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBASE23 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBASE24 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBASE25 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBASE26 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBASE27 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBASE28 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBASE29 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBASE30 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBASE31 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBASE32 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBASE33 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBASE34 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBASE35 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBASE36 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBASE37 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBASE38 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBASE39 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBASE40 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBASE41 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBASE42 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBASE43 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBASE44 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBASE45 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBASE46 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBASE47 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBASE48 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBASE49 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBASE50 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBASE51 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBASE52 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBASE53 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBASE54 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBASE55 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBASE56 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBASE57 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBASE58 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBASE59 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBASE60 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBASE61 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBASE62 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBASE63 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBASE64 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBASE65 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBASE66 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBASE67 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBASE68 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBASE69 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBASE70 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBASE71 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBASE72 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBASE73 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBASE74 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBASE75 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBASE76 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBASE77 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBASE78 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBASE79 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBASE80 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BINARY LEGS
XLEG0_1 leg0 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit sigma near 2.5% at L 5.5
XLEG1_1 leg1 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLEG1_2 leg1 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLEG2_1 leg2 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLEG2_2 leg2 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLEG2_3 leg2 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLEG2_4 leg2 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLEG3_1 leg3 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLEG3_2 leg3 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLEG3_3 leg3 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLEG3_4 leg3 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLEG3_5 leg3 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLEG3_6 leg3 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLEG3_7 leg3 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLEG3_8 leg3 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLEG4_1 leg4 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLEG4_2 leg4 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLEG4_3 leg4 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLEG4_4 leg4 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLEG4_5 leg4 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLEG4_6 leg4 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLEG4_7 leg4 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLEG4_8 leg4 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLEG4_9 leg4 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLEG4_10 leg4 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLEG4_11 leg4 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLEG4_12 leg4 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLEG4_13 leg4 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLEG4_14 leg4 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLEG4_15 leg4 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLEG4_16 leg4 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLEG5_1 leg5 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 units, the MSB
XLEG5_2 leg5 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLEG5_3 leg5 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLEG5_4 leg5 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLEG5_5 leg5 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLEG5_6 leg5 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLEG5_7 leg5 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLEG5_8 leg5 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLEG5_9 leg5 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLEG5_10 leg5 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLEG5_11 leg5 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLEG5_12 leg5 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLEG5_13 leg5 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLEG5_14 leg5 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLEG5_15 leg5 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLEG5_16 leg5 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLEG5_17 leg5 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLEG5_18 leg5 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLEG5_19 leg5 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLEG5_20 leg5 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLEG5_21 leg5 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLEG5_22 leg5 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLEG5_23 leg5 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLEG5_24 leg5 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLEG5_25 leg5 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLEG5_26 leg5 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLEG5_27 leg5 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLEG5_28 leg5 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLEG5_29 leg5 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLEG5_30 leg5 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLEG5_31 leg5 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLEG5_32 leg5 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* LEG SWITCHES
* Width follows the leg current, so every leg sees the same drop (about 10 mV at ss, 50 mV allowed on leg 5).
XSWITCH0 rail gate0 leg0 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSWITCH1 rail gate1 leg1 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSWITCH2 rail gate2 leg2 vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XSWITCH3 rail gate3 leg3 vdd sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XSWITCH4 rail gate4 leg4 vdd sky130_fd_pr__pfet_01v8 W=6.72 L=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
XSWITCH5 rail gate5 leg5 vdd sky130_fd_pr__pfet_01v8 W=13.44 L=0.15 ad=3.8976 as=3.8976 pd=27.46 ps=27.46

* DUMP SWITCHES
* An off leg runs into dump, which the follower holds at the rail, so a leg's wiring stays at the rail's
* voltage and gives the rail no charge when the leg turns on. Each is a copy of its leg switch, so a leg
* sits at the same voltage either way, and across a carry the gate charges of the legs that turn on
* cancel those of the legs that turn off.
XDUMP0 dump steer0 leg0 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of XSWITCH0, same drop and gate charge
XDUMP1 dump steer1 leg1 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDUMP2 dump steer2 leg2 vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XDUMP3 dump steer3 leg3 vdd sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XDUMP4 dump steer4 leg4 vdd sky130_fd_pr__pfet_01v8 W=6.72 L=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
XDUMP5 dump steer5 leg5 vdd sky130_fd_pr__pfet_01v8 W=13.44 L=0.15 ad=3.8976 as=3.8976 pd=27.46 ps=27.46

* SWITCH DRIVE
XNANDP0A gate0 en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, each drives one switch gate and one steering input
XNANDP0B gate0 t0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNANDN0A gate0 t0 stack0 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNANDN0B stack0 en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNANDP1A gate1 en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNANDP1B gate1 t1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNANDN1A gate1 t1 stack1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNANDN1B stack1 en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNANDP2A gate2 en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNANDP2B gate2 t2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNANDN2A gate2 t2 stack2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNANDN2B stack2 en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNANDP3A gate3 en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNANDP3B gate3 t3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNANDN3A gate3 t3 stack3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNANDN3B stack3 en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNANDP4A gate4 en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNANDP4B gate4 t4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNANDN4A gate4 t4 stack4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNANDN4B stack4 en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNANDP5A gate5 en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNANDP5B gate5 t5 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNANDN5A gate5 t5 stack5 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNANDN5B stack5 en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* STEERING DRIVE
* steer_k = NAND(en, gate_k), so both switches are off with en low, and the dump switch moves one gate
* delay after its leg switch. A leg that turns on reaches the rail before it leaves dump, and a leg that
* turns off leaves the rail before it reaches dump, so no leg ever floats towards vdd and dump meets the
* rail only through a leg that is on both for one gate delay. Both sit within a millivolt, so that
* overlap moves well under a femtocoulomb.
XSTEERP0A steer0 en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, as the leg switch drive, so both switches move at one speed
XSTEERP0B steer0 gate0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTEERN0A steer0 gate0 steerstack0 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTEERN0B steerstack0 en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTEERP1A steer1 en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTEERP1B steer1 gate1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTEERN1A steer1 gate1 steerstack1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTEERN1B steerstack1 en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTEERP2A steer2 en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTEERP2B steer2 gate2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTEERN2A steer2 gate2 steerstack2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTEERN2B steerstack2 en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTEERP3A steer3 en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTEERP3B steer3 gate3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTEERN3A steer3 gate3 steerstack3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTEERN3B steerstack3 en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTEERP4A steer4 en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTEERP4B steer4 gate4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTEERN4A steer4 gate4 steerstack4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTEERN4B steerstack4 en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTEERP5A steer5 en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTEERP5B steer5 gate5 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTEERN5A steer5 gate5 steerstack5 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTEERN5B steerstack5 en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DUMP FOLLOWER
* A folded-cascode stage with its NMOS pair on the rail and dump drives an NMOS sink, which takes the off
* legs' current from dump. The pair sees the rail directly, with an odd transfer and a unity-gain
* frequency near 1.6 MHz, far under the ring's edges, so dump settles on the rail's average. The sink's
* gain swings with the off current, from its four keep units at code 63 to 67 units at code 0, so the
* loop is Miller-compensated from dump to the sink's gate, and the keep current holds the right-half-plane
* zero well above the unity-gain frequency. Every current comes from a DAC unit on vbp, so the follower is
* off in power-down.
* The off legs' current now runs to vss through the sink, so the DAC draws its 143 units and the
* follower's 10 at every code, and the enabled current at the held code equals that at code 63, about
* 3 uA above the old code-63 figure.
XTAILUNIT tail_bias vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one DAC unit sets the tail, about 0.3 uA, for a low pair gm
XTAILDIODE tail_bias tail_bias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long enough to mirror at the tail's 0.2 V
XTAIL tail tail_bias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the diode, Vdsat near 0.1 V under a 0.8 V rail at ff
XSENSE fold_rail rail tail vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for a low gm against the sink's, 1.7 mV threshold sigma
XFEEDBACK fold_dump dump tail vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of XSENSE
XFOLDRAIL1 fold_rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two units, four times the pair's share of the tail
XFOLDRAIL2 fold_rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFOLDDUMP1 fold_dump vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of XFOLDRAIL
XFOLDDUMP2 fold_dump vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCASRAIL out cascode fold_rail vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide for a low Vsg above the fold units
XCASDUMP mirror cascode fold_dump vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of XCASRAIL
XCASBIAS cascode cascode vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 0.2 V more Vsg than a unit at the tail's current, so the fold units stay saturated at ss, -20 C, 1.62 V
XCASSINK cascode tail_bias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of XTAIL
XMIRRORDIODE mirror mirror vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for output resistance
XMIRROROUT out mirror vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of XMIRRORDIODE
XSINK dump out vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 21 uA at code 0 with its gate at 0.82 V at ss, inside the stage's swing
XKEEP1 dump vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ four units keep the sink's gm at code 63 well above the pair's, 71 degrees at ff
XKEEP2 dump vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKEEP3 dump vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKEEP4 dump vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMILLER dump out sky130_fd_pr__cap_mim_m3_1 W=11 L=11 $ 0.24 pF sets the unity-gain frequency with the pair's gm

.ends guevo_dac
