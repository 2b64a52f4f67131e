* Guevo first search step on transistors, for the tolerance comparison
.options trtol=7
.include spice/guevo_clkgen.spice
.include bench/frame.inc
.include bench/logic.inc

.control
set num_threads=1
* ngspice cuts trtol to 1 in a deck with an XSPICE device, which takes
* about half again as much CPU at the same step cap, so xtrtol restores 7.
set xtrtol=7
save v(vdd) v(clk_out) v(en) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5)
tran 0.2n 10u
let half = v(vdd)[0] / 2
let last = length(time) - 1
let code = (v(t0)[last] gt half) + 2 * (v(t1)[last] gt half) + 4 * (v(t2)[last] gt half)
let code = code + 8 * (v(t3)[last] gt half) + 16 * (v(t4)[last] gt half) + 32 * (v(t5)[last] gt half)
echo "code = $&code"

* FIRST CLK_OUT EDGE AND CODE 32 FREQUENCY
* The reset code and the first trial are both 32, so clk_out runs at code 32
* until the first decision near 9.3 us.
meas tran first_rise when v(clk_out)=$&half rise=1
let first_rise_ns = first_rise * 1e9
echo "first_rise_ns = $&first_rise_ns"
meas tran span trig v(clk_out) val=$&half rise=8 targ v(clk_out) val=$&half rise=136
let code32_mhz = 128 / span / 1e6
echo "code32_mhz = $&code32_mhz"
.endc
.include bench/cpu.inc
.end
