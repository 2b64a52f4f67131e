* Mirror and DAC headroom over the supply range, rail at 1.17 V
.options trtol=7
.include spice/guevo_mirror.spice
.include spice/guevo_dac.spice
.include spice/guevo_tcomp.spice

.param bit0=1 bit1=1 bit2=1 bit3=1 bit4=1 bit5=1

* REFERENCE
* iref comes from a kit PMOS mirror on its own supply, so the macro's supply current can be read alone.
Vref ref_supply 0 {vdd}
Iref ref_gate 0 10u
XREFDIODE ref_gate ref_gate ref_supply ref_supply sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XREFOUT ref_out ref_gate ref_supply ref_supply sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vpin ref_out iref 0
Cpin iref 0 0.2p

* CONTROLS
Vdd vdd 0 {vdd}
Ven en_source 0 {vdd}
Ren en_source en 300
Vboost boost_source 0 0
Rboost boost_source boost 300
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
Vrail rail 0 1.17
XMIRROR vdd 0 iref en boost vbp nbias guevo_mirror
XTCOMP iref nbias 0 guevo_tcomp
XDAC vdd 0 vbp en t0 t1 t2 t3 t4 t5 rail guevo_dac

* SATURATION REPLICAS
* signoff renumbers the devices inside the blocks, so Vdsat is read from copies placed here at the same terminal voltages.
* They must follow the sizes of XMOUTCAS1, XMOUT1 and one unit of the 32-unit leg (XLEG5_1 to XLEG5_32).
ECASGATE cas_gate 0 xmirror.cascode 0 1
ECASDRAIN cas_drain 0 vbp 0 1
ECASSOURCE cas_source 0 xmirror.out_mid 0 1
XCASCOPY cas_drain cas_gate cas_source 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
ELOWGATE low_gate 0 nbias 0 1
XLOWCOPY cas_source low_gate 0 0 sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
ELEGDRAIN leg_drain 0 xdac.leg5 0 1
XLEGCOPY leg_drain vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
set num_threads=1
set worst_change = 0

* CODES AT BOTH ENDS OF THE SUPPLY RANGE
foreach code 0 31 32 63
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

  alterparam vdd = 1.98
  reset
  op
  let current = i(vrail)*1e6
  set high = "$&current"
  echo "dac_code{$code}_1v98_ua = $&current"

  alterparam vdd = 1.62
  reset
  op
  let current = i(vrail)*1e6
  echo "dac_code{$code}_1v62_ua = $&current"
  let change = abs($high/current - 1)*100
  if change > $worst_change
    set worst_change = "$&change"
  end
end
echo "dac_supply_change_pct = $worst_change"

* MARGINS AT 1.62 V, CODE 63
let vbp_v = v(vbp)
let mirror_margin_v = v(vbp) - v(xmirror.out_mid) - @m.xcascopy.msky130_fd_pr__nfet_01v8[vdsat]
let mirror_lower_margin_v = v(xmirror.out_mid) - @m.xlowcopy.msky130_fd_pr__nfet_01v8[vdsat]
let leg32_margin_v = v(vdd) - v(xdac.leg5) - abs(@m.xlegcopy.msky130_fd_pr__pfet_01v8[vdsat])
echo "vbp_v = $&vbp_v"
echo "mirror_margin_v = $&mirror_margin_v"
echo "mirror_lower_margin_v = $&mirror_lower_margin_v"
echo "leg32_margin_v = $&leg32_margin_v"
.endc
.include bench/cpu.inc
.end
