* Guevo temperature share: DC study of the DAC current over temperature

* SUPPLIES AND IREF
* The same kit PMOS source as the whole-circuit benches, so the share sees a
* reference with a real output conductance over the supply range.
.include bench/supplies.inc

.param bit0=1 bit1=0 bit2=1 bit3=1 bit4=1 bit5=0

* CONTROLS
Ven en_source 0 {vdd}
Ren en_source en 300
Rboost vss boost 300 $ wake boost held off, only the settled state is studied
V0 t0_source 0 {vdd*bit0}
V1 t1_source 0 {vdd*bit1}
V2 t2_source 0 {vdd*bit2}
V3 t3_source 0 {vdd*bit3}
V4 t4_source 0 {vdd*bit4}
V5 t5_source 0 {vdd*bit5}
R0 t0_source t0 300
R1 t1_source t1 300
R2 t2_source t2 300
R3 t3_source t3 300
R4 t4_source t4 300
R5 t5_source t5 300

* MIRROR, SHARE AND DAC
* The rail is held near the ring's 0.93 V; the share's current is read through
* a 0 V source at the iref node.
Vrail rail 0 0.93
Xmirror vdd vss iref en boost vbp nbias guevo_mirror
Vshare iref share_in 0
Xtcomp share_in nbias vss guevo_tcomp
Xdac vdd vss vbp en t0 t1 t2 t3 t4 t5 rail guevo_dac

* SATURATION REPLICA
* signoff renumbers the devices inside the blocks, so Vdsat is read from a copy
* of XMSHARE placed here at the same terminal voltages. bench/tcomp_dc.py
* completes XSHARECOPY with the model and size of XMSHARE in the netlist under
* sign-off.
ESHAREDRAIN share_drain 0 share_in 0 1
ESHAREGATE share_gate 0 nbias 0 1
ESHARESOURCE share_source 0 xtcomp.src 0 1
XSHARECOPY share_drain share_gate share_source vss

* RESISTOR CHECKS
* A copy of XRSHARE at about its operating drop, for its resistance over
* temperature, and a second copy driven by a 1 A AC source for .noise.
Vrtest rtest 0 0.07
XRTEST rtest vss vss sky130_fd_pr__res_high_po w=0.69 l=26
Inoise vss rnoise dc 0 ac 1
XRNOISE rnoise vss vss sky130_fd_pr__res_high_po w=0.69 l=26

.control
set num_threads=1

* AT THE CORNER
op
let vdd0 = v(vdd)
let share_ua = i(vshare) * 1e6
let iref_ua = i(viref) * 1e6
let share_pct = 100 * i(vshare) / i(viref)
let dac_ua = i(vrail) * 1e6
let nbias_v = v(nbias)
let share_source_v = v(xtcomp.src)
let share_margin_v = v(share_in) - v(xtcomp.src) - @m.xsharecopy.msky130_fd_pr__nfet_01v8[vdsat]
echo "share_ua = $&share_ua"
echo "iref_ua = $&iref_ua"
echo "share_pct = $&share_pct"
echo "dac_ua = $&dac_ua"
echo "nbias_v = $&nbias_v"
echo "share_source_v = $&share_source_v"
echo "share_margin_v = $&share_margin_v"

* RESISTOR NOISE
* Thermal noise of the resistor copy against 4kTR at the corner's temperature.
* Each analysis makes a new plot, so values that cross plots are kept in
* variables.
let res_corner = -v(rtest) / i(vrtest)
let kelvin = @r.xrtest.rbody[temp] + 273.15
let thermal = sqrt(4 * 1.380649e-23 * kelvin * res_corner)
set thermal = "$&thermal"
set vdd0 = "$&vdd0"
noise v(rnoise) inoise dec 1 1k 10k
let res_noise_nv = noise1.onoise_spectrum[0] * 1e9
let res_noise_ratio = noise1.onoise_spectrum[0] / $thermal
echo "res_noise_nv = $&res_noise_nv"
echo "res_noise_ratio = $&res_noise_ratio"

