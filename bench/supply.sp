* Guevo frequency at the held code over the supply range
.include spice/guevo_clkgen.spice
.include bench/frame.inc
.include bench/trim_dc.inc

Ven en_unit 0 PWL(0 0 20n 0 20.2n 1)

.include bench/search.inc

.control
set wr_singlescale
set wr_vecnames
save v(clk32)
tran 0.1n 1.2u
wrdata supply_nom.dat v(clk32)
alter vdd dc = 1.62
alter vbench dc = 1.62
tran 0.1n 1.2u
wrdata supply_low.dat v(clk32)
alter vdd dc = 1.98
alter vbench dc = 1.98
tran 0.1n 1.2u
wrdata supply_high.dat v(clk32)
.endc
.include bench/cpu.inc
.end
