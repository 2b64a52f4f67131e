* Guevo clock generator: bias, DAC, ring, level shifter and the kit-cell divider

.subckt guevo_clkgen vdd vss iref en rst_n t0 t1 t2 t3 t4 t5 clk32 clk_out

* ANALOG CORE
Xmirror vdd vss iref en_int boost vbp nbias guevo_mirror
Xtcomp iref nbias vss guevo_tcomp
Xdac vdd vss vbp en_int t0 t1 t2 t3 t4 t5 rail guevo_dac
Xring vdd vss rail en_int tap tap_b guevo_ring
Xls vdd vss en_int tap tap_b clk32 guevo_ls

* INTERNAL ENABLE
* en is sampled on the clk32 falling edge (go), half a clk32 period before the
* divider acts, and the divider stops by its D input, never by its reset. en_int
* stays high until go and the divider output are both low, so the last clk_out
* high phase is never cut short and no clk32 edge can race the reset.
Xgo clk32 en start_rb vss vss vdd vdd go sky130_fd_sc_hd__dfrtn_1
Xhold en go div_q vss vss vdd vdd en_int sky130_fd_sc_hd__or3_1
Xclear en_int rst_n vss vss vdd vdd start_rb sky130_fd_sc_hd__and2_1

* START GATE
* Four clean clk32 rising edges, then a falling edge, before the divider leaves
* reset, so its reset is released half a clk32 period away from any rising edge.
Xstart1 clk32 vdd start_rb vss vss vdd vdd start1 sky130_fd_sc_hd__dfrtp_1
Xstart2 clk32 start1 start_rb vss vss vdd vdd start2 sky130_fd_sc_hd__dfrtp_1
Xstart3 clk32 start2 start_rb vss vss vdd vdd start3 sky130_fd_sc_hd__dfrtp_1
Xstart4 clk32 start3 start_rb vss vss vdd vdd start4 sky130_fd_sc_hd__dfrtp_1
Xstart5 clk32 start4 start_rb vss vss vdd vdd run sky130_fd_sc_hd__dfrtn_1

* WAKE BOOST
* Extra mirror current from the internal enable until the first clk32 edge,
* when the rail is up and the ring runs.
Xboost start1 en_int vss vss vdd vdd boost sky130_fd_sc_hd__and2b_1

* DIVIDER AND DRIVER
Xgate go div_qb vss vss vdd vdd div_d sky130_fd_sc_hd__and2_1
Xdiv clk32 div_d run vss vss vdd vdd div_q div_qb sky130_fd_sc_hd__dfrbp_1
Xdrive div_q vss vss vdd vdd clk_out sky130_fd_sc_hd__clkbuf_4

* WIRE LOADS (estimated)
Cw_vbp vbp vss 20f
Cw_rail rail vss 15f
Cw_clk32 clk32 vss 12f
Cw_div div_q vss 4f
Cw_en en_int vss 10f
Cw_boost boost vss 3f
Cw_run run vss 3f
Cw_go go vss 4f
.ends guevo_clkgen
