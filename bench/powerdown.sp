* Guevo power-down current after a stop from running
.options trtol=7
.include spice/guevo_clkgen.spice
.include bench/frame.inc
.include bench/trim_dc.inc

Ven en_unit 0 PWL(0 0 20n 0 20.2n 1 1u 1 1.0002u 0)

.control
set num_threads=1
save v(clk_out) v(iref) i(vdd) i(viref)
alter et5 gain = 1
tran 0.2n 4u
meas tran supply_avg avg i(vdd) from=3.5u to=4u
meas tran pin_avg avg i(viref) from=3.5u to=4u
meas tran iref_end find v(iref) at=4u
let total = (abs(supply_avg) + abs(pin_avg)) * 1e6
echo "current_ua = $&total"
echo "iref_v = $&iref_end"
set wr_singlescale
set wr_vecnames
wrdata powerdown.dat v(clk_out)
.endc
.include bench/cpu.inc
.end
