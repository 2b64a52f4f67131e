Design notes
============

These notes keep each design failure met so far, with its cause and the fix
taken, and the figures that the design review asked for in the first circuit.
Every figure names the bench and corner that made it. All figures are from the
schematic.

Range of the ring and DAC
-------------------------

We measured clk32 at codes 0 and 63 with the range bench at each corner,
1.5 us of the whole circuit per code with the frequency counted after eight
full-swing periods (``signoff sim signoff/guevo.toml range --corner C``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0 (MHz)
     - Code 63 (MHz)
     - Ratio
   * - ss, -20 C, 1.62 V
     - 21.69
     - 36.77
     - 1.70
   * - tt, 27 C, 1.8 V
     - 24.29
     - 40.79
     - 1.68
   * - ff, 85 C, 1.98 V
     - 28.08
     - 46.16
     - 1.64

The range covers the corners. Code 0 at ff is 28.08 MHz against at most
31.6 MHz, and code 63 at ss is 36.77 MHz against at least 32.4 MHz, so both
own rows of the configuration are met with 11% and 13% to spare. The corner
spread of code 0 (ff over ss) is 1.29, at the low end of the 1.3 to 1.8 that
the kit's tables suggested, because the seven stages are wide (Wn 18.6 um,
Wp 42.8 um at L 0.27 um) and gate capacitance sets the load. The search at
typical settles on code 28 (clk32 at 31.76 MHz in the supply and wake benches),
close to the middle of the range as the current balance intended. The ring
needs no change for range.

DC headroom at ss, -20 C, 1.62 V
--------------------------------

The headroom bench holds the rail at 1.17 V, the highest rail that the
plan allows at this corner, and reads the mirror and DAC at their DC
operating point (``signoff sim signoff/guevo.toml headroom --corner ss``). The
saturation margins are Vds - Vdsat of replicas at the same terminal voltages,
since signoff renumbers the devices inside the blocks.

.. list-table::
   :header-rows: 1

   * - Figure at 1.62 V, code 63
     - Value
   * - vbp
     - 0.328 V
   * - NMOS output cascode, Vds - Vdsat
     - 0.128 V
   * - NMOS lower mirror device, Vds - Vdsat
     - 0.052 V
   * - 32-unit DAC leg, Vsd - Vdsat
     - 0.154 V
   * - DAC current at code 63, 1.62 V and 1.98 V
     - 41.73 and 42.39 uA

Every device stays in saturation at the worst corner, and the cascode keeps
the 0.1 V above its Vdsat that the plan asked for. The lower mirror device has
only 52 mV, which is normal under a cascode, because its drain is set by the
cascode's gate line and not by vbp. Over 1.62 to 1.98 V the DAC current moves
at most 1.59% (codes 0, 31, 32 and 63), against the 2.5% share of the
specification's 5% supply limit that the plan gave the mirror and DAC.

Temperature drift at the held code
----------------------------------

The stretch row on temperature drift is not met. The tempco bench finds the
held code at the corner, then runs it at 27 C, -20 C and 85 C
(``signoff sim signoff/guevo.toml tempco --corner C``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Held code
     - -20 C (MHz)
     - 27 C (MHz)
     - 85 C (MHz)
     - Drift
   * - ss
     - 42
     - 31.84
     - 34.15
     - 37.27
     - 9.13%
   * - tt
     - 28
     - 29.52
     - 31.76
     - 34.82
     - 9.63%
   * - ff
     - 13
     - 26.69
     - 28.85
     - 31.94
     - 10.74%

The DAC current follows iref and hardly moves with temperature, so the drift
is the ring's own. At a fixed current the frequency is I / (C V_rail), and the
rail follows the thresholds of the ring devices, which fall as the
temperature rises. The 9.6% rise from 27 C to 85 C at typical corresponds to
a rail falling by about 1.5 mV/K from its 0.93 V (inferred from the
frequency, the rail was not probed in this bench). Meeting 5%
needs a DAC current that falls by about 0.16%/K, for example a
share of the reference derived from a threshold, or a rail clamp. The row is
a stretch row and gates nothing, and it stays on the pending list with its
figure.

Failures and fixes
------------------

DAC units and the narrow-width effect
   A W 0.42 um pfet_01v8 unit carries 1.8 to 2 times the current per width of
   a wide device at the same gate voltage. With each binary leg drawn as one
   plain device of k unit widths, the steps at typical came out as +2.47%,
   -1.30%, -2.61% and -2.94% at 0 to 1, 7 to 8, 15 to 16 and 31 to 32. We
   first drew every unit as its own device, which fixed the weights but made
   the DAC and diode 210 devices and doubled the transient CPU time of the
   whole circuit. Each leg is now one device of k fingers of the unit width
   (nf = k). Run under the sign-off command, whose ngspice selects the model
   bin from the finger width, a 32-finger device carries exactly 32 units'
   current at typical, 3% more at ss and 2% less at ff. The kit's bins end
   below 33.6 um at L 5.5 um, so the 80 base units and the 67-unit diode are
   three devices each. The DAC's DC figures at typical did not move (code 0
   23.705 uA, code 63 42.369 uA before and after).

