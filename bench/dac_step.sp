* Guevo DAC current steps at the first code and each major carry
.options trtol=7
.include spice/guevo_mirror.spice
.include spice/guevo_tcomp.spice
.include spice/guevo_ring.spice
.include spice/guevo_ls.spice

.include bench/supplies.inc

* ENABLE AND BOOST
Ven en_unit 0 PWL(0 0 20n 0 20.2n 1)
Ben en_drv 0 V = v(vbench) * v(en_unit)
Ren en_drv en 200
Rboost vss boost 200 $ wake boost held off

* TRIM SEQUENCE
* Codes 0 1 2 3 4 7 8 15 16 31 32, the first slot ending at 800 ns and the others 400 ns long.
Vt0 t0_drv 0 PWL(0 0 800n 0 800.2n {vdd} 1200n {vdd} 1200.2n 0 1600n 0 1600.2n {vdd} 2000n {vdd} 2000.2n 0 2400n 0 2400.2n {vdd} 2800n {vdd} 2800.2n 0 3200n 0 3200.2n {vdd} 3600n {vdd} 3600.2n 0 4000n 0 4000.2n {vdd} 4400n {vdd} 4400.2n 0)
Vt1 t1_drv 0 PWL(0 0 1200n 0 1200.2n {vdd} 2000n {vdd} 2000.2n 0 2400n 0 2400.2n {vdd} 2800n {vdd} 2800.2n 0 3200n 0 3200.2n {vdd} 3600n {vdd} 3600.2n 0 4000n 0 4000.2n {vdd} 4400n {vdd} 4400.2n 0)
Vt2 t2_drv 0 PWL(0 0 2000n 0 2000.2n {vdd} 2800n {vdd} 2800.2n 0 3200n 0 3200.2n {vdd} 3600n {vdd} 3600.2n 0 4000n 0 4000.2n {vdd} 4400n {vdd} 4400.2n 0)
Vt3 t3_drv 0 PWL(0 0 2800n 0 2800.2n {vdd} 3600n {vdd} 3600.2n 0 4000n 0 4000.2n {vdd} 4400n {vdd} 4400.2n 0)
Vt4 t4_drv 0 PWL(0 0 3600n 0 3600.2n {vdd} 4400n {vdd} 4400.2n 0)
Vt5 t5_drv 0 PWL(0 0 4400n 0 4400.2n {vdd})
Rt0 t0_drv t0 200
Rt1 t1_drv t1 200
Rt2 t2_drv t2 200
Rt3 t3_drv t3 200
Rt4 t4_drv t4 200
Rt5 t5_drv t5 200

* CORE
* The DAC's current reaches the ring through a 0 V source used as an ammeter.
Xmirror vdd vss iref en boost vbp nbias guevo_mirror
Xtcomp iref nbias vss guevo_tcomp
Xdac vdd vss vbp en t0 t1 t2 t3 t4 t5 rail_dac guevo_dac
Vrail rail_dac rail 0
Xring vdd vss rail en tap tap_b guevo_ring
Xls vdd vss en tap tap_b clk32 guevo_ls
Ccount clk32 0 5f

.control
set num_threads=1
save i(vrail) v(tap) v(tap_b)
tran 0.1n 4.8u

* CURRENT AT EACH CODE
* Each code is averaged between two rising crossings of tap over tap_b in the last 250 ns
* of its slot. A whole number of ring periods cancels the charge that the DAC's own
* capacitance gives to the ring on each edge, which moves a fixed window by up to 1%.
meas tran begin0 when v(tap)=v(tap_b) rise=1 td=550n
meas tran end0 when v(tap)=v(tap_b) rise=1 td=740n
meas tran code0 avg i(vrail) from=$&begin0 to=$&end0
meas tran begin1 when v(tap)=v(tap_b) rise=1 td=950n
meas tran end1 when v(tap)=v(tap_b) rise=1 td=1140n
meas tran code1 avg i(vrail) from=$&begin1 to=$&end1
meas tran begin2 when v(tap)=v(tap_b) rise=1 td=1350n
meas tran end2 when v(tap)=v(tap_b) rise=1 td=1540n
meas tran code2 avg i(vrail) from=$&begin2 to=$&end2
meas tran begin3 when v(tap)=v(tap_b) rise=1 td=1750n
meas tran end3 when v(tap)=v(tap_b) rise=1 td=1940n
meas tran code3 avg i(vrail) from=$&begin3 to=$&end3
meas tran begin4 when v(tap)=v(tap_b) rise=1 td=2150n
meas tran end4 when v(tap)=v(tap_b) rise=1 td=2340n
meas tran code4 avg i(vrail) from=$&begin4 to=$&end4
meas tran begin7 when v(tap)=v(tap_b) rise=1 td=2550n
meas tran end7 when v(tap)=v(tap_b) rise=1 td=2740n
meas tran code7 avg i(vrail) from=$&begin7 to=$&end7
meas tran begin8 when v(tap)=v(tap_b) rise=1 td=2950n
meas tran end8 when v(tap)=v(tap_b) rise=1 td=3140n
meas tran code8 avg i(vrail) from=$&begin8 to=$&end8
meas tran begin15 when v(tap)=v(tap_b) rise=1 td=3350n
meas tran end15 when v(tap)=v(tap_b) rise=1 td=3540n
meas tran code15 avg i(vrail) from=$&begin15 to=$&end15
meas tran begin16 when v(tap)=v(tap_b) rise=1 td=3750n
meas tran end16 when v(tap)=v(tap_b) rise=1 td=3940n
meas tran code16 avg i(vrail) from=$&begin16 to=$&end16
meas tran begin31 when v(tap)=v(tap_b) rise=1 td=4150n
meas tran end31 when v(tap)=v(tap_b) rise=1 td=4340n
meas tran code31 avg i(vrail) from=$&begin31 to=$&end31
meas tran begin32 when v(tap)=v(tap_b) rise=1 td=4550n
meas tran end32 when v(tap)=v(tap_b) rise=1 td=4740n
meas tran code32 avg i(vrail) from=$&begin32 to=$&end32

* STEPS
let step_0_1 = 100 * (code1 - code0) / code0
let step_1_2 = 100 * (code2 - code1) / code1
let step_3_4 = 100 * (code4 - code3) / code3
let step_7_8 = 100 * (code8 - code7) / code7
let step_15_16 = 100 * (code16 - code15) / code15
let step_31_32 = 100 * (code32 - code31) / code31
let steps = vector(6)
let steps[0] = step_0_1
let steps[1] = step_1_2
let steps[2] = step_3_4
let steps[3] = step_7_8
let steps[4] = step_15_16
let steps[5] = step_31_32
let step_min = vecmin(steps)
let code0_ua = code0 * 1e6
let code32_ua = code32 * 1e6
echo "code0_ua = $&code0_ua"
echo "code32_ua = $&code32_ua"
echo "step_0_1_pct = $&step_0_1"
echo "step_1_2_pct = $&step_1_2"
echo "step_3_4_pct = $&step_3_4"
echo "step_7_8_pct = $&step_7_8"
echo "step_15_16_pct = $&step_15_16"
echo "step_31_32_pct = $&step_31_32"
echo "step_min_pct = $&step_min"
.endc
.include bench/cpu.inc
.end
