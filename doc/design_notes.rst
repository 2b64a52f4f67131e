Design notes
============

These notes keep each design failure met so far, with its cause and the fix
taken, and the figures that the design review asked for. Every figure names
the bench and corner that made it. Figures called extracted come from the
whole circuit with the ring, the DAC and the level shifter extracted from
their layouts (capacitance only, each group of parallel units as one device
of the unit's width with the kit's multiplier), while the mirror,
the temperature share and the kit cells stay schematics. Unless a section
names another run, the figures are from the clean-clone CI run on commit
0a2471f, with the temperature share in place and every bench at a 0.1 ns
step (CI time, below). The benches now run at 0.2 ns (trim at 0.15 ns),
and the sections that give figures at those steps name the clean-clone CI
run on commit c903832, which moved no figure by a tenth of its distance to
its limit. The extracted wiring, the solver tolerance and the matrix solver
keep the earlier runs that they name, because the share changed none of
them.

Range of the ring and DAC
-------------------------

We measured clk32 at codes 0 and 63 with the range bench, 1.5 us of the
whole circuit per code, with the frequency counted after eight full-swing
periods (the range bench in the CI run at ss and ff, and the other
corners through ``make crossings``). All on the
extracted core, with the temperature share in place.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0 (MHz)
     - Code 63 (MHz)
     - Ratio
   * - ss, -20 C, 1.62 V
     - 23.82
     - 40.43
     - 1.70
   * - ff, 85 C, 1.98 V
     - 24.07
     - 39.57
     - 1.64
   * - sf, 27 C, 1.8 V (crossing)
     - 22.49
     - 37.83
     - 1.68
   * - fs, 27 C, 1.8 V (crossing)
     - 25.63
     - 43.03
     - 1.68
   * - ff, res and cap high (crossing)
     - 27.40
     - 45.08
     - 1.64
   * - ss, res and cap low (crossing)
     - 21.24
     - 36.06
     - 1.70

Code 0 at ff is 24.07 MHz against at most 31.6 MHz, and code 63 at ss is
40.43 MHz against at least 32.4 MHz, so both own rows are met with 24% and
25% to spare. Before the share they were met with 11% and 14% (code 0 at ff
28.04 MHz, code 63 at ss 36.87 MHz, sign-off run on commit 1a27258), because
the drift over temperature then moved the whole curve: the share brings the
three corners' curves within 1% of one another at code 0. The passives
crossings spread it again, because the resistor sets the share: code 0 at
ff with res high is 27.40 MHz (13% below 31.6 MHz) and code 63 at ss with res
low is 36.06 MHz (11% above 32.4 MHz), the least margins of the table. The extracted ring
first ran 8% slower than its schematic, because its nodes carry about 23 fF
of wiring each, and its stages were narrowed to Wn 16.36 um and Wp 37.6 um to
put the search back near code 28 (failures below).

