lcvco
=====

``lcvco`` is a complementary cross-coupled LC oscillator. The spiral is the whole inductance of the tank, and OUTP and OUTN are its two ports. The NMOS and PMOS pairs sit across the tank, the tail mirror feeds the NMOS pair's sources, the varactor pair tunes within a band, and the 4-bit bank of switched MIM units picks the band. The layout is the spiral beside a core cell, ``lcvco_core``, that holds everything else. Magic sees the spiral's metal as wiring, so any capacitive extraction of a cell that holds the spiral would short OUTP to OUTN, and the core can be extracted and compared on its own.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD
     - supply
     - 1.2 V
   * - VSS
     - supply
     - ground and substrate
   * - EN
     - input
     - high enables the tail
   * - VTUNE
     - input
     - varactor control, 0 to 1.2 V
   * - B0 to B3
     - input
     - bank code, B3 is the MSB, a set bit switches its units in
   * - OUTP, OUTN
     - output
     - tank nodes, each loaded by 20 fF in every bench

Floorplan
---------

The spiral takes the top of the block, with both leads leaving its bottom edge 80 um apart. The core sits below on the spiral's symmetry axis. From the top down it holds the PMOS pair, the NMOS pair, the tail mirror turned upside down so that its output band faces the NMOS pair, the varactor pair, and the bank. The bank is drawn in two rows (``cap_bank.rows: 2`` in ``design/lcvco.yaml``). The upper row holds the bit inverters and half of the units of B3, B2 and B1, and the lower row, turned over under it, holds the other halves, the LSB unit and the fixed MIM halves. The two rows share the OUTN bus between them, and their OUTP buses, along the bank's top and bottom edges, are joined by TopMetal2 at both ends. OUTP and OUTN run as two 6 um TopMetal2 trunks 30 um apart, mirrored about the axis, from the spiral's leads down through the core. Each pair's OUTP and OUTN bands and each varactor's gate bar reach their trunk through a via stack. The OUTP trunk ends on the bank's upper OUTP bus. The OUTN trunk drops to TopMetal1 above the bank and runs under the OUTP bus, in the gap between two units' plates of the upper row, to the OUTN bus between the rows.

The tail current leaves the NMOS pair's source band on three Metal3 straps to the mirror's output band. VSS runs down the left on Metal1 and joins each substrate ring. VDD runs beside it on Metal2 to the PMOS pair's n-well ring and the mirror's n-well ring. Both continue on rails above the bank to its inverter rings at the upper row's left end. The lower row's substrate rings reach the inverters' substrate ring by a Metal1 drop at the bank's left end, and its bit and inverted-bit tracks reach the upper row's on Metal3 left of the bank. The spiral's substrate tie is joined to VSS by Metal1 that stays at least 20 um from the inductor marker.

Nothing but the spiral's own metal lies within 20 um of the IND marker, and the core starts 35 um below it. The bank is 188.3 um long and 84.0 um tall, so the block's width is now the spiral's marker, 250.0 um, and the block measures 250.0 um by 440.6 um, which is 110,143 um2 and 8.2% under the stretch row's 120,000 um2. signoff's area figure, 1.1014e+05 um2, is from ``signoff run signoff/lcvco.toml --only drc,lvs,pex,lef`` on commit 00f0963. The one-row bank of the earlier floorplan was 316 um long and set a width of 316.1 um (126,425 um2).

The block is still over the plan's floorplan estimate of 0.07 to 0.10 mm2 (Budgets), and 100,000 um2 is not reached. The height is the spiral with its leads (270.2 um), the 14.8 um from the leads' ends to the core, the core column of pairs, tail and varactor (60.6 um), the 11 um that holds the supply rails above the bank, and the two bank rows (84.0 um). At the spiral's width of 250 um, 100,000 um2 needs a core no taller than about 115 um, so the bank would have to sit beside the 49 um core column rather than under it. Two rows of 188 um do not fit beside it within 250 um. Four rows of about 95 um, two on each side of the column, would fit, with the buses and bit tracks carried across the column. That floorplan is not drawn. These floorplans were measured as the bounding box that signoff's area figure takes: the one-row bank (126,425 um2), the two rows with the earlier sizes (110,102 um2), the two rows with 9.85 um units (110,463 um2) and the present two rows (110,143 um2).

