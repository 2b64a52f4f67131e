.control
* HELD-CODE SEARCH
* The same six steps as the logic, on the transistors. Each step wakes the
* macro from power-down. The search state lives in the const plot, so each
* step's plot can be dropped, and the held code stays on the trim inputs for
* the runs that follow.
* A bit is kept on the logic's rule, a count of at most 256 clk32 cycles in
* 8 us. The count is the one the logic reads most often at that frequency,
* f x 8 us rounded, because its window opens at any phase of clk32.
* Each step runs 0.9 us. The 17th clk32 rise comes at 0.72 us at code 16 and
* 0.83 us at code 0 at ss, -20 C, 1.62 V, the slowest corner of the sign-off.
* A step without a 17th clk32 rise cannot count, and its bit would be kept
* as if the ring were slow, so the run stops there with exit code 1 and
* prints no figures (DR21).
set num_threads=1
let code = 0
let weight = 32
repeat 6
  let trial = code + weight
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
  tran 0.2n 0.9u
  let half = v(vdd)[0] / 2
  let tclk = -1
  meas tran tclk trig v(clk32) val=$&half rise=9 targ v(clk32) val=$&half rise=17
  if tclk > 0
    let fclk = 8 / tclk
  else
    echo "search step at code $&trial: no 17th clk32 rise, so the step cannot count"
    quit 1
  end
  let count = floor(fclk * 8e-6 + 0.5)
  echo "search step at code $&trial: clk32 $&fclk Hz, count $&count"
  if count <= 256
    setplot const
    let code = trial
  else
    setplot const
  end
  let weight = floor(weight / 2)
  destroy all
end
echo "held_code = $&code"
let bits = floor(code / 32)
alter et5 gain = bits
let bits = floor(code / 16) - 2 * floor(code / 32)
alter et4 gain = bits
let bits = floor(code / 8) - 2 * floor(code / 16)
alter et3 gain = bits
let bits = floor(code / 4) - 2 * floor(code / 8)
alter et2 gain = bits
let bits = floor(code / 2) - 2 * floor(code / 4)
alter et1 gain = bits
let bits = code - 2 * floor(code / 2)
alter et0 gain = bits
.endc
