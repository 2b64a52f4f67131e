* SUPPLIES
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vss vss 0 0

* IREF SOURCE
* A kit PMOS mirror on the bench supply sources 10 uA into the pin, so its
* compliance ends near vdd as a real reference's does.
Iset iref_gate 0 10u
XPset iref_gate iref_gate vbench vbench sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPsrc iref_src iref_gate vbench vbench sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Viref iref_src iref 0
Cpin iref 0 0.2p
