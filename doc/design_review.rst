Design review
=============

The plan of ``lcvco`` was reviewed before any design work, and a second set of cases was raised later by reading the plan and the specification. This table is our own record of every finding. Each row gives the case that fails, how serious it is, what we changed, and the test or run that covers it. A finding whose test does not exist yet names the pending row that tracks it, so it stays visible in CI.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 9 um single-stack spiral of 4 turns has Q of only 6.2 to 6.8 at 125 C once skin effect and the rise of aluminium's resistance are counted, under the limit of 7.
     - serious
     - The line is 15 um wide at 5 um spacing, on the single stack.
     - ``tests/test_inductor_q.py`` and the spiral notes (Model), which give Q of 11.8 at 2.4 GHz and 125 C for the drawn spiral, and the ``spiral_q`` row at every corner (least 11.80 at ss_hot). See also C1.
   * - R2
     - The kit's LVS deck builds the inductor from TopMetal2 and TopMetal1 only, so a strapped spiral with a Metal5 underpass splits in two and extracts as nothing.
     - serious
     - ``lcvco`` uses the single stack. The strapped stack is still drawn, for the deck study and the thick-metal comparison.
     - The deck study in the spiral notes ("Deck recognition").
   * - R3
     - The deck misreads a one-piece square spiral (w = 6.373 um, s = 0, d = 0, two turns for a drawn 9 um, 5 um, 100 um, four-turn spiral) and adds a substrate terminal, and signoff refuses a schematic size of zero.
     - serious
     - inductor2 has three pins everywhere. Drawing styles were tried against the deck, and the bridged style, with every turn its own TopMetal2 piece joined by a TopMetal1 bridge, is read as w = 15u, s = 5u, d = 90u and nr_r = 4. ``lcvco`` uses it, and the schematic carries the sizes that LVS compares.
     - The deck study and ``tests/test_recognise.py``.
   * - R4
     - An extraction with the spiral's metal removed holds none of the capacitance that Magic finds in the spiral cell, so signoff's half-capacitance rule fails, and Magic gives no resistance for a lone wire.
     - serious
     - The spiral's shunt branches are written into our own extraction as plain elements, Rs comes from our own square count, and Cox is compared with Magic's capacitance of the spiral metal.
     - ``tests/test_inductor_resistance.py`` and ``tests/test_inductor_capacitance.py``, and pex of ``spiral`` and ``lcvco`` on our own extractions.
   * - R5
     - The first budget sized the bank from 0.89 pF of minimum capacitance while the fixed part was 0.65 pF, which puts the bottom of the band at 2.25 to 2.30 GHz, above the 2.2 GHz limit.
     - serious
     - Each band edge is an inequality at its own cap corner, with the fixed capacitance from probes and a fixed MIM as the knob for the top.
     - Both inequalities worked from probes of the drawn cells in the tank notes (Tank budget), then ``band_low`` and ``band_high`` on the extraction at every corner: the bottom is 2.037 GHz at ff_hot and the top 2.758 GHz at ff_cold (block notes, Tuning).
   * - R6
     - Pairs of 250 um or more add 0.63 to 0.93 pF, which leaves the top of the band at exactly 2.70 GHz at ff_cold.
     - serious
     - Loop gain comes from tank Rp. The pairs stay near 150 um and have their own line in the budget.
     - The pairs' own line in the tank notes (Tank budget), then ``band_high`` (2.1% over its limit at ff_cold) and ``startup_time`` (94% margin).
   * - R7
     - cap_cmim moves by 20% between cap_bcs and cap_wcs while the varactor's large-signal range shrinks at the slow corners, so an LSB of 0.6 of the varactor range leaves only 20 to 28% overlap.
     - serious
     - The LSB is at most 0.45 of the typical small-signal varactor range.
     - The LSB share and the overlap of the tank notes (Tank budget), then ``code_overlap`` on the extraction (least 56.9% at ss_cold) and ``code_overlap_mc`` on 30 samples.
   * - R8
     - Shorting the LSB unit moves the top of the band by only 2%, inside the margin, and a short drawn only in the GDS no longer matches the schematic, which is an error rather than a catch.
     - serious
     - The planted fault shorts the MSB unit's switch in both the bank generator and the netlister.
     - The fault ``bank_unit_short``, which pulls the top of the band to 2.348 GHz at ff_cold while the extraction still matches its schematic.
   * - R9
     - Timing start-up to 90% of the final envelope reads a dying oscillator as an instant start, because its final envelope is near zero.
     - serious
     - A run whose final swing is under 400 mV prints the run length as its start-up time. The pair fault cuts width until the slow corners do not start.
     - ``startup_time`` and ``startup_time_mc`` on the extraction, ``tests/test_startup.py`` and the fault ``pair_width_cut``.
   * - R10
     - Calibrating at VTUNE = 0.6 V puts 2.4 GHz at the edge of a code, and one table fitted at tt gives the same code at every corner.
     - serious
     - One table for each corner, calibration where the varactor sits at half its range, and a transistor-level run of the chosen code.
     - ``make calibrate`` in CI, which fails unless 2.4 GHz lies inside the chosen code's transistor-level range at every corner, and ``tests/test_calibration.py``. The table is in the calibration notes. ff_cold takes code 5 and the other corners code 6.
   * - R11
     - Long start-up runs, 20 ns tuning windows, an unbudgeted phase-noise run and unmerged fingers push CI to 68 to 96 minutes.
     - serious
     - Start-up runs of 250 ns, tuning windows of 12 ns, phase noise at tt only in CI, and parallel fingers kept as one device.
     - The pairs' schematics keep each device as one instance with its finger count. Signoff's Magic netlist of the pairs still writes every finger as its own device, and a 20 ns probe ran about ten times slower on it than on merged devices (spiral notes, Simulation cost), so the block's benches run on our merged extraction, which keeps fingers merged. The pnoise bench runs at tt only in CI, about 530 CPU s (phase-noise notes, Cost). The CI budget is in the block notes, worked from the measured cost.
   * - M1
     - The closed form gives 3.64 nH for the 9 um probe spiral, not 3.5 nH.
     - minor
     - The budget takes its inductance from the drawn spiral.
     - See C2.
   * - M2
     - Applying the temperature coefficient to the 2.4 GHz resistance overstates Rs at 125 C by about 9%.
     - minor
     - The coefficient applies to the DC part, and the skin factor is worked out at each temperature.
     - The model tests.
   * - M3
     - At ss_cold the tail is in triode, so the mirror-ratio estimate of core current holds only at tt.
     - minor
     - The current rows are checked with the real tail at every corner.
     - ``core_current`` on the extraction at every corner, worst 2.00 mA at ff_hot.
   * - M4
     - The kit's LU.b rule and a latch-up check may not see a deleted guard ring in a compact layout, since another tie lies within 20 um.
     - minor
     - The fault is caught by the project's own guard-ring check.
     - The fault ``guard_ring_deleted``, caught by ``make checks CELLS=pair_n``. Under it our latch-up check and the kit's LU.b flag the lone pair_n but pass lcvco_core and lcvco, where the nearest other tie is 9.4 um away.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The Rs of the plan is DC resistance times a skin factor. Current crowding between neighbouring turns grows steeply with width, and a first-order estimate multiplies the 15 um line's resistance by about 3 at 2.4 GHz, which would put Q near 6.3 while the model reads about 8.
     - serious
     - Rs is now solved from coupled filaments, 10 across each line's width and 3 through each metal's thickness, at each temperature and frequency. Crowding adds 9% to the skin-effect resistance of the 15 um line at 2.4 GHz, and Q of the drawn spiral at 125 C is 11.8 with it and 12.8 without. The first-order estimate of the case is about 3.7 times the filament figure here, because 2.4 GHz lies 6.3 times above its critical frequency, far outside the range where its quadratic term holds. The width stays at 15 um.
     - ``tests/test_inductor_resistance.py`` (crowding adds to skin effect, the filament split has converged, the estimate is compared) and the spiral notes (Model).
   * - C2
     - The inductance check allows 10% between the closed form and the summation, but the band keeps only 2% margin, so a closed-form Ls that is 9% low would move the top of the band to 2.64 GHz while the model still reads 2.75 GHz.
     - serious
     - The model's Ls is the partial-inductance sum over the bars read from the GDS, leads and underpass included, and the closed form is kept as the cross-check. For the drawn bridged spiral of lcvco the sum is 3.246 nH and the closed form 3.423 nH, 5.4% higher, so the tank is sized from 3.25 nH.
     - ``tests/test_inductor_inductance.py``, ``tests/test_inductor_drawn.py`` and the spiral notes (Model).

