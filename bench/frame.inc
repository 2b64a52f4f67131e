.include bench/supplies.inc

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