* SUPPLY
alterparam vdd = 1.62
reset
op
let share_low = i(vshare)
let dac_low = i(vrail)
set share_low = "$&share_low"
set dac_low = "$&dac_low"
alterparam vdd = 1.98
reset
op
let share_supply_change_pct = 100 * (i(vshare) / $share_low - 1)
let dac_supply_change_pct = 100 * (i(vrail) / $dac_low - 1)
echo "share_supply_change_pct = $&share_supply_change_pct"
echo "dac_supply_change_pct = $&dac_supply_change_pct"
alterparam vdd = $vdd0
reset

* RESISTANCE OVER TEMPERATURE
* The kit's body resistor carries tc1 = 0.514e-3 and tc2 = 1.22e-6 about
* tnom = 30 C (tc1sky130_fd_pr__res_generic_pobody, models_resistors.spice),
* and its head none. ngspice reports both at tnom.
let head = @r.xrtest.rhead[resistance]
let body = @r.xrtest.rbody[resistance]
set head = "$&head"
set body = "$&body"
dc temp -20 85 1
let n = length(i(vrtest))
let t = vector(n) - 20
let res_meas = -v(rtest) / i(vrtest)
let res_model = $head + $body * (1 + 0.514e-3 * (t - 30) + 1.22e-6 * (t - 30) * (t - 30))
let res_cold_kohm = res_meas[0] / 1e3
let res_27_kohm = res_meas[47] / 1e3
let res_hot_kohm = res_meas[n - 1] / 1e3
let res_model_cold_kohm = res_model[0] / 1e3
let res_model_27_kohm = res_model[47] / 1e3
let res_model_hot_kohm = res_model[n - 1] / 1e3
let res_model_error_pct = 100 * vecmax(abs(res_meas / res_model - 1))
echo "res_cold_kohm = $&res_cold_kohm"
echo "res_27_kohm = $&res_27_kohm"
echo "res_hot_kohm = $&res_hot_kohm"
echo "res_model_cold_kohm = $&res_model_cold_kohm"
echo "res_model_27_kohm = $&res_model_27_kohm"
echo "res_model_hot_kohm = $&res_model_hot_kohm"
echo "res_model_error_pct = $&res_model_error_pct"

* DAC CURRENT OVER TEMPERATURE
* Code 29 (the figures without a code) and codes 13 and 42, the held codes of
* the design before the share. Least-squares slope over -20 to 85 C in steps of
* 1 K, over the current at 27 C, and the change at each end against 27 C.
foreach code 13 42 29
  let c = $code
  let b0 = c - 2*floor(c/2)
  let b1 = floor(c/2) - 2*floor(c/4)
  let b2 = floor(c/4) - 2*floor(c/8)
  let b3 = floor(c/8) - 2*floor(c/16)
  let b4 = floor(c/16) - 2*floor(c/32)
  let b5 = floor(c/32) - 2*floor(c/64)
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  alterparam bit2 = $&b2
  alterparam bit3 = $&b3
  alterparam bit4 = $&b4
  alterparam bit5 = $&b5
  reset
  dc temp -20 85 1
  let idac = i(vrail)
  let ishare = i(vshare)
  let n = length(idac)
  let t = vector(n) - 20
  let tm = mean(t)
  let im = mean(idac)
  let sm = mean(ishare)
  let slope = 100 * mean((t - tm) * (idac - im)) / mean((t - tm) * (t - tm)) / idac[47]
  let share_slope = 100 * mean((t - tm) * (ishare - sm)) / mean((t - tm) * (t - tm)) / ishare[47]
  let cold = 100 * (idac[0] / idac[47] - 1)
  let hot = 100 * (idac[n - 1] / idac[47] - 1)
  let dac27 = idac[47] * 1e6
  if c = 29
    echo "dac_slope_pct_per_k = $&slope"
    echo "dac_cold_change_pct = $&cold"
    echo "dac_hot_change_pct = $&hot"
    echo "dac_27_ua = $&dac27"
    echo "share_slope_pct_per_k = $&share_slope"
  else
    echo "dac_slope_code{$code}_pct_per_k = $&slope"
    echo "dac_cold_change_code{$code}_pct = $&cold"
    echo "dac_hot_change_code{$code}_pct = $&hot"
  end
end
.endc
.include bench/cpu.inc
.end