Block review
------------

The third set of cases comes from hand calculations and small ngspice probes of the kit's models, applied to the block's bias, extraction and budget. B1 and B2 are met on the benches of the extracted block.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - In oscillation the pairs load the tank more than their small-signal capacitance. With 150 um pairs, a 10:1 tail and an ideal 3.246 nH coil the ff_cold top-edge tank oscillated at 2.715 to 2.740 GHz instead of the 2.842 GHz that the budget gives, because the pairs act as 489 to 507 fF instead of 415 fF. At the bottom edge they act 22 to 50 fF smaller, so the fixed MIM alone cannot keep 2% at both edges.
     - serious
     - The pairs' share of the budget is taken from a transient at each corner's own swing, the tuning range is widened until both edges keep 2% at every corner, and the fixed MIM re-centres the band. Holding the fast-corner current down keeps the pairs out of deep triode.
     - ``band_high`` on the extraction, which the first layout met by only 1.4% at ff_cold. The fixed MIM halves were cut from 7.0 to 6.6 um, which left 2.1% at the top and 7.4% at the bottom (tank notes). With the two-row floorplan, 4.95 um halves and a 24-finger varactor, the band keeps 3.8% at the top and 7.6% at the bottom over the corners, and 3.3% and 3.7% over the corner crossings (lcvco notes, Band edges). The frequency hand check of the block notes puts the pairs' large-signal excess at tt at 21 to 52 fF.
   * - B2
     - A start-up run that stops once its envelope has settled lets a dead oscillator pass. With loop gain 0.8 at ss_cold the seed decays in about 5 ns, the envelope reads flat after 25 ns, and the run would stop near 35 ns and print that as its start-up time.
     - serious
     - A run whose final swing is under 400 mV prints the full run length of 255 ns wherever it stopped, and a run stops early only once its envelope has settled above 400 mV.
     - ``tests/test_startup.py`` (a dead run, a dead run stopped at 40 ns and a latched pair all print 255 ns) and the fault ``pair_width_cut``, whose 10 um pairs do not start at tt or the slow corners.
   * - B3
     - Signoff's extraction of the bank ran about 90 times slower than its schematic (about 3 minutes for 5 ns), which puts the tuning, start-up and fault runs at about 4.4 hours on 2 cores.
     - serious
     - The cost per simulated ns of a merged own extraction of the bank and of the pairs is measured before the block is laid out. If the wiring network is the cost, small coupling capacitances are folded into each net's ground capacitance, keeping at least half of Magic's total, and the frequency is shown to move by under 0.5%.
     - Measured before the block was drawn (simulation cost notes). The wiring was not the cost: signoff's 1e15 ohm ties to floating nodes were, and our merged extraction runs the bank at 3.3 times its schematic and the pairs at about their schematic, so no capacitance was folded. The block notes give 0.20 to 0.25 CPU s per simulated ns for ``lcvco`` and the CI budget worked from it, which needs the plan's early stop and shorter tuning windows.
   * - B4
     - Magic sees the spiral's metal as wiring, so any capacitive extraction of a cell that holds the spiral shorts OUTP to OUTN, and the merged extraction cannot be compared with signoff's on the whole block.
     - minor
     - ``lcvco`` is drawn as the spiral beside a core cell, and the two extractions are compared on the core with the same inductor2 and shunt branches added in the bench.
     - The block notes (Extraction): at tt the merged and signoff's extractions of the core agree within 0.62% in frequency, 0.74% in swing and 0.22% in current, and 0.50% at one tuning code.