Supply sensitivity of the plain NMOS mirror
   With the plan's L 1 um NMOS mirror, the mirror ratio alone moved 3.6% over
   1.62 to 1.98 V, and L 4 um still gave 2.0%, against a 2.5% share of the
   supply row. Both sides are now cascoded from one gate line, so the lower
   devices see the same drain voltage. The DAC current then moves 1.18% at
   typical and 1.29% at ss over the supply range, including 0.55% from the
   bench's iref source.

Cascode line fed from vbp
   A cascode bias fed from vbp has a second stable state, with the cascodes
   starved and vbp near vdd (0.9 V, 0.9 uA of DAC current without the boost).
   The line now takes about 1 uA from vdd.

Cascode line released at en
   Released at en, the line was dragged about 0.2 V low by the falling cascode
   sources, which starved the reference and sent nbias to 0.88 V. The line is
   held at vdd in power-down and while the boost is high, and settles from
   above afterwards.

Wake boost of four times the steady current
   A boost of about 80 uA for 60 ns overshot (vbp 0.06 V and 200 uA of DAC
   current) and settled later than no boost at all. The boost legs now add
   about 0.35 times the steady current. The DAC current at code 32 then
   settles to 1% in 75 to 154 ns at typical, against 165 to 187 ns without
   boost, over 0.1 to 0.3 pF on the iref pin.

Pin charge at wake
   The design review expected the iref pin's charge, shared into the NMOS
   gate at wake, to stay below the operating Vgs. It lifts nbias 0.05 to
   0.25 V above it instead. This only speeds the vbp slew, and the wake
   figures include it.

Trapezoidal ringing in a wake deck
   In a block deck with an ideal rail source, trapezoidal integration made the
   rail current alternate by 0.6 uA from step to step and faked the 1% settle
   time. The block-level wake decks use Gear integration. The whole-circuit
   benches have no ideal rail and use the default method.

Transient time step
   At code 63 and typical, clk_out measured 19.94 MHz with a 0.05 ns step or
   with trtol = 1, 19.953 MHz with a 0.1 ns step, 20.14 MHz with 0.5 ns and
   22.84 MHz with 2 ns (current bench, 2 us each). The default error control
   does not hold the ring's period at long steps, so every bench uses a
   0.1 ns step, within 0.07% of the converged figure.

ngspice control loops
   Inside a repeat or while loop, ngspice substitutes $variables when it
   reads the loop, not at each pass, and alterparam given a quoted value
   breaks the parameters that depend on it. The held-code search therefore
   alters the gains of the trim drivers, keeps its state in vectors of the
   const plot and uses gt for comparisons, since > is a redirection.

Logic reset in Icarus
   trim was unknown after reset when en started low, because the clear built
   from rst_n and en saw no edge. trim now selects the trial code only on the
   registered search flag.

Search step length
   With two rising-edge stages in the count's Gray-code readback, a step took
   37 ref cycles. The first readback stage samples on the falling edge of
   ref_clk, half a period after the window closes, which keeps a step at 36
   cycles and a search at 54.7 us.

Verilator in the cosim wrapper
   A comment that begins with the word Verilator is read as a pragma, and
   force and release under always @* give BLKANDNBLK errors. The wrapper uses
   an explicit sensitivity list. vlnggen names its object after a .v source,
   so the build renames the object it makes from the .sv files, and a missing
   object stops the build.

Ring start released at en
   With the start device released when en rose, the ring's nodes rose
   together with the rail to the ring's metastable point (about 0.58 V) while
   the rail overshot to 1.3 V. The ring then started from a 5 mV asymmetry,
   1 ns apart between reltol 1e-3 and 1e-4, and the level shifter gave a false
   clk32 edge. The rail is now clamped to ground in power-down, and a
   rail-sense inverter on vdd holds node0 low until the rail passes about
   0.6 V (0.62 V at tt, 0.64 V at ss, 0.58 V at ff). The start is then the
   same at both tolerances.