The range rows also ran over 20 fixed-seed mismatch samples at their own
corners, once, outside CI (``make range-mismatch``, bench/range_mismatch.toml,
extracted core, every device's mismatch drawn). Code 0 at ff spread from 22.61 to
25.37 MHz (sigma 0.69 MHz, 2.9%), worst 25.37 MHz against at most 31.6 MHz;
code 63 at ss from 37.66 to 42.90 MHz (sigma 1.32 MHz, 3.3%), worst
37.66 MHz against at least 32.4 MHz. Both rows hold with 20% and 16% to
spare. The spread is over twice the 1.3% that the plan gave the share's
mismatch alone; each sample also moves the DAC units, the mirror and the
ring, and the run does not split the shares. It took 176 to 300 s of CPU
time a sample.

Held codes
----------

The wake, supply and tempco benches find their held code with their own
six-step search on the logic's count rule (design review, R3.2). In the
clean-clone CI run on commit 20d67ae the cal bench settles on 30, 30 and 32
at tt, ss and ff, and the fullcal bench's clk_out at typical (15.980 MHz) is
that of code 30. The crossing rows below come from ``make crossings`` runs
before the mirror's diode became unit devices (design notes, crossings).

.. list-table::
   :header-rows: 1

   * - Corner
     - Held code
     - Before the share
     - Bench
   * - tt, 27 C, 1.8 V
     - 30
     - 29
     - wake, supply, tempco (fullcal: 30)
   * - ss, -20 C, 1.62 V
     - 30
     - 42
     - wake, supply, tempco
   * - ff, 85 C, 1.98 V
     - 32
     - 13
     - wake, supply, tempco
   * - ss, -20 C, 1.98 V
     - 28
     - 41
     - wake (crossing)
   * - ff, 85 C, 1.62 V
     - 34
     - 14
     - wake (crossing)
   * - sf, 27 C, 1.8 V
     - 38
     - 35
     - wake (crossing)
   * - fs, 27 C, 1.8 V
     - 22
     - 22
     - wake (crossing)
   * - ff, res and cap high
     - 16
     - no resistor
     - tempco (crossing)
   * - ss, res and cap low
     - 45
     - no resistor
     - tempco (crossing)

The corners' held codes did not move when the benches went from 0.1 ns to
0.2 ns steps (time step, below). In the clean-clone CI run on commit 20d67ae
the wake bench's own search read code 30 at 255 and code 31 at 257 at ss,
code 30 at 254 and code 31 at 257 at tt, and code 32 at 256 and code 33 at
258 at ff, and the supply and tempco benches held the same codes.

The share makes the held code nearly the same at every corner, because it
raises the DAC current at cold ss and lowers it at hot ff. At the supply
crossings the held code now moves further from its corner's (28 at ss and
1.98 V, 34 at ff and 1.62 V), because the share takes a nearly fixed current
out of a reference that follows the supply, and clk32 follows the supply
about twice as much as before (the model's s_v, below). The skewed corners
still spread as before (38 at sf and 22 at fs, against 35 and 22), which
the corners' held codes do not show. The passives crossings move it most
(16 at ff with res high, 45 at ss with res low), because the resistor sets
the share's size; the range margins above cover both.

DC headroom at ss, -20 C, 1.62 V
--------------------------------

The headroom bench holds the rail at 1.17 V, the highest rail that the
plan allows at this corner, and reads the mirror and DAC at their DC
operating point (``signoff sim signoff/guevo.toml headroom --corner ss``). The
saturation margins are Vds - Vdsat of replicas at the same terminal voltages,
since signoff renumbers the devices inside the blocks. The DAC is the
extracted one, the mirror and the share are schematics.

.. list-table::
   :header-rows: 1

   * - Figure at 1.62 V, code 63
     - With the share
     - Before
   * - vbp
     - 0.309 V
     - 0.328 V
   * - NMOS output cascode, Vds - Vdsat
     - 0.118 V
     - 0.128 V
   * - NMOS lower mirror device, Vds - Vdsat
     - 0.070 V
     - 0.052 V
   * - 32-unit DAC leg, Vsd - Vdsat
     - 0.139 V
     - 0.154 V
   * - DAC current change over 1.62 to 1.98 V, codes 0, 31, 32 and 63
     - 2.33%
     - 1.59%

Every device stays in saturation at the worst corner, and the cascode keeps
the 0.1 V above its Vdsat that the plan asked for. The lower mirror device's
drain is set by the cascode line, not by vbp. The DAC current moves at most
2.33% over the supply range, against the 2.5% share of the specification's 5%
supply limit that the plan gave the mirror and DAC. The share raised it,
because the reference's output conductance now moves nbias and with it the
share (temperature drift, attempt 4). The share's own saturation margin at
this corner is in the DC study below. The supply bench at ss with code 63
forced, a crossing, moves clk32 by 1.76% over the same range (1.13% before
the share).

The supply bench at the held code moves clk32 by 1.77%, 0.92% and 1.67% at ss,
tt and ff over 1.62 to 1.98 V, against 5%.

Bias start-up
-------------

The mirror's cascode line takes most of its current from one DAC unit on vbp
(XMCASUNIT), and vbp is set by the mirror itself. With the line at vss the
output cascodes carry nothing, vbp sits at vdd and the unit is off, so with
no other source the starved state would hold. The long PMOS from vdd (XMCASSOURCE, W 0.42 um,
L 20 um) is on whenever en is high and lifts the line out of it. The
bias_startup row asks that the DAC current come within 1% of its normal value
no later than 5 us after a release from the starved state (design review, R5.1
and DR17).

The startup bench (bench/startup.py) runs two decks at code 30 on the
mirror, the share and the extracted DAC, ring and level shifter, placed as in
guevo_clkgen with the same estimated wire loads but without the kit cells:

- en and boost are driven from the bench supply through 200 ohm. clk32 carries
  13 fF for the clock pins of the seven kit flip-flops on it (1.79 fF each in
  the kit's typical Liberty) beside its 12 fF wire estimate. iref comes from
  the benches' kit PMOS source, and the trim inputs from the usual 200 ohm
  drivers.
- The DAC current is read through a 0 V source between the DAC output and the
  ring's rail, and is averaged over each clk32 period, which is one ring
  period. A raw or fixed-time window moves by up to 1% at every ring edge.
- The wake deck starts from the power-down operating point. en rises at 20 ns
  through a 0.2 ns edge, and boost is high from en to 125 ns, about where
  guevo_clkgen drops it at the first clk32 edge. The reference is the mean over
  whole clk32 periods from 1 to 2 us. The bench fails if the two halves of that
  window differ by more than 0.2%.
- The release deck forces the cascode line to vss and vbp to vdd with .ic
  (without uic), so the transient starts from that operating point with en
  high and boost low. A .nodeset of clk32 gives the level shifter's latch a
  state on the dead rail, because without it the operating point fell back to
  ngspice's transient start under the planted fault below. The bench fails
  without a figure unless the line is below 50 mV and vbp within 50 mV of vdd
  at release.
- startup.settle_us is the start of the first clk32 period after which every
  period mean stays within 1% of the reference, counted from release. The time
  before the first clk32 edge is never settled, and at least 16 periods must
  follow in the band. A run whose current never settles, or whose clk32
  stops, prints the run's 5.5 us with a line that says so, and fails the row.

Both decks cap the step at 0.2 ns and set trtol to 7. The figures are from
``signoff sim signoff/guevo.toml startup`` at each corner on commit eb0400c.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, -20 C, 1.62 V
     - tt, 27 C, 1.8 V
     - ff, 85 C, 1.98 V
   * - Reference DAC current at code 30
     - 35.654 uA
     - 32.187 uA
     - 27.652 uA
   * - Cascode line and vbp at release
     - 0 V, 1.62 V
     - 0 V, 1.8 V
     - 0 V, 1.98 V
   * - Cascode line and vbp 5.5 us after release
     - 0.840 V, 0.309 V
     - 0.835 V, 0.565 V
     - 0.839 V, 0.850 V
   * - settle_us (at most 5 us)
     - 0.4618 us
     - 0.3582 us
     - 0.3258 us
   * - CPU time, both decks
     - 40.3 s
     - 39.3 s
     - 39.5 s

At ss the line rises about 0.37 V in the first 100 ns, vbp leaves vdd after
about 0.2 us, and the first clk32 edge comes at 0.36 us. From there the
period means approach the reference as after a wake, -13.5%, -3.6% and -1.1%
over the first three periods. The escape is faster than the review's estimate
of about 0.9 us, and most of the figure is the rail and the ring starting. The
row holds with 4.5 us to spare at every corner.

The step was chosen against a 0.05 ns run at typical and at ss, the corner
with the longest settle time (scratch copies of commit eb0400c with only the
bench's step cap changed). settle_us falls on a clk32 edge, so a step only
moves it through the edge times.

.. list-table::
   :header-rows: 1

   * - Step cap
     - settle_us at tt
     - CPU time at tt
     - settle_us at ss
     - CPU time at ss
   * - 0.05 ns
     - 0.3584 us
     - 134.1 s
     - 0.4621 us
     - 133.6 s
   * - 0.1 ns
     - 0.3584 us
     - 69.1 s
     - 0.4620 us
     - 68.6 s
   * - 0.2 ns
     - 0.3582 us
     - 39.3 s
     - 0.4618 us
     - 40.3 s

At 0.2 ns settle_us moves by 0.3 ns against a tenth of its 4.54 us distance to
the limit, and the reference current stays the same to 0.001 uA, so the bench
keeps 0.2 ns.

The planted fault (tests/faults/cascode_source_off.patch) ties the gate of
XMCASSOURCE to vdd. The normal wake still starts, because power-down parks
the line at vdd and boost holds it there while vbp falls. From the starved
state the ring never starts within the run, and settle_us reads the run's
5.5 us at ss, tt and ff (the bench on a patched scratch copy of commit
eb0400c, 28.2 to 28.9 s of CPU time a corner). 5.5 us after release the line
sits at 0.5 mV at ss and 2.4 mV at tt, with vbp within 0.3 mV of vdd. At ff
leakage has lifted the line to 0.33 V and vbp has fallen to 1.77 V, so a
longer run at ff might leave the stuck state through leakage alone. The
fault also lowers the reference currents, to 34.715, 31.022 and 26.384 uA.

Temperature drift at the held code
----------------------------------

Before the temperature share, the stretch row on temperature drift was not
met. The tempco bench finds the held code at the corner, then runs it at
27 C, -20 C and 85 C. The table is the design without the share
(clean-clone CI run on commit 8650c44, extracted core); the share's figures
follow at the end of this section.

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
     - 31.92
     - 34.36
     - 37.70
     - 9.70%
   * - tt
     - 29
     - 29.67
     - 32.04
     - 35.31
     - 10.20%
   * - ff
     - 13
     - 26.40
     - 28.66
     - 31.92
     - 11.37%

The DAC current follows iref and hardly moves with temperature, so the drift
is the ring's own. At a fixed current the frequency is I / (C V_rail), and the
rail follows the thresholds of the ring devices, which fall as the
temperature rises. On the schematic the rise from 27 C to 85 C at typical
was 9.6%, which corresponds to a rail falling by about 1.5 mV/K from its
0.93 V (inferred from the frequency, the rail was not probed in this bench).
Meeting 5% needs a DAC current that falls by about 0.16%/K, for example a
share of the reference derived from a threshold, or a rail clamp.

Attempt 1 was a study, not a change to the design. A device from the iref
node to ground with its gate on nbias takes a share of the reference that
grows with temperature, so the mirror's copy, and the DAC current, falls. We
swept temperature at DC over the mirror's schematic and the merged extracted
DAC at code 29, with an ideal 10 uA iref and the rail held at 0.93 V, at each
corner's process and supply (a scratch deck outside the project, not
committed). The figures are the DAC current at -20 C and 85 C against 27 C.

.. list-table::
   :header-rows: 1

   * - Share device
     - ss
     - tt
     - ff
   * - nfet_g5v0d10v5, W 15 um, L 0.5 um
     - +1.9%, -5.6%
     - +3.4%, -8.6%
     - +5.9%, -12.4%
   * - nfet_g5v0d10v5, W 20 um, L 0.5 um
     - +2.6%, -7.4%
     - +4.6%, -11.0%
     - +7.9%, -15.7%
   * - nfet_01v8 pair in series (W 100 um, L 0.5 um), lower one as a diode
     - +0.0%, -0.7%
     - +0.1%, -0.9%
     - +0.2%, -0.9%

Against the drift of the held-code frequency (-7.1% and +9.7% at ss, -7.4%
and +10.2% at tt, -7.9% and +11.4% at ff), a thick-oxide share near 18 um
would bring every corner within 5% if the frequency follows the current one
for one. That estimate was not simulated on the whole circuit. It is not
taken, because the specification builds the analog blocks on nfet_01v8 and
pfet_01v8 alone, and the thin-oxide share is too weak. 
Attempts 2 and 3 put a thin-oxide PMOS from the iref node to ground, gate on
en_b and body on its own source, so that it is off in power-down. Its source
sits at the NMOS diode's 0.63 to 0.68 V, below the PMOS threshold, and the
share of iref that it takes grows with temperature as that threshold falls.
A DC study like attempt 1 sized it, and each version then ran through the
tempco bench at the three corners on a copy of the project with the mirror
changed (``signoff sim`` of the tempco, range, wake, supply and powerdown
benches, extracted core). The range bench also ran at fs and 85 C, a crossing
outside the specification's corners where the PMOS is fast and the ring is
hot.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Share device
     - Drift ss / tt / ff
     - Held code ss / tt / ff
     - Code 63 at fs, 85 C
   * - As built
     - none
     - 9.70% / 10.20% / 11.37%
     - 42 / 29 / 13
     - 46.66 MHz
   * - 2
     - W 0.64 um, L 0.15 um
     - 5.82% / 4.39% / 5.27%
     - 43 / 34 / 45
     - 29.63 MHz
   * - 3
     - W 20 um, L 0.25 um
     - 6.03% / 5.97% / 5.68%
     - 42 / 31 / 28
     - 33.98 MHz

Attempt 2 met every row that we ran at ss and ff (wake, range, supply,
powerdown, and wake at ff, 85 C, 1.62 V), but the share is a subthreshold
current of a 0.1 um2 device. Its threshold mismatch (about 19 mV) moves the
share by a factor of about 1.7 at one sigma, and at fs and 85 C code 63 falls to
29.63 MHz, below the 32.4 MHz that the range needs. Attempt 3 uses a long,
wide device, whose share moves less with process and mismatch (about 3 mV),
but it is more convex in temperature. It gives little back on the cold side,
so the drift stays near 6% at every corner. At fs and 85 C it still slows
code 63 by 27%, to only 5% above 32.4 MHz.

A subthreshold share grows exponentially with temperature, so its cold-side
change is about a third of its hot-side change, while the ring needs the two
nearly equal (-7.4% and +10.2% at typical). Its spread over process is the
PMOS threshold's. Neither attempt reaches 5%, and both give up range margin at
a fast-PMOS, hot corner, so neither is kept. The drift needs a share that is
linear in temperature and follows the ring's own thresholds, such as a
PTAT bias from the Vgs difference of two subthreshold devices, which is a new
block.

Attempt 4 is that block, guevo_tcomp, and it is kept. An nfet_01v8 has its
gate on the mirror's nbias, its drain on the iref node and a kit res_high_po
from its source to vss. The share of iref that it takes is the gate-source
difference between the mirror's reference and this weakly inverted device
over the resistor, which grows with temperature, so the reference's part of
iref falls and the DAC current with it. It adds no current, needs no start-up
and is off whenever nbias is grounded. The mirror gains nbias as a port.

The DC study (``make tcomp-study``, bench/tcomp_dc.py in bench/tcomp.toml,
which copies the share device's size from the netlist under sign-off into the
replica that reads its Vdsat) runs the mirror, the share and the merged
extracted DAC at code 29, with iref
from the benches' kit PMOS source and the rail held at 0.93 V, and sweeps
temperature at DC from -20 to 85 C. It runs at ss, tt and ff and at the two
crossings of the passives against the process. The share's own coefficient
came out smaller than the +0.28%/K that we planned for: about +0.19%/K at
L 0.25 um in 5 um fingers, the best of the lengths tried (0.18 to 1 um), and
only +0.1%/K at the diode's 1 um. The share is therefore half of iref, and the
NMOS mirror is 1:4 (two units of W 5 L 1 against eight, each under a W 5
L 0.5 cascode), so the PMOS diode keeps about 20 uA. Two model effects shaped
the sizes. A single wide finger falls into another model bin and reads about
0.03%/K steeper, and a wide output against a narrow reference adds a ratio
drift of its own. So the share is drawn in 5 um fingers and both sides of the
mirror use one unit.

The table is from ``make tcomp-study`` on the design as built (share W 80 um
L 0.25 um in 16 fingers, res_high_po 0.69 um by 26 um, 12.8 kohm at typical).

.. list-table::
   :header-rows: 1

   * - Corner
     - Share of iref
     - DAC slope (%/K)
     - DAC at -20 C / 85 C against 27 C
     - Share Vds - Vdsat
     - Share change over 1.62 to 1.98 V
   * - ss, -20 C, 1.62 V
     - 44.7%
     - -0.175
     - +8.5% / -9.8%
     - 0.576 V
     - -0.45%
   * - tt, 27 C, 1.8 V
     - 50.7%
     - -0.191
     - +9.3% / -10.6%
     - 0.514 V
     - -0.35%
   * - ff, 85 C, 1.98 V
     - 58.2%
     - -0.210
     - +10.3% / -11.5%
     - 0.442 V
     - -0.20%
   * - ff, res and cap high
     - 51.4%
     - -0.173
     - +8.4% / -9.6%
     - 0.439 V
     - -0.25%
   * - ss, res and cap low
     - 51.3%
     - -0.211
     - +10.3% / -11.6%
     - 0.578 V
     - -0.42%

Every slope lies within -0.19 +- 0.03 %/K, and codes 13 and 42 give the same
slope as code 29 within 0.002%/K. The same study checks the resistor. A copy
at the share's drop follows head plus body times (1 + tc1 dT + tc2 dT^2) with
the kit's tc1 of 0.514e-3 and tc2 of 1.22e-6 within 0.0003% at every corner
(12.51, 12.77 and 13.19 kohm at -20, 27 and 85 C at typical), so ngspice
applies the coefficients. Its .noise at 1 kHz equals 4kTR at every corner.
A scratch run of the study's deck at typical over mismatch seeds 1 to 20,
on the first sizing below and not committed, gave a slope of -0.189 +- 0.004
%/K and moved the share's part of iref by 1.35% at one sigma, close to the
1.3% that the plan budgets. The range rows under mismatch are a make target
(range, above).

With the share on nbias, the reference's output conductance reaches the DAC
current. The lower drains of the NMOS mirror followed the cascode line, whose
current came from a PMOS with its gate grounded, so they moved from 0.13 V to
0.26 V over the supply at ss. That moved nbias by about 2 mV and the share by
about 2% of itself. With the first sizing of the share the DAC current moved
2.58% over the supply at ss against the 2.5% of its own row (failures below).
Most of the cascode line's current now comes from a DAC unit on vbp, which
does not follow vdd, and a longer grounded-gate PMOS keeps a part of it so
that the line has no second stable state.

.. list-table:: Attempts on the whole circuit (tempco, extracted core)
   :header-rows: 1

   * - Attempt
     - Share and mirror
     - Drift ss / tt / ff
     - Held code ss / tt / ff
     - What it cost
   * - As built before
     - none, NMOS mirror 1:2
     - 9.70% / 10.20% / 11.37%
     - 42 / 29 / 13
     -
   * - 4, first sizing
     - share as above, mirror 1:4, cascode line from a grounded-gate PMOS
     - 0.37% / 0.47% / 1.02%
     - 30 / 29 / 30
     - DAC supply change 2.58% at ss (row 2.5%), cascode margin 0.101 V
   * - 4, as built
     - the same, cascode line mostly from a DAC unit on vbp
     - 0.31% / 0.51% / 1.07%
     - 30 / 30 / 31
     - DAC supply change 2.33% at ss (row 2.5%), cascode margin 0.118 V

The first sizing's figures are ``signoff sim`` runs of a copy of the design,
and the last row is from the CI run. In that run the tempco bench gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - Held code
     - -20 C (MHz)
     - 27 C (MHz)
     - 85 C (MHz)
     - Drift
   * - ss
     - 30
     - 31.85
     - 31.84
     - 31.94
     - 0.31%
   * - tt
     - 30
     - 32.09
     - 31.93
     - 31.85
     - 0.51%
   * - ff
     - 31
     - 32.44
     - 32.10
     - 31.87
     - 1.07%

and at the crossings (``make crossings``):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Held code
     - -20 C (MHz)
     - 27 C (MHz)
     - 85 C (MHz)
     - Drift
   * - ff, res and cap high
     - 16
     - 31.43
     - 31.60
     - 32.04
     - 1.40%
   * - ss, res and cap low
     - 45
     - 31.92
     - 31.41
     - 30.94
     - 1.59%
   * - sf, 27 C, 1.8 V
     - 38
     - 32.11
     - 31.88
     - 31.74
     - 0.74%
   * - fs, 27 C, 1.8 V
     - 22
     - 32.01
     - 31.89
     - 31.72
     - 0.56%

The drift is taken against 27 C, while the search can run at any
temperature of the range. A code found at one end and used at the other is
off by the spread, (highest - lowest) / lowest over the three temperatures,
which the tempco bench now prints beside the drift (design review, R5.3).
With every bench at its present step (time step, below) the corners come
from the clean-clone CI run (CI time, below) and the crossings from ``make
crossings`` on commit 7e56a29:

.. list-table::
   :header-rows: 1

   * - Condition
     - Held code
     - Drift against 27 C
     - Spread over -20 to 85 C
   * - ss, -20 C, 1.62 V
     - 30
     - 0.27%
     - 0.27%
   * - tt, 27 C, 1.8 V
     - 30
     - 0.56%
     - 0.86%
   * - ff, 85 C, 1.98 V
     - 31
     - 1.12%
     - 1.92%
   * - sf, 27 C, 1.8 V
     - 38
     - 0.78%
     - 1.27%
   * - fs, 27 C, 1.8 V
     - 22
     - 0.60%
     - 1.05%
   * - ff, res and cap high
     - 16
     - 1.34%
     - 1.81%
   * - ss, res and cap low
     - 45
     - 1.69%
     - 3.29%

With the steered DAC (background re-trim, below) the same figures are, in
the clean-clone CI run on commit 478d4ee and ``make crossings`` (the four
tempco runs) on that commit: drift 0.16, 0.59 and 1.14% and spread 0.16,
1.15 and 2.26% at ss, tt and ff, held codes 30, 30 and 32, and at the
crossings drift 0.80, 1.05, 0.71 and 1.71% and spread 1.36, 1.57, 1.07 and
3.40% at sf, fs, ff with res high and ss with res low. The off legs' switches
no longer leak into the rail at 85 C, which moves the hot corners most
(ff spread 1.92 to 2.26%, ff with res high 1.81 to 1.07%).

The spread is largest with res low at ss, where the share is largest and
clk32 falls by 3.2% from -20 to 85 C. A code found there at -20 C and used
at 85 C runs about 3.2% below the frequency that it was found at, which with the
search's own -2.2% to +1.1% can exceed the 3% of a calibration at the same
temperature. The specification judges drift only against 27 C, so no row
covers it, and the datasheet gives the figure.

The drift is within 5% at every corner and crossing and within our own 3%
goal, so the stretch row has left the pending list. The passives crossings
leave the largest residue and show its sign: with res high the share is
small and clk32 still rises with temperature, with res low it is large and
clk32 falls. The held codes now
nearly coincide at the three corners, because the share raises the DAC
current at cold ss and lowers it at hot ff. The range margins grow with it
(range, above). The cost is 0.74 points of the DAC's 2.5% supply share, the
resistor's noise in the jitter estimate (period jitter, below) and one more
block to draw. Attempts 5 and 6 were not needed.

Drawn core
----------

The ring, the DAC and the level shifter are drawn by Magic scripts in
layout/ from the kit's device generators, with straight metal between them.
``make layout`` builds the GDS files and ``make layout-png`` the pictures in
doc/. Each block has its own analog configuration with one locked row, judged
on Magic's extraction with capacitance only.

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Devices drawn
     - Own row, extracted
   * - guevo_ring
     - 1912 um2 (83.1 x 23.0 um)
     - 116 (stage fingers of 4.09 and 4.70 um)
     - ring.rail_v 0.931 V at 32 MHz, tt (at most 1.0 V)
   * - guevo_dac
     - 9880 um2 (98.2 x 100.6 um), 8325 um2 (98.2 x 84.8 um) before steering
     - 276 (143 units, 53 dummies, 12 switches, 48 gate devices, 20 in the
       dump follower), 226 before steering
     - dac.step_min_pct 0.856, 0.884 and 0.882% at tt, ss and ff (at least
       0.01%), clean-clone CI run on commit 478d4ee; 0.831, 0.891 and 0.845%
       before steering
   * - guevo_ls
     - 249 um2 (18.9 x 13.2 um)
     - 10
     - ls.swing_pct 100.3, 100.8 and 100.2% at tt, ss and ff (at least 90%)

Figures are from ``signoff run`` on each block's configuration in the
clean-clone CI run, whose benches bias the blocks through the mirror with
the temperature share. The DAC's smallest steps were 0.874, 0.879 and 0.880%
before the share, with the mirror at 1:2. Every block has zero DRC errors in KLayout's and
Magic's decks and an LVS match.

Matching, as drawn:

- Ring: the seven stages stand in the folded order 0 6 1 5 2 4 3, so every
  stage output, the closing wire from node6 included, crosses two column
  pitches on a node track of 21.2 um. Every node carries the same straps and
  dummy loads, and the tap inverter takes the dummy's place on tap. The start
  devices sit beside stage 0.
- DAC: a 14 x 14 array of one unit cell. The outer ring is dummies, the next
  two rings hold the 80 base units, and the 8 x 8 centre holds the binary
  legs as one quadrant pattern mirrored about both centre lines. Legs 2 to 5
  have their centroid at the array centre, leg 1 takes two opposite central
  cells, and leg 0 and one dummy the other two. Every leg is spread over the
  centre, so the switches and their NAND2 gates sit in bit columns below the
  array's right side, beside the leg straps. The dump switches and their
  NAND2 gates form a second block of the same bit columns to its left, the
  follower stands in one row under them, and its MIM capacitor fills the
  free corner under the array. The array itself did not change with the
  steering.
- Level shifter: the input pair and the latch pair are each mirrored about
  the cell's centre line, with their drains towards the axis and equal
  metal to out and outb.

Extracted wiring against the estimates
--------------------------------------

The schematics carried estimated wire loads, which the drawn blocks have lost.
Magic's extraction (``signoff extract``) gives:

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted
     - Estimate
   * - Ring nodes node0 to node6 and tap
     - 22.1 to 23.1 fF each
     - 4 fF
   * - Ring rail (mostly the PMOS n-wells)
     - 116 fF
     - 6 fF
   * - Ring tap_b, hold, en_b
     - 2.7, 3.8, 2.9 fF
     - 4, 1, 1 fF
   * - DAC rail
     - 297 fF
     - 20 fF
   * - DAC vbp
     - 425 fF
     - 20 fF
   * - DAC leg0 to leg5
     - 42, 54, 46, 83, 142, 206 fF
     - 1, 1, 2, 3, 5, 8 fF
   * - DAC gate0 to gate5
     - 3.4 to 4.1 fF
     - 2 to 4 fF
   * - Level shifter out, outb, en_b, clk32
     - 7.7, 6.6, 3.6, 2.1 fF
     - 1, 1, 1, 3 fF

The ring nodes carry five to six times the estimate, because each node's
wiring includes the drain straps of a four-finger and an eight-finger device
and runs beside the neighbouring node tracks (about 9 fF to rail, 8 fF to vss
and 6 fF to the neighbours). The DAC's rail and vbp are 15 to 20 times the
estimate, because full-width second-metal tracks cross every row of the
array. vbp already holds about 2.7 pF of gates, so it gains about 15%.

Crossings
---------

Each block's shortest bench ran once, outside CI, at the crossings that the
specification's ranges allow (``make -j5 crossings``, extracted core, one
nominal run each with no mismatch samples), with the temperature share in
place. The passives crossings and the skewed corners now also run tempco and
range, because the share's resistor spreads against the transistors. Every
figure met its row.

.. list-table::
   :header-rows: 1

   * - Bench
     - Crossing
     - Figures
   * - wake
     - ss, -20 C, 1.98 V
     - held code 28, runts 0, period error 0.061%
   * - wake
     - ff, 85 C, 1.62 V
     - held code 34, runts 0, period error 0.024%
   * - wake
     - sf, 27 C, 1.8 V
     - held code 38, runts 0, period error 0.018%
   * - wake
     - fs, 27 C, 1.8 V
     - held code 22, runts 0, period error 0.063%
   * - sleep
     - ss, -20 C, 1.98 V
     - runts 0, shortest clk_out pulse 99.77% of the settled half period
   * - sleep
     - ff, 85 C, 1.62 V
     - runts 0, shortest pulse 99.91%
   * - trim
     - ss, -20 C, 1.98 V
     - steps 0.88 to 1.13%
   * - trim
     - ff, 85 C, 1.62 V
     - steps 0.66 to 1.12%
   * - range
     - sf, fs and the passives crossings
     - range table above
   * - tempco
     - sf, fs and the passives crossings
     - drift table under temperature drift
   * - supply, code 63 forced
     - ss, -20 C, 1.62 V
     - 40.43 MHz at 1.62 V, 41.14 MHz at 1.98 V, a change of 1.76%

Before the share the macro had no kit resistor, and the crossings of
passives against transistors did not apply. The share's res_high_po now
spreads with the corners' res setting, so the two passives crossings of the
DC study (ff with res and cap high, ss with res and cap low) are also
crossings of the whole circuit. The extracted wiring capacitors stay as
extracted, because the corners' cap setting does not scale them.

The ff, 85 C, 1.62 V runs of wake, sleep and trim first stopped at the
sign-off command's 30-minute time-out on a machine that was running other
benches beside them, before they gave a figure. Rerun with fewer runs
beside them, they took 500 to 1000 s of CPU time each and ran through.

Solver tolerance
----------------

Wake and the first 10 us of the whole search (the fullcal_start deck, which
runs the same circuit and logic as fullcal) ran at ngspice's default
reltol of 1e-3 and at 1e-4 (``make reltol``, typical, extracted core). The
tighter run sets reltol through the start-up file, because no deck of the
comparison resets its circuit.

.. list-table::
   :header-rows: 1

   * - Figure
     - reltol 1e-3
     - reltol 1e-4
   * - wake: held code
     - 29
     - 29
   * - wake: clk32 in the search step at code 29
     - 32.0461 MHz
     - 32.0444 MHz
   * - wake: settled clk_out period
     - 62.417 ns
     - 62.420 ns
   * - wake: worst period error from 0.3 us
     - 0.0362%
     - 0.0364%
   * - wake: runts
     - 0
     - 0
   * - fullcal_start: first clk_out rise after en
     - 238.48 ns
     - 238.48 ns
   * - fullcal_start: clk_out at code 32, 128 periods
     - 16.408 MHz
     - 16.404 MHz
   * - fullcal_start: code at 10 us
     - 32
     - 32
   * - CPU time, wake and fullcal_start
     - 410 and 408 s
     - 478 and 598 s

Every held code and count decision is the same, and the frequencies differ
by at most 0.024%, a sixteenth of one count of the logic's window. The ring
starts from the same edge at both tolerances, so the benches stay at
ngspice's default.

Matrix solver
-------------

KLU (``.options klu``) was tried on the first 10 us of the whole search as a
way to cut CI time. On the schematic it took 269 s of CPU time against 338 s
with the default solver, on the extracted core with unmerged units 625 s
against 667 s, and with merged units 366 s against 377 s, with every figure
the same to 0.001%. The saving on the merged netlist is 3%, within what the
machine's load moves, and KLU breaks .noise, so the benches keep the default
solver. Merging the extracted units (failures below) is what holds the
whole-circuit time.

Ring model and cal bench
------------------------

The real-number model gives clk32 as
f0 ((80 + code)/(80 + c0))^alpha (1 + s_v (vdd - v0)) (1 + s_t (temp - t0)),
with one row of parameters for each corner. The cal bench fits a row from its
own sweeps of the whole circuit with the extracted core. One transient steps
the trim code through 28, 0, 13, 15, 16, 31, 32, 42 and 63 (1 us for the wake
at code 28, then 0.7 us for each code), and four more wakes at code 28 cover
the other supplies and temperatures. alpha and f0 are a least-squares line in
log-log over the codes, and s_v and s_t are lines through the corner's own
point at code 28. ``make model`` runs the bench at the three corners and
writes the committed table from those sweeps with ``scripts/fit_model.py``.
The table below is that run at the 0.2 ns step of the cal bench (commit
a810fed, time step, below).

+--------+-----------+--------+---------+-----------+-------------+---------------+
| Corner | f0 (MHz)  | alpha  | s_v     | s_t       | worst code  | worst at any  |
|        | at code 28|        | (1/V)   | (1/K)     | deviation   | point         |
+========+===========+========+=========+===========+=============+===============+
| tt     | 31.427    | 0.8953 | 0.04487 | -0.000070 | 0.058%      | 0.226% (-20 C)|
+--------+-----------+--------+---------+-----------+-------------+---------------+
| ss     | 31.369    | 0.9124 | 0.05188 |  0.000019 | 0.052%      | 0.138%        |
+--------+-----------+--------+---------+-----------+-------------+---------------+
| ff     | 31.127    | 0.8561 | 0.04622 | -0.000154 | 0.063%      | 0.223%        |
+--------+-----------+--------+---------+-----------+-------------+---------------+

At 0.1 ns the same sweeps gave f0 of 31.396, 31.319 and 31.113 MHz and
alpha of 0.8942, 0.9109 and 0.8554. Before the share the rows' f0 spread
from 28.55 to 36.26 MHz and s_t was
0.0016 to 0.0018 /K. The share now centres every corner near code 30 and
leaves a temperature curve whose ends both lie above the line through 27 C,
so the linear term misses by up to 0.23%. s_v doubled, because the share
takes a fixed current out of a reference that follows the supply.

The cal bench searches on the row that it fitted in the same run. It writes a
copy of the table with its corner's row replaced by the fit into its run
folder, which comes first on Icarus's include path, prints that row, and fails
unless the search's model gives that row's frequency at every code. The
product logic searches on the model at the corner's supply and temperature,
which gives cal.done_us. The model's five upper bits and the count kept at the
fifth step's code go to the cosim wrapper, which holds the logic at the start
of its sixth step until 1.1 us. The sixth step then runs on the whole circuit
with the logic in d_cosim, 12 us of transient in all. clk_out after the
decision gives cal.freq_err_pct and cal.swing_pct, and clk32 at the settled
code against the fitted model gives cal.model_gap_pct. The figures below are
from the cal bench in the clean-clone CI run (CI time, below), with every
deck at 0.2 ns.

+--------+--------------+---------+---------+----------+--------+--------+--------+
| Corner | Model search | done    | Settled | freq_err | gap    | swing  | CPU    |
|        | code         | (us)    | code    |          |        |        | (s)    |
+========+==============+=========+=========+==========+========+========+========+
| tt     | 30           | 54.625  | 30      | -0.136%  | 0.029% | 99.97% | 483    |
+--------+--------------+---------+---------+----------+--------+--------+--------+
| ss     | 30           | 54.625  | 30      | -0.301%  | 0.018% | 99.98% | 500    |
+--------+--------------+---------+---------+----------+--------+--------+--------+
| ff     | 31           | 54.625  | 31      | -0.382%  | 0.032% | 99.97% | 482    |
+--------+--------------+---------+---------+----------+--------+--------+--------+

The sixth step reads count 258 at tt, 257 at ss and 255 at ff, so it drops
trial 31 at tt and ss and keeps it at ff, as the 0.05 ns runs of the step
study do. At 0.1 ns the same bench gave -0.242%, -0.478% and -0.431%, with
the sweeps taking 925 to 968 s and the sixth step 1296 to 1352 s of CPU time
on the slower machine of the earlier runs. In the CI run at 0.2 ns the sweeps
took 234 to 247 s and the sixth step 245 to 253 s. In the first CI run with the
share, on commit a98613c, all three stopped at the bench's former 45-minute
time-out, inside the sixth step, and the run failed on the four cal rows.

The model_table bench holds the committed table against the whole circuit, so
a stale table fails CI. One transient at the corner's own supply and
temperature wakes at code 28 and steps through codes 0, 15, 42 and 63. Code 28
is measured from 0.6 to 1.0 us, and each other code in a 0.5 us slot from
0.2 us after its step. The bench fits f0 and alpha as the cal bench does and
prints the committed row's gaps. With the share and the table refitted at
0.2 ns it gives f0 within 0.0048%, 0.0178% and 0.0037% and alpha within
0.00033, 0.00033 and 0.00012 at tt, ss and ff, with 55 to 57 s of CPU per
corner in the clean-clone CI run on commit c903832 (0.0091%, 0.0087% and
0.0035% and 0.00015, 0.00003 and 0.00001 at 0.1 ns). Before the share, against the cal bench's nine-code fit, it gave
0.0094%, 0.0088% and 0.0020% and 0.00014, 0.00001 and 0.00011. Nearly all of
that comes from the choice of codes. The limits are
0.2% on f0 and 0.005 on alpha, over twenty times what the fit repeats to. A
stale f0 then takes under a third of the 0.7% model agreement, and an alpha
error of 0.005 moves the model by at most 0.08% over the held codes and 0.15%
at code 0 or 63, so a stale table takes at most half of the budget. A ring
change that moves f0 by 0.5% fails.

The power law in (80 + code) fits every code within 0.07%, far inside the
0.7% gap budget, so we kept it.

The wrapper forces best_count as well as the trial code. Without that, a
sixth step that drops bit 0 judges cal_done on a best_count of 0 and leaves it
low with the code in range. The new inputs (best_count) and outputs (the
logic's count) sit at the bottom of the wrapper's vectors, because vlnggen
maps the netlist's first pin to the top bit, so an instance that lists only
the first twelve inputs still works.

Icarus 13 cannot pass a string parameter on through a parameter override,
so the model search gets its corner as a macro.

The planted model fault types the stage NMOS finger width of the ring as
3.09 um instead of 4.09 um, in the layout script and the schematic alike, so
LVS and DRC stay clean. The ring then runs about 8% faster than the committed
table says. It is aimed at the model_table row, whose three runs take 55 to
57 s of CPU time each at 0.2 ns, where it used to rerun the cal bench (about
14 minutes each on the faster machine of the earlier runs). In the
clean-clone CI run on commit c903832 the fault's table bench gave f0 gaps of
7.04% to 7.62% over tt, ss and ff against the 0.2% limit (7.05% to 7.63% at
0.1 ns, and 7.02% to 7.64% in a patched copy before the share).

Logic bench and reset test
--------------------------

The logic bench runs the RTL in Icarus with ref_clk at 4 MHz and clk32 from
the real-number model. Every case works out its own answer from the model. A
window of 8 us holds floor(f T) or ceil(f T) ring cycles, so the bench follows
each count a window can give through the search and gets the set of code and
cal_done pairs that the logic may end on. cal_done is expected high when the
count of the final code lies in 250 to 262. A search must end 3 + 36 x 6 ref
cycles after cal_start, or 3 + 36 x 7 when every bit is rejected.

The cases are:

- the model at tt, ss and ff, at the corner's own supply and temperature and at
  the four ends of 1.62 to 1.98 V and -20 to 85 C;
- code 0 too fast and code 63 too slow (the typical model scaled by 1.5 and
  0.6), both stored with cal_done low, the first after its seventh step;
- a window of exactly 256 cycles, which must keep its bit;
- a dead ring and a ring that dies in the third step;
- cal_start under en low or under trim_hold, and trim_hold during a search;
- en and trim_hold at a sweep of offsets around the storing edge;
- ref_clk stopped for 20 us outside a window and inside one, and en pulsed
  low while ref_clk is stopped.

ref_clk is the time base of the window. While it is stopped the search holds,
trim keeps its trial code, and the search resumes at the same tick. A stop
inside a window lengthens that window, and the reference counts the longer
window. A search that en interrupts stores nothing, except when ref_clk stops
one edge before the storing edge. commit then still holds en from before the
stop, and the first edge after it stores the finished result. We accept this,
because that result is what the completed search found, with every count
taken while en was high.

The reset test holds four copies of the logic, with en low or high and their
clocks running or stopped. rst_n is asserted between ref_clk edges at
power-on, during a search and after a completed search, and both outputs are
sampled every 50 ns for 2 us. Every sample must read code 32 with cal_done
low, and an unknown output counts against the reset row.

Logic flow
----------

``make flow`` takes the calibration logic through the kit's stock OpenROAD
flow for sky130hd in build/flow. Timing uses two Liberty corners, ss at
100 C and 1.60 V and ff at -40 C and 1.95 V. These are the kit's libraries
nearest the macro's 1.62 V and 1.98 V ends. A 5% derate, early and late,
applies to cells and nets. Both corners read the same extraction, made with
the platform's nominal rules. ref_clk is constrained at 250 ns and clk32 at
20 ns, which is above code 63 at ff (46.12 MHz). The tree is built without
timing repair, and a post-tree step sources the constraints again, repairs
with a 0.2 ns hold margin and legalises. conb_1 is padded by one site before
every legalisation.

The crossings are constrained as follows:

- The Gray count and activity flag back into ref_clk get a maximum delay of
  one clk32 period, ignoring clock latency, with no hold check.
- The window into its two-flop synchroniser gets the same bound, and so
  does the whole-window flag of background re-trim, which samples the window
  register directly.
- The ref_clk port into the watchdog's synchroniser in the clk32 domain gets
  the same bound. Without it STA times the clock pin as data against the
  nearest clk32 edge.
- count_clear, the asynchronous clear of the counter, gets the same bound.
  It is released while the counter holds zero, so a late release changes
  nothing.
- rst_n at the window synchroniser is a false path, because that
  synchroniser's input stays low from reset until the first search.
- The control inputs and the outputs are budgeted at 20% of the ref_clk
  period, which the chip's reset and enable logic must honour.

The flow bench prints the lower of the flow's own final report and a
per-corner OpenROAD session, which differ by a few picoseconds on hold.

.. list-table::
   :header-rows: 1

   * - Figure (flow bench, CI run on commit 8650c44)
     - Slow
     - Fast
   * - setup slack (ns)
     - 13.34
     - 17.99
   * - hold slack (ns)
     - 0.489
     - 0.193

The flow's own final report gives 0.186 ns as the worst hold slack, and that
lower figure is the one printed. Routing DRC, antenna violations and unrouted
nets are all zero. The result has 542 cells (93 flip-flops, 143 tap cells) in
4888 um2 on a 12443 um2 die, and the flow took 102 s of wall time and 130 s
of CPU time on two threads. In the same run the logic bench reported no
failure and no unknown output after reset, and its planted fault (a bit kept
only below 256) failed three of its cases.

With background re-trim the logic has 671 cells (107 flip-flops, 180 tap
cells) in 6082 um2 on a 14945 um2 die, 24% above the 542 cells before and
inside the 30% that the architecture allows. In the clean-clone CI run on
commit 478d4ee the setup slack was 12.70 ns slow and 17.82 ns fast, the hold
slack 0.663 ns slow and 0.201 ns fast (0.1996 ns in the flow's final report,
the figure printed), with no routing, antenna or open-net violation. The
flow took 162 s of wall time and 219 s of CPU time.

Period jitter estimate
----------------------

ngspice's devices make no noise in a transient run, so we estimate period
jitter from .noise as two shares added in power. The jitter bench
(``bench/jitter_bench.py``) finds the held code, runs the whole circuit on
the extracted core and takes the ring rail, the clk32 period and the mid-rail
slew of a ring node. It reads the stage devices from the ring netlist that
sign-off simulates, so a resized ring is followed without a change to the
bench, and it fails when it does not find one odd loop of equal inverters.

For the ring's share, a copy of one stage is held at that rail, with its
output at mid-rail and its input at the rail that turns on the switching
device, and that device's white noise current is read at 320 MHz. We take the
node to integrate this current over its transit (rail over slew). Each
crossing then moves by the resulting charge over C times the slew, with C the
node's small-signal capacitance at mid-rail. Seven rising and seven falling
crossings per clk32 period add in power, and a clk_out period holds twice as
many. The share is pessimistic, because the input is held at the rail and the
extracted wiring is left out of C. At the trip point on a 0.93 V rail the stage
is in subthreshold and gives about a fifteenth of that noise, which would
understate the jitter, so the bench does not bias it there.

For the bias path's share, a copy of the mirror, the temperature share and
the DAC at the held code (en high, boost low, a silent 10 uA reference) drives
a 0 V source held at the measured rail voltage. .noise gives the current into
the rail, split into white and flicker parts by generator. The ring's
frequency follows this current to the power alpha of the model table. The
ring draws about its switched charge, proportional to the rail voltage, in
every cycle, so the rail voltage follows the current to the power 1 - alpha
and the ring's conductance at the rail is I / ((1 - alpha) V). Against the
rail's capacitance (DAC side and a ring held at the rail) this puts a pole
far above the 16 MHz band of one clk_out period, so the rail filters the share
by well under 1%. The bench applies the pole all the same. The white part is
integrated against the period kernel, which for flat noise gives
sqrt(S_y T / 2) with T the clk_out period. Flicker does not set the
period-to-period jitter, so we give it as the rms frequency error averaged
over one ref_clk period and over the 8 us count window, integrated from 1 Hz
to 1 GHz. These grow only with the logarithm of the lower edge.

The figures are from the jitter bench in the clean-clone CI run (typical,
held code 30, extracted core).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - clk32, ring rail, clk_out period
     - 31.926 MHz, 0.934 V, 62.646 ns
   * - Node capacitance at mid-rail, slew rising and falling
     - 82.4 fF, 0.309 and 1.309 V/ns
   * - Stage noise current at 320 MHz, rising and falling crossing
     - 2.28 and 11.62 pA/rtHz
   * - Crossing jitter, rising and falling
     - 3.47 and 2.04 ps rms
   * - Ring share, per clk_out period
     - 15.06 ps rms
   * - Bias path white noise into the rail at 1 kHz (all of it, share's resistor alone)
     - 10.33 and 4.24 pA/rtHz
   * - Bias path flicker noise into the rail at 1 kHz
     - 148.2 pA/rtHz
   * - Rail capacitance (DAC side, ring), ring conductance, rail pole
     - 752.7 fF (514.0, 238.7), 326.9 uS, 69.1 MHz
   * - Bias path share, before and after the rail pole
     - 40.04 and 39.91 ps rms
   * - Share's resistor alone
     - 16.26 ps rms
   * - Sum in power, per clk_out period
     - 42.66 ps rms (row: at most 187 ps)
   * - Flicker, rms frequency error over one ref_clk period and over 8 us
     - 0.055% and 0.040%
   * - CPU time (ring .noise and transient, bias .noise)
     - 593.5 and 4.5 s

The bias path's share is now over twice the ring's, and the share's resistor
alone gives 16.26 ps of its 39.91 ps. The rest is mostly the NMOS reference
device, copied through both mirror ratios. The rail's pole at 69 MHz takes
0.3% off the bias path's share. The estimate leaves out the ring's own flicker, the level shifter, the
divider and the output buffer, the reference current's own noise and noise on
vdd. The own row holds the estimate to a tenth of the 3% period window of the
wake rows.

Background re-trim
------------------

With track high the logic keeps counting the ring against ref_clk after a
completed search. Each window is the search's own 32 ref periods inside a
36-cycle step, on the same tick, window and Gray readback. A count above 258
moves the held code down by one, a count below 254 moves it up by one, and
any other count leaves it. The move goes straight into the held code, so the
next wake starts from it. The dead band is wider than the largest trim step
(3.84 counts at the 1.5% limit), so a steady ring never toggles between two
codes, and the settled error is within 1.2%.

Two flags come back with the count. The ref_clk watchdog, in the clk32
domain, counts clk32 cycles without a ref_clk change and flags the window
after 16 of them. The whole-window flag is set at the first clk32 edge after
the window closes, unless the watchdog fired. A window without it moves
nothing, so a ref_clk that stops inside a window, a dead ring and a ring that
stops partway leave the code and cal_done alone. The whole-window flag
samples the window register without a synchroniser, so that it is set
within one ring period. It is sticky and read half a ref_clk period later,
and the constraints bound that path to one clk32 period.

trim_hold and en reach every write through registers on ref_clk, as en did
for the search, so a move is written whole or not at all.

.. list-table::
   :header-rows: 1

   * - Input
     - First ref_clk edge that cannot write
   * - trim_hold rising
     - the third after it
   * - en falling
     - the second after it

Tracking stops when cal_done falls, which happens only where an end code
blocks a move and the count lies outside 250 to 262. cal_start starts a full
search as before, and tracking resumes at the edge after it ends.

A ref_clk gap shorter than 16 clk32 cycles (about 0.5 us) is not flagged.
That includes a single missed ref_clk edge, which holds one level for about
12 cycles. Such a gap adds up to about 16 counts and can move the code by
one, and the next window moves it back. A ring that restarts partway through
a window is counted short in the same way. The logic bench does not run
that case. If ref_clk stops on the judging tick and en then falls, the move
of that window, counted whole while en was high, lands at the first ref_clk
edge after the restart, as a finished search does.

Tracking cases of the logic bench
   The bench runs the model at tt, ss and ff after a search. The temperature
   ramps from -20 to 85 C in 10 ms and back, and the supply ramps over 1.62
   to 1.98 V and back. A steep ramp runs the tt model with 0.16%/K, the
   ring's drift without the temperature share, so that the loop makes about
   40 moves. Every window is checked against the rule above, and the clk32
   error after each window must stay within 1.5%. The other cases are
   trim_hold and en at every ref phase of a move, ref_clk stopped inside a
   window and restarted, clk32 stopped, cal_start during tracking, a reset
   during tracking, and the code at each end with the ring scaled past it.
   In 74 interrupted moves across the 31 to 32 carry, no code was split.

.. list-table::
   :header-rows: 1

   * - Figure (logic bench, clean-clone CI run on commit 478d4ee)
     - Value
   * - track_err_pct, temperature ramps (tt, ss, ff)
     - 0.688, 0.331, 0.824%
   * - supply_track_err_pct
     - 0.853%
   * - steep_track_err_pct
     - 0.929%
   * - windows checked, rule misses
     - 10376, 0

The committed table's temperature slope is small at every corner (-0.000202
to 0.000017 per K), so the temperature ramps move the code no more than
three times. The steep ramp exercises the loop. The bench took about 55 s
of CPU time, against 5 s before.

The planted fault tests/faults/track_band_reversed.patch reverses the test
for a fast window, so a count below 258 moves the code down. In the same CI
run the logic bench then reported 99 failures and a tracking error of 25.5%.

Steering in the DAC
   An off leg's source used to charge its drain wiring to vdd, and that charge
   went into the rail when the leg switched on. Every leg now has a second
   switch to an internal node, dump, which a follower holds at the rail.
   The dump switch is a copy of the leg switch, so a leg sits at the same
   voltage on or off, and across a carry the gate charges of the legs that
   turn on cancel those of the legs that turn off. Its gate is
   NAND(en, gate_k), one gate delay behind the leg switch, so a leg that turns
   on reaches the rail before it leaves dump. With en low both switches are
   off.

   The follower is an NMOS pair, on the rail and on dump, in a folded-cascode
   stage that drives an NMOS sink from dump to vss. A 0.24 pF MIM capacitor
   from dump to the sink's gate compensates the loop. The pair sees the rail
   directly and its unity-gain frequency is near 1.6 MHz, far under the
   ring's edges, so dump settles on the rail's average. Every current of the
   follower comes from DAC units on vbp, so it is off in power-down and the
   DAC keeps its ports. The off legs' current now flows to vss through the
   sink, so the DAC draws its 143 units and the follower's 10 at every code.

.. list-table::
   :header-rows: 1

   * - Figure (DAC configuration, extracted DAC)
     - Before steering (c0290eb)
     - Steered (CI run on 478d4ee)
   * - charge into the held rail at 32 to 31, ff
     - 509.7 fC
     - 0.44 fC
   * - 31 to 32, ff
     - 250.7 fC
     - 1.87 fC
   * - 30 to 29 and 29 to 30, ff
     - 96.3 and 59.2 fC
     - 0.18 and 0.19 fC
   * - no move (floor of the method)
     - 0.09 fC
     - 0.09 fC
   * - least phase margin of the dump loop, ff, tt, ss
     -
     - 71.0, 72.3, 73.6 degrees
   * - enabled current at code 63, tt (current bench)
     - 83.79 uA
     - 86.79 uA
   * - power-down current, ff (powerdown bench)
     - 0.059 uA
     - 0.060 uA
   * - DAC area
     - 8325 um2
     - 9880 um2

The charge bench (bench/dac_move.sp) holds the rail at the running ring's
average at code 32, found by a first transient in the same deck, moves the
code, and integrates the rail current against the ideal step between the
settled currents. The held run uses gear, because under the trapezoidal
rule the held rail's current rang between time points and left a 5 fC
floor. Before steering, the same bench gave 390.6 and 199.9 fC at tt and
266.6 and 146.4 fC at ss for 32 to 31 and 31 to 32. The loop bench
(bench/dac_loop.py) breaks the loop at the pair's gate on dump and takes the
least margin over codes 0, 1, 31, 32, 62 and 63 with the rail at its
running average and 0.1 V either side. Code 63, where the sink carries only
its four keep units, is always the worst.

The 14 x 14 common-centroid unit array is unchanged. The dump switches and
their NAND2s are a second row of blocks beside the leg switches, the
follower sits in one row under them and the MIM capacitor in the free corner
under the array. The planted layout fault still moves one unit of the
32-unit leg to leg 4, and LVS still finds it.

The follower's offset under mismatch moves the charge. We ran the charge
bench at ff on 10 fixed-seed mismatch samples of the extracted DAC, outside
CI, through a copy of the DAC configuration with one sampled row (build/var,
not committed) on commit c8c8c37. The 32 to 31 charge came out at 0.16 to
5.97 fC in magnitude, with a signed mean of -1.4 fC and a sigma of 3.1 fC,
and 31 to 32 at 0.06 to 4.32 fC. Every sample met 10 fC, but the mean plus
3 sigma reaches about 11 fC, so a DAC at the tail of the distribution can
put slightly more than 0.5% of a clk_out period into one move at ff. The
offset comes mostly from the fold units (two DAC units each), and larger
fold and pair devices are the way to cut it.

With the switch leakage of the old off legs gone, code 0 at ff runs 0.9%
slower (23.85 against 24.07 MHz, range bench), and the model table was
refitted with make model on commit 07d0a63. The held code at ff moved from
31 to 32.

Every row of the models configuration stayed met with the steered DAC
(clean-clone CI run on commit 478d4ee against that on c903832). The largest
moves are:

- wake period error 0.34, 0.49 and 0.29% at ss, tt and ff, against 0.10,
  0.10 and 0.27%. The follower's DAC units add about 0.2 pF of gate to
  vbp, which the mirror must charge at every wake, and we take that to be
  the cause, although no run has isolated it;
- largest trim step at ff 1.155% against 1.105%, and the mismatch samples'
  largest 1.268% against 1.25%;
- enabled current 86.79 uA against 83.79 uA at code 63 (tt), now the same
  at every code;
- calibrated error at ff -0.014% against -0.382%, with the refitted table
  and the held code at 32.

Code moves on transistors
   The code-move bench (bench/code_move.sp) finds the held code h with its
   own search, wakes at h and moves the code every 0.6 us through h, h+1, h,
   h-1, h, 31, 32, 31, 32, 31, 15, 16. A slot is 9.6 clk_out periods, so each
   move lands at another clk_out phase, and the 31 to 32 carry is crossed
   twice each way for that reason. All changing bits switch on the same
   0.2 ns edge. Only moves by one code are judged. The settled period before
   a move is the mean of the last four periods before it, and the one after
   is the mean of the first four that start 0.2 us after it, once the rail
   and vbp are back (about 150 ns at tt). Every period in between must lie
   within the band from the smaller settled period less 0.5% to the larger
   plus 0.5%, and no clk_out pulse may be a runt.

.. list-table::
   :header-rows: 1

   * - Worst single-period change (code-move bench)
     - tt
     - ss
     - ff
   * - 32 to 31, before steering (7a3ede9)
     - -17.1%
     - -10.6%
     - -24.6%
   * - 31 to 32, before steering
     - -11.8%
     - -7.9%
     - -16.2%
   * - 15 to 16, before steering
     - -8.9%
     - -6.1%
     - -11.3%
   * - runts, before steering
     - 9
     - 7
     - 15
   * - 32 to 31, steered (CI run on 478d4ee)
     - +0.756%
     - +0.864%
     - +0.675%
   * - 31 to 32, steered
     - -0.773%
     - -0.873%
     - -0.687%
   * - 15 to 16, steered
     - -0.956%
     - -1.029%
     - -0.866%
   * - runts and period_excess_pct, steered
     - 0 and 0
     - 0 and 0
     - 0 and 0

With steering, every judged period lies within its move's band, and the
largest single-period change exceeds the settled step by at most 0.045%
(31 to 32 at ff). The held codes in that run were 30, 30 and 32 at tt, ss
and ff, so at ff the held-code moves cross 32 to 33 and 32 to 31. The moves
run at trtol 1 (failures and fixes, missed divider edge), and the bench took
1148 s of CPU time for its three corners in that run, at most 407 s for one.

The dump node wakes well above the rail, and the follower takes about a
microsecond to bring it down. In a rerun of the trim bench's deck at tt with
dump, vbp and the rail saved, on commit 20d67ae, dump sat at 1.48 V 0.2 us
after en and reached the rail (0.912 V) only after about 1.0 us, while vbp
moved by 1.1 mV. In the same rerun of mismatch sample 3 of the clean-clone
CI run on 20d67ae, dump fell from 1.66 V over the same microsecond, vbp
moved by 2.8 mV, and clk32 at code 0 rose by about 1% through the slot that
the trim bench reads, so that sample's 0 to 1 step reads 0.053% against
1.146% at tt nominal (the row's limit is 0.01%). Five of the 20 samples read
a 0 to 1 step under 0.6%. The wake row is judged at the nominal corners
only. We have not changed the follower or the bench here. A dump node parked
near the rail's level in power-down, or a faster pull-down of dump after en,
would take this out at its source.

Failures and fixes
------------------

DAC units and the narrow-width effect
   A W 0.42 um pfet_01v8 unit carries 1.8 to 2 times the current per width of
   a wide device at the same gate voltage. With each binary leg drawn as one
   plain device of k unit widths, the steps at typical came out as +2.47%,
   -1.30%, -2.61% and -2.94% at 0 to 1, 7 to 8, 15 to 16 and 31 to 32. We
   first drew every unit as its own device, which fixed the weights but made
   the DAC and diode 210 devices and doubled the transient CPU time of the
   whole circuit. Each leg then became one device of k fingers of the unit
   width (nf = k). Under the sign-off command a 32-finger device carried
   exactly 32 units' current at typical, 3% more at ss and 2% less at ff,
   and the diode was written in the same form, so the schematic's DAC copied
   it. The drawn units did not (multi-finger diode, below), and the
   schematics now write every unit as its own device.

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
   cell) with Wn 18.88 um. The schematic first used Wn 18.6 um and Wp 42.8 um,
   and the drawn cell uses 16.36 and 37.6 um to carry its extracted wiring
   (ring slower once drawn, below). The balance runs on the schematic, which
   has no wire loads now, so it picks Wn 19.79 um. The same script runs the
   extracted cell at 32.13 MHz at code 28 with its rail at 0.930 V
   (CI run).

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

Ring slower once drawn
   With the stages at Wn 18.6 um and Wp 42.8 um, the extracted ring ran at
   29.34 MHz at code 28 at typical and reached 32 MHz only near code 41
   (ring bench), because each node carries 22 to 25 fF of wiring against the
   4 fF estimate. Both stage devices were narrowed by 0.88 (Wn 16.36 um as
   4 x 4.09 um, Wp 37.6 um as 8 x 4.70 um), which puts 32 MHz at code 28.3
   with the rail at 0.931 V. A first try at 0.87 gave code 27.5.

Magic units and the kit's generators
   Setting ``units microns`` before calling the kit's generators broke the
   device geometry, because the generators expect Magic's internal units. The
   scripts give every size with a ``um`` suffix instead.

Stale device cells
   On a rerun, ``load`` read device cells saved by the run before, and the
   generator drew over them. The scripts keep their cells in memory and save
   none, so only the GDS is written.

Guard rings of the ring's hanging row
   The row of small NMOS under the stages first shared the stage NMOS guard
   bar line. The rings overlapped with contact rows at different pitches
   (ct.1_b, ct.2, licon.2, mcon.2 in both decks). That row's bars now sit
   0.6 um lower under one wider vss rail.

Via overlap across the cell boundary
   via1 painted in the ring's top cell over guard bars of the device cells
   broke Magic's overlap rule (via.5a), which does not count first metal of a
   subcell. The top cell paints its own first metal with 0.03 um more.

Guard-ring metal on two sides
   In the level shifter, first metal and contacts on two sides of a guard
   ring (the left side and the rail side) gave 20 contact-spacing errors at
   the corners and first-metal width and spacing errors where the ring's
   L-shaped metal met the rail. Only the rail side carries metal now, and each
   source strip runs straight into the rail.

DAC dummy gate tie
   The tie of each dummy's gate left a 0.08 um notch above the source via
   pad (m1.2: 53 errors in KLayout's deck and 265 in Magic's). The tie now
   runs down to the pad.

Wire loads in a drawn schematic
   LVS refused each drawn block while its schematic still held the estimated
   wire-load capacitors. The drawn blocks' schematics have none now, and the
   extraction carries the wiring.

DAC current averaged over fixed windows
   The DAC bench first averaged the rail current over fixed 200 ns windows,
   which moved the steps by up to 1%, because the DAC's own capacitance
   hands charge to the ring on every edge and a window that is not a whole
   number of ring periods catches part of it. Each window now runs between
   two rising crossings of tap over tap_b.

One device a unit in the whole circuit
   Magic writes every DAC unit and ring finger as its own device, and the 53
   shorted dummies stay in its netlist. On that netlist the first 10 us of the
   whole search took 667 s of CPU time, against 338 s on the schematic
   (fullcal_start at typical). scripts/merge_units.py writes each group of
   parallel units or fingers as one device, drops devices with all four
   terminals on one net, and keeps every capacitor. The models configuration
   simulates those netlists through its ``extracted`` key, and the sign-off
   command checks that they match the schematics. The merge first wrote nf
   devices of at most 32 units; the same run then took 377 s, and its figures
   moved by less than 0.01% at typical (clk_out at code 32 16.408 MHz in
   both, its 128-period span 7.8011 and 7.8010 us, first clk_out rise 238.34
   and 238.48 ns). At ss and ff that form was not equal to the drawn units
   (next note). A group is now one device of its own unit width with the
   kit's mult and ngspice's m. The m carries the group's current and charge,
   and mult scales the kit's mismatch draw to the group's area, so each leg
   still draws one sample rather than one per unit.

Multi-finger diode against the drawn DAC units
   The mirror's PMOS diode was three multi-finger devices (nf 32, 32 and 3 of
   the W 0.42 um, L 5.5 um unit), while Magic extracts every DAC unit as its
   own device. The kit's pfet_01v8 scales its corner shift of the threshold
   by (0.028 x 7 / w + 0.972), with w the instance's whole width, so an nf
   device and the same number of separate units carry different currents at
   ss and ff at one gate voltage, and nearly the same at typical. The
   whole-circuit benches merged the extracted DAC into nf devices as well,
   which put it back into the diode's form, and the model table was fitted
   on those runs, so every row passed, and the DAC configuration judges only
   ratios. A DC bench of the DAC current at codes 0, 32 and 63, the merged
   netlist beside Magic's, each with the mirror and the share as schematics
   and the rail at 0.93 V (dac_netlist, ``signoff sim`` on commit 7a5a582),
   read the merged DAC 2.51% high at ss and 2.69% low at ff. With Magic's
   netlist in the whole-circuit benches, the committed table's f0 missed a
   fresh fit by 2.25% at ss and ff (model_table), while the cal bench, which
   fits its model in the same run, still agreed with its own last step
   (0.049% at ss, 0.063% at ff). The diode is now 67 separate unit devices,
   the DAC schematic writes each unit as its own instance, and the merged
   netlists keep the unit width (previous note). dac_netlist_gap now reads 0
   at every corner on commit 5c00c5d, the DAC currents came back within
   0.06% of the old nf-on-nf figures, and the refitted table's f0 moved by
   -0.048%, -0.007% and +0.049% at ss, tt and ff (make model on 5c00c5d).
   A planted fault (tests/faults/merge_whole_width.patch) puts the nf merge
   back, and dac_netlist_gap catches it (2.475% at ss and 2.725% at ff with
   ``signoff sim``, and caught in the clean-clone CI run on 20d67ae).
   With Magic's netlist and the old diode the cal bench took 991 to 1076 s
   of CPU time a corner, and with the merged netlist and the unit diode 765
   to 811 s, the two sets run at the same time. The 64 extra diode devices
   cost about a fifth more CPU time in every whole-circuit bench (range at
   typical 120.3 s against 101.0 s, run side by side).

Failed-search rule
   The first rule ended a ring that was too slow at code 63 with cal_done
   high, and judged code 0 on the count taken at code 1, so a code 0 only 1%
   fast kept code 32. cal_done now rises only when the final code's own count
   is 250 to 262, which proves clk32 within 3% of 32 MHz whatever the
   window's phase. A search that rejects every bit counts code 0 in a seventh
   step, which takes that search to 63.75 us, above the 60 us of the
   calibration-time row. No corner's search ends at code 0 (the cal bench
   settles on 30 and 31), so the row is not touched at the corners, and the
   time is the price of judging code 0 on its own count. The datasheet gives
   it as the one exception to the row, and the logic bench prints it
   (seventh_step_done_us, 63.71 us on the ff model scaled by 1.34). That
   scale was 1.15 before the share, when the ff row ran faster. With the
   refitted table, 1.15 put code 0 at 32.4 MHz only at about -1085 C, so the
   case now fails when the temperature that it needs leaves -20 to 85 C.