The cells are placed as laygo2 instances and every wire is a laygo2 rectangle whose coordinates the generator works out from the placed cells' pins. No laygo2 router is used for the block.

Extraction
----------

signoff checks both cells on our own merged extraction (``make pex``, ``galena_tank.merged``). Magic extracts the flat cell with every wiring capacitance, each group of parallel fingers becomes one device with w, l and ng as in the schematic, shorted dummies are dropped, and each bias resistor's six bars become three devices, the two at its switch end as drawn and the other four as one (the cost notes, Bias chains). For ``lcvco`` the spiral's metal is removed before Magic runs, and inductor2 and the spiral's shunt branches are put back on OUTP, OUTN and VSS. Nodes that only capacitors reach (the bodies of the rppd bars) are tied to ground through 1 Gohm, so that ngspice has a DC path, as the cost notes explain. DRC, LVS and pex of ``lcvco`` and ``lcvco_core`` pass in ``signoff run`` with these netlists. The runs of these notes that name commit 212595f were made before the bias chains were merged, which moved the frequencies at the corners of the specification by at most 0.03% (the cost notes, Cost of CI), so the present tree prints figures that differ from them in the last digits.

The merged extraction of the core was compared at tt with signoff's own Magic extraction of the core (``signoff extract``, every finger its own device). Each bench adds the same spiral extraction (inductor2 and its shunt branches) across OUTP and OUTN. The start-up run is code 15 at VTUNE = 0 from a 1 uA, 90 aC kick as EN rises at 5 ns, run to 255 ns. The tuning run is code 7 at VTUNE = 0.6 V from a 10 mA kick, read over 10 cycles after 2 ns.

.. list-table:: Merged against signoff's extraction of the core, tt (``.venv/bin/python -m galena_tank.lcvco.block_study --jobs 4`` on commit 00f0963)
   :header-rows: 1

   * - Figure
     - Merged
     - signoff's
     - Difference
     - Limit
   * - start-up frequency (GHz)
     - 2.0087
     - 2.0216
     - -0.64%
     - 1%
   * - swing, peak differential (mV)
     - 927.0
     - 933.8
     - -0.72%
     - 3%
   * - supply current (mA)
     - 1.6118
     - 1.6084
     - +0.21%
     - 3%
   * - tuning frequency, code 7 at 0.6 V (GHz)
     - 2.4166
     - 2.4284
     - -0.48%
     - 1%

With the one-row floorplan the same study gave -0.62%, -0.74%, +0.22% and -0.50%.

First oscillation
-----------------

The block study's start-up run on ``lcvco``'s own extraction at tt (code 15, VTUNE = 0, run to 255 ns) oscillates at 2.0087 GHz with 927.0 mV of peak differential swing and 1.6117 mA from VDD. It reaches 90% of its final envelope 8.80 ns after EN crosses half supply. The rows of the specification over every corner are in the sections below.

