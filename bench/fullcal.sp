* Guevo whole search on transistors with the calibration logic in d_cosim
.options trtol=7
.include spice/guevo_clkgen.spice
.include bench/frame.inc
.include bench/logic.inc

.control
set num_threads=1
* ngspice cuts trtol to 1 in a deck with an XSPICE device, which takes
* about half again as much CPU at the same step cap, so xtrtol restores 7.
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(vdd) v(clk_out) v(cal_start) v(cal_done) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5)
tran 0.2n 58u
let half = v(vdd)[0] / 2
let last = length(time) - 1
let code = (v(t0)[last] gt half) + 2 * (v(t1)[last] gt half) + 4 * (v(t2)[last] gt half)
let code = code + 8 * (v(t3)[last] gt half) + 16 * (v(t4)[last] gt half) + 32 * (v(t5)[last] gt half)
echo "code = $&code"
wrdata fullcal.dat v(clk_out) v(cal_start) v(cal_done)
.endc
.include bench/cpu.inc
.end
