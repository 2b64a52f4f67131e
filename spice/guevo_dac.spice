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
XTAILUNIT tail_bias vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one DAC unit sets the tail, about 0.3 uA, for a low pair gm
XTAILDIODE tail_bias tail_bias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long enough to mirror at the tail's 0.2 V
XTAIL tail tail_bias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the diode, Vdsat near 0.1 V under a 0.8 V rail at ff
XSENSE fold_rail rail tail vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for a low gm against the sink's, 1.7 mV threshold sigma
XFEEDBACK fold_dump dump tail vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of XSENSE
XFOLDRAIL fold_rail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=5.5 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 $ two units, four times the pair's share of the tail
XFOLDDUMP fold_dump vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=5.5 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 $ copy of XFOLDRAIL
XCASRAIL out cascode fold_rail vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide for a low Vsg above the fold units
XCASDUMP mirror cascode fold_dump vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of XCASRAIL
XCASBIAS cascode cascode vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 0.2 V more Vsg than a unit at the tail's current, so the fold units stay saturated at ss, -20 C, 1.62 V
XCASSINK cascode tail_bias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of XTAIL
XMIRRORDIODE mirror mirror vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for output resistance
XMIRROROUT out mirror vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of XMIRRORDIODE
XSINK dump out vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 21 uA at code 0 with its gate at 0.82 V at ss, inside the stage's swing
XKEEP dump vbp vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=5.5 nf=4 ad=0.4872 as=0.4872 pd=5.68 ps=5.68 $ four units keep the sink's gm at code 63 well above the pair's, 71 degrees at ff
XMILLER dump out sky130_fd_pr__cap_mim_m3_1 W=11 L=11 $ 0.24 pF sets the unity-gain frequency with the pair's gm

.ends guevo_dac
