* Level shifter swing from the ring at code 0
.options trtol=7
.include spice/guevo_mirror.spice
.include spice/guevo_tcomp.spice
.include spice/guevo_dac.spice
.include spice/guevo_ring.spice

.include bench/supplies.inc

* ENABLE AND TRIM INPUTS
Ven en_drv 0 PWL(0 0 20n 0 20.2n {vdd})
Ren en_drv en 200
Rt0 t0 vss 200
Rt1 t1 vss 200
Rt2 t2 vss 200
Rt3 t3 vss 200
Rt4 t4 vss 200
Rt5 t5 vss 200

* ANALOG CORE
Xmirror vdd vss iref en boost vbp nbias guevo_mirror
Xtcomp iref nbias vss guevo_tcomp
Xdac vdd vss vbp en t0 t1 t2 t3 t4 t5 rail guevo_dac
Xring vdd vss rail en tap tap_b guevo_ring
Xdut vdd vss en tap tap_b clk32 guevo_ls
Cw_vbp vbp vss 20f
Cw_rail rail vss 15f

* WAKE BOOST
* The boost ends at the first clk32 edge, as in the clock generator, so the
* ring starts on the same rail ramp as in the macro.
Xboost start1 en vss vss vdd vdd boost sky130_fd_sc_hd__and2b_1
Cw_boost boost vss 3f

* CLK32 LOAD
* The clock generator's flip-flops on clk32, with their data and reset pins
* wired so that each one toggles or shifts as it does in the macro.
Xgo clk32 en en vss vss vdd vdd go sky130_fd_sc_hd__dfrtn_1
Xstart1 clk32 vdd en vss vss vdd vdd start1 sky130_fd_sc_hd__dfrtp_1
Xstart2 clk32 start1 en vss vss vdd vdd start2 sky130_fd_sc_hd__dfrtp_1
Xstart3 clk32 start2 en vss vss vdd vdd start3 sky130_fd_sc_hd__dfrtp_1
Xstart4 clk32 start3 en vss vss vdd vdd start4 sky130_fd_sc_hd__dfrtp_1
Xstart5 clk32 start4 en vss vss vdd vdd run sky130_fd_sc_hd__dfrtn_1
Xdiv clk32 div_qb run vss vss vdd vdd div_q div_qb sky130_fd_sc_hd__dfrbp_1
Cw_clk32 clk32 vss 12f
Ccount clk32 vss 5f

.control
set num_threads=1
save v(clk32) v(tap) v(tap_b) v(vdd)
tran 0.1n 1.5u

* PERIOD SWING
* Each ring period runs from one rising zero crossing of tap - tap_b to the
* next, so the windows do not depend on the clk32 levels being judged.
let t = time
let c = v(clk32)
let a = v(tap)
let d = v(tap) - v(tap_b)
let n = length(t)
let supply = v(vdd)[n - 1]
let i = 1
let open = 0
let high = 0
let low = 0
let least = 1e9
let tap_high = 0
let tap_low = 0
let tap_least = 1e9
let periods = 0
while i lt n
  if d[i - 1] lt 0 & d[i] ge 0 & t[i] ge 0.5u
    if open
      if high - low lt least
        let least = high - low
      end
      if tap_high - tap_low lt tap_least
        let tap_least = tap_high - tap_low
      end
      let periods = periods + 1
    end
    let open = 1
    let high = c[i]
    let low = c[i]
    let tap_high = a[i]
    let tap_low = a[i]
  end
  if c[i] gt high
    let high = c[i]
  end
  if c[i] lt low
    let low = c[i]
  end
  if a[i] gt tap_high
    let tap_high = a[i]
  end
  if a[i] lt tap_low
    let tap_low = a[i]
  end
  let i = i + 1
end

* RESULT
* A ring that has not started gives no period to judge, and the figure is
* then left out, which fails the row.
if periods lt 10
  echo "error: only $&periods ring periods between 0.5 us and 1.5 us"
else
  let swing_pct = least / supply * 100
  echo "swing_pct = $&swing_pct"
  echo "tap_swing_v = $&tap_least"
  echo "periods = $&periods"
end
.endc
.include bench/cpu.inc
.end
