* Guevo ring rail at 32 MHz, extracted ring on the DAC and level shifter
.options trtol=7
.include spice/guevo_mirror.spice
.include spice/guevo_tcomp.spice
.include spice/guevo_dac.spice
.include spice/guevo_ls.spice

.include bench/supplies.inc

* ENABLE
Ven en_unit 0 PWL(0 0 20n 0 20.2n 1)
Ben en_drv 0 V = v(vdd) * v(en_unit)
Ren en_drv en 200

* TRIM STEPS
* Codes 20, 24, 28, 32 and 36, each held for 600 ns after a first slot of 1 us.
Vt0 t0_unit 0 PWL(0 0)
Vt1 t1_unit 0 PWL(0 0)
Vt2 t2_unit 0 PWL(0 1 1020n 1 1020.2n 0 1620n 0 1620.2n 1 2220n 1 2220.2n 0 2820n 0 2820.2n 1)
Vt3 t3_unit 0 PWL(0 0 1020n 0 1020.2n 1 2220n 1 2220.2n 0)
Vt4 t4_unit 0 PWL(0 1 2220n 1 2220.2n 0)
Vt5 t5_unit 0 PWL(0 0 2220n 0 2220.2n 1)
Bt0 t0_drv 0 V = v(vdd) * v(t0_unit)
Bt1 t1_drv 0 V = v(vdd) * v(t1_unit)
Bt2 t2_drv 0 V = v(vdd) * v(t2_unit)
Bt3 t3_drv 0 V = v(vdd) * v(t3_unit)
Bt4 t4_drv 0 V = v(vdd) * v(t4_unit)
Bt5 t5_drv 0 V = v(vdd) * v(t5_unit)
Rt0 t0_drv t0 200
Rt1 t1_drv t1 200
Rt2 t2_drv t2 200
Rt3 t3_drv t3 200
Rt4 t4_drv t4 200
Rt5 t5_drv t5 200

* BLOCKS
* The wake boost is held off, since only the settled rail is measured.
Xmirror vdd vss iref en vss vbp nbias guevo_mirror
Xtcomp iref nbias vss guevo_tcomp
Xdac vdd vss vbp en t0 t1 t2 t3 t4 t5 rail guevo_dac
Xdut vdd vss rail en tap tap_b guevo_ring
Xls vdd vss en tap tap_b clk32 guevo_ls
Cclk32 clk32 vss 30f $ seven kit flip-flop clocks, the counter and the route

.control
set num_threads=1
save v(clk32) v(rail) v(vdd)
tran 0.1n 3.42u

* TEN CLK32 PERIODS PER CODE
let half = v(vdd)[0] / 2
meas tran a20 when v(clk32)=$&half rise=1 td=700n
meas tran b20 when v(clk32)=$&half rise=11 td=700n
meas tran a24 when v(clk32)=$&half rise=1 td=1270n
meas tran b24 when v(clk32)=$&half rise=11 td=1270n
meas tran a28 when v(clk32)=$&half rise=1 td=1870n
meas tran b28 when v(clk32)=$&half rise=11 td=1870n
meas tran a32 when v(clk32)=$&half rise=1 td=2470n
meas tran b32 when v(clk32)=$&half rise=11 td=2470n
meas tran a36 when v(clk32)=$&half rise=1 td=3070n
meas tran b36 when v(clk32)=$&half rise=11 td=3070n

* RAIL OVER THE SAME PERIODS
meas tran r20 avg v(rail) from=$&a20 to=$&b20
meas tran r24 avg v(rail) from=$&a24 to=$&b24
meas tran r28 avg v(rail) from=$&a28 to=$&b28
meas tran r32 avg v(rail) from=$&a32 to=$&b32
meas tran r36 avg v(rail) from=$&a36 to=$&b36

let code20_mhz = 10 / (b20 - a20) / 1e6
let code24_mhz = 10 / (b24 - a24) / 1e6
let code28_mhz = 10 / (b28 - a28) / 1e6
let code32_mhz = 10 / (b32 - a32) / 1e6
let code36_mhz = 10 / (b36 - a36) / 1e6
let code20_rail_v = r20
let code24_rail_v = r24
let code28_rail_v = r28
let code32_rail_v = r32
let code36_rail_v = r36
print code20_mhz code24_mhz code28_mhz code32_mhz code36_mhz
print code20_rail_v code24_rail_v code28_rail_v code32_rail_v code36_rail_v

* INTERPOLATION TO 32 MHZ
let found = 0
if code20_mhz lt 32
  if code24_mhz ge 32
    let rail_v = r20 + (r24 - r20) * (32 - code20_mhz) / (code24_mhz - code20_mhz)
    let found = 1
  end
end
if code24_mhz lt 32
  if code28_mhz ge 32
    let rail_v = r24 + (r28 - r24) * (32 - code24_mhz) / (code28_mhz - code24_mhz)
    let found = 1
  end
end
if code28_mhz lt 32
  if code32_mhz ge 32
    let rail_v = r28 + (r32 - r28) * (32 - code28_mhz) / (code32_mhz - code28_mhz)
    let found = 1
  end
end
if code32_mhz lt 32
  if code36_mhz ge 32
    let rail_v = r32 + (r36 - r32) * (32 - code32_mhz) / (code36_mhz - code32_mhz)
    let found = 1
  end
end
if found eq 1
  print rail_v
else
  echo "error: no two codes bracket 32 MHz"
end
.endc
.include bench/cpu.inc
.end
