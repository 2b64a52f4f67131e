Design review
=============

The plan was reviewed before design work by reviewers who saw only the
requirements and the plan. Each finding below was worked as a concrete case and
then fixed in the plan. The table keeps the failing case, its severity, the fix
taken and the run that covers it.

Bench names refer to the benches of the models configuration. The ring, the
DAC and the level shifter are simulated from their extracted layouts, and the
mirror and kit cells from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix taken
     - Run that covers it
   * - DR1
     - high
     - The ring law sets N and L only. A minimum-width ring takes far less
       than the DAC's current at 32 MHz, so the rail runs to the DAC's
       compliance, the ring to about 100 MHz and the search to code 0.
     - The ring-law script adds a current balance. The width is chosen so
       that the ring takes I(code 28) at the target rail, loads included, and
       the script prints rail, frequency and current at codes 0, 28 and 63.
     - ring_law (typical, own row on the rail at code 28), range, fullcal.
   * - DR2
     - high
     - Trim bits driving the PMOS leg switches directly invert the code, and
       the mirror's power-down pull-down needs en_b.
     - The DAC has its own NAND2 gates on vdd, so a leg is on when en and its
       bit are both 1. en_b is made inside each block that needs it.
     - trim (every step positive), range (code 63 faster than code 0),
       current.
   * - DR3
     - medium
     - The trim bench as planned took 23 runs of 11 separate settles, about
       90% of CI's transistor time. The last-step run had no way to start the
       logic at its sixth step.
     - One continuous transient per run steps the 11 codes. The cosim wrapper,
       a bench file, presets the logic at its sixth step with the model's five
       bits, and the product RTL has no mode for it.
     - trim, CPU times in the CI log. The cal bench's log at every corner
       shows the sixth step starting from the model search's five bits and
       the fifth step's count.
   * - DR4
     - medium
     - At ss, -20 C, 1.62 V the top codes put the DAC in triode with a 0.55 V
       compliance.
     - Narrow long DAC units and switches sized to the leg current (about
       10 mV drop on the 32-unit leg).
     - headroom at ss (own row on the 32-unit leg's Vsd - Vdsat at code 63,
       rail 1.17 V). The supply bench at ss with code 63 forced, run once as
       a crossing, moves clk32 by 1.13% over the supply range.
   * - DR5
     - medium
     - A unit sigma of 2.8% gives a 14% chance that one of 20 seeds fails the
       trim-step row at the 15 to 16 or 7 to 8 carry.
     - Unit W 0.42 um, L 5.5 um, every carry budgeted.
     - trim with 20 mismatch samples at typical. alpha from the cal bench's
       fit at each corner.
   * - DR6
     - high (disputed)
     - The rail follows the ring's thresholds, so code 63 at ss, -20 C,
       1.62 V might fall below code 0 at ff, 85 C, 1.98 V.
     - Wide ring devices, gate capacitance dominant, no MIM on ring nodes, a
       typical rail near 1 V. The first circuit measures the spread.
     - range (code 0 at ff, code 63 at ss), then cal (calibrated frequency
       at every corner).
   * - DR7
     - high
     - An opened iref path cannot stop a sourced 10 uA, and the pin's charge
       dumps into the NMOS diode at wake.
     - The bench's iref is a kit PMOS source from vdd and the macro parks the
       pin at vdd through a PMOS in power-down.
     - powerdown at ff (prints v(iref)), wake with 0.2 pF on the pin. The
       pin charge lifts nbias above its operating Vgs rather than below it,
       which only speeds the slew (design notes).
   * - DR8
     - high
     - vbp at ss, -20 C, 1.62 V leaves the NMOS mirror almost no Vds, and the
       vbp slew at 20 uA is about 175 ns.
     - Cascoded NMOS mirror with vbp above the cascode's Vdsat, minimum-width
       DAC units, and a wake boost of extra mirror legs.
     - headroom at ss (own rows on the cascode and 32-unit leg margins and
       the DAC's supply change), wake at every corner. Wake at ss, -20 C,
       1.98 V, run once as a crossing, has no runt and a 0.036% period
       error.
   * - DR9
     - medium
     - en as the divider's reset cuts clk_out in mid high phase, and en
       rising arms the divider while the level shifter is below its swing.
     - Start gate of kit flip-flops (four clk32 rising edges and one falling
       edge before the divider leaves reset) and stop gate (en sampled on
       the clk32 falling edge stops the divider through its D input, and the
       internal enable stays high until the divider's output is low).
     - sleep (own row, every corner), wake, powerdown (current after a stop
       from running).
   * - DR10
     - medium
     - The logic's failure and abort paths relied on clocks that may be
       stopped.
     - Counter cleared before each window and read through Gray code, clk32
       activity flag, failed-search rule, cal_start latched as a request, en
       low clearing the search flag without ref_clk.
     - logic_cases (own row: clk32 stopped after a search, clk32 at 4 MHz,
       f(0) of 33 MHz, en and cal_start together, en low with ref_clk
       stopped) and logic (the self-checking bench around the real-number
       model, with the reset test).
   * - DR11
     - medium
     - A bench that starts with en high sits at the ring's metastable point,
       and a failed operating point silently becomes a transient one.
     - Every transistor bench starts from power-down and raises en through a
       real edge, the ring has a start device, and the measurement fails a
       run whose log shows the transient operating point. Frequencies count
       after eight full-swing periods.
     - Every bench's post step. wake and the first 10 us of the whole search
       at reltol 1e-3 and 1e-4 (make reltol) give the same held code and
       decisions and frequencies within 0.024% (design notes).

Second review
-------------

A second reading of the plan found four more cases. Each is kept here with what
was done about it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix taken
     - Run that covers it
   * - R2.1
     - high
     - The wake check counted only after eight clk32 periods, and the budget
       left out the start gate, so a clock that first appears at 0.9 us
       passed both wake rows.
     - The wake measurement judges every clk_out pulse from en and every
       period from 0.3 us, including the period that spans 0.3 us. If no
       edge has come by then, that period is taken from en, so a late clock
       shows as a large error.
     - wake (every corner), measurement tests.
   * - R2.2
     - medium
     - trim_hold had two readings: cal_start under trim_hold served later, and
       trim_hold during a search freezing the trial code.
     - cal_start edges under trim_hold are discarded. trim_hold rising during
       a search aborts it and restores the held code and its cal_done.
     - logic_cases.
   * - R2.3
     - medium
     - A short low pulse on en fires the wake boost into a bias that is
       already up, so clk32 runs fast and clk_out gets short pulses.
     - The boost runs from the internal enable, which stays high until en
       has been sampled low on clk32 and the divider's output is low, and
       ends at the first clk32 edge. A bias that
       is still up starts the ring at once, so the boost lasts less than one
       ring period.
     - wake (en-low pulses of 10, 25, 50, 100 and 300 ns, every corner).
       At ss the 300 ns pulse first showed a 0.3 ns clk_out pulse from the
       divider's reset racing a clk32 edge, fixed in the stop gate (design
       notes).
   * - R2.4
     - medium
     - en falling within the setup window of the storing ref_clk edge could
       leave a mix of old and new held-code bits.
     - The asynchronously cleared search flag only selects the trim output.
       Writes of the held code and cal_done are gated by en synchronised to
       ref_clk through one registered commit bit.
     - logic_cases (en falling at 189 offsets around the storing edge). The
       zero-delay simulation checks the ordering only, not metastability.

Review of the first circuit
---------------------------

The first circuit, a whole search on transistors at typical on the schematic,
was read as at a design review: netlists, the whole-search waveform step by
step, the logic and the benches' own search. Three findings came out of it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix taken
     - Run that covers it
   * - R3.1
     - high
     - The failed-search rule judged code 0 on the count taken at code 1 and
       said nothing of the top. A ring too slow at code 63 ended at 63 with
       cal_done high, and a code 0 only 1% fast was declared failed, so the
       macro kept code 32, about 35% fast.
     - cal_done rises only when the final code's own count lies between 250
       and 262, which proves clk32 within 3% of 32 MHz. A search that rejects
       every bit counts code 0 in a seventh step. Out of range at either end,
       the end code is stored with cal_done low, and only a ring with no
       clk32 activity keeps the old code.
     - logic_cases: a 4 MHz ring ends at 63 with cal_done low, code 0 at +1%
       passes, code 0 at +5% stores 0 with cal_done low, and counts of 250
       and 248 at code 63 pass and fail. logic: both range ends and the
       seventh step on the model. fullcal at typical, cal at every corner.
   * - R3.2
     - medium
     - The benches' own held-code search kept a bit at 32 MHz or below, the
       logic while its 8 us count is at most 256. At typical the benches
       held code 28 and the logic 29.
     - The deck's search keeps a bit while f x 8 us, rounded, is at most 256,
       the count that the logic reads most often. It measures over clk32
       rises 9 to 17 after each wake, where the wake bench shows every period
       within 0.1% of the settled one.
     - wake, supply and tempco print the held code at each corner (design
       notes, held codes).
   * - R3.3
     - low
     - The headroom bench named its leg replica after a device that no
       longer exists.
     - The comment names one 0.42 um finger of XLEG5, the 32-unit leg.
     - Read.

Review of the drawn core and the model
--------------------------------------

The landed macro with its drawn core, model, cal bench, logic bench, flow and
datasheet was read as at a design review, with random logic sequences and two
analog cases run against it that its own benches do not run.

The benches named in the last column of this table ran in the clean-clone
CI run on commit 0a2471f (design notes, CI time).

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix taken
     - Run that covers it
   * - R4.1
     - medium
     - The cal bench fitted the model to its own sweeps but searched on the
       committed table, so a ring change that moved f0 by 0.5% without a new
       table passed every row.
     - The cal bench writes the row it fits into its run folder and searches
       on that row, which its log prints. The model_table bench fits f0 and
       alpha to a short code sweep of the whole circuit and holds the
       committed table to 0.2% and 0.005. The planted ring fault is aimed
       at that row.
     - cal at every corner (search row in the log), model_table at every
       corner (rows model_table_f0 and model_table_alpha), the planted ring
       fault.
   * - R4.2
     - medium
     - The jitter estimate took the ring's own noise only, while the DAC, the
       PMOS diode and the NMOS mirror put a comparable white noise current
       into the rail.
     - The jitter bench adds the bias path's noise current at the rail from
       .noise (mirror, temperature share and DAC at the held code), converted
       with the model's alpha and filtered by the rail's pole. The white part
       is added to the ring's share in power, and the flicker part is given
       as a frequency error over one and over 32 ref_clk periods.
     - jitter at typical (ring share, bias share and their sum, own row).
   * - R4.3
     - low
     - A search that rejects every bit counts code 0 in a seventh step, so
       with code 0 alone in range cal_done rises 63.75 us after cal_start.
     - Kept, because it needs a ring about 32% faster than the ff corner.
       The datasheet states the exception and its reason.
     - logic (a case on the ff model scaled by 1.34, seventh_step_done_us
       printed); datasheet, calibration time.
   * - R4.4
     - low
     - The jitter bench copied the ring stage's device sizes.
     - The bench reads the stage from the ring netlist that sign-off
       simulates and fails when it finds no odd loop of equal inverters.
     - jitter; pytest of the stage parser.

Review of the plan beyond the specification
-------------------------------------------

The plan for the temperature share and for background re-trim was read with
hand calculations from the kit's model files and the landed figures. The
findings on the share and on background re-trim are kept here.

The make targets named in the last column ran outside CI on the design as
built (design notes, temperature drift, range and crossings); tempco ran in
the clean-clone CI run on commit 0a2471f. The benches named for DR13 and
DR14 ran in the clean-clone CI run on commit 478d4ee (design notes,
background re-trim).

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix taken
     - Run that covers it
   * - DR12
     - high
     - A self-biased Vgs/R source stacks a PMOS diode, an NMOS and a
       follower, about 1.97 V in moderate inversion, above the 1.62 V supply.
     - guevo_tcomp is a loop-free share of iref: an NMOS on nbias with a
       res_high_po in its source, about half of iref at 27 C, with the NMOS
       mirror at 1:4. It needs no start-up and adds no current.
     - make tcomp-study (share device's Vds - Vdsat 0.576 V at ss and 0.578 V
       at ss with res low); tempco at every corner.
   * - DR13
     - high
     - An off leg's source charges its wiring to vdd, and that charge goes
       into the rail when the leg switches on, so a code move while clk_out
       runs shortens a period. On the extracted DAC at ff, 32 to 31 put
       510 fC into the held rail, and the code-move bench saw one period 24%
       short at 32 to 31, 16% at 31 to 32 and 11% at 15 to 16.
     - Each off leg is steered into a dump node, which a Miller-compensated
       folded-cascode follower holds at the rail, so a leg's wiring never
       leaves the rail's voltage. The dump switch is a copy of the leg switch
       and moves one gate delay after it.
     - dac_move at ff (code_move_charge, 32 to 31 and 31 to 32), dac_loop at
       every corner (dump_loop_margin), code_move at every corner
       (code_move_runts, code_move_period); dac_move on 10 mismatch samples
       at ff outside CI (design notes, background re-trim).
   * - DR14
     - medium
     - A ref_clk stop inside a tracking window counts too many cycles and
       moves the code down, and trim_hold through its synchroniser could let
       a move land later or split a carry.
     - A clk32-domain watchdog flags a window with no ref_clk change for 16
       clk32 cycles, and only a window counted whole can move the code.
       trim_hold reaches every write through the same registered path as en,
       and the third ref_clk edge after it rises is the first that cannot
       write.
     - The logic bench: ref_clk stopped inside a window and restarted,
       trim_hold at every ref phase of a move, en falling in a window, clk32
       stopped; the code is unchanged after each (logic_bench).
   * - DR15
     - low
     - Range rows over 20 mismatch samples at ss and ff would add about
       4,000 s of CPU time to CI.
     - The samples run once outside CI.
     - make range-mismatch (design notes, range of the ring and DAC).
   * - DR16
     - low
     - A share of half the diode current falls short of the slope at ff with
       res high.
     - The share is sized against the slope at the passives crossings as
       well as at the corners.
     - make tcomp-study at ff with res high and ss with res low; make
       crossings (tempco and range at both).

Review of the temperature share and of the CI plan
--------------------------------------------------

The landed temperature share, its review repairs and a clean clone's sign-off
run were read as at a design review, and a second review read the plan to
bring CI within 30 minutes. Every finding below is fixed, and the benches
named in the last column ran in the clean-clone CI run named in the design
notes (CI time), apart from the make targets, which ran outside CI on the
design as built (design notes, time step and crossings).

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix taken
     - Run that covers it
   * - R5.1
     - medium
     - The mirror's cascode line draws most of its current from a DAC unit
       on vbp, which the mirror itself sets. Without the long PMOS from vdd
       the bias has a second stable state (cascodes starved, vbp at vdd),
       and no bench started the bias from it.
     - The startup bench releases the bias from that state with en high and
       boost low and times the DAC current into the running ring against a
       normal wake at the same code (row bias_startup, at most 5 us).
     - startup at ss, tt and ff (row bias_startup); the planted fault that
       turns the long PMOS off.
   * - R5.2
     - high
     - CI lasted as long as fullcal (2303 s of one core on 8 cores, 44.6
       minutes in all) and took 7261 s on a slower machine, past the two
       hours in which a landing's CI must end. Every whole-circuit deck
       capped the step at 0.1 ns, and the cap binds.
     - A step study against 0.05 ns runs. Every whole-circuit deck now caps
       the step at 0.2 ns (the trim bench at 0.15 ns) with trtol 7 set in
       the deck, which keeps every figure at a fixed code within a tenth of
       its distance to its limit, and the search steps run 0.9 us.
     - make step-study (design notes, time step); the CPU report of the
       clean-clone CI run (design notes, CI time).
   * - R5.3
     - low
     - The drift row is taken against 27 C, while the search can run at any
       temperature of the range, so a code found at one end and used at the
       other is off by the spread, which no document gave.
     - The tempco bench prints the spread, (highest - lowest) / lowest over
       its temperatures, and the datasheet gives drift and spread at the
       corners and the crossings. No new row.
     - tempco at ss, tt and ff; make crossings (tempco at sf, fs and the
       passives crossings).
   * - DR17
     - high
     - A start-up row judged against its own settled value passes a stuck
       bias, whose starved state is itself steady. A raw or 200 ns window
       current moves by up to 1% at every ring edge. In guevo_clkgen boost
       follows the start gate, which takes any state at a forced operating
       point.
     - The reference is a normal wake at the same code in the same run. The
       current is averaged over each clk32 period. en and boost come from the
       bench, the run fails unless the cascode line is below 50 mV and vbp
       within 50 mV of vdd at release, and a current that never settles
       prints the run's length, which fails the row.
     - startup at ss, tt and ff; its planted fault (settle_us 5.5 us at every
       corner).
   * - DR18
     - high
     - The model table rows compare a committed fit with a fresh one, so a
       changed step moves them by the whole step error.
     - Both sides run at the bench's own step. The cal bench and the
       model_table bench share one step (0.2 ns), and the committed table was
       refitted with make model at that step. The planted ring fault is still
       caught.
     - model_table and cal at ss, tt and ff; the planted ring fault.
   * - DR19
     - medium
     - The study as planned ran only decks at trtol 7 at two corners, while
       the d_cosim decks run at trtol 1 and tt has the least margin (code 30
       reads 255.4 counts).
     - The study adds the first 10 us of fullcal at tt and the sixth step at
       every corner, sets trtol in every deck (xtrtol in the d_cosim decks,
       where ngspice cuts trtol to 1), records the deciding counts and how
       often each is read either way, and judges figures at a fixed code.
     - make step-study (design notes, time step).
   * - DR20
     - medium
     - A uniform 0.2 ns step at the old trtol gave about 9,500 s of CPU time
       before the start-up bench, and the budgets did not add up to 30
       minutes.
     - The d_cosim decks run at trtol 7, which halves fullcal's CPU time,
       the search steps are 0.9 us, and the startup bench runs without the
       kit cells in about 40 s a corner.
     - The CPU report of the clean-clone CI run (design notes, CI time).
   * - DR21
     - medium
     - A search step with no 17th clk32 rise counted 0 and kept its bit, so
       a dead or slow ring, or a step cut too short, searched to the wrong
       code with nothing printed.
     - A step that cannot count ends the run with exit code 1 and no
       figures, and every searching bench prints its held code.
     - pytest of the search include (a clk32 too slow to count fails the
       deck); held_code in the wake, supply, tempco and jitter logs.

Shipped views against the model
--------------------------------

The shipped netlists, with the DAC as Magic extracts it, were simulated
against the real-number model at ss, tt and ff. The benches in the last
column ran in the clean-clone CI run named in the design notes (CI time).

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix taken
     - Run that covers it
   * - R7.1
     - high
     - The nf diode copied the nf-merged DAC, not the drawn units: Magic's
       DAC ran 2.5% (ss) and 2.7% (ff) off.
     - A 67-unit diode; merges keep the unit width, with mult.
     - dac_netlist_gap and model_table at every corner.
