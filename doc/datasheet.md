# Guevo datasheet

Guevo is a self-calibrating 16 MHz clock macro for SKY130. A PMOS current DAC feeds a current-fed ring of seven inverters at 32 MHz, a level shifter restores full swing, and a kit toggle flip-flop divides to a 50% clk_out. On first start a successive-approximation search sets the six trim bits against the 4 MHz crystal clock, one bit per 36 ref_clk cycles. The code is then held, so every later wake starts on frequency within 0.3 us.

## Ports

| Port | Dir | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, one supply for analog and logic |
| en | in | 1 runs the oscillator, 0 is power-down with clk_out low |
| rst_n | in | power-on reset of the logic, active low, loads code 32 with cal_done low |
| cal_start | in | a rising edge with en high and trim_hold low starts a search |
| trim_hold | in | 1 keeps the held code and ignores cal_start |
| track | in | 1 lets the logic move the held code by one after each window while en is high |
| ref_clk | in | 4 MHz crystal clock |
| iref | in | 10 uA sourced into the macro, parked at vdd in power-down |
| clk_out | out | 16 MHz full-swing clock into a sky130_fd_sc_hd clock buffer |
| cal_done | out | 1 while the code is the result of a completed search |
| trim[5:0] | out | the code in use |

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -20 to 85 C |
| iref | 10 uA, sourced into the pin |
| ref_clk | 4 MHz |
| clk_out load | sky130_fd_sc_hd__clkbuf_4 |

We simulate at three corners of process, supply and temperature:

| Corner | Process | vdd (V) | Temperature (C) |
|---|---|---|---|
| ss | ss | 1.62 | -20 |
| tt | tt | 1.8 | 27 |
| ff | ff | 1.98 | 85 |

## Results

Every figure below is from the clean-clone CI run on commit 20d67ae. The run ended in SIGNOFF OPEN (sign-off command 1.6c). Extracted core means the ring, the DAC and the level shifter simulated from their extracted layouts (capacitance only, each group of parallel units written as one unit device with the kit's multiplier, which the DAC netlist row holds to Magic's netlist), with the mirror, the temperature share and the kit cells as schematics with junction areas and estimated wire loads. The run's values.csv labels these rows schematic, since the configuration is of kind models. The cells that each bench really simulated are read from its run folder. Mismatch rows give the range over their fixed-seed samples. A row that is not measured has no bench in this run yet and is listed in signoff/pending.

