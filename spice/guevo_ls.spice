.subckt guevo_ls vdd vss en tap tap_b clk32

* ENABLE
XENN en_b en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one gate
XENP en_b en vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for a balanced edge

* LATCH
XLATCHA outb out vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, trip near 0.57 V at ff for a 0.77 V swing
XLATCHB out outb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XLATCHA
XINA outb tap vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide to win against the latch near threshold
XINB out tap_b vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XINA

* POWER-DOWN STATE
* Both inputs sit near 0 V in power-down, so the latch is parked with out high and clk32 low.
XPARKP out en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, nothing fights it when parked
XPARKN outb en_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, nothing fights it when parked

* OUTPUT
* The inverter switches well below mid-supply. While the ring starts on a low rail, out can stall
* above 1 V without flipping the latch, and a balanced inverter turns that into a runt on clk32.
XOUTN clk32 out vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong pull-down sets the low threshold
XOUTP clk32 out vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 0.3 ns rise into 30 fF

.ends
