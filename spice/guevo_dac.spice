.subckt guevo_dac vdd vss vbp en t0 t1 t2 t3 t4 t5 rail

* BASE UNITS
* Each source is one device of k fingers of the W 0.42 L 5.5 unit (nf = k). A plain wide
* device would not do: the narrow unit carries about twice the current per width.
* The kit's bins end below 33.6 um at this length, so the 80 base units are three devices.
XBASE1 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=13.44 L=5.5 nf=32 ad=3.898 as=3.898 pd=45.44 ps=45.44 $ 80 units in all: code 0 near 24 uA, Vov near 0.28 V
XBASE2 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=13.44 L=5.5 nf=32 ad=3.898 as=3.898 pd=45.44 ps=45.44
XBASE3 rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=6.72 L=5.5 nf=16 ad=1.949 as=1.949 pd=22.72 ps=22.72

* BINARY LEGS
XLEG0 leg0 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit sigma near 2.5% at L 5.5
XLEG1 leg1 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=5.5 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
XLEG2 leg2 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=5.5 nf=4 ad=0.4872 as=0.4872 pd=5.68 ps=5.68
XLEG3 leg3 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3.36 L=5.5 nf=8 ad=0.9744 as=0.9744 pd=11.36 ps=11.36
XLEG4 leg4 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=6.72 L=5.5 nf=16 ad=1.949 as=1.949 pd=22.72 ps=22.72
XLEG5 leg5 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=13.44 L=5.5 nf=32 ad=3.898 as=3.898 pd=45.44 ps=45.44 $ 32 units, the MSB

* LEG SWITCHES
* Width follows the leg current, so every leg sees the same drop (about 10 mV at ss, 50 mV allowed on leg 5).
XSWITCH0 rail gate0 leg0 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSWITCH1 rail gate1 leg1 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSWITCH2 rail gate2 leg2 vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XSWITCH3 rail gate3 leg3 vdd sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XSWITCH4 rail gate4 leg4 vdd sky130_fd_pr__pfet_01v8 W=6.72 L=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
XSWITCH5 rail gate5 leg5 vdd sky130_fd_pr__pfet_01v8 W=13.44 L=0.15 ad=3.8976 as=3.8976 pd=27.46 ps=27.46

* SWITCH DRIVE
XNANDP0A gate0 en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, each drives one switch gate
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

.ends guevo_dac
