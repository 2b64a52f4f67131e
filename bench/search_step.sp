* Guevo held-code search steps at the deciding codes, for the time-step study
.include spice/guevo_clkgen.spice
.include bench/frame.inc
.include bench/trim_dc.inc

Ven en_unit 0 PWL(0 0 20n 0 20.2n 1)

.control
set num_threads=1
save v(vdd) v(clk32)

* HELD CODE AND THE NEXT CODE UP
* Each code is one wake of 1 us, read as the held-code search reads it. The
* count is left unrounded, since its fraction sets how often the logic's
* window reads either way.
let held = 30
let trial = held
repeat 2
  let bits = floor(trial / 32)
  alter et5 gain = bits
  let bits = floor(trial / 16) - 2 * floor(trial / 32)
  alter et4 gain = bits
  let bits = floor(trial / 8) - 2 * floor(trial / 16)
  alter et3 gain = bits
  let bits = floor(trial / 4) - 2 * floor(trial / 8)
  alter et2 gain = bits
  let bits = floor(trial / 2) - 2 * floor(trial / 4)
  alter et1 gain = bits
  let bits = trial - 2 * floor(trial / 2)
  alter et0 gain = bits
  tran 0.1n 1u
  let half = v(vdd)[0] / 2
  let tclk = -1
  meas tran tclk trig v(clk32) val=$&half rise=9 targ v(clk32) val=$&half rise=17
  let mhz = 8 / tclk / 1e6
  let count = 8 / tclk * 8e-6
  if trial eq held
    echo "held_code = $&trial"
    echo "held_mhz = $&mhz"
    echo "held_count = $&count"
  else
    echo "next_code = $&trial"
    echo "next_mhz = $&mhz"
    echo "next_count = $&count"
  end
  setplot const
  let trial = held + 1
  destroy all
end
.endc
.include bench/cpu.inc
.end