Later-release review
--------------------

The fourth set of cases comes from hand calculations and ngspice probes applied to the ring oscillator, the relaxation oscillator, the SKY130 port and the budget for four blocks. L1 to L3 and L5 are answered by ``ringvco`` and the shared benches. L4 waits for its block, whose rows stand on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - A four-stage ring with diode-connected PMOS loads ran at 1.96 GHz at tt and 1.66 GHz at ss_hot (devices only, no bank or varactor), far under the 3.9 GHz and 2.7 GHz it needs, because the diode's Vgs sets 0.75 V of swing and the tail sits in triode.
     - serious
     - rppd loads with a narrow cross-coupled PMOS pair, load and current traded for 400 mV at ss_hot, and the band chosen by binary slices of tail current and load conductance instead of capacitor banks.
     - The probe table of the ringvco notes (First probe), which shows the top of the band at ss_hot with the varactors at their minimum and every slice device in place, and band_high and swing on signoff's extraction (ringvco notes, Sign-off). The extraction then moved the ring to three stages, as the same notes explain.
   * - L1, again
     - Swing was read only at code 15, VTUNE 0. Code 3 at VTUNE 1.2 V gave 397.6 mV at ss_cold.
     - minor
     - Every code read at both VTUNE ends. A 9.6 um reference.
     - Swing row (ringvco notes, Sign-off).
   * - L2
     - The budget for four blocks does not close. After the first cuts ``lcvco`` alone would take about 3,050 CPU s against 1,800, and four blocks about 7,980 CPU s, 66 minutes on 2 cores.
     - serious
     - Each bias chain merged in our extraction, run lengths from measured studies, no run repeated, fault builds that remake only their cells, and each block's share measured before it lands.
     - The levers and their figures before and after in the cost notes (Cost of CI). ``lcvco``'s share is still over its line, so ``plan:budget:ci_four_blocks`` stays on the pending list with its figure.
   * - L2, again
     - The same clean-clone run took 2,665 CPU s on one host and 3,663 on another, 1.37 times as much, so a budget that just fits on one host runs past 60 minutes on another.
     - serious
     - The budget is set on the developers' host with room for a host 1.35 times slower, 4,300 CPU s and 44 minutes pinned to two cores for four blocks, with 1,500 for ``lcvco``.
     - A clean-clone ``.ci/run`` pinned to two cores, with its wall time and steps in the cost notes (Two cores and a slower host), and ``plan:budget:ci_four_blocks`` with its figure. ``ringvco``'s benches on signoff's extraction cost far more than its line, so CI runs only its layout checks for now (cost notes, ringvco).
   * - L3
     - The tuning bench read 10 cycles after 2 ns inside 8.5 ns, which holds only down to 1.8 GHz, and its 0.9 pC kick would put about 20 V on a ring's 40 fF.
     - serious
     - Each tuning point stops at its last needed crossing under a run limit set by the block's slowest frequency (``tune_floor``), and the kick is sized from the block's own capacitance (``tune_tank``).
     - ``tests/test_tune.py`` on a stand-in tank at 1.45 to 1.65 GHz and at 2.9 to 3.3 GHz, the kick test at two tank capacitances, ``tests/test_tune_settle.py`` with the ring's settings (0.6 ns of settling, three rises) on oscillators at 1.40 to 1.58 GHz, and the ring's tuning rows, whose lowest band reads 0.92 GHz at ss_hot (ringvco notes, Sign-off).
   * - L4
     - A comparator delay of 1% of the 50 ns half period needs more than 50 uA a comparator, and the spread of R_th C is +23.5% and -19.8% rather than 20%, which raises the largest trim step to 2.21 to 2.26% against the 2.5% row.
     - minor
     - The delay is budgeted by its spread over corners and temperature, since the trim absorbs a fixed delay, and the trim range is sized with the measured delay included.
     - Not built. ``plan:cell:relaxosc`` and the relaxation oscillator's rows on the pending list.
   * - L5
     - ``lcvco`` and ``ringvco`` drew different cells as ``pair_n``, ``tail_mirror`` and six more names, so one layout merged them.
     - minor
     - Every ring cell below its top takes the prefix ``ringvco_``.
     - ``tests/test_cell_names.py``.
