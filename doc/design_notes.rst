Design notes
============

These notes keep each design failure met so far, with its cause and the fix
taken, and the figures that the design review asked for in the first circuit.
Every figure names the bench and corner that made it. All figures are from the
schematic.

Range of the ring and DAC
-------------------------

RANGE_SECTION

DC headroom at ss, -20 C, 1.62 V
--------------------------------

HEADROOM_SECTION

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

RING_NOTES

CI time
-------

CI_TIME