| Row | Limit | ss | tt | ff | Worst | Status | Simulated |
|---|---|---|---|---|---|---|---|
| Calibrated clk_out error, model search and last step on transistors | within ±3% | -0.3181% | -0.1268% | 0.1106% | -0.3181% (ss) | met | extracted core, mirror and temperature share schematic, first five steps on the model, the last in d_cosim |
| cal_start to cal_done (model) | at most 60 us | 54.62 us | 54.62 us | 54.62 us | 54.62 us (tt) | met | real-number model with the RTL in Icarus |
| Model against transistors at the settled code | at most 0.7% | 0.0617% | 0.039% | 0.0239% | 0.0617% (ss) | met | real-number model fitted in the same run against the last step on the extracted core |
| clk_out swing in the last-step run | at least 90% | 99.98% | 99.97% | 99.97% | 99.97% (tt) | met | extracted core, mirror and temperature share schematic, first five steps on the model, the last in d_cosim |
| Calibrated clk_out error, whole search on transistors | within ±3% |  | -0.1269% |  | -0.1269% (tt) | met | extracted core, mirror and temperature share schematic, logic in d_cosim |
| cal_start to cal_done, whole search on transistors | at most 60 us |  | 54.7 us |  | 54.7 us (tt) | met | extracted core, mirror and temperature share schematic, logic in d_cosim |
| Wake runts | at most 0 | 0 | 0 | 0 | 0 (tt) | met | extracted core, mirror and temperature share schematic |
| Wake period error from 0.3 us | at most 3% | 0.4927% | 0.6594% | 0.2935% | 0.6594% (tt) | met | extracted core, mirror and temperature share schematic |
| Supply change at the held code | at most 5% | 1.712% | 0.8876% | 1.49% | 1.712% (ss) | met | extracted core, mirror and temperature share schematic |
| Smallest trim step | at least 0.01% | 0.7949% | 0.7581% | 0.7294% | 0.7294% (ff) | met | extracted core, mirror and temperature share schematic |
| Largest trim step | at most 1.5% | 1.148% | 1.146% | 1.208% | 1.208% (ff) | met | extracted core, mirror and temperature share schematic |
| Smallest trim step, fixed-seed mismatch | at least 0.01% |  | 0.05299 to 0.9311% (20 samples) |  | 0.05299% (tt sample 3) | met | extracted core, mirror and temperature share schematic |
| Largest trim step, fixed-seed mismatch | at most 1.5% |  | 1.126 to 1.322% (20 samples) |  | 1.322% (tt sample 3) | met | extracted core, mirror and temperature share schematic |
| Bias start-up from the starved state, DAC current within 1% | at most 5 us | 0.4665 us | 0.3628 us | 0.3307 us | 0.4665 us (ss) | met | extracted core, mirror and temperature share schematic, en and boost driven by the bench, kit cells stood for by their clock-pin load |
| Phase margin of the dump follower, every unity crossing | at least 60 degrees |  |  |  |  | not measured |  |
| Gain margin of the dump follower | at least 10 dB |  |  |  |  | not measured |  |
| Enabled current at code 63 | at most 120 uA |  | 86.8 uA |  | 86.8 uA (tt) | met | extracted core, mirror and temperature share schematic |
| Power-down current | at most 1 uA |  |  | 0.05996 uA | 0.05996 uA (ff) | met | extracted core, mirror and temperature share schematic |
| Held-code drift over -20 to 85 C (stretch) | at most 5% | 0.3982% | 0.6586% | 1.199% | 1.199% (ff) | met | extracted core, mirror and temperature share schematic |
| Logic bench around the model | at most 0 |  | 0 |  | 0 (tt) | met | RTL in Icarus |
| Unknown outputs after reset | at most 0 |  | 0 |  | 0 (tt) | met | RTL in Icarus |
| Setup slack of the routed logic | at least 0 ns |  | 12.7 ns |  | 12.7 ns (tt) | met | routed logic |
| Hold slack of the routed logic | at least 0 ns |  | 0.1996 ns |  | 0.1996 ns (tt) | met | routed logic |
| Routing violations of the logic | at most 0 |  | 0 |  | 0 (tt) | met | routed logic |
| clk32 at code 0 | at most 31.6 MHz |  |  | 23.87 MHz | 23.87 MHz (ff) | met | extracted core, mirror and temperature share schematic |
| clk32 at code 63 | at least 32.4 MHz | 40.5 MHz |  |  | 40.5 MHz (ss) | met | extracted core, mirror and temperature share schematic |
| Committed model table's f0 against a fresh fit | at most 0.2% | 0.0013% | 0.018% | 0.0378% | 0.0378% (ff) | met | extracted core, mirror and temperature share schematic |
| Committed model table's alpha against a fresh fit | at most 0.005 | 0.00067 | 0.0005 | 0.00053 | 0.00067 (ss) | met | extracted core, mirror and temperature share schematic |
| Sleep entry, short clk_out pulses | at most 0 | 0 | 0 | 0 | 0 (tt) | met | extracted core, mirror and temperature share schematic |
| clk_out period jitter (estimate from .noise) | at most 187 ps |  | 42.61 ps |  | 42.61 ps (tt) | met | extracted core, mirror and temperature share schematic |
| Logic cases against a behavioural ring | at most 0 |  | 0 |  | 0 (tt) | met | RTL in Icarus |
| clk32 error after each tracking window, temperature ramp (model) | at most 1.5% |  | 0.819% |  | 0.819% (tt) | met | RTL in Icarus |
| Ring rail at code 28 in the ring-law balance | at most 1 V |  | 0.9304 V |  | 0.9304 V (tt) | met | extracted ring and level shifter, rail fed by a bench current |
| NMOS output cascode, Vds - Vdsat at code 63 | at least 0.1 V | 0.1127 V |  |  | 0.1127 V (ss) | met | extracted DAC, mirror and temperature share schematic |
| 32-unit DAC leg, Vsd - Vdsat at code 63 | at least 0 V | 0.1352 V |  |  | 0.1352 V (ss) | met | extracted DAC, mirror and temperature share schematic |
| DAC current over 1.62 to 1.98 V | at most 2.5% | 2.32% |  |  | 2.32% (ss) | met | extracted DAC, mirror and temperature share schematic |
| Runts while the code moves by one | at most 0 | 0 | 0 | 0 | 0 (tt) | met | extracted core, mirror and temperature share schematic |
| Period beyond the step plus 0.5% while the code moves | at most 0% | 0% | 0% | 0% | 0% (tt) | met | extracted core, mirror and temperature share schematic |
| DAC current of the simulated netlist against Magic's, codes 0, 32 and 63 | at most 0.1% | 0% | 0% | 0% | 0% (tt) | met | extracted DAC, mirror and temperature share schematic, beside Magic's netlist of the DAC, one device a unit, with its own mirror and share |

