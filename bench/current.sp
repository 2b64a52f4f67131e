* Guevo enabled current at full-scale code
.options trtol=7
.include spice/guevo_clkgen.spice
.include bench/frame.inc
.include bench/trim_dc.inc

Ven en_unit 0 PWL(0 0 20n 0 20.2n 1)

.control
set num_threads=1
save v(clk_out) v(clk32) i(vdd) i(viref)
alter et0 gain = 1
alter et1 gain = 1
alter et2 gain = 1
alter et3 gain = 1
alter et4 gain = 1
alter et5 gain = 1
tran 0.2n 2u
meas tran supply_avg avg i(vdd) from=1.2u to=2u
meas tran pin_avg avg i(viref) from=1.2u to=2u
let total = (-supply_avg + pin_avg) * 1e6
echo "enabled_ua = $&total"
set wr_singlescale
set wr_vecnames
wrdata current.dat v(clk_out)
.endc
.include bench/cpu.inc
.end