The figures of this section and the one before come from one run on commit 00f0963, on 2026-12-25, with ngspice 45 and one thread a run (1,606 CPU s, most of it the start-up run on signoff's extraction, where every finger is its own device)::

    make pex
    .venv/bin/python -m galena_tank.lcvco.block_study --jobs 4

``make characterise`` runs the same study. Its deck (``bench/lcvco/char_block.sp``) has the start-up bench's sources and kick, but it is our own deck with the kit's models from ``galena_tank.osc.ngspice`` rather than signoff's header, and it always runs the full 255 ns, so its figures are not signoff's. The start-up bench itself at tt, run alone as signoff runs it::

    signoff sim signoff/lcvco.toml startup --corner tt --samples 0

gives startup_ns = 8.119, swing_mv = 926.70 and i_core_ma = 1.5954 at tt in the signoff run of commit 00f0963, which runs the bench at every corner that way. Without ``--samples 0``, ``signoff sim`` moves the bench's 30-sample row to tt and makes 31 runs. The 8.119 ns against 8.80 ns and the 1.5954 mA against 1.6117 mA have not been traced to one cause. The current is averaged over the last 25 ns of each run, which ends at 35 ns in signoff's run and at 255 ns in the block study's, and the start-up time is taken against the envelope of those same 25 ns.

Start-up
--------

The start-up bench (``bench/lcvco/startup.sp``) runs ``lcvco``'s own extraction at code 15 and VTUNE = 0, the most capacitance and the lowest tank resistance. EN rises at 5 ns, a 90 aC kick (about 46 uV on the tank's 1.95 pF) lands across the tank as EN crosses half supply, and the run may last 255 ns at a 10 ps maximum step. Its control section (``bench/osc/startup.ctl``, which every oscillator's start-up bench includes) checks every 5 ns from 35 ns on and stops the run once the peaks of the older and the newer half of the last 25 ns both exceed 400 mV and agree within 1%. It also stops a run whose newer peak is under 400 mV and more than 10% under the older one at three checks running. The bias settles within 3 ns of EN (the tail notes), so such a run is dead, and it ends at 45 ns instead of 255 ns. ``tests/test_startup_bench.py`` runs the bench on a stand-in tank whose start takes 162 ns and holds that it is not cut short, and on a dead one that ends at 45 ns. The post script (``galena_tank.osc.startup``) then reads the waveform.

.. list-table:: Figures of the start-up bench
   :header-rows: 1

   * - Figure
     - Definition
   * - startup_ns
     - from EN crossing half supply to where the envelope of V(OUTP) - V(OUTN) first reaches 90% of the mean peak over the last 25 ns, interpolated linearly between the two half-cycle peaks either side of it
   * - swing_mv
     - the largest abs(V(OUTP) - V(OUTN)) over the last 25 ns
   * - i_core_ma
     - the mean current from VDD over the last 25 ns, everything the block draws

A run whose swing is under 400 mV, or that shows fewer than 20 whole cycles in the last 25 ns (a latched pair), has not started and prints 255 ns wherever it stopped.

The interpolation matters because the peaks come every half period, about 3% of a start-up time of 8 ns, and taking the first peak over 90% would move the figure in those steps. ``tests/test_startup.py`` builds sine waves whose amplitude grows as an exponential with a known 90% time, placed 20 ps before and 20 ps after a peak, and holds the figure within 0.5% of that time. The first peak over 90% misses the second case by 0.9%.

.. list-table:: Start-up rows on the extraction (``signoff run signoff/lcvco.toml -j 4`` on commit 00f0963)
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Margin
   * - core_current
     - at most 4 mA
     - 2.004 mA
     - ff_hot
     - 50%
   * - swing
     - at least 400 mV
     - 742.1 mV
     - ss_hot
     - 86%
   * - startup_time
     - at most 200 ns
     - 10.83 ns
     - ss_hot
     - 95%
   * - startup_time_mc, 30 samples at ss_hot and at ss_cold
     - at most 200 ns
     - 11.11 ns
     - ss_hot, sample 6
     - 94%

The swing and current at each corner are in the tank notes, beside the pairs' large-signal loading.

Second opinions
---------------

``.venv/bin/python -m galena_tank.lcvco.hand`` (a step of ``make characterise``) works out hand-calculation figures for all three at tt and sets them against the bench's own arithmetic on one run of the extraction. That run is the block study's deck cut to 60 ns, so its start-up time (8.815 ns) and current (1.611 mA) are its own, beside the 8.80 ns and 8.119 ns of the runs above. The table equals what the study printed on commit 00f0963, on 2026-12-25. The operating point (EN high, code 15, VTUNE = 0) comes from the schematic. The tank's conductance at the oscillation frequency comes from an AC run of the spiral's extraction, the bank and the varactor across OUTP and OUTN at the operating point's common mode.

.. list-table:: Hand figures at tt
   :header-rows: 1

   * - Figure
     - Bench
     - Hand calculation
     - Difference
     - Limit
   * - swing (mV)
     - 926.9
     - 768.4
     - -17.1%
     - 20%
   * - start-up time (ns)
     - 8.815
     - 7.613
     - -13.6%
     - 33%
   * - core current (mA)
     - 1.611
     - 1.740
     - +8.0%
     - 20%

The swing's hand calculation is (4/pi) I Rp. I is the mirror ratio times the reference current, 1.582 mA. Rp is 382 ohm, from the passive tank's 1.955 mS and the pairs' output conductance at the balanced operating point, (0.806 + 0.525) / 2 mS. In oscillation each pair transistor is cut off for about half the cycle, so that figure overstates the loss. With half of it Rp is 437 ohm and the swing 880 mV, 5% under the bench.

The start-up time's hand calculation is the 2.07 ns that BIAS takes to settle after EN (tail notes), plus the time to grow from the seed to 90% of the hand swing at the small-signal rate (gm - G) / 2C. The pairs' gm of 10.97 and 9.15 mS give a loop gain of 3.84 and a growth of 1.92 per ns. The seed is the 46 uV kick after it has decayed for those 2.07 ns in the passive tank, 16 uV. The bench is slower because gm rises with the tail current as BIAS settles, and the last stretch to 90% is no longer small-signal.

The core current's hand calculation is the mirror ratio plus one, times the reference (VDD - V(BIAS)) / R, with R = 4951 ohm from the kit's rppd formula. It is 8% high because the tail's drain sits lower in oscillation than the diode's 0.417 V, and the switch drops about 20 mV that the formula leaves out.

Tuning
------

The tuning bench (``bench/lcvco/tune.sp``) runs every code at VTUNE = 0 and 1.2 V in one ngspice run, 32 transients of ``lcvco``'s own extraction with EN high from the start. Each starts from a 10 mA, 90 ps kick (about 0.5 V across the tank, near the final swing) at a 10 ps maximum step. Its frequency is 8 over the time between the first and the ninth rising zero crossing of V(OUTP) - V(OUTN) after 2 ns, and each run stops on the time point after that ninth crossing, 5.69 ns on average at tt. A point that has not made nine crossings by 11 ns, which holds down to 1 GHz, is written as short, and the post script (``galena_tank.osc.tune``) then fails the run. Otherwise it works the four figures. The deck holds only the block's sources, loads, kick and the settings ``tune_tank``, ``tune_floor`` and ``tune_rises``, and it includes the control section from ``bench/osc/tune.ctl``, which every oscillator's tuning bench shares. The bench read 10 cycles until the run-length study of the cost notes (Levers) showed that 8 move no frequency by more than 0.03%.

The deck serves any block with lcvco's ports. Its ``.param`` lines give the block's tank capacitance (``tune_tank``, 1.8 pF for lcvco), which sizes the kick at 0.5 V across it, and the slowest frequency it is meant for (``tune_floor``, 1 GHz), which sets the run limit together with the number of rising crossings it reads (``tune_rises``, 9). The run is held first at its 200th point and then at each sign change of V(OUTP) - V(OUTN), because a stop on time would plant a breakpoint and change the time steps. ``tests/test_tune.py`` runs it on a stand-in tank at 1.45 to 1.65 GHz and at 2.9 to 3.3 GHz, and holds that each point's figure equals that of a run to the limit. At tt and ff_cold, ``signoff sim signoff/lcvco.toml tune --corner C --samples 0`` printed exactly the figures of the 8.5 ns bench it replaced (2.01151, 2.81875, 66.018 and 2.34042 at tt) in 19% less CPU.

.. list-table:: Figures of the tuning bench
   :header-rows: 1

   * - Figure
     - Definition
   * - f_min_ghz, f_max_ghz
     - the least and greatest frequency over every code and both ends of VTUNE
   * - overlap_min_pct
     - with each code's range [f_lo, f_hi] over VTUNE and the codes ordered by rising f_lo, the overlap of a code with the next one up is f_hi of the lower minus f_lo of the upper, as a share of the smaller of the two ranges, and the figure is the least of the 15 shares
   * - f_center_ghz
     - code 7 at the tank capacitance halfway between its two ends of VTUNE, 1 / sqrt((1 / f_lo^2 + 1 / f_hi^2) / 2), which is where the varactor sits at half its range

.. list-table:: Tuning figures on the extraction, each corner (``signoff run signoff/lcvco.toml -j 4`` on commit 00f0963)
   :header-rows: 1

   * - Corner
     - f_min (GHz)
     - f_max (GHz)
     - Least overlap (%)
     - f_center (GHz)
   * - tt
     - 2.0106
     - 2.8760
     - 74.0
     - 2.3558
   * - ss_hot
     - 1.9867
     - 2.9352
     - 71.7
     - 2.3571
   * - ss_cold
     - 1.9843
     - 2.9157
     - 66.8
     - 2.3503
   * - ff_hot
     - 2.0324
     - 2.8190
     - 79.6
     - 2.3530
   * - ff_cold
     - 2.0238
     - 2.8024
     - 77.2
     - 2.3415
   * - sf
     - 2.0153
     - 2.8775
     - 73.5
     - 2.3603
   * - fs
     - 2.0055
     - 2.8738
     - 74.6
     - 2.3508

band_low holds with 7.6% of margin at ff_hot and band_high with 3.8% at ff_cold, where the pairs load the tank most (finding B1). The corner crossings hold both edges more tightly, and the band was re-centred for them (Band edges, below). The least overlap, 66.8% at ss_cold, is far over 30%. With the one-row floorplan the same figures were 7.4% at ff_hot, 2.1% at ff_cold and 57.2% at ss_cold.

Band edges
~~~~~~~~~~

The corner crossings (the crossings notes) hold the band's edges more tightly than the specification's corners. With the one-row floorplan the top was 2.7302 GHz at ``ff_125_capwcs_resbcs``, 1.1% over 2.7 GHz, and the bottom 2.1192 GHz at ``ss_m40_capbcs_reswcs_1v08``, 3.7% under 2.2 GHz. Keeping 3% at both edges needs the band to end at 2.781 GHz or above and at 2.134 GHz or below at every corner and crossing, so the tuning range itself had to grow, and not only shift. The ratio of the top to the bottom had to rise from 1.288 to 1.303. Cutting the fixed MIM moves both edges up, the top by about twice as much as the bottom. Larger bank units or a larger varactor move the bottom down and leave the top nearly alone. Every row but the band edges was to keep its margin, and the swing row is the one at risk, because its bench runs at code 15 and VTUNE = 0, the bottom of the band, where a lower frequency means a lower tank resistance.

Each design below was built whole (``make all DESIGN=... BUILD=...``) and run at the two band points of the crossings study (code 15 at VTUNE = 0 and code 0 at VTUNE = VDD, read like the tuning bench) at all 44 crossings and at tt, ss_hot and ff_cold, the corners of the specification that no crossing equals, 47 cases in all, with ``tests/cases/band/probe.py BUILD OUT``. The worst bottom was always at ``ss_m40_capbcs_reswcs_1v08`` and the worst top at ``ff_125_capwcs_resbcs``. The swing at ss_hot is from ``signoff sim signoff/lcvco.toml startup -D build=BUILD --corner tt,ss_hot,ss_cold --samples 0`` on the same build, and for the design with 9.85 um units and 4.6 um halves from its frequency tables' start-up run, which is the same bench. A dash means it was not run. The notes on the tank budget are from the schematic study of the tank notes (Tank budget) on each design. The earlier design gave 738.0 mV at ss_hot in ``signoff sim signoff/lcvco.toml tune startup pnoise --samples 0`` on a build of df0e0e0. Every row was run on 2026-12-25 with the layout generator of commit 384bd5f, by the same calls before the script was written into the tree, except the last, which is the script's own run.

.. list-table:: Band edges over 47 cases against the bank's and varactor's sizes, two-row floorplan
   :header-rows: 1

   * - Units (um)
     - Switch fingers (um)
     - Fixed halves (um)
     - Varactor fingers
     - Worst bottom (GHz)
     - Worst top (GHz)
     - Swing, ss_hot (mV)
     - Note
   * - 9.5
     - 4.0
     - 6.6
     - 19
     - 2.1179 (3.73%)
     - 2.7280 (1.04%)
     - -
     - the earlier sizes
   * - 9.65
     - 4.0
     - 5.45
     - 19
     - 2.1240 (3.45%)
     - 2.7875 (3.24%)
     - -
     - 
   * - 9.75
     - 4.0
     - 5.2
     - 19
     - 2.1169 (3.78%)
     - 2.7987 (3.66%)
     - -
     - unit Q 29.5 at ss_hot, under 30
   * - 9.75
     - 4.5
     - 4.6
     - 19
     - 2.1259 (3.37%)
     - 2.8060 (3.93%)
     - 741.7
     - tank budget's bottom edge missed by 6.9 fF
   * - 9.75
     - 4.5
     - 4.8
     - 19
     - 2.1228 (3.51%)
     - 2.7974 (3.61%)
     - -
     - 
   * - 9.85
     - 4.5
     - 4.8
     - 19
     - 2.1113 (4.03%)
     - 2.7964 (3.57%)
     - -
     - 
   * - 9.85
     - 4.5
     - 5.0
     - 19
     - 2.1081 (4.18%)
     - 2.7875 (3.24%)
     - -
     - 
   * - 9.85
     - 4.5
     - 4.6
     - 19
     - 2.1143 (3.89%)
     - 2.8050 (3.89%)
     - 734.9
     - swing 3.1 mV under the earlier design's
   * - 9.5
     - 4.0
     - 4.95
     - 24
     - 2.1191 (3.68%)
     - 2.7945 (3.50%)
     - 738.8
     - 
   * - 9.5
     - 4.0
     - 5.1
     - 23
     - 2.1224 (3.53%)
     - 2.7906 (3.36%)
     - 739.8
     - tank budget's bottom edge missed by 2.0 fF
   * - 9.5
     - 4.2
     - 4.95
     - 24
     - 2.1188 (3.69%)
     - 2.7891 (3.30%)
     - 742.1
     - ``design/lcvco.yaml``
   * - 9.5
     - 4.3
     - 4.9
     - 24
     - 2.1194 (3.66%)
     - 2.7825 (3.06%)
     - 743.9
     - 
   * - 9.5
     - 4.2
     - 4.95
     - 24
     - 2.1188 (3.69%)
     - 2.7891 (3.30%)
     - -
     - the same design, the script's run on commit 00f0963

The first eight designs widened the range with the bank's units. Their best balance (9.85 um units, 4.6 um halves) left 3.89% at both edges, but it lowered the bottom of the band, and the swing at ss_hot fell to 734.9 mV. With 4 um switch fingers, the larger units also took the unit Q at 2.7 GHz under the tank budget's 30, which the 4.5 um fingers restored. The last designs widen the range with the varactor instead, 24 fingers in place of 19, and keep the 9.5 um units, so the bottom stays near where it was, and 4.2 um switch fingers raise the unit Q to 32.7 at ss_hot, which takes less loss into the tank at code 15 and raises the swing to 742.1 mV. Wider fingers add off-state to every unit at code 0, and the top's margin fell from 3.50% with 4 um fingers to 3.30% with 4.2 um and to 3.06% with 4.3 um, where the fixed halves were 0.05 um smaller as well. ``design/lcvco.yaml`` takes the 24 fingers with 4.2 um switch fingers and 4.95 um halves. That leaves 3.69% at the bottom and 3.30% at the top over every corner and crossing, meets the tank budget's edges on the schematic, and keeps every other row at or over its earlier margin except the core current, which lost 0.1 points (Floorplan and band, below).

Floorplan and band
~~~~~~~~~~~~~~~~~~

The table sets the block before and after the two-row floorplan and the re-centred band. Before is a build of commit df0e0e0 (the one-row bank, 9.5 um units, 4 um switch fingers, 6.6 um fixed halves, 19 varactor fingers), run with ``signoff sim signoff/lcvco.toml tune startup pnoise --samples 0`` for the corners and ``signoff run signoff/lcvco.toml --only lvs`` for the area, on 2026-12-25. After is ``signoff run signoff/lcvco.toml -j 4`` on commit 00f0963, on the same day and host. The crossings rows are the crossings study's worst cases, from its run on commit 212595f before and on commit 00f0963 after (the crossings notes).

.. list-table:: The block before and after, worst case of each figure
   :header-rows: 1

   * - Figure
     - Limit
     - Before (df0e0e0)
     - After (00f0963)
     - Change
   * - area (um2)
     - at most 120,000 (stretch)
     - 126,424.8
     - 110,142.5
     - -12.9%
   * - band_low, corners (GHz)
     - at most 2.2
     - 2.0379 at ff_hot (7.37%)
     - 2.0324 at ff_hot (7.62%)
     - margin +0.25 points
   * - band_high, corners (GHz)
     - at least 2.7
     - 2.7583 at ff_cold (2.16%)
     - 2.8024 at ff_cold (3.79%)
     - margin +1.63 points
   * - band_low, crossings (GHz)
     - at most 2.2
     - 2.1192 at ``ss_m40_capbcs_reswcs_1v08`` (3.67%)
     - 2.1188 at ``ss_m40_capbcs_reswcs_1v08`` (3.69%)
     - margin +0.02 points
   * - band_high, crossings (GHz)
     - at least 2.7
     - 2.7302 at ``ff_125_capwcs_resbcs`` (1.12%)
     - 2.7891 at ``ff_125_capwcs_resbcs`` (3.30%)
     - margin +2.18 points
   * - least code overlap (%)
     - at least 30
     - 57.2 at ss_cold
     - 66.8 at ss_cold
     - +9.6 points
   * - core current (mA)
     - at most 4
     - 1.999 at ff_hot
     - 2.004 at ff_hot
     - +0.005 mA (+0.25%)
   * - swing (mV)
     - at least 400
     - 738.0 at ss_hot
     - 742.1 at ss_hot
     - +4.1 mV
   * - start-up time (ns)
     - at most 200
     - 10.95 at ss_hot
     - 10.83 at ss_hot
     - -0.12 ns
   * - phase noise at 1 MHz, tt (dBc/Hz)
     - at most -110 (stretch)
     - -120.26
     - -120.08
     - +0.18 dB

Every row but two keeps or gains its margin. The core current at ff_hot rose by 5 uA, which takes its margin from 50.0% to 49.9%. The phase noise at tt is 0.18 dB worse, less than the 0.4 dB by which runs with other noise sources moved it (the phase-noise notes, Limits of the method), so it is not known to have moved. The mismatch rows are not in the run before. After, the least overlap over 30 samples is 73.4% and the slowest start-up over the 60 samples of the slow corners 11.11 ns, against 11.22 ns in the run of bca23d4 that the start-up section gave before.

Every bench runs at a 10 ps maximum step, and the trapezoidal rule reads an LC oscillator's frequency low by about (omega h)^2 / 12, which is 0.19% at 2.4 GHz. The time-step study (``.venv/bin/python -m galena_tank.lcvco.timestep --jobs 2``, a step of ``make characterise``) runs fixed points of the tuning bench at 10, 5 and 2.5 ps on the same deck and takes the step-free frequency from the two finest by Richardson extrapolation. It fails unless each point's error at 10 ps is within 20% of (omega h)^2 / 12. The run below was made on commit 00f0963 with ``--jobs 4`` and took 109 CPU s, on a host about three times slower than the earlier run's 44 CPU s.

.. list-table:: ``.venv/bin/python -m galena_tank.lcvco.timestep --jobs 4``
   :header-rows: 1

   * - Point
     - 10 ps (GHz)
     - 5 ps (GHz)
     - 2.5 ps (GHz)
     - Step-free (GHz)
     - Error at 10 ps
     - (omega h)^2 / 12
   * - ff_cold, code 0, 1.2 V (band_high)
     - 2.80206
     - 2.80668
     - 2.80805
     - 2.80851
     - 0.230%
     - 0.259%
   * - ff_hot, code 15, 0 V (band_low)
     - 2.03199
     - 2.03400
     - 2.03450
     - 2.03467
     - 0.131%
     - 0.136%
   * - tt, code 7, 0 V
     - 2.27693
     - 2.27984
     - 2.28057
     - 2.28081
     - 0.170%
     - 0.171%
   * - tt, code 7, 1.2 V
     - 2.44219
     - 2.44576
     - 2.44665
     - 2.44695
     - 0.194%
     - 0.197%
   * - tt, code 7, 0.6 V
     - 2.40548
     - 2.40892
     - 2.40979
     - 2.41008
     - 0.191%
     - 0.191%

Every figure of the tuning bench therefore reads low, and the rows err in different directions:

* band_high is a lower bound, so it errs on the safe side. The top at ff_cold is 2.8085 GHz step-free against the 2.8024 GHz that signoff prints, 4.0% over 2.7 GHz rather than 3.8%.
* band_low is an upper bound, so it errs on the unsafe side by the error. The bottom at ff_hot is 2.0347 GHz step-free, so its margin under 2.2 GHz is 7.5% rather than 7.6%. At the tightest crossing, 2.1188 GHz at 3.69%, the same 0.13% leaves 3.56%.
* code_overlap compares the two ends of neighbouring codes, which read low by nearly the same share (0.170% and 0.194% for code 7 at tt), so it is close to unchanged. We have not run the overlap itself at a finer step.
* f_center reads about 0.18% low, so the 2.3558 GHz at tt is about 2.360 GHz step-free. code_spread is a ratio of the samples' spread to their mean, which the common error leaves unchanged to first order.

The frequency against 1/(2 pi sqrt(L C)) at tt and VTUNE = 0 is worked by ``.venv/bin/python -m galena_tank.lcvco.frequency_hand --jobs 4`` (a step of ``make characterise``), whose run on commit 00f0963, on 2026-12-25, printed the table below. L is the model's 3.246 nH. C is Im(Y) / omega of an AC run at the oscillation frequency of the merged core at its operating point, with the spiral's shunt branches, its series capacitance and the 20 fF loads, and a 1 H inductor that holds OUTP and OUTN together at DC only. That sums every capacitance of the extraction with the devices' operating-point capacitances.

.. list-table:: Transient frequency against 1/(2 pi sqrt(L C)), tt, VTUNE = 0
   :header-rows: 1

   * - Code
     - Transient (GHz)
     - C (pF)
     - 1/(2 pi sqrt(L C)) (GHz)
     - Difference
   * - 0
     - 2.6347
     - 1.0724
     - 2.6975
     - +2.38%
   * - 7
     - 2.2849
     - 1.4586
     - 2.3130
     - +1.23%
   * - 15
     - 2.0155
     - 1.8995
     - 2.0269
     - +0.56%

Every code is within the 5% limit. The LC figure is high because the pairs' capacitance at the operating point is their small-signal value, while at a swing near 0.9 V they load the tank with more, as finding B1 found. Worked back from the transient frequency, the extra capacitance is about 52 fF at code 0 and 21 fF at code 15, and it is a larger share of the smaller tank, so the difference grows from code 15 to code 0.

The transient is read at the bench's 10 ps step and the LC figure has no step, so part of each difference is the step's. By (omega h)^2 / 12, which the time-step study above matches within 20%, the transient reads 0.23% low at code 0, 0.17% at code 7 and 0.13% at code 15, and the differences without it would be about 2.2%, 1.1% and 0.4%. The step inflates the difference, so the check errs on the safe side.

Simulation cost and the CI budget
---------------------------------

.. list-table:: CPU seconds per simulated ns at tt, one ngspice thread, from the block study's run above
   :header-rows: 1

   * - Netlist
     - Start-up run
     - Tuning run
   * - ``lcvco``, own merged extraction
     - 0.175
     -
   * - ``lcvco_core``, merged, with the spiral
     - 0.190
     - 0.197
   * - ``lcvco_core``, signoff's, with the spiral
     - 2.891
     - 3.735

signoff's extraction is about 15 times dearer than ours in that run, most of it from the 1e15 ohm ties to floating nodes that the cost notes trace, so every bench runs on the merged extraction. The run had three at a time on a machine that other runs shared, so these figures move by some tens of percent from run to run.

What every step of CI costs, measured on clean-clone runs of ``bash .ci/run``, and the levers that cut it are in the cost notes (Cost of CI). No corner or sample is cut by any of them.