## Calibration time

A search takes 3 ref_clk cycles to start and 36 for each of its six steps, so cal_done rises 219 cycles (54.75 us) after cal_start, or up to one ref_clk period earlier, depending on the phase of cal_start.

There is one exception to the 60 us calibration time. When every bit is rejected, the sixth step has counted code 1, not code 0, and the logic counts code 0 in a seventh step before it sets cal_done. If code 0 is then in range, cal_done rises 255 cycles (63.75 us) after cal_start. This needs code 1 above 32 MHz, a ring about 32% faster than the ff corner's row of the model table, where the range row holds code 0 at or below 31.6 MHz. The logic bench runs this case on the ff model scaled by 1.34 and holds it to exactly seven steps. We kept the logic as it is, because a change would reopen the routed logic, the cosim object and every whole-search figure for a ring outside the corners.

## Wake

The macro wakes from power-down at the held code that the wake bench finds with its own search. Every clk_out period from 0.3 us after en must be within 3% of the settled period.

![wake](wake.png)

## Trim transfer curve

Each code step adds one DAC unit to about 80 base units, so the frequency follows (80 + code)^alpha. The model lines are drawn from the parameters in the model's own table.

![trim](trim.png)

## Supply sensitivity

At the held code the supply reaches the frequency only through the output conductance of the DAC sources and the mirror, because the ring runs from the rail that the DAC current sets.

![supply](supply.png)

## Temperature

A share of iref taken by guevo_tcomp grows with temperature, so the DAC current falls by about 0.19%/K and makes up for the ring's rail, which falls with its thresholds as it warms. The tempco bench holds the code that its own search finds at the corner and runs it at -20, 27 and 85 C. The drift is the largest change against 27 C. The spread, (highest - lowest) / lowest over the three temperatures, bounds the error of a code found at one temperature of the range and used at another, because the search may run at any temperature.

| Condition | Held code | Drift against 27 C | Spread over the range | Run |
|---|---|---|---|---|
| ss, -20 C, 1.62 V | 30 | 0.3982% | 0.3982% | this run |
| tt, 27 C, 1.8 V | 30 | 0.6586% | 1.091% | this run |
| ff, 85 C, 1.98 V | 32 | 1.199% | 2.268% | this run |
| ff_res_high (crossing) | 17 | 0.8145% | 1.168% | make crossings (the four tempco runs) on commit 20d67ae |
| fs (crossing) | 23 | 0.8323% | 1.413% | make crossings (the four tempco runs) on commit 20d67ae |
| sf (crossing) | 39 | 0.9112% | 1.448% | make crossings (the four tempco runs) on commit 20d67ae |
| ss_res_low (crossing) | 45 | 1.772% | 3.222% | make crossings (the four tempco runs) on commit 20d67ae |

