* Guevo DAC current: the netlist under simulation against Magic's extraction

* SUPPLIES AND IREF
* Each copy of the bias has its own kit PMOS source, so neither loads the other.
.include bench/supplies.inc
XPsrcdrawn iref_src_drawn iref_gate vbench vbench sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Virefdrawn iref_src_drawn iref_drawn 0
Cpindrawn iref_drawn 0 0.2p

* CONTROLS
.include bench/trim_dc.inc
Ven en_source 0 {vdd}
Ren en_source en 300
Rboost vss boost 300 $ wake boost held off, only the settled state is compared

* UNDER SIMULATION
* The DAC netlist that the whole-circuit benches simulate, rail held near the
* ring's 0.93 V.
Vrail rail 0 0.93
Xmirror vdd vss iref en boost vbp nbias guevo_mirror
Xtcomp iref nbias vss guevo_tcomp
Xdac vdd vss vbp en t0 t1 t2 t3 t4 t5 rail guevo_dac

* AS DRAWN
* Magic's netlist of the DAC, one device a unit, under the name guevo_dac_drawn
* (bench/dac_netlist.py appends it), with its own mirror and share.
Vraildrawn rail_drawn 0 0.93
Xmirrordrawn vdd vss iref_drawn en boost vbp_drawn nbias_drawn guevo_mirror
Xtcompdrawn iref_drawn nbias_drawn vss guevo_tcomp
Xdacdrawn vdd vss vbp_drawn en t0 t1 t2 t3 t4 t5 rail_drawn guevo_dac_drawn

.control
set num_threads=1
foreach code 0 32 63
  let c = $code
  let b0 = c - 2*floor(c/2)
  let b1 = floor(c/2) - 2*floor(c/4)
  let b2 = floor(c/4) - 2*floor(c/8)
  let b3 = floor(c/8) - 2*floor(c/16)
  let b4 = floor(c/16) - 2*floor(c/32)
  let b5 = floor(c/32) - 2*floor(c/64)
  alter et0 gain = $&b0
  alter et1 gain = $&b1
  alter et2 gain = $&b2
  alter et3 gain = $&b3
  alter et4 gain = $&b4
  alter et5 gain = $&b5
  * A failed op would leave the last code's plot in place, so every plot goes
  * first and a missing figure fails the bench.
  destroy all
  op
  let simulated = i(vrail) * 1e6
  let drawn = i(vraildrawn) * 1e6
  echo "simulated_code{$code}_ua = $&simulated"
  echo "drawn_code{$code}_ua = $&drawn"
end
.endc
.include bench/cpu.inc
.end
