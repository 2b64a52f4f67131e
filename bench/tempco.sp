* Guevo frequency at the held code over temperature
.options trtol=7
.include spice/guevo_clkgen.spice
.include bench/frame.inc
.include bench/trim_dc.inc

Ven en_unit 0 PWL(0 0 20n 0 20.2n 1)

.include bench/search.inc

.control
set wr_singlescale
set wr_vecnames
save v(clk32)
option temp=27
tran 0.2n 1.2u
wrdata tempco_27.dat v(clk32)
option temp=-20
tran 0.2n 1.2u
wrdata tempco_cold.dat v(clk32)
option temp=85
tran 0.2n 1.2u
wrdata tempco_hot.dat v(clk32)
.endc
.include bench/cpu.inc
.end
