Guevo calibration logic in d_cosim, smoke test

.param vdd=1.8
.param t31=32.258n
.param t40=25n

* LOGIC

* The path is relative, so the deck runs from the project root.
.model guevo_cal_logic d_cosim simulation="./build/cosim/guevo_cal_cosim.so" delay=300p

Acal [d_preset d_seed4 d_seed3 d_seed2 d_seed1 d_seed0 d_hold d_start d_en d_rst_n d_clk32 d_ref]
+ [d_searching d_done d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0] guevo_cal_logic

* BRIDGES

.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

Ain [preset seed4 seed3 seed2 seed1 seed0 hold start en rst_n clk32 ref]
+ [d_preset d_seed4 d_seed3 d_seed2 d_seed1 d_seed0 d_hold d_start d_en d_rst_n d_clk32 d_ref] logic_in
Aout [d_searching d_done d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0]
+ [searching done trim5 trim4 trim3 trim2 trim1 trim0] logic_out

* STIMULUS

* Three runs: a search at 31 MHz, a search at 40 MHz after a reset, and a
* sixth step preset to 43 at 40 MHz.
Vref ref_src 0 PULSE(0 {vdd} 0 2n 2n 123n 250n)
Vrst rst_src 0 PWL(0 0 600n 0 602n {vdd} 70.1u {vdd} 70.102u 0 70.6u 0 70.602u {vdd})
Ven en_src 0 PWL(0 0 1.1u 0 1.102u {vdd})
Vstart start_src 0 PWL(0 0 2.1u 0 2.102u {vdd} 3.1u {vdd} 3.102u 0
+ 72.1u 0 72.102u {vdd} 73.1u {vdd} 73.102u 0)
Vhold hold_src 0 0
Vpreset preset_src 0 PWL(0 0 140.1u 0 140.102u {vdd} 141.1u {vdd} 141.102u 0)
Vseed4 seed4 0 {vdd}
Vseed3 seed3 0 0
Vseed2 seed2 0 {vdd}
Vseed1 seed1 0 0
Vseed0 seed0 0 {vdd}

Rref ref_src ref 300
Rrst rst_src rst_n 300
Ren en_src en 300
Rstart start_src start 300
Rhold hold_src hold 300
Rpreset preset_src preset 300
Cref ref 0 5f
Crst rst_n 0 5f
Cen en 0 5f
Cstart start 0 5f
Chold hold 0 5f
Cpreset preset 0 5f

* The ring is an ideal clock, 31 MHz in the first run and 40 MHz later.
V31 clk31 0 PULSE(0 {vdd} 7n 100p 100p {t31/2-100p} {t31})
V40 clk40 0 PULSE(0 {vdd} 7n 100p 100p {t40/2-100p} {t40})
Bclk clk32 0 V = time < 68u ? v(clk31) : v(clk40)

* Weighted sum of the trim bits for the measurements
Bcode code 0 V = (32*v(trim5) + 16*v(trim4) + 8*v(trim3) + 4*v(trim2) + 2*v(trim1) + v(trim0)) / {vdd}

.control
set num_threads=1
save code done searching start preset
tran 1n 160u

* A failed measure leaves its vector alone, so every vector starts at -1
* and the checks below fail on it.
foreach name start_31 done_31 reset_code code_31 flag_31 start_40 end_40 trial_40 code_40 flag_40 release_43 end_43 trial_43 code_43 flag_43
  let $name = -1
end

* 31 MHZ SEARCH
meas tran start_31 when v(start)=0.9 rise=1
meas tran done_31 when v(done)=0.9 rise=1
meas tran reset_code find v(code) at=400n
meas tran code_31 find v(code) at=65u
meas tran flag_31 find v(done) at=65u

* 40 MHZ SEARCH
meas tran start_40 when v(start)=0.9 rise=2
meas tran end_40 when v(searching)=0.9 fall=2
meas tran trial_40 find v(code) at=122u
meas tran code_40 find v(code) at=135u
meas tran flag_40 find v(done) at=135u

* PRESET SIXTH STEP
meas tran release_43 when v(preset)=0.9 fall=1
meas tran end_43 when v(searching)=0.9 fall=3
meas tran trial_43 find v(code) at=145u
meas tran code_43 find v(code) at=155u
meas tran flag_43 find v(done) at=155u

let done_31_us = (done_31 - start_31) * 1e6
let end_40_us = (end_40 - start_40) * 1e6
let end_43_us = (end_43 - release_43) * 1e6

let failures = 0
if abs(reset_code - 32) gt 0.1
  let failures = failures + 1
end
if abs(code_31 - 63) gt 0.1 | flag_31 lt 0.9 | start_31 lt 0 | done_31 lt 0 | done_31_us gt 60
  let failures = failures + 1
end
if abs(trial_40 - 1) gt 0.1 | abs(code_40 - 32) gt 0.1 | flag_40 lt -0.1 | flag_40 gt 0.9
  let failures = failures + 1
end
if start_40 lt 0 | end_40 lt 0 | end_40_us gt 60
  let failures = failures + 1
end
if abs(trial_43 - 43) gt 0.1 | abs(code_43 - 42) gt 0.1 | flag_43 lt 0.9 | release_43 lt 0 | end_43 lt 0
  let failures = failures + 1
end

let flag_31 = flag_31 gt 0.9
let flag_40 = flag_40 gt 0.9
let flag_43 = flag_43 gt 0.9

echo "reset_code = $&reset_code"
echo "code_31mhz = $&code_31"
echo "cal_done_31mhz = $&flag_31"
echo "done_31mhz_us = $&done_31_us"
echo "last_trial_40mhz = $&trial_40"
echo "code_40mhz = $&code_40"
echo "cal_done_40mhz = $&flag_40"
echo "end_40mhz_us = $&end_40_us"
echo "preset_trial = $&trial_43"
echo "preset_code = $&code_43"
echo "preset_cal_done = $&flag_43"
echo "preset_step_us = $&end_43_us"
echo "failures = $&failures"
if failures gt 0
  quit 1
end
quit
.endc

.end
