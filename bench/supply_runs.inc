* RUNS AT THE CORNER'S SUPPLY AND AT BOTH ENDS
.control
set wr_singlescale
set wr_vecnames
save v(clk32)
tran 0.2n 1.2u
wrdata supply_nom.dat v(clk32)
alter vdd dc = 1.62
alter vbench dc = 1.62
tran 0.2n 1.2u
wrdata supply_low.dat v(clk32)
alter vdd dc = 1.98
alter vbench dc = 1.98
tran 0.2n 1.2u
wrdata supply_high.dat v(clk32)
.endc