DAC supply change with the temperature share
   With the share's first sizing the headroom bench moved the DAC current by
   2.58% over 1.62 to 1.98 V at ss, against 2.5% in its own row. The share
   sits on nbias, and the cascode line then took its current from a PMOS with
   a grounded gate, so the lower mirror drains moved from 0.13 V to 0.26 V
   over the supply and the reference's output conductance moved nbias and
   the share. We tried the line fed from a DAC unit on vbp alone (headroom at
   ss): one unit gave 2.07% but left the lower mirror device 23 mV above its
   Vdsat, and two or three units put the DC operating point in the line's
   second stable state, with the cascodes starved and vbp at 0.93 V. The line
   now takes a DAC unit on vbp and a grounded-gate PMOS of L 20 um, which
   alone can bias the cascodes, so the starved state no longer exists, and a
   cascode diode of W 0.5 um splits the margin. The headroom bench at ss gives
   2.33%, 0.118 V on the output cascode and 0.070 V on the lower device.

CPU time cut off in a long log
   A command bench's ngspice log lost its cpu_s line, which landed in the
   middle of another line when the log was large, and the bench failed with
   no CPU time. The runner now starts ngspice through ``stdbuf -oL``, as the
   sign-off runner does, with a test that fails without it.

Icarus and a concatenation
   $isunknown({trim, cal_done}) returned 1 in Icarus 13 with both outputs
   known, which failed every check of the logic bench and counted false
   unknowns. Each check now tests one output at a time.

