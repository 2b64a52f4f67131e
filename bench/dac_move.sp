* Guevo DAC charge into the rail at a code move
.options trtol=7
.include spice/guevo_mirror.spice
.include spice/guevo_tcomp.spice
.include spice/guevo_ring.spice
.include spice/guevo_ls.spice

.include bench/supplies.inc

* METHOD
* A first run with the ring at code 32 gives the rail's average over whole ring periods. The second
* run holds the rail at that voltage with a source, steps the code, and takes the charge as the
* integral of the rail current less the ideal step between the settled currents before and after.
.param ring_ohm=1 hold_ohm=1e12 rail_hold=0.9

* ENABLE AND BOOST
Ven en_unit 0 PWL(0 0 20n 0 20.2n 1)
Ben en_drv 0 V = v(vbench) * v(en_unit)
Ren en_drv en 200
Rboost vss boost 200 $ wake boost held off

* TRIM SEQUENCE
* Code 32 until 2.5 us, then 31, 32 at 3.5 us, 30 at 4.5 us, 29 at 5.5 us and 30 at 6.5 us.
Vt0 t0_drv 0 PWL(0 0 2500n 0 2500.2n {vdd} 3500n {vdd} 3500.2n 0 5500n 0 5500.2n {vdd} 6500n {vdd} 6500.2n 0)
Vt1 t1_drv 0 PWL(0 0 2500n 0 2500.2n {vdd} 3500n {vdd} 3500.2n 0 4500n 0 4500.2n {vdd} 5500n {vdd} 5500.2n 0 6500n 0 6500.2n {vdd})
Vt2 t2_drv 0 PWL(0 0 2500n 0 2500.2n {vdd} 3500n {vdd} 3500.2n 0 4500n 0 4500.2n {vdd})
Vt3 t3_drv 0 PWL(0 0 2500n 0 2500.2n {vdd} 3500n {vdd} 3500.2n 0 4500n 0 4500.2n {vdd})
Vt4 t4_drv 0 PWL(0 0 2500n 0 2500.2n {vdd} 3500n {vdd} 3500.2n 0 4500n 0 4500.2n {vdd})
Vt5 t5_drv 0 PWL(0 {vdd} 2500n {vdd} 2500.2n 0 3500n 0 3500.2n {vdd} 4500n {vdd} 4500.2n 0)
Rt0 t0_drv t0 200
Rt1 t1_drv t1 200
Rt2 t2_drv t2 200
Rt3 t3_drv t3 200
Rt4 t4_drv t4 200
Rt5 t5_drv t5 200

* CORE
* The ring and the hold source reach the rail through resistors that the second run swaps.
Xmirror vdd vss iref en boost vbp nbias guevo_mirror
Xtcomp iref nbias vss guevo_tcomp
Xdac vdd vss vbp en t0 t1 t2 t3 t4 t5 rail guevo_dac
Rring rail ring_rail {ring_ohm}
Xring vdd vss ring_rail en tap tap_b guevo_ring
Xls vdd vss en tap tap_b clk32 guevo_ls
Ccount clk32 0 5f
Rhold rail hold {hold_ohm}
Vhold hold 0 {rail_hold}

.control
set num_threads=1

* RING AT CODE 32
save v(rail) v(tap) v(tap_b)
tran 0.2n 1.6u
let ring_begin = -1
let ring_end = -1
let rail_avg = -1
meas tran ring_begin when v(tap)=v(tap_b) rise=1 td=1.0u
meas tran ring_end when v(tap)=v(tap_b) rise=8 td=1.0u
if ring_begin < 0 or ring_end < 0
  echo "the ring made no eight periods after 1 us at code 32"
  quit 1
end
meas tran rail_avg avg v(rail) from=$&ring_begin to=$&ring_end
if rail_avg < 0
  echo "no rail average"
  quit 1
end
echo "rail_hold_v = $&rail_avg"
set rail_value = "$&rail_avg"
destroy all

* RAIL HELD
alterparam ring_ohm = 1e12
alterparam hold_ohm = 1
alterparam rail_hold = $rail_value
reset
save i(vhold)
* The held rail's current rings from one time point to the next under the trapezoidal rule, which
* the integral would take as charge, so this run integrates with gear.
option method=gear
tran 1n 7.4u

* CHARGE OF EACH MOVE
* The ideal step changes at the move's edge to the current averaged over the last 400 ns of the
* 900 ns that follow, and the charge is integrated over those 900 ns. A step at 1.6 us with no
* move gives the method's own floor.
let failed = 0
let moves = vector(5)
let moves[0] = 1.6e-6
let moves[1] = 2.5e-6
let moves[2] = 3.5e-6
let moves[3] = 5.5e-6
let moves[4] = 6.5e-6
let charges = vector(5)
let befores = vector(5)
let afters = vector(5)
let index = 0
foreach slot 0 1 2 3 4
  let edge = moves[index]
  let start = edge - 400e-9
  let settled = edge + 500e-9
  let stop = edge + 900e-9
  let before = 1e30
  let after = 1e30
  let total = 1e30
  meas tran before avg i(vhold) from=$&start to=$&edge
  meas tran after avg i(vhold) from=$&settled to=$&stop
  meas tran total integ i(vhold) from=$&edge to=$&stop
  if before > 1e29 or after > 1e29 or total > 1e29
    let failed = 1
  end
  let charges[index] = (total - after * 900e-9) * 1e15
  let befores[index] = before * 1e6
  let afters[index] = after * 1e6
  let index = index + 1
end
if failed > 0
  echo "a charge measure did not run"
  quit 1
end

let floor_fc = abs(charges[0])
let charge_32_31 = abs(charges[1])
let charge_31_32 = abs(charges[2])
let charge_30_29 = abs(charges[3])
let charge_29_30 = abs(charges[4])
let signed_32_31 = charges[1]
let signed_31_32 = charges[2]
let current_32 = befores[1]
let current_31 = afters[1]
echo "current_32_ua = $&current_32"
echo "current_31_ua = $&current_31"
echo "charge_floor_fc = $&floor_fc"
echo "charge_32_31_signed_fc = $&signed_32_31"
echo "charge_31_32_signed_fc = $&signed_31_32"
echo "charge_32_31_fc = $&charge_32_31"
echo "charge_31_32_fc = $&charge_31_32"
echo "charge_30_29_fc = $&charge_30_29"
echo "charge_29_30_fc = $&charge_29_30"
.endc
.include bench/cpu.inc
.end