Level shifter too weak at ff
   With latch PMOS of 0.42/1 um and 1 um inputs, the shifter switched at
   0.75 V at ff against a 0.77 V input swing, and on a 150 ns rail ramp the
   latch stalled half flipped and gave six runts at code 0. The latch PMOS
   are now 0.42/2 um and the inputs 4 um wide, which puts the switching point
   at 0.57 V at ff and 0.69 V at ss, and the output inverter (1/1 um) has a
   low switching point.

Ring law and the pfet threshold
   The pfet_01v8 threshold is about 0.93 to 1.0 V for L of 0.3 um and more,
   so at a 0.93 V rail the ring PMOS run near threshold. The plain law
   f = 1/(k N L^2) fits 90 points on 1.0 V with k = 28.48 ns/um^2 but misses by
   up to 31% (fast at L 0.25 um, slow at L 0.5 um), because the threshold
   rises with length. Beta from 1 to 3 moves the frequency by -3% to +8%. The
   script's current balance picked N = 7 and L 0.2665 um (0.27 um in the
   cell) with Wn 18.88 um, and the cell uses Wn 18.6 um and Wp 42.8 um.

Time of the whole search on transistors
   ngspice cuts trtol from 7 to 1 for the whole circuit once an XSPICE device
   is present. The fullcal bench at typical took 2111 s of CPU time for 58 us
   with trtol 1 (earlier stop gate, machine shared with other runs) and
   2015 s with trtol kept at 7 by set xtrtol (present stop gate, machine
   nearly idle). Both settled on code 29 at 16.01 MHz in 54.70 us. The saving
   is within what the machine's load explains, so the bench keeps ngspice's
   tighter default.

ngspice options after reset
   An option reltol set in a .control section is discarded by reset, so
   decks that compare tolerances set it after reset or as a .option line.

Ring-law operating point
   The law deck's operating point needed true gmin stepping. A .nodeset of
   the held start pattern fixed it.

Divider reset racing a clk32 edge
   The stop gate first held the internal enable as en or the divider output,
   and stopped the divider through its reset. In the wake bench at ss, en
   fell at 4900 ns while clk_out was low, about 1.3 ns before the clk32 edge
   that would have raised it. The internal enable fell at once, and the reset
   reached the divider just after that edge had set it, so clk_out gave a
   0.3 ns pulse (wake.runts = 1). en is now sampled by a kit flip-flop on the
   falling edge of clk32, half a clk32 period before the divider acts, and the
   divider stops through its D input (D = go and Q_N). The internal enable is
   en or go or the divider output, so the analog stays on until the divider
   has stopped, and its reset only ever clears a divider that is already low.
   en is asynchronous to clk32, so the sampling flip-flop can go metastable.
   It has half a clk32 period (about 15 ns) to settle before the divider reads
   it.

Duty on the last edge of a record
   The range bench at ss stopped with "a rising edge has no falling edge
   after it". The duty took its window as the first counted rise plus the
   sum of the periods, which came out one rounding step past the last rise,
   so the last rise of the record was counted and found no fall. The window
   now runs between the first and last counted rises themselves, and a test
   holds edge times that round this way.

CI time
-------

A whole CI run on a clean clone (``bash .ci/run`` with an empty HOME) took
2564 s of wall time on 8 cores, 43 minutes against the 30 that CI aims at.
Installing and pytest take about a minute, the sign-off run's rows 2424 s and
the planted fault 110 s. The ngspice runs used 12423 s of CPU time in all (the
CI log prints each bench's share). fullcal alone is over: its one run of
58 us of the whole circuit took 2417 s of CPU time and sets the length of the
sign-off run, so CI is over by about 13 minutes for as long as the whole
search runs on transistors. An earlier CI run, before the ring-law and
headroom rows (about a minute of CPU time), took 2355 s, with 2220 s for
fullcal, so the figure moves by about 10% with the machine's load. trim with its 20 mismatch samples is the largest share of
CPU time (4792 s in 23 runs). Its code slots were cut from 1 us to 550 ns
after the settle study below, which halved its CPU time.

The trim slots rest on one typical run with 1 us slots. After a code change,
the frequency measured from 100 ns on was within 0.005% of that from 350 ns
on, for every code, so the bench waits 200 ns and counts over the next 350 ns.