Benches' search one code off
   The held-code search of the wake, supply and tempco decks kept a bit
   while clk32 was at or below 32 MHz, while the logic keeps it while its
   count over 8 us is at most 256. At typical clk32 runs at 32.02 MHz at
   code 29, a count of 256, so the decks held 28 and the logic 29. The decks
   now round f x 8 us to the count that the logic reads most often and keep
   the bit while that is at most 256.

PMOS follower for the dump node
   The first dump follower was a PMOS source follower sinking the off legs'
   current. At ff on the schematic dump sat 140 to 200 mV above the rail at
   codes 32 and 0, and with pfet_01v8 thresholds near 0.9 V it could not sink
   31 to 63 units even with its gate at vss. The sink is now an NMOS driven by
   a folded-cascode stage.

Cascode gates of the follower on vbp
   With the fold cascodes on vbp, the fold units sat 0.24 V under their
   0.30 V saturation voltage at ss, -20 C, 1.62 V. A long PMOS diode (W 0.42
   L 16) now sets the cascode line about 0.2 V lower.

Miller capacitor of the follower
   Returned to the cascode's source, the capacitor gave over 100 degrees at
   the unity crossing, but the loop gain came back to 0.86 near 40 MHz with
   the phase past -180 degrees, a gain margin of 1.4 dB. The capacitor now
   runs from dump to the sink's gate. With a two-unit tail and two keep units
   the margin at code 63 and ff was 47.6 degrees on the schematic, from a
   right-half-plane zero near the unity-gain frequency. Four keep units and
   W 1 L 4 pair devices gave 67 degrees on the schematic but 54.3 degrees on
   the extracted DAC, and a one-unit tail with the cascode diode at L 16
   gives 71.0 degrees extracted. A fifth keep unit would need W 2.1 L 5.5,
   which has no model bin in the kit.

