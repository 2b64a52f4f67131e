* Guevo frequency range at codes 0 and 63
.options trtol=7
.include spice/guevo_clkgen.spice
.include bench/frame.inc
.include bench/trim_dc.inc

Ven en_unit 0 PWL(0 0 20n 0 20.2n 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk32) v(clk_out)
tran 0.2n 1.5u
wrdata range_code0.dat v(clk32)
alter et0 gain = 1
alter et1 gain = 1
alter et2 gain = 1
alter et3 gain = 1
alter et4 gain = 1
alter et5 gain = 1
tran 0.2n 1.5u
wrdata range_code63.dat v(clk32)
.endc
.include bench/cpu.inc
.end
