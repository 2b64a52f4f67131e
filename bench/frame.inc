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

* LOGIC INPUTS
* Each bench gives en as a 0 to 1 waveform (en_unit). The drivers follow the
* bench supply, so a supply step moves the logic levels with it.
Ben en_drv 0 V = v(vbench) * v(en_unit)
Ren en_drv en 200
Vrst rst_unit 0 PWL(0 0 5n 0 5.2n 1)
Brst rst_drv 0 V = v(vbench) * v(rst_unit)
Rrst rst_drv rst_n 200

* MACRO
Xdut vdd vss iref en rst_n t0 t1 t2 t3 t4 t5 clk32 clk_out guevo_clkgen
Ccount clk32 0 5f

* CLOCK LOAD
Xload clk_out 0 0 vbench vbench clk_tree sky130_fd_sc_hd__clkbuf_4
Cw_out clk_out 0 10f
Ctree clk_tree 0 20f