Ringing of the held rail in the charge bench
   Under the trapezoidal rule the held rail's current rang between time
   points, which left a 5 fC floor on a run with no move. The held run uses
   gear, and the floor is 0.09 fC.

Stale layout in the layout rule
   Magic reloaded a guevo_dac.mag left by an earlier build, so a rebuilt
   layout kept old shapes under the new ones. The layout rule now deletes the
   block's .mag files first.

Watchdog input in the logic flow
   The watchdog samples the ref_clk port as data. STA timed it against the
   nearest clk32 edge, 5 ns away, as if the two clocks were related, and gave
   4.72 ns of setup slack. The port now has a maximum delay of one clk32
   period to the clk32 domain, as the other crossings do.

Starved operating point with the dump follower
   With every DAC unit off, the follower's nodes carry no current. In the
   start-up bench's release at ss the forced operating point then failed
   gmin and source stepping and fell back to ngspice's transient start,
   which ignored the forced state, and the bench failed as it must (clean-
   clone CI run on commit 858534f). Start values (.nodeset) for the
   follower's nodes and the dead rail let it converge, and the release now
   starts with the cascode line at 0 V and vbp at vdd at every corner. The
   planted start-up fault is still caught (5.5 us at ss, signoff sim on a
   patched copy of commit c8c8c37).