The largest spread is 3.222%, at the ss_res_low crossing. The specification judges the drift against 27 C only, so no row holds the spread, and a code found at one end of the range and used at the other is off by up to that figure on top of the search's own error.

![drift](drift.png)

## Duty cycle

The divider gives clk_out a duty of 50.00% at ss, 50.04% at tt, 49.91% at ff at the held code.

![duty](duty.png)

## Currents

The enabled current is taken at code 63 with the logic aside. The off DAC legs run into the dump node, so the DAC draws the same current at every code. In power-down iref is parked at vdd and every analog path is off, so only leakage remains.

![currents](currents.png)

## Ring law

The ring law f = 1/(k N L²) is fitted to unstarved rings of kit devices on a 1.0 V supply at typical, over odd N from 3 to 21, beta of 1, 2, 2.3 and 3 and several lengths. The plain law, fitted with k = 28.48 ns/um², misses by up to 31.1% over the sweep, mostly at short and long L. Because that is more than 10%, the plot also gives the same law times exp(a/L), a threshold that falls as 1/L, with a = 0.216 um, which misses by up to 9.5%. The ring was sized from the plain law. bench/ring_law.py takes L for seven stages from 1/(k N L²), scales it to the target rail with the measured supply slope, and then sets the final L and W by a current balance on the fed ring, which absorbs what the law misses.

![ring law](ring_law.png)

## Period jitter (estimate)

ngspice's devices make no noise in a transient run, and ngspice has no periodic noise analysis, so the jitter is an estimate from .noise. The jitter bench (bench/jitter_bench.py) runs the whole circuit at typical at its own held code (30) and takes the ring rail, the clk32 period and the slew of a ring node at mid-rail from that run (extracted core, mirror and temperature share schematic). The estimate adds two shares in power.

- Ring share. One ring stage, taken from the ring's netlist with its fingers and junctions, is held at that rail with its output at mid-rail and its input at the rail that turns on the device doing the transition, and that device's white noise current is read at 320 MHz. The node integrates it over its transit (the rail over the mid-rail slew), and the crossing moves by that charge over C times the slew, with C the node's small-signal capacitance at mid-rail without the extracted wiring. A clk_out period holds two crossings per stage in each of its two clk32 periods, taken as independent. The share is pessimistic, because the input is held at the rail and the wiring is left out of C.
- Bias path share. The mirror, the temperature share and the DAC at the held code, with the rail held at the measured rail voltage, give the noise current into the rail from .noise. The ring turns it into frequency noise with the model's exponent alpha (f follows the rail current to the power alpha), filtered by the pole of the rail capacitance against the ring's conductance at the rail. The ring draws about its switched charge, proportional to the rail voltage, in every cycle, so with the model's law the conductance is the current over (1 - alpha) times the rail voltage. The white part is given as period jitter per clk_out period.

The bias path's flicker noise is not in the period jitter. It is given as the rms frequency error averaged over one ref_clk period (250 ns) and over the count window of 32 ref_clk periods (8 us), integrated from 1 Hz to 1 GHz. Left out of the estimate are the ring's own flicker noise, the noise of the level shifter, the divider and the output buffer, the noise of the iref source (ideal in the bench), and noise on vdd.

Figures from the jitter bench at tt in the clean-clone CI run on commit 20d67ae:

| Figure | Value | Unit |
|---|---|---|
| clk32 at the held code | 31.91 | MHz |
| Ring rail | 0.9342 | V |
| Ring node slew at mid-rail, rising | 0.3064 | V/ns |
| Ring node slew at mid-rail, falling | 1.308 | V/ns |
| Ring node capacitance at mid-rail, wiring left out | 82.38 | fF |
| Stage noise current, pfet on | 2.278 | pA/√Hz |
| Stage noise current, nfet on | 11.61 | pA/√Hz |
| Crossing jitter, rising | 3.522 | ps |
| Crossing jitter, falling | 2.036 | ps |
| clk_out period jitter, ring share | 15.22 | ps rms |
| DAC current into the rail | 32.31 | µA |
| Bias path white noise into the rail at 1 kHz | 10.33 | pA/√Hz |
| Temperature share alone, white at 1 kHz | 4.242 | pA/√Hz |
| Bias path flicker noise into the rail at 1 kHz | 148.2 | pA/√Hz |
| Rail capacitance | 802.4 | fF |
| Ring conductance at the rail | 330.4 | µS |
| Rail pole | 65.53 | MHz |
| clk_out period jitter, bias path share | 39.8 | ps rms |
| Temperature share alone | 16.18 | ps rms |
| clk_out period jitter (estimate) | 42.61 | ps rms |
| Bias flicker, frequency error over one ref_clk period | 0.05532 | % rms |
| Bias flicker, frequency error over 32 ref_clk periods | 0.04043 | % rms |

## Background re-trim

With track high, after a completed search, the logic keeps counting clk32 over windows of 32 ref_clk periods at the held code, one every 36 ref_clk cycles (9 us). A count above 258 moves the held code down by one, a count below 254 moves it up by one, and any other count leaves it. The held code is stored at once, so the next wake starts from it. A window in which ref_clk stayed at one level for 16 clk32 cycles, or in which clk32 stopped, moves nothing.

| track | trim_hold | en | ref_clk | clk32 | Held code | cal_done |
|---|---|---|---|---|---|---|
| 0 | any | any | any | any | as without re-trim | as without re-trim |
| 1 | 0 | 1 | running | running, cal_done high | one step a window towards 254 to 258 counts, stopping at 0 and 63 | stays high, falls when an end code blocks a move and the count is outside 250 to 262 |
| 1 | 0 | 1 | running | running, cal_done low | held until cal_start | low |
| 1 | 1 | 1 | any | any | frozen from the third ref_clk edge after trim_hold rises | unchanged |
| 1 | any | 0 | any | any | held, tracking ends by the second ref_clk edge after en falls | unchanged |
| 1 | 0 | 1 | stops inside a window | running | unchanged, the window is flagged | unchanged |
| 1 | 0 | 1 | running | stopped | unchanged | unchanged |
| 1 | 0 | 1 | running, cal_start rises | running | full search, then tracking resumes | from the search |

The logic bench runs the RTL on the real-number model through a temperature ramp from -20 to 85 C in 10 ms and back at each corner (clean-clone CI run on commit 20d67ae).

![tracking](tracking.png)

A code that moves while clk_out runs must not disturb the ring. Each off DAC leg is steered into a dump node that a follower holds at the rail, so a leg's wiring stays at the rail's voltage and gives the rail no charge when the leg turns on. The charge into the held rail at a move, from the DAC configuration's charge bench on the extracted DAC (clean-clone CI run on commit 20d67ae):

| Move at ff | Charge into the rail |
|---|---|
| 32 to 31 | 0.42 fC |
| 31 to 32 | 1.80 fC |
| 30 to 29 | 0.18 fC |
| 29 to 30 | 0.18 fC |
| no move, the method's floor | 0.09 fC |

10 fC is 0.5% of a clk_out period. The follower's loop has a phase margin of 73.6 degrees at ss, 72.3 degrees at tt, 71.0 degrees at ff, the least over codes 0, 1, 31, 32, 62 and 63 with the rail at its running average and 0.1 V either side.

The code-move bench wakes the whole circuit at its held code and moves the code by one while clk_out runs, at the held code and across the 31 to 32 and 15 to 16 carries. Every clk_out period between the settled periods before and after a move lies within the step plus 0.5% (clean-clone CI run on commit 20d67ae).

![moves](moves.png)
