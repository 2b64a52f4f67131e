* Guevo wake at the held code, with short en-low pulses
.options trtol=7
.include spice/guevo_clkgen.spice
.include bench/frame.inc
.include bench/trim_dc.inc

* EN
* One clean wake, then en-low pulses of 10, 25, 50, 100 and 300 ns while running.
Ven en_unit 0 PWL(0 0 20n 0 20.2n 1 900n 1 900.2n 0 910n 0 910.2n 1 1900n 1 1900.2n 0 1925n 0 1925.2n 1
+ 2900n 1 2900.2n 0 2950n 0 2950.2n 1 3900n 1 3900.2n 0 4000n 0 4000.2n 1 4900n 1 4900.2n 0 5200n 0
+ 5200.2n 1)

.include bench/search.inc

.control
set wr_singlescale
set wr_vecnames
save v(clk_out)
tran 0.2n 6.4u
wrdata wake.dat v(clk_out)
.endc
.include bench/cpu.inc
.end