Missed divider edge at trtol 7
   In the code-move bench at ff, at a 0.2 ns step and trtol 7, the kit
   divider missed one clk32 rise, which gave one clk_out period 50% long with
   no cause in the circuit. It happened once in the twelve slots of the run
   on the old DAC (commit 7a3ede9) and three times in the run on the steered
   DAC (commit e81be98). In the first, D had been stable for 30 ns and the
   solver stepped flat through the clock edge, and a rerun at 0.05 ns toggled
   on every rise. On the steered DAC, reruns at 0.1 ns with trtol 7 and at
   0.2 ns with trtol 1 toggled on every rise. The bench's moves now run at
   trtol 1 after its search, at about 1.5 times the CPU time. The wake bench judges every
   clk_out period from 0.3 us after each en rise, and no CI run has shown a
   long one there.

Time step
---------

Every whole-circuit deck asked for ``tran 0.1n``, and ngspice takes the
print step as the largest internal step as well, so the ring's edges are
integrated at 0.1 ns or less and the cap sets the CPU time. The time-step
study (``make -j4 step-study``, bench/step.toml, outside CI) reruns four
benches with the transient line, trtol and integration method rewritten,
and sets every figure against the same bench's 0.05 ns run:

- the range bench, clk32 at codes 0 and 63 (1.5 us each);
- one held-code search step at the held code and at the next code up
  (bench/search_step.sp), a wake of 1 us each, counted as the held-code
  search counts, clk32 from rise 9 to rise 17 times 8 us and not rounded.
  The codes are 30 and 31 at ss and tt and 31 and 32 at ff, the deciding
  codes nearest a count of 256;
- the first 10 us of the whole search at tt (the fullcal_start deck, logic
  in d_cosim), which shows what each setting does to fullcal;
- the cal bench's sixth step (12 us, logic in d_cosim), preset from the
  model search on the committed table at the corner's supply and
  temperature (bench/step_sixth.py). The sweeps are not run.

scripts/step_study.py writes the deck variants under build/step-study and
gathers the tables below. The study ran on the design of commit c74caf1
(extracted core, merged units, temperature share in place), four runs at a
time beside other work on the 8-core machine, so each CPU time carries a
few percent of load.

.. list-table::
   :header-rows: 1

   * - Setting
     - Transient line
     - Largest step
     - Method
   * - c050
     - ``tran 0.05n``
     - 0.05 ns
     - trapezoidal
   * - c100
     - ``tran 0.1n`` (the benches before the study)
     - 0.1 ns
     - trapezoidal
   * - c200
     - ``tran 0.2n``
     - 0.2 ns
     - trapezoidal
   * - e500
     - ``tran 0.1n STOP 0 0.5n`` (output step kept)
     - 0.5 ns, error control
     - trapezoidal
   * - g200
     - ``tran 0.2n``
     - 0.2 ns
     - Gear, order 2

The suffix gives trtol (c200_t7 is a 0.2 ns cap at trtol 7). Each variant
sets it both with ``.options trtol`` and with ``set xtrtol``, because
ngspice cuts trtol to 1 in any deck with an XSPICE device and prints
"Reducing trtol to 1 for xspice 'A' devices", over an ``.options trtol``
line, and only the xtrtol variable sets another value ("Override trtol to
7 for xspice 'A' devices" in the log of every trtol 7 variant with
d_cosim). We checked this on a small RC deck with and without an
adc_bridge, where ``.options trtol=7`` left the run equal to trtol 1 and
xtrtol 7 did not, and the fullcal_start deck as signoff writes it, run for
2 ns without the study's lines, printed the reduction. No log of the range
or search-step variants mentions trtol. So fullcal, fullcal_start and the cal bench
(whose sixth step is in d_cosim) ran at trtol 1 before the study, and every other
whole-circuit bench at ngspice's default of 7. Each bench's reference is
its 0.05 ns run at its own trtol (7, or 1 for the d_cosim decks), and the
speed-up is the CPU time of the former setting (0.1 ns at the bench's own
trtol) over that of the setting.

Results
~~~~~~~

.. csv-table:: Range bench, clk32 at codes 0 and 63
   :header: Corner, Setting, Code 0 (MHz), Code 63 (MHz), CPU (s), Speed-up on 0.1 ns

   ss, c050_t7, 23.8185 (+0.000%), 40.4083 (+0.000%), 230, 0.58
   ss, c100_t1, 23.8248 (+0.026%), 40.4311 (+0.056%), 125, 1.06
   ss, c100_t7, 23.8249 (+0.027%), 40.4304 (+0.055%), 133, 1.00
   ss, c200_t1, 23.8311 (+0.053%), 40.3788 (-0.073%), 96, 1.38
   ss, c200_t7, 23.8494 (+0.130%), 40.5087 (+0.248%), 68, 1.95
   ss, g200_t7, 23.8459 (+0.115%), 40.4353 (+0.067%), 77, 1.72
   ss, e500_t1, 23.813 (-0.023%), 40.3784 (-0.074%), 94, 1.42
   ss, e500_t7, 24.0307 (+0.891%), 40.6769 (+0.665%), 38, 3.48
   tt, c050_t7, 23.9905 (+0.000%), 40.326 (+0.000%), 172, 0.54
   tt, c100_t1, 23.9946 (+0.017%), 40.341 (+0.037%), 105, 0.89
   tt, c100_t7, 23.9946 (+0.017%), 40.3414 (+0.038%), 94, 1.00
   tt, c200_t1, 24.0113 (+0.087%), 40.3103 (-0.039%), 80, 1.17
   tt, c200_t7, 24.0103 (+0.083%), 40.3825 (+0.140%), 56, 1.66
   tt, g200_t7, 24.0069 (+0.068%), 40.3124 (-0.034%), 60, 1.55
   tt, e500_t1, 23.9526 (-0.158%), 40.2866 (-0.098%), 79, 1.19
   tt, e500_t7, 24.0183 (+0.116%), 40.4529 (+0.315%), 34, 2.77
   ff, c050_t7, 24.0635 (+0.000%), 39.5616 (+0.000%), 219, 0.49
   ff, c100_t1, 24.0654 (+0.008%), 39.568 (+0.016%), 133, 0.81
   ff, c100_t7, 24.0655 (+0.008%), 39.5682 (+0.017%), 108, 1.00
   ff, c200_t1, 24.0721 (+0.036%), 39.5745 (+0.033%), 119, 0.91
   ff, c200_t7, 24.0722 (+0.036%), 39.594 (+0.082%), 62, 1.73
   ff, g200_t7, 24.0709 (+0.031%), 39.5522 (-0.024%), 79, 1.36
   ff, e500_t1, 24.0338 (-0.123%), 39.5579 (-0.009%), 102, 1.06
   ff, e500_t7, 24.4085 (+1.434%), 39.9813 (+1.061%), 42, 2.54

.. csv-table:: One search step at the held code and the next code up
   :header: Corner, Setting, Held code count, Readings, Next code count, Readings, CPU (s), Speed-up on 0.1 ns

   ss, c050_t7, 254.708 (+0.000), "254 (29%), 255 (71%)", 256.77 (+0.000), "256 (23%), 257 (77%)", 128, 0.60
   ss, c100_t1, 254.811 (+0.103), "254 (19%), 255 (81%)", 256.872 (+0.102), "256 (13%), 257 (87%)", 74, 1.04
   ss, c100_t7, 254.808 (+0.100), "254 (19%), 255 (81%)", 256.873 (+0.103), "256 (13%), 257 (87%)", 77, 1.00
   ss, c200_t1, 254.625 (-0.083), "254 (38%), 255 (62%)", 256.69 (-0.080), "256 (31%), 257 (69%)", 58, 1.34
   ss, c200_t7, 255.27 (+0.562), "255 (73%), 256 (27%)", 257.347 (+0.577), "257 (65%), 258 (35%)", 39, 1.99
   ss, g200_t7, 254.887 (+0.179), "254 (11%), 255 (89%)", 257.112 (+0.342), "257 (89%), 258 (11%)", 42, 1.86
   ss, e500_t1, 254.414 (-0.294), "254 (59%), 255 (41%)", 256.479 (-0.291), "256 (52%), 257 (48%)", 54, 1.42
   ss, e500_t7, 257.588 (+2.880), "257 (41%), 258 (59%)", 257.506 (+0.736), "257 (49%), 258 (51%)", 25, 3.08
   tt, c050_t7, 255.364 (+0.000), "255 (64%), 256 (36%)", 257.444 (+0.000), "257 (56%), 258 (44%)", 115, 0.54
   tt, c100_t1, 255.422 (+0.058), "255 (58%), 256 (42%)", 257.498 (+0.054), "257 (50%), 258 (50%)", 69, 0.89
   tt, c100_t7, 255.429 (+0.065), "255 (57%), 256 (43%)", 257.51 (+0.066), "257 (49%), 258 (51%)", 61, 1.00
   tt, c200_t1, 255.404 (+0.040), "255 (60%), 256 (40%)", 257.448 (+0.004), "257 (55%), 258 (45%)", 52, 1.18
   tt, c200_t7, 255.723 (+0.359), "255 (28%), 256 (72%)", 257.783 (+0.339), "257 (22%), 258 (78%)", 36, 1.69
   tt, g200_t7, 255.449 (+0.085), "255 (55%), 256 (45%)", 257.563 (+0.119), "257 (44%), 258 (56%)", 41, 1.51
   tt, e500_t1, 255.051 (-0.313), "255 (95%), 256 (5%)", 257.11 (-0.334), "257 (89%), 258 (11%)", 55, 1.12
   tt, e500_t7, 256.653 (+1.289), "256 (35%), 257 (65%)", 258.448 (+1.004), "258 (55%), 259 (45%)", 21, 2.90
   ff, c050_t7, 254.91 (+0.000), "254 (9%), 255 (91%)", 256.614 (+0.000), "256 (39%), 257 (61%)", 132, 0.58
   ff, c100_t1, 254.939 (+0.029), "254 (6%), 255 (94%)", 256.645 (+0.031), "256 (36%), 257 (64%)", 77, 1.00
   ff, c100_t7, 254.941 (+0.031), "254 (6%), 255 (94%)", 256.645 (+0.031), "256 (36%), 257 (64%)", 77, 1.00
   ff, c200_t1, 255.051 (+0.141), "255 (95%), 256 (5%)", 256.767 (+0.153), "256 (23%), 257 (77%)", 50, 1.55
   ff, c200_t7, 255.06 (+0.150), "255 (94%), 256 (6%)", 256.772 (+0.158), "256 (23%), 257 (77%)", 42, 1.85
   ff, g200_t7, 254.937 (+0.027), "254 (6%), 255 (94%)", 256.643 (+0.029), "256 (36%), 257 (64%)", 46, 1.67
   ff, e500_t1, 254.693 (-0.217), "254 (31%), 255 (69%)", 256.412 (-0.202), "256 (59%), 257 (41%)", 50, 1.55
   ff, e500_t7, 256.496 (+1.586), "256 (50%), 257 (50%)", 266.397 (+9.783), "266 (60%), 267 (40%)", 22, 3.56

.. csv-table:: First 10 us of the whole search at tt
   :header: Corner, Setting, First clk_out rise (ns), clk_out at code 32 (MHz), Code at 10 us, CPU (s), Speed-up on 0.1 ns

   tt, c050_t1, 249.07 (+0.000), 16.2112 (+0.000%), 32, 747, 0.59
   tt, c100_t1, 249.109 (+0.039), 16.2152 (+0.025%), 32, 441, 1.00
   tt, c100_t7, 249.137 (+0.067), 16.2157 (+0.028%), 32, 386, 1.14
   tt, c200_t1, 249.138 (+0.068), 16.2104 (-0.005%), 32, 330, 1.34
   tt, c200_t7, 249.038 (-0.032), 16.233 (+0.134%), 32, 219, 2.02
   tt, g200_t1, 249.12 (+0.050), 16.2107 (-0.003%), 32, 515, 0.86
   tt, e500_t1, 249.334 (+0.264), 16.1898 (-0.132%), 32, 394, 1.12
   tt, e500_t7, 248.531 (-0.539), 16.3217 (+0.682%), 32, 140, 3.15

