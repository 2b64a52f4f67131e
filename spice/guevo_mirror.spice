.subckt guevo_mirror vdd vss iref en boost vbp nbias

* POWER-DOWN CONTROL
XMINVP en_b en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one gate
XMINVN en_b en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMPARK iref en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ carries leakage only
XMPASS iref en nbias vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate charge only, long to cut leakage from the parked pin
XMGROUND nbias en_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMLIFT vbp en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, power-down entry is not timed

* NMOS MIRROR
* The diode's drain stays on iref and only its gate goes through the pass device, so the pass carries no DC current and needs no headroom at 1.62 V.
* Both sides are cascoded from one gate line, so the two lower devices see the same drain voltage and the ratio stays put while vbp follows vdd.
* guevo_tcomp takes about half of iref at the iref node (nbias is a port for it), so the reference carries about 5 uA at typical and the
* output is 1:4, two units against eight, so the PMOS diode keeps about 20 uA. Every unit is W 5 L 1 under a W 5 L 0.5 cascode, at half the
* old current density (0.5 uA/um). The lower drains move from about 0.15 V to 0.29 V over the supply at ss, and with the share on nbias the
* reference's output conductance there moves the share, so the lower devices need the lower Vdsat (DAC supply change at ss, code 29, about
* 2.2% against 3.7% with units at the old density).
* The reference cascode carries the diode's part only: the share drains at iref, above it.
XMREF1 ref_mid nbias vss vss sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ about 2.5 uA a unit, saturated under the cascode
XMREF2 ref_mid nbias vss vss sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ second reference unit
XMREFCAS1 iref cascode ref_mid vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ low Vdsat, keeps headroom for vbp
XMREFCAS2 iref cascode ref_mid vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ second reference cascode unit
XMOUT1 out_mid nbias vss vss sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ copies of XMREF1, eight for 1:4
XMOUT2 out_mid nbias vss vss sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMOUT3 out_mid nbias vss vss sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMOUT4 out_mid nbias vss vss sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMOUT5 out_mid nbias vss vss sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMOUT6 out_mid nbias vss vss sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMOUT7 out_mid nbias vss vss sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMOUT8 out_mid nbias vss vss sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMOUTCAS1 vbp cascode out_mid vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ copies of XMREFCAS1
XMOUTCAS2 vbp cascode out_mid vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMOUTCAS3 vbp cascode out_mid vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMOUTCAS4 vbp cascode out_mid vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMOUTCAS5 vbp cascode out_mid vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMOUTCAS6 vbp cascode out_mid vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMOUTCAS7 vbp cascode out_mid vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMOUTCAS8 vbp cascode out_mid vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* CASCODE BIAS
* Most of the cascode line's current comes from a DAC unit on vbp, so the lower drains, and with them nbias and the share, hardly follow vdd.
* A long device from vdd keeps a share of it, because fed from vbp alone the line has a second stable state, with the cascodes starved and vbp at vdd.
* It is held at vdd in power-down and while boost is high, and settles from above after the boost. Released at en instead, it is dragged about 0.2 V below its final value by the falling cascode sources, and nbias overshoots.
XMBOOSTINVP boost_b boost vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMBOOSTINVN boost_b boost vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMCASPARK cascode en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMCASHOLD cascode boost_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMCASSOURCE cascode en_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 0.5 uA at 1.8 V, enough alone to bias the cascodes
XMCASUNIT cascode vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one DAC unit, about 0.3 uA whatever the supply
XMCASDIODE cascode cascode cas_tail vss sky130_fd_pr__nfet_01v8 W=0.5 L=5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ lower drains 0.12 V at ss, 1.62 V, splitting the margin with the output cascodes
XMCASRUN cas_tail boost_b cas_enable vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMCASEN cas_enable en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* WAKE BOOST
XMBOOST1 vbp nbias boost_tail vss sky130_fd_pr__nfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ four add about 4.7 uA at tt (7.7 uA before the share, with nbias 35 mV higher), short for little load on nbias; the wake rows hold at ss, tt and ff with four
XMBOOST2 vbp nbias boost_tail vss sky130_fd_pr__nfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMBOOST3 vbp nbias boost_tail vss sky130_fd_pr__nfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMBOOST4 vbp nbias boost_tail vss sky130_fd_pr__nfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMBOOSTON boost_tail boost boost_mid vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few mV at 12 uA
XMBOOSTEN boost_mid en vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps the boost off in power-down

* PMOS DIODE
* 67 separate devices of the DAC unit, each its own instance, so that the kit's corner shift, which follows
* each device's own width, is the DAC units' own and the DAC copies the diode at every corner. A multi-finger
* device of the same total width sits 2 to 3% away from the units at ss and ff.
XMDIODE1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 67 DAC units in all at 20 uA, 0.3 uA each
XMDIODE2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDIODE3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDIODE4 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDIODE5 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDIODE6 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDIODE7 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDIODE8 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDIODE9 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDIODE10 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDIODE11 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDIODE12 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDIODE13 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDIODE14 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDIODE15 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDIODE16 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDIODE17 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDIODE18 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDIODE19 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDIODE20 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDIODE21 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDIODE22 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDIODE23 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDIODE24 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDIODE25 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDIODE26 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDIODE27 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDIODE28 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDIODE29 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDIODE30 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDIODE31 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDIODE32 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDIODE33 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDIODE34 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDIODE35 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDIODE36 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDIODE37 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDIODE38 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDIODE39 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDIODE40 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDIODE41 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDIODE42 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDIODE43 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDIODE44 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDIODE45 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDIODE46 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDIODE47 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDIODE48 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDIODE49 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDIODE50 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDIODE51 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDIODE52 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDIODE53 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDIODE54 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDIODE55 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDIODE56 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDIODE57 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDIODE58 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDIODE59 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDIODE60 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDIODE61 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDIODE62 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDIODE63 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDIODE64 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDIODE65 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDIODE66 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDIODE67 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WIRE LOAD
CWIREVBP vbp vss 20f $ route to the DAC
CWIREBIAS nbias vss 8f $ now also routed to guevo_tcomp
CWIRECASCODE cascode vss 5f
CWIREIREF iref vss 5f

.ends guevo_mirror
