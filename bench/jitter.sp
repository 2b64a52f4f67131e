* Guevo period jitter estimate from one ring stage's noise at the held code
.include spice/guevo_clkgen.spice
.include bench/frame.inc
.include bench/trim_dc.inc

Ven en_unit 0 PWL(0 0 20n 0 20.2n 1)

* STAGE UNDER NOISE
* A ring stage with the fingers and junctions of the extracted core, apart from
* the macro. Its output is held at mid-rail and its input at the rail that turns
* on the device doing the transition, so Vsense carries that device's noise
* current and Hsense reads it out at 1 V per A. The sizes are copies of the
* ring's stage devices and must follow them when the ring is resized.
.param stage_rail=0.9 mid=0.45
Vstage_rail stage_rail 0 {stage_rail}
Vstage_in stage_in 0 0 ac 1
XSN stage_out stage_in 0 0 sky130_fd_pr__nfet_01v8 W=16.36 L=0.27 nf=4 ad=2.3722 as=3.5583 pd=17.52 ps=26.28
XSP stage_out stage_in stage_rail stage_rail sky130_fd_pr__pfet_01v8 W=37.6 L=0.27 nf=8 ad=5.452 as=6.815 pd=39.92 ps=49.9
Vsense stage_out stage_hold 0
Vhold stage_hold 0 {mid}
Hsense noise_out 0 Vsense 1

* NODE CAPACITANCE
* One ring node at mid-rail: the driving stage's drains, the next stage, the
* tap inverter copy and a level shifter input copy. The extracted wiring (about
* 20 fF a node) is left out, which makes the estimate pessimistic.
Vprobe node 0 {mid} ac 0
XDRN node drive_in 0 0 sky130_fd_pr__nfet_01v8 W=16.36 L=0.27 nf=4 ad=2.3722 as=3.5583 pd=17.52 ps=26.28
XDRP node drive_in stage_rail stage_rail sky130_fd_pr__pfet_01v8 W=37.6 L=0.27 nf=8 ad=5.452 as=6.815 pd=39.92 ps=49.9
Vdrive_in drive_in 0 0
XNXN next node 0 0 sky130_fd_pr__nfet_01v8 W=16.36 L=0.27 nf=4 ad=2.3722 as=3.5583 pd=17.52 ps=26.28
XNXP next node stage_rail stage_rail sky130_fd_pr__pfet_01v8 W=37.6 L=0.27 nf=8 ad=5.452 as=6.815 pd=39.92 ps=49.9
Vnext next 0 {mid}
XTAPN tap_copy node 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTAPP tap_copy node stage_rail stage_rail sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLSB 0 tap_copy 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLSA 0 node 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.include bench/search.inc

.control
* RING AT THE HELD CODE
set num_threads=1
save v(vdd) v(clk32) v(xdut.tap) v(xdut.rail)
tran 0.1n 1.6u
let half = v(vdd)[0] / 2
meas tran clk32_span trig v(clk32) val=$&half rise=15 targ v(clk32) val=$&half rise=45
meas tran rail avg v(xdut.rail) from=0.8u to=1.6u
let low = 0.4 * rail
let high = 0.6 * rail
meas tran rise_span trig v(xdut.tap) val=$&low rise=40 targ v(xdut.tap) val=$&high rise=40
meas tran fall_span trig v(xdut.tap) val=$&high fall=40 targ v(xdut.tap) val=$&low fall=40
let clk32_mhz = 30e-6 / clk32_span
let slew_rise = 0.2 * rail / rise_span
let slew_fall = 0.2 * rail / fall_span
let slew_rise_v_per_ns = slew_rise * 1e-9
let slew_fall_v_per_ns = slew_fall * 1e-9
echo "clk32_mhz = $&clk32_mhz"
echo "rail_v = $&rail"
echo "slew_rise_v_per_ns = $&slew_rise_v_per_ns"
echo "slew_fall_v_per_ns = $&slew_fall_v_per_ns"
set rail_value = "$&rail"
set rise_value = "$&slew_rise"
set fall_value = "$&slew_fall"
let mid = rail / 2
set mid_value = "$&mid"

* STAGE AT THAT RAIL
save all
alter vstage_rail dc = $rail_value
alter vhold dc = $mid_value
alter vprobe dc = $mid_value
alter vnext dc = $mid_value

* NODE CAPACITANCE
alter vprobe acmag = 1
alter vstage_in acmag = 0
ac lin 1 32meg 32meg
let node_cap = abs(imag(i(vprobe))) / (2 * pi * 32e6)
let node_cap_ff = node_cap * 1e15
echo "node_cap_ff = $&node_cap_ff"
set cap_value = "$&node_cap"

* NOISE CURRENTS
* Read at 320 MHz, far above the flicker corner. Flicker moves the delay slowly
* and belongs to long-term jitter, not to one period.
alter vprobe acmag = 0
alter vstage_in acmag = 1
noise v(noise_out) vstage_in lin 1 320meg 320meg
let noise_rise = onoise_spectrum
set noise_rise_value = "$&noise_rise"
alter vstage_in dc = $rail_value
noise v(noise_out) vstage_in lin 1 320meg 320meg
let noise_fall = onoise_spectrum
set noise_fall_value = "$&noise_fall"
let noise_rise_pa_rthz = $noise_rise_value * 1e12
let noise_fall_pa_rthz = $noise_fall_value * 1e12
echo "noise_rise_pa_rthz = $&noise_rise_pa_rthz"
echo "noise_fall_pa_rthz = $&noise_fall_pa_rthz"

* JITTER
* The node integrates the noise current over its transit, taken as the rail
* over the mid-rail slew, and the crossing moves by that charge over C times the
* slew. Each clk32 period holds 7 rising and 7 falling crossings, and a clk_out
* period twice as many, all taken as independent.
let stages = 7
let transit_rise = $rail_value / $rise_value
let transit_fall = $rail_value / $fall_value
let charge_rise = sqrt($noise_rise_value^2 / 2 * transit_rise)
let charge_fall = sqrt($noise_fall_value^2 / 2 * transit_fall)
let node_noise_rise_uv = charge_rise / $cap_value * 1e6
let node_noise_fall_uv = charge_fall / $cap_value * 1e6
let crossing_rise = charge_rise / ($cap_value * $rise_value)
let crossing_fall = charge_fall / ($cap_value * $fall_value)
let crossing_rise_ps = crossing_rise * 1e12
let crossing_fall_ps = crossing_fall * 1e12
let clk32_jitter_ps = sqrt(stages * (crossing_rise_ps^2 + crossing_fall_ps^2))
let period_jitter_ps = sqrt(2) * clk32_jitter_ps
echo "node_noise_rise_uv = $&node_noise_rise_uv"
echo "node_noise_fall_uv = $&node_noise_fall_uv"
echo "crossing_rise_ps = $&crossing_rise_ps"
echo "crossing_fall_ps = $&crossing_fall_ps"
echo "clk32_jitter_ps = $&clk32_jitter_ps"
echo "period_jitter_ps = $&period_jitter_ps"
.endc
.include bench/cpu.inc
.end