.. csv-table:: Sixth search step of the cal bench
   :header: Corner, Setting, Trial, Count, Kept, Settled code, clk_out (MHz), clk32 (MHz), CPU (s), Speed-up on 0.1 ns

   ss, c050_t1, 31, 257, 0, 30, 15.9173 (+0.000%), 31.8345 (+0.000%), 969, 0.60
   ss, c100_t1, 31, 257, 0, 30, 15.9235 (+0.039%), 31.847 (+0.039%), 578, 1.00
   ss, c200_t1, 31, 257, 0, 30, 15.91 (-0.046%), 31.8202 (-0.045%), 436, 1.33
   ss, c200_t7, 31, 257, 0, 30, 15.9519 (+0.218%), 31.904 (+0.218%), 283, 2.04
   tt, c050_t1, 31, 257, 0, 30, 15.9578 (+0.000%), 31.9156 (+0.000%), 870, 0.65
   tt, c100_t1, 31, 257, 0, 30, 15.9614 (+0.022%), 31.9229 (+0.023%), 565, 1.00
   tt, c200_t1, 31, 257, 0, 30, 15.9606 (+0.018%), 31.921 (+0.017%), 412, 1.37
   tt, c200_t7, 31, 258, 0, 30, 15.9782 (+0.128%), 31.9572 (+0.130%), 280, 2.02
   ff, c050_t1, 31, 255, 1, 31, 15.9288 (+0.000%), 31.8575 (+0.000%), 920, 0.57
   ff, c100_t1, 31, 255, 1, 31, 15.931 (+0.013%), 31.8618 (+0.014%), 529, 1.00
   ff, c200_t1, 31, 255, 1, 31, 15.9378 (+0.056%), 31.8754 (+0.056%), 364, 1.45
   ff, c200_t7, 31, 255, 1, 31, 15.9389 (+0.063%), 31.8757 (+0.057%), 273, 1.94

The logic keeps a trial when the count it reads is at most 256, and its
8 us window opens at any phase of clk32, so a count of 255.4 reads 256 in
40% of window phases and 255 in 60%. At 0.05 ns the deciding counts are:

- tt: code 30 reads 255.36 (255 in 64%, 256 in 36%), so it is always
  kept, and code 31 reads 257.44, so it is always dropped;
- ss: code 30 reads 254.71 (kept), and code 31 reads 256.77 (256 in 23%,
  257 in 77%), so the logic keeps code 31 in 23% of window phases. That
  share is 13% at 0.1 ns, 31% at c200_t1 and 0% at c200_t7;
- ff: code 31 reads 254.91 (kept), and code 32 reads 256.61, kept in 39% of
  window phases (36% at 0.1 ns, 23% at 0.2 ns at either trtol).

The held-code search of the plain benches (bench/search.inc in wake,
supply and tempco) rounds the count and keeps a trial below 256.5. Code 31
at ss is 0.27 counts and code 32 at ff 0.11 counts above that, and both
stay dropped at 0.1 and 0.2 ns at either trtol, so those benches hold the
same codes (30, 30, 31). e500_t1 lowers both counts below 256.5 and would
raise the held codes at ss and ff.

In the cal bench's sixth step the model search presets trial 31 at every
corner. The logic drops it at ss and tt (count 257, code 30) and keeps it at
ff (count 255, code 31) at every setting that ran, and at c200_t7 the tt
count read 258. Each run is one window phase, so these counts are single
readings, not shares. clk_out after the decision moved by +0.06 to +0.22%
at c200_t7 and by at most 0.06% at c200_t1, against 0.01 to 0.04% at
0.1 ns, and c200_t7 took 1.94 to 2.04 times less CPU time than 0.1 ns at trtol 1.

What we found:

- At a 0.1 ns cap, trtol 1 and 7 agree within 0.003%, so the cap sets
  the former step. trtol 7 is still up to 1.23 times faster there (1.14 times
  on fullcal_start), since trtol 1 adds steps of its own. The former benches
  are within 0.06% of the 0.05 ns run on the range bench and within 0.03
  to 0.10 counts (0.04%) on a search step.
- A 0.2 ns cap at trtol 7 is the useful setting. It takes 1.66 to 1.99
  times less CPU time on the plain benches and 2.02 times less on
  fullcal_start (against 0.1 ns at trtol 1), and it moves clk32 by +0.04 to +0.25%
  and a deciding count by +0.15 to +0.58, most at ss. Every error is
  positive (the ring runs fast) and nearly equal at neighbouring codes
  (at most 0.02 counts apart).
- At trtol 1 the truncation error control binds near 0.2 ns. A 0.2 ns cap
  is then within 0.09% and 0.15 counts, but it saves only 0.9 to 1.55
  times, and a 0.5 ns cap at trtol 1 runs about as long as the 0.2 ns cap
  with larger errors (-0.16% on the range bench at tt, -0.31 counts at tt).
  Raising the cap under trtol 1 gains nothing.
- Error control at trtol 7 with a 0.5 ns cap is 2.5 to 3.6 times faster,
  but its error is not bounded: +0.9% and +1.4% at code 0 at ss and ff,
  +0.68% at code 32 in fullcal_start, and in the ff search step code 32
  read 9.8 counts (3.8%) high, while code 30 at ss read above code 31. It
  is not used for any bench that counts, and the sixth step did not run it.
- Gear at a 0.2 ns cap is closer than the trapezoidal rule at the same cap
  on most figures (within 0.12% and 0.34 counts), but slower (1.36 to 1.86
  times), its error differs by 0.16 counts between codes 30 and 31 at ss,
  and with the logic in d_cosim at trtol 1 it took longer than the former
  0.1 ns (0.86 times). The sixth step did not run it.

Choice of step
~~~~~~~~~~~~~~

A bench takes the largest step whose figures at a fixed code stay within a
tenth of their distance to the limit, taken from the 0.05 ns run. The
distances below come from the figures of the clean-clone CI run on commit
0a2471f (0.1 ns), which are within 0.06% of a 0.05 ns run for every
frequency. The deciding counts themselves meet that rule at no setting:
code 32 at ff lies 0.11 counts from the rounding of the plain benches'
search and code 31 at ss 0.23 counts from the logic's 257, so a tenth is
about 0.01 counts, and the former 0.1 ns already moves them by 0.03 to 0.10.
What a count decides is the held code, one trim step (0.7 to 1.1%) apart,
and the rule is applied to the figures that the benches judge at that
code.

.. csv-table:: Recommended transient settings
   :header: Bench, Setting, "Step error against 0.05 ns", "Tenth of the distance to the limit", Speed-up on 0.1 ns

   fullcal, c200_t7, "+0.13% at code 32 (fullcal_start), codes 30 kept and 31 dropped at every phase as before", "0.28% (-0.24% against ±3%)", 2.02 (about 1300 s)
   cal sixth step, c200_t7, "+0.06 to +0.22% on clk_out, decisions unchanged", "0.25% (-0.48% at ss against ±3%)", 1.94 to 2.04
   cal sweeps, c200_t7 with the table refitted, "as the range bench, +0.04 to +0.25%", "model agreement 0.07% (0.035% against 0.7%), met only with sweeps and sixth step at one step", about 1.8
   model_table, the cal sweeps' setting, "f0 moves +0.05 to +0.18% between 0.1 and 0.2 ns", 0.02% (0.009% against 0.2%), about 1.8
   wake, c200_t7 (deck and search.inc), "clk32 +0.04 to +0.25%, held codes unchanged", "0.29% (0.14% against 3%)", 1.7 to 2.0
   supply, c200_t7, "about 0.2% at most, the spread of the error over the corners", "0.32% (1.77% against 5%)", 1.7 to 2.0
   tempco, c200_t7, "about 0.2% at most, the spread of the error over the corners", "0.39% (1.07% against 5%)", 1.7 to 2.0
   trim, c200_t7, "at most 0.02 counts (0.008%) between neighbouring codes", "0.037% (1.131% against 1.5%)", 1.7 to 2.0
   current, c200_t7, "not run, an averaged current", "3.6 uA (83.6 against 120 uA)", 1.7 to 2.0
   powerdown, c200_t7, "not run, leakage after power-down", "0.094 uA (0.059 against 1 uA)", 1.7 to 2.0
   range, c200_t7, "+0.04 to +0.25%", "2.0% at code 63 (ss), 3.1% at code 0 (ff)", 1.66 to 1.95
   sleep, c100_t7 (unchanged), "not run", "pulse widths against 97% of the half period", 1
   search steps, their bench's, "+0.15 to +0.58 counts, held codes 30, 30 and 31 unchanged", "no setting meets it (above)", 1.7 to 2.0

c200_t7 means ``tran 0.2n`` with trtol 7, and in a deck with d_cosim
(fullcal, the cal bench's sixth step) it also needs ``set xtrtol=7``
before the transient, since an ``.options trtol`` line is overridden there.
The wake, supply and tempco benches take their search steps from
bench/search.inc, whose own transient line moves with them.

- The range rows would also meet the rule under error control at trtol 7
  with a 0.5 ns cap (+1.43% at code 0 at ff, +0.67% at code 63 at ss), but
  that setting's error is erratic elsewhere, so the range bench takes the
  0.2 ns cap.
- The committed model table was fitted to cal sweeps at 0.1 ns. Moving the
  cal sweeps or model_table alone to 0.2 ns would shift the fitted f0 by up
  to 0.18% at ss, nearly the whole 0.2% of the model_table row and over the
  0.07% tenth of the model agreement. The cal bench, model_table and the
  table (``make model``) therefore move together, or all keep 0.1 ns.
- The study proposed to keep the sleep bench at 0.1 ns, because its runt
  test judges pulse widths to 3% of a 31 ns half period and the study ran
  nothing like it. The runs below show that 0.2 ns meets the rule there too.
- The jitter bench, which reads ring slews, is outside the study and keeps
  0.1 ns.

Steps taken
~~~~~~~~~~~

Every whole-circuit bench but trim now runs at c200_t7: ``tran 0.2n`` with
``.options trtol=7`` in the deck, and ``set xtrtol=7`` in the d_cosim decks
(fullcal, fullcal_start and the cal bench's sixth step). The sleep bench
takes the same step. The trim bench runs at 0.15 ns (c150_t7), for the
reason in the table below. The cal bench's sweeps, its sixth step and the
model_table bench share one step (STEP in bench/cal_bench.py), and the
committed table was refitted at it with ``make model``. The jitter bench
keeps 0.1 ns for its ring run, which reads the slews of a ring node, and
the block benches of the drawn blocks keep theirs; every deck sets trtol.

Three benches outside the study ran once more to check the choice, each at
0.05 and 0.2 ns with trtol 7. These runs were started by hand through
``signoff sim`` on deck variants that scripts/step_study.py wrote, and
``make step-study`` does not repeat them (trim on commit 54550d2, wake and
sleep on commit a810fed, whose search include runs 0.9 us steps at 0.2 ns
in both):

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - 0.05 ns
     - 0.2 ns
     - Tenth of the distance to the limit
     - CPU (s), 0.05 and 0.2 ns
   * - trim at tt, smallest step
     - 0.765%
     - 0.793%
     - 0.076%
     - 490, 180
   * - trim at tt, largest step
     - 1.127%
     - 1.129%
     - 0.037%
     -
   * - wake at ss, worst period error from 0.3 us (runts 0 at both)
     - 0.092%
     - 0.101%
     - 0.29%
     - 543, 257
   * - sleep at ss, shortest clk_out pulse against the half period (runts 0 at both)
     - 99.83%
     - 99.72%
     - 0.28 points (from 97%)
     - 845, 243

The first clean-clone CI run with these steps (commit 9fa407f, trim at
0.2 ns) gave the least trim step at ss as 0.790% against 0.879% in the run
on commit d274464 at 0.1 ns, a change of 0.089 against a tenth of the
distance to the 0.01% limit of 0.087. The trim bench at ss then ran by
hand at the settings below (the decks of commits 54550d2 and 7e56a29
rewritten by scripts/step_study.py, trtol 7 unless named):

.. list-table::
   :header-rows: 1

   * - Setting
     - Step 31 to 32
     - Step 15 to 16
     - Step 7 to 8
     - Largest step
     - CPU (s)
   * - 0.05 ns
     - 0.878%
     - 1.028%
     - 1.099%
     - 1.131%
     - 400
   * - 0.1 ns
     - 0.879%
     - 1.029%
     - 1.099%
     - 1.131%
     - 224
   * - 0.15 ns
     - 0.884%
     - 1.040%
     - 1.104%
     - 1.132%
     - 152
   * - 0.2 ns, trtol 1
     - 0.855%
     - 1.025%
     - 1.118%
     - 1.156%
     - 163
   * - 0.2 ns
     - 0.790%
     - 1.047%
     - 1.130%
     - 1.137%
     - 123

At 0.2 ns the 31 to 32 step reads 0.088% low and the 7 to 8 step 0.032%
high, against tenths of 0.087% and 0.037%. Against the 0.05 ns run, codes
0 to 31 read +0.13% to +0.22% at 0.2 ns, growing with the code, and code 32
reads only +0.13%, so the error is not smooth across that major carry. At
0.15 ns every step is within 0.012% of the 0.05 ns run, for
1.24 times the CPU time of 0.2 ns, so the trim bench takes 0.15 ns.

The wake bench at 0.2 ns shows the step as a period-to-period scatter of
about +-0.2% at ff (periods of 62.62 and 62.88 ns alternate in a settled
run), which sets its worst period error from 0.3 us there: 0.27% in the
CI run against 0.04% at 0.1 ns. That is 0.23 points against a tenth of the
distance to the 3% limit of 0.30. At ss the same bench gave 0.101% at
0.2 ns and 0.092% at 0.05 ns (table above).

Under error control with a 0.4 or 0.5 ns cap the trim steps of the same run
came out out of order (code 3 above code 4 at 0.5 ns, and 0.015% from 31 to
32 at 0.4 ns), so no bench uses error control.

The held-code search steps were also shortened from 1 us to 0.9 us. A step
counts clk32 from its 9th to its 17th rise, and at ss, -20 C, 1.62 V, the
slowest corner of the sign-off, the 17th rise comes 0.72 us after the
step's start at code 16 and 0.83 us at code 0 (one run of each at 0.2 ns),
so every code of that corner still counts with 70 ns to spare. At the
passives crossing with res low the held code is 45, and the search's
lowest trial there is code 32. A step that cannot count ends its run
(design review, DR21).

``make model`` at 0.2 ns on commit a810fed kept every corner's model code
and settled code (30, 30 and 31 at tt, ss and ff) and moved f0 by +0.10%,
+0.16% and +0.05% and alpha by at most 0.0015 against the table fitted at
0.1 ns. The cal bench's calibrated error moved from -0.242%, -0.478% and
-0.431% to -0.136%, -0.301% and -0.382%, each within a tenth of its distance
to the 3% limit.

CI time
-------

With the mirror's diode as 67 unit devices and the merged netlists at the
unit width, a clean clone of commit 20d67ae (``bash .ci/run`` with CI=true
and an empty HOME, 8 cores) ran in 63 min 58 s with exit code 0. The ring,
DAC and level-shifter configurations ended in SIGNOFF PASS. The models
configuration met all 36 of its built rows and caught all 6 planted faults,
and ended in SIGNOFF OPEN on the two stability rows of the dump follower,
whose bench is listed in signoff/pending. pytest passed 196 tests. The
models configuration's rows took 3348 s and its faults 386 s, and the DAC
configuration's fault 7 s.

As printed, fullcal took 2468 s of CPU time and every ngspice run 23,429 s:
21,159 s in the models configuration (trim 7087 s in 23 runs, cal 2902 s,
fullcal 2468 s, code_move 1801 s, wake 1638 s, sleep 1311 s, supply 1135 s,
tempco 1086 s, model_table 369 s, startup 363 s, jitter 313 s, ring_law
242 s, range 227 s, powerdown 113 s, current 84 s, dac_netlist 19 s and
headroom 4 s), 1452 s in the DAC's, 260 s in the ring's and 558 s in the
level shifter's. The range bench at ss of commit d274464, run alone on the
machine after this run, took 137.5 s against 93.5 s on the budget's
machine, so this run at the budget's speed is about 1.47 times shorter:

.. list-table::
   :header-rows: 1

   * - Part
     - Budget at that speed
     - This run, as printed
     - At that speed
   * - fullcal, one core
     - at most 1400 s
     - 2468 s
     - about 1,680 s
   * - every ngspice run of CI
     - at most 10,000 s
     - 23,429 s
     - about 15,900 s
   * - planted faults, wall time
     - at most 300 s
     - 393 s
     - about 270 s
   * - bash .ci/run
     - at most 30 minutes
     - 64.0 minutes
     - about 43.5 minutes

Every part but the faults is over its budget. The single reference run
under-counts how much slower the machine ran with eight runs at once, so
the scaled figures are an upper estimate of the design's own share. Run
side by side under the same load, the range bench at typical took 120.3 s
with the unit diode against 101.0 s with the three nf devices, so the 64
extra diode devices cost about a fifth in every whole-circuit bench. The
block configurations' decks include the DAC schematic, which now writes 152
unit devices where it wrote 13 devices. The cut named for this is to
merge the mirror's identical parallel devices (the 67 diode units, the
eight output units and their cascodes, the four boost devices) with the
same kit multiplier in the whole-circuit benches, held to the schematic by
a row as dac_netlist_gap holds the DAC, which would take back most of that
fifth, roughly 3,500 s as printed. It is not made here.

A clean clone of commit b66119b, which adds the DAC netlist deck's cleared
plots and the documents to 20d67ae, ran the same way in 63 min 45 s with
exit code 0, ended with the same verdicts, and gave the same figures in
every row. As printed, its fullcal took 2601 s of CPU time and every ngspice
run 23,603 s (21,451 s in the models configuration), and its faults 341 s
and 6 s.

The last clean clone, of commit 3c94011, whose DAC netlist deck drives its
trim inputs through bench/trim_dc.inc, ran the same way in 54 min 1 s with
exit code 0, ended with the same verdicts and gave the same figures in every
row. As printed, its fullcal took 2104 s of CPU time and every ngspice run
20,294 s (18,316 s in the models configuration), and its faults 280 s and 6
s.

With background re-trim in place, a clean clone of commit 478d4ee (``bash
.ci/run`` with CI=true and an empty HOME, 8 cores) ran in 42 min 38 s and
ended SIGNOFF PASS for all four configurations with exit code 0, within the
45 minutes that background re-trim may take. pytest passed 190 tests. The
models configuration's rows took 2242 s and its five planted faults 232 s,
and the DAC configuration's fault 6 s. As printed, fullcal took 1748 s of
CPU time and every ngspice run 15,586 s: 14,284 s in the models
configuration, 926 s in the DAC's, 92 s in the ring's and 284 s in the level
shifter's. The code-move bench took 1148 s, and the DAC configuration's new
benches 319 s (dac_loop 247 s, dac_move 72 s).

The machine ran slower in this run than in the runs below. The ring and
level-shifter configurations, which did not change, took 1.48 and 1.45
times their CPU time in the run on commit c903832, and fullcal, whose
circuit gained only the DAC's follower, 1.40 times that of the run on
662e16c. The ring-law bench, also unchanged, took only 1.05 times. The range
bench at ss of commit d274464, run alone, took 136.2 s before this run and
104.0 s after it, against 93.5 s on the budget's machine, so the machine's
speed moved by a third within the hour. Taking the slowdown against the run
on 662e16c as 1.40 to 1.48 and that run's 1.07 to 1.14 against the budget's
machine, this run at the budget's speed is:

.. list-table::
   :header-rows: 1

   * - Part
     - Budget at that speed
     - This run, as printed
     - At that speed
   * - fullcal, one core
     - at most 1400 s
     - 1748 s
     - 1,040 to 1,170 s
   * - every ngspice run of CI
     - at most 10,000 s
     - 15,586 s
     - 9,240 to 10,400 s
   * - planted faults, wall time
     - at most 300 s
     - 238 s
     - 140 to 160 s
   * - bash .ci/run
     - at most 30 minutes
     - 42.6 minutes
     - 25 to 28 minutes

A clean clone of commit 087301b, which differs from 478d4ee in documents
and one comment only, ran in 39 min 35 s, ended SIGNOFF PASS for all four
configurations and wrote the same values.csv. As printed, its fullcal took
1549 s of CPU time, the code-move bench 1250 s and every ngspice run
14,524 s.

The ngspice total may therefore lie up to 4% above its budget. The
code-move bench's moves at trtol 1 are its largest new part, and sharing
the wake bench's search, or fewer carry crossings, are the ways to cut it.
We have not done either here. The sign-off command started the code-move
bench's three runs about 30 minutes into the run, after most other benches,
so its run at ff ended 5 minutes after fullcal and set the length of the
run.

With every bench at its present step (time step, above), a clean clone of
commit c903832 (``bash .ci/run`` with CI=true and an empty HOME, 8 cores)
ran in 26 min 17 s and ended SIGNOFF PASS for all four configurations with
exit code 0. The models configuration's rows took 1410 s and its four
planted faults 113 s, the DAC configuration's fault 5 s, and pytest, the
layouts and the merged extractions about 2 minutes before them. fullcal
sets the length of the run, as before.

The architecture budgets CI at the speed of the machine that took
2303 s for fullcal at 0.1 ns. On that machine the range bench at ss of
commit d274464 takes 93.5 s of CPU time, and here it took 107.0 s and
100.3 s in two runs alone on the machine, so this machine is 1.07 to 1.14
times slower. The CPU times below are as the run's report prints them.

.. list-table::
   :header-rows: 1

   * - Part
     - Budget at that speed
     - This run
     - At that speed (over 1.07 to 1.14)
   * - fullcal, one core
     - at most 1400 s
     - 1244 s
     - 1090 to 1160 s
   * - every ngspice run of CI
     - at most 10,000 s
     - 10,465 s
     - 9,150 to 9,760 s
   * - planted faults, wall time
     - at most 300 s
     - 118 s
     - 103 to 110 s
   * - bash .ci/run
     - at most 30 minutes
     - 26.3 minutes
     - 23.0 to 24.5 minutes

The last clean clone, of commit 662e16c, which differs from c903832 in
the benches' shared ngspice runner and figure reader only, ran in
25 min 55 s, ended SIGNOFF PASS for all four configurations and wrote a
values.csv equal to that of c903832 line for line. Its rows took 1375 s,
its planted faults 130 s and 5 s, fullcal 1244 s, and every ngspice run
10,252 s (9,601 s in the models configuration), or 8,960 to 9,570 s at the
budget's speed.

The ngspice total of the run on c903832 is 9777 s for the models configuration (52 runs) and
688 s for the three block configurations (ring 62 s, DAC 431 s, level
shifter 195 s). Of the models configuration, trim takes 3745 s in 23 runs
at 0.15 ns, cal 1465 s, fullcal 1244 s, wake 772 s, sleep 649 s, supply
546 s, tempco 515 s, ring_law 190 s, model_table 167 s, jitter 163 s,
startup 121 s, range 111 s, powerdown 50 s, current 39 s and headroom 1 s.
The logic and flow benches run no ngspice. Before this run the ring law
printed no CPU time, so the totals of earlier runs leave it out. The same
run on commit 9fa407f, with trim at 0.2 ns, took 26 min 55 s and 10,085 s
of ngspice CPU time without the ring law.

Against the clean clone of commit d274464 on the budget's machine (44.6
minutes, 15,738 s of ngspice CPU time, fullcal 2303 s), at equal speed
fullcal fell by 2.0 to 2.1 times and the total by 1.6 to 1.7 times. Every
figure of the README's table moved by less than a tenth of its distance to
its limit from the previous table (the clean-clone CI run on commit
0a2471f, whose figures the run on d274464 repeated). The largest moves against that tenth
are the wake period error at ff (0.044% to 0.272%, against 0.296), which is
the step's period scatter (time step, above), and the calibrated error at ss
(-0.478% to -0.301%, against 0.252).

The CI runs before the temperature share, on an earlier machine:

- ``make signoff`` on commit 1a27258 (four configurations side by side on
  8 cores) took about 43 minutes. The models configuration's rows took
  2445 s and its planted fault 100 s, and its ngspice runs 12119 s of CPU
  time, of which fullcal took 2313 s and trim with its 20 mismatch samples
  5050 s in 23 runs. Trim's code slots were then cut from 1 us to 550 ns
  after the settle study below, which halved its CPU time.
- A clean clone of commit 7e0b385 (``bash .ci/run`` with CI=true and an
  empty HOME, 8 cores) took 2584 s, with rows 2417 s, fault 112 s and
  12087 s of CPU time, fullcal 2305 s.
- A clean clone of commit 8650c44, with the cal bench, the logic bench, the
  flow, the jitter estimate and two more planted faults, took 4153 s (rows
  2175 s, planted faults 1942 s). The ring fault set the faults' share,
  because it reran the cal bench at three corners, two at a time (about
  14 minutes each). The ngspice runs used 13282 s of CPU time, fullcal
  2085 s and the cal bench 2241 s over its three corners.
- A clean clone of commit 208ed8b took 4287 s (rows 2536 s, planted faults
  1711 s), with a values.csv equal to that of commit 8650c44 line for line.

The ring fault now runs the model_table bench instead of the cal bench, so
the faults' share falls from about 30 minutes to the longest of three short
reruns.

This machine is slower. The clean-clone CI runs with the share (``bash
.ci/run`` with CI=true and an empty HOME, 8 cores) took 2.6 to 3.1 times
the CPU time of the earlier runs for the same benches: fullcal 5972 s
against 2085 to 2313 s, wake 1284 s at most against 410 s, and trim
13089 s in 23 runs against 5050 s. The share is not the cause. Side by
side on this machine, under the same load, the wake bench at typical of
commit c0ccbec, without the share, and of this design had used 887 and
886 s of CPU time after 1120 s (both were stopped there), and
the range bench 286 and 273 s in full.

Two clean-clone CI runs with the share ran on this machine, each alone
apart from the runs named:

- Commit a98613c took 7351 s (2 h 2 min): rows 6488 s, planted faults 796 s.
  It failed, because the cal bench stopped at its former 45-minute time-out
  at all three corners, inside its sixth step. Every other row and all three
  faults passed. Part of the time the crossings and two comparison runs ran
  beside it.
- Commit 0a2471f took 7261 s (2 h 1 min) and
  ended SIGNOFF PASS for all four configurations with exit code 0: rows
  6640 s, planted faults 555 s (the three model_table reruns, powerdown at
  ff and the logic bench). The ngspice runs of the models configuration
  used 39383 s of CPU time: fullcal 6002 s, the cal bench 6809 s over its
  three corners (2290 s at most), trim 12597 s in 23 runs, wake 3365 s and
  the rest under 3000 s each. The block configurations took 110, 896 and
  368 s of CPU time. For its first 25 minutes the crossings' last two wakes
  ran beside it, and for its last 41 minutes the crossings' tempco runs and
  then the range mismatch run, at a lower priority. Its values.csv equals that of
  the run on commit a98613c line for line, with the cal rows added.
  That run had the cal bench's time-out at 90 minutes, fullcal's at 180 and
  the wake, supply, tempco and sleep benches' at 60. The later commit that
  this section belongs to keeps only the cal bench's 90 minutes, because
  every other bench finished inside its former time-out in the run on
  commit a98613c (fullcal in 108 of its 120 minutes, wake in about 25 of
  30). No clean-clone run was made of that later commit.

On this machine CI stays far above 45 minutes, because fullcal alone takes
about 100 minutes of one core: the whole search on transistors sets the
length of the run, as it did before. On the earlier machine the same CPU
times scale to about 38 minutes for the rows (fullcal) and about 4 minutes
for the planted faults (555 s here over 2.6 to 3.1), which is within
45 minutes; that is an estimate from the CPU times, not a run. The rows
then stay over the 30 minutes that the specification aims at, for as long
as the whole search runs on transistors.

The trim slots rest on one typical run with 1 us slots. After a code change,
the frequency measured from 100 ns on was within 0.005% of that from 350 ns
on, for every code, so the bench waits 200 ns and counts over the next 350 ns.
