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

The spiral takes the top of the block, with both leads leaving its bottom edge 80 um apart. The core sits below on the spiral's symmetry axis. From the top down it holds the PMOS pair, the NMOS pair, the tail mirror turned upside down so that its output band faces the NMOS pair, the varactor pair, and the bank. The bank is drawn in two rows (``cap_bank.rows: 2`` in ``design/lcvco.yaml``): the upper row holds the bit inverters and half of the units of B3, B2 and B1, and the lower row, turned over under it, holds the other halves, the LSB unit and the fixed MIM halves. The two rows share the OUTN bus between them, and their OUTP buses, along the bank's top and bottom edges, are joined by TopMetal2 at both ends. OUTP and OUTN run as two 6 um TopMetal2 trunks 30 um apart, mirrored about the axis, from the spiral's leads down through the core. Each pair's OUTP and OUTN bands and each varactor's gate bar reach their trunk through a via stack. The OUTP trunk ends on the bank's upper OUTP bus. The OUTN trunk drops to TopMetal1 above the bank and runs under the OUTP bus, in the gap between two units' plates of the upper row, to the OUTN bus between the rows.

The tail current leaves the NMOS pair's source band on three Metal3 straps to the mirror's output band. VSS runs down the left on Metal1 and joins each substrate ring. VDD runs beside it on Metal2 to the PMOS pair's n-well ring and the mirror's n-well ring. Both continue on rails above the bank to its inverter rings at the upper row's left end. The lower row's substrate rings reach the inverters' substrate ring by a Metal1 drop at the bank's left end, and its bit and inverted-bit tracks reach the upper row's on Metal3 left of the bank. The spiral's substrate tie is joined to VSS by Metal1 that stays at least 20 um from the inductor marker.

Nothing but the spiral's own metal lies within 20 um of the IND marker, and the core starts 35 um below it. The bank is 187.9 um long and 85.3 um tall, so the block's width is now the spiral's marker, 250.0 um, and the block measures 250.0 um by 441.9 um (110,463 um2; signoff's area figure, 1.1046e+05 um2, is from ``signoff run signoff/lcvco.toml --only drc,lvs,pex,lef`` on commit 384bd5f), 7.9% under the stretch row's 120,000 um2. The one-row bank of the earlier floorplan was 316 um long and set a width of 316.1 um (126,425 um2).

The block is still over the plan's floorplan estimate of 0.07 to 0.10 mm2 (Budgets), and 100,000 um2 is not reached. The height is the spiral with its leads (270.2 um), the 14.8 um from the leads' ends to the core, the core column of pairs, tail and varactor (60.6 um), the 11 um that holds the supply rails above the bank, and the two bank rows (85.3 um). At the spiral's width of 250 um, 100,000 um2 needs a core no taller than about 115 um, so the bank would have to sit beside the 49 um core column rather than under it. Two rows of 189 um do not fit beside it within 250 um; four rows of about 95 um, two on each side of the column, would, with the buses and bit tracks carried across the column. That floorplan is not drawn. Three floorplans were measured: the one-row bank (126,425 um2), the two rows with the earlier 9.5 um units (110,102 um2) and the two rows with the present units (110,460 um2).

The cells are placed as laygo2 instances and every wire is a laygo2 rectangle whose coordinates the generator works out from the placed cells' pins. No laygo2 router is used for the block.

Extraction
----------

signoff checks both cells on our own merged extraction (``make pex``, ``galena_tank.merged``). Magic extracts the flat cell with every wiring capacitance, each group of parallel fingers becomes one device with w, l and ng as in the schematic, shorted dummies are dropped, and each bias resistor's six bars become three devices, the two at its switch end as drawn and the other four as one (the cost notes, Bias chains). For ``lcvco`` the spiral's metal is removed before Magic runs, and inductor2 and the spiral's shunt branches are put back on OUTP, OUTN and VSS. Nodes that only capacitors reach (the bodies of the rppd bars) are tied to ground through 1 Gohm, so that ngspice has a DC path, as the cost notes explain. DRC, LVS and pex of ``lcvco`` and ``lcvco_core`` pass in ``signoff run`` with these netlists. The runs of these notes that name commit 212595f were made before the bias chains were merged, which moved the frequencies at the corners of the specification by at most 0.03% (the cost notes, Cost of CI), so the present tree prints figures that differ from them in the last digits.

The merged extraction of the core was compared at tt with signoff's own Magic extraction of the core (``signoff extract``, every finger its own device). Each bench adds the same spiral extraction (inductor2 and its shunt branches) across OUTP and OUTN. The start-up run is code 15 at VTUNE = 0 from a 1 uA, 90 aC kick as EN rises at 5 ns, run to 255 ns. The tuning run is code 7 at VTUNE = 0.6 V from a 10 mA kick, read over 10 cycles after 2 ns.

.. list-table:: Merged against signoff's extraction of the core, tt
   :header-rows: 1

   * - Figure
     - Merged
     - signoff's
     - Difference
     - Limit
   * - start-up frequency (GHz)
     - 2.0097
     - 2.0222
     - -0.62%
     - 1%
   * - swing, peak differential (mV)
     - 926.3
     - 933.2
     - -0.74%
     - 3%
   * - supply current (mA)
     - 1.6118
     - 1.6083
     - +0.22%
     - 3%
   * - tuning frequency, code 7 at 0.6 V (GHz)
     - 2.3901
     - 2.4021
     - -0.50%
     - 1%

First oscillation
-----------------

The block study's start-up run on ``lcvco``'s own extraction at tt (code 15, VTUNE = 0, run to 255 ns) oscillates at 2.0098 GHz with 926.5 mV of peak differential swing and 1.6122 mA from VDD. It reaches 90% of its final envelope 8.75 ns after EN crosses half supply. The rows of the specification over every corner are in the sections below.

The figures of this section and the one before come from one run on commit 212595f with uncommitted changes in the tree, on 2026-12-24, with ngspice 45 and one thread a run::

    make pex
    .venv/bin/python -m galena_tank.vco.block_study --jobs 3

``make characterise`` runs the same study. Its deck (``bench/char_block.sp``) has the start-up bench's sources and kick, but it is our own deck with the kit's models from ``galena_tank.vco.characterise`` rather than signoff's header, and it always runs the full 255 ns, so its figures are not signoff's. The start-up bench itself at tt, run alone as signoff runs it::

    signoff sim signoff/lcvco.toml startup --corner tt --samples 0

printed startup_ns = 8.262, swing_mv = 926.13 and i_core_ma = 1.5938 on the same tree, with the start-up time then taken at the first half-cycle peak over 90% (Start-up, below). Interpolated between peaks, the same bench gives 8.155 ns at tt on a build of bca23d4. Without ``--samples 0``, ``signoff sim`` moves the bench's 30-sample row to tt and makes 31 runs. The 8.262 ns against 8.75 ns and the 1.5938 mA against 1.6122 mA have not been traced to one cause. The current is averaged over the last 25 ns of each run, which ends at 35 ns in signoff's run and at 255 ns in the block study's, and the start-up time is taken against the envelope of those same 25 ns.

Start-up
--------

The start-up bench (``bench/startup.sp``) runs ``lcvco``'s own extraction at code 15 and VTUNE = 0, the most capacitance and the lowest tank resistance. EN rises at 5 ns, a 90 aC kick (about 46 uV on the tank's 1.95 pF) lands across the tank as EN crosses half supply, and the run may last 255 ns at a 10 ps maximum step. Its control section checks every 5 ns from 35 ns on and stops the run once the peaks of the older and the newer half of the last 25 ns both exceed 400 mV and agree within 1%. It also stops a run whose newer peak is under 400 mV and more than 10% under the older one at three checks running. The bias settles within 3 ns of EN (the tail notes), so such a run is dead, and it ends at 45 ns instead of 255 ns. ``tests/test_startup_bench.py`` runs the bench on a stand-in tank whose start takes 162 ns and holds that it is not cut short, and on a dead one that ends at 45 ns. The post script (``galena_tank.vco.startup``) then reads the waveform.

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

.. list-table:: Start-up rows on the extraction (``make check``, ``signoff run signoff/lcvco.toml``)
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Margin
   * - core_current
     - at most 4 mA
     - 1.998 mA
     - ff_hot
     - 50%
   * - swing
     - at least 400 mV
     - 739.7 mV
     - ss_hot
     - 85%
   * - startup_time
     - at most 200 ns
     - 10.94 ns
     - ss_hot
     - 95%
   * - startup_time_mc, 30 samples at ss_hot and at ss_cold
     - at most 200 ns
     - 11.22 ns
     - ss_hot, sample 17
     - 94%

The two start-up time rows are from ``signoff sim signoff/lcvco.toml startup -j 3`` on a build of bca23d4 with the interpolating post script, and the current and swing from the same run, which printed them as the clean-clone run of bca23d4 did.

The swing and current at each corner are in the tank notes, beside the pairs' large-signal loading.

Second opinions
---------------

``.venv/bin/python -m galena_tank.vco.hand`` (a step of ``make characterise``) works out hand-calculation figures for all three at tt and sets them against the bench's own arithmetic on one run of the extraction. That run is the block study's deck cut to 60 ns, so its start-up time (9.00 ns) and current (1.611 mA) are its own, beside the 8.75 ns and 8.262 ns of the runs above. The table equals what the study printed on commit 212595f with uncommitted changes in the tree, on 2026-12-24. The operating point (EN high, code 15, VTUNE = 0) comes from the schematic. The tank's conductance at the oscillation frequency comes from an AC run of the spiral's extraction, the bank and the varactor across OUTP and OUTN at the operating point's common mode.

.. list-table:: Hand figures at tt
   :header-rows: 1

   * - Figure
     - Bench
     - Hand calculation
     - Difference
     - Limit
   * - swing (mV)
     - 926.4
     - 769.0
     - -17.0%
     - 20%
   * - start-up time (ns)
     - 9.00
     - 7.61
     - -15.5%
     - 33%
   * - core current (mA)
     - 1.611
     - 1.740
     - +8.0%
     - 20%

The swing's hand calculation is (4/pi) I Rp. I is the mirror ratio times the reference current, 1.582 mA. Rp is 382 ohm, from the passive tank's 1.953 mS and the pairs' output conductance at the balanced operating point, (0.806 + 0.525) / 2 mS. In oscillation each pair transistor is cut off for about half the cycle, so that figure overstates the loss. With half of it Rp is 437 ohm and the swing 881 mV, 5% under the bench.

The start-up time's hand calculation is the 2.07 ns that BIAS takes to settle after EN (tail notes), plus the time to grow from the seed to 90% of the hand swing at the small-signal rate (gm - G) / 2C. The pairs' gm of 10.97 and 9.15 mS give a loop gain of 3.84 and a growth of 1.93 per ns. The seed is the 46 uV kick after it has decayed for those 2.07 ns in the passive tank, 16 uV. The bench is slower because gm rises with the tail current as BIAS settles, and the last stretch to 90% is no longer small-signal.

The core current's hand calculation is the mirror ratio plus one, times the reference (VDD - V(BIAS)) / R, with R = 4951 ohm from the kit's rppd formula. It is 8% high because the tail's drain sits lower in oscillation than the diode's 0.417 V, and the switch drops about 20 mV that the formula leaves out.

Tuning
------

The tuning bench (``bench/tune.sp``) runs every code at VTUNE = 0 and 1.2 V in one ngspice run, 32 transients of ``lcvco``'s own extraction with EN high from the start. Each starts from a 10 mA, 90 ps kick (about 0.5 V across the tank, near the final swing) at a 10 ps maximum step. Its frequency is 8 over the time between the first and the ninth rising zero crossing of V(OUTP) - V(OUTN) after 2 ns, and each run stops on the time point after that ninth crossing, 5.69 ns on average at tt. A point that has not made nine crossings by 11 ns, which holds down to 1 GHz, is written as short, and the post script (``galena_tank.vco.tune``) then fails the run. Otherwise it works the four figures. The bench read 10 cycles until the run-length study of the cost notes (Levers) showed that 8 move no frequency by more than 0.03%.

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

.. list-table:: Tuning figures on the extraction, each corner (``signoff sim signoff/lcvco.toml tune -j 6`` on a build of f849c3b, reading 8 cycles)
   :header-rows: 1

   * - Corner
     - f_min (GHz)
     - f_max (GHz)
     - Least overlap (%)
     - f_center (GHz)
   * - tt
     - 2.0119
     - 2.8192
     - 66.2
     - 2.3405
   * - ss_hot
     - 1.9846
     - 2.8676
     - 63.3
     - 2.3374
   * - ss_cold
     - 1.9811
     - 2.8483
     - 57.1
     - 2.3289
   * - ff_hot
     - 2.0377
     - 2.7730
     - 73.4
     - 2.3434
   * - ff_cold
     - 2.0280
     - 2.7579
     - 70.1
     - 2.3309
   * - sf
     - 2.0161
     - 2.8206
     - 65.5
     - 2.3445
   * - fs
     - 2.0074
     - 2.8168
     - 66.9
     - 2.3360

band_low holds with 7.4% of margin at ff_hot and band_high with 2.1% at ff_cold, where the pairs load the tank most (finding B1). The first layout had fixed MIM halves of 7.0 um and left the top at ff_cold 1.4% over 2.7 GHz, so the halves were cut to 6.6 um, as the tank notes record. The least overlap, 57.1% at ss_cold, is far over 30%.

Band edges
~~~~~~~~~~

The corner crossings (the crossings notes) hold the band's edges more tightly than the specification's corners. With the one-row floorplan the top was 2.7302 GHz at ``ff_125_capwcs_resbcs``, 1.1% over 2.7 GHz, and the bottom 2.1192 GHz at ``ss_m40_capbcs_reswcs_1v08``, 3.7% under 2.2 GHz. Keeping 3% at both edges needs the band to end at 2.781 GHz or above and at 2.134 GHz or below at every corner and crossing, so the tuning range itself had to grow, and not only shift: the ratio of the top to the bottom had to rise from 1.288 to 1.303. Cutting the fixed MIM moves both edges up, by about twice as much at the top, and larger bank units move the bottom down and leave the top nearly alone, since an off unit adds only its switch's off-state to code 0.

Each design below was built whole (``make all DESIGN=... BUILD=...``) and run at the two band points of the crossings study (code 15 at VTUNE = 0 and code 0 at VTUNE = VDD, read like the tuning bench) at all 44 crossings and at tt, ss_hot and ff_cold, the corners of the specification that no crossing equals, 47 cases in all, with ``tests/cases/band/probe.py BUILD OUT``. The worst bottom was always at ``ss_m40_capbcs_reswcs_1v08`` and the worst top at ``ff_125_capwcs_resbcs``. The first eight rows were run on 2026-12-25 with the layout generator of commit 384bd5f, by the same calls before the script was written into the tree; the last row is the script's own run on commit 384bd5f.

.. list-table:: Band edges over 47 cases against the bank's sizes, two-row floorplan
   :header-rows: 1

   * - Units (um)
     - Switch fingers (um)
     - Fixed halves (um)
     - Worst bottom (GHz)
     - Worst top (GHz)
     - Note
   * - 9.5
     - 4.0
     - 6.6
     - 2.1179 (3.73%)
     - 2.7280 (1.04%)
     - the earlier sizes
   * - 9.65
     - 4.0
     - 5.45
     - 2.1240 (3.45%)
     - 2.7875 (3.24%)
     -
   * - 9.75
     - 4.0
     - 5.2
     - 2.1169 (3.78%)
     - 2.7987 (3.66%)
     - unit Q 29.5 at ss_hot, under the tank budget's 30
   * - 9.75
     - 4.5
     - 4.6
     - 2.1259 (3.37%)
     - 2.8060 (3.93%)
     -
   * - 9.75
     - 4.5
     - 4.8
     - 2.1228 (3.51%)
     - 2.7974 (3.61%)
     -
   * - 9.85
     - 4.5
     - 4.8
     - 2.1113 (4.03%)
     - 2.7964 (3.57%)
     - unit Q 32.7 at ss_hot
   * - 9.85
     - 4.5
     - 5.0
     - 2.1081 (4.18%)
     - 2.7875 (3.24%)
     -
   * - 9.85
     - 4.5
     - 4.6
     - 2.1143 (3.89%)
     - 2.8050 (3.89%)
     - ``design/lcvco.yaml``
   * - 9.85
     - 4.5
     - 4.6
     - PROBE_LOW
     - PROBE_HIGH
     - the same design, the script's run

The 4.5 um switch fingers hold the unit Q at 2.7 GHz over the tank budget's 30 with the larger units (the tank notes, Bank). They add about 0.8 fF of off-state to each unit, which the smaller fixed MIM takes back at the top. The layout's OUTN crossing between two plates of the upper row held for every design of the table.

Every bench runs at a 10 ps maximum step, and the trapezoidal rule reads an LC oscillator's frequency low by about (omega h)^2 / 12, which is 0.19% at 2.4 GHz. The time-step study (``.venv/bin/python -m galena_tank.vco.timestep --jobs 2``, a step of ``make characterise``) runs fixed points of the tuning bench at 10, 5 and 2.5 ps on the same deck and takes the step-free frequency from the two finest by Richardson extrapolation. It fails unless each point's error at 10 ps is within 20% of (omega h)^2 / 12. The run below was made on commit 212595f with uncommitted changes in the tree and took 44 CPU s.

.. list-table:: ``.venv/bin/python -m galena_tank.vco.timestep --jobs 2``
   :header-rows: 1

   * - Point
     - 10 ps (GHz)
     - 5 ps (GHz)
     - 2.5 ps (GHz)
     - Step-free (GHz)
     - Error at 10 ps
     - (omega h)^2 / 12
   * - ff_cold, code 0, 1.2 V (band_high)
     - 2.75776
     - 2.76188
     - 2.76320
     - 2.76365
     - 0.213%
     - 0.251%
   * - ff_hot, code 15, 0 V (band_low)
     - 2.03724
     - 2.03927
     - 2.03978
     - 2.03995
     - 0.133%
     - 0.137%
   * - tt, code 7, 0 V
     - 2.27884
     - 2.28176
     - 2.28249
     - 2.28274
     - 0.171%
     - 0.171%
   * - tt, code 7, 1.2 V
     - 2.40646
     - 2.40988
     - 2.41074
     - 2.41102
     - 0.189%
     - 0.191%
   * - tt, code 7, 0.6 V
     - 2.37875
     - 2.38208
     - 2.38292
     - 2.38320
     - 0.187%
     - 0.187%

Every figure of the tuning bench therefore reads low, and the rows err in different directions:

* band_high is a lower bound, so it errs on the safe side. The top at ff_cold is 2.7637 GHz step-free against the 2.7578 GHz that signoff prints, 2.4% over 2.7 GHz rather than 2.1%.
* band_low is an upper bound, so it errs on the unsafe side by the error. The bottom at ff_hot is 2.0400 GHz step-free, so its margin under 2.2 GHz is 7.3% rather than 7.4%.
* code_overlap compares the two ends of neighbouring codes, which read low by nearly the same share (0.171% and 0.189% for code 7 at tt), so it is close to unchanged. We have not run the overlap itself at a finer step.
* f_center reads about 0.18% low, so the 2.3404 GHz at tt is about 2.345 GHz step-free. code_spread is a ratio of the samples' spread to their mean, which the common error leaves unchanged to first order.

The frequency against 1/(2 pi sqrt(L C)) at tt and VTUNE = 0 is worked by ``.venv/bin/python -m galena_tank.vco.frequency_hand --jobs 3`` (a step of ``make characterise``), whose run on commit 212595f with uncommitted changes in the tree, on 2026-12-24, printed the table below. L is the model's 3.246 nH. C is Im(Y) / omega of an AC run at the oscillation frequency of the merged core at its operating point, with the spiral's shunt branches, its series capacitance and the 20 fF loads, and a 1 H inductor that holds OUTP and OUTN together at DC only. That sums every capacitance of the extraction with the devices' operating-point capacitances.

.. list-table:: Transient frequency against 1/(2 pi sqrt(L C)), tt, VTUNE = 0
   :header-rows: 1

   * - Code
     - Transient (GHz)
     - C (pF)
     - 1/(2 pi sqrt(L C)) (GHz)
     - Difference
   * - 0
     - 2.6381
     - 1.0641
     - 2.7080
     - +2.65%
   * - 7
     - 2.2876
     - 1.4525
     - 2.3178
     - +1.32%
   * - 15
     - 2.0170
     - 1.8960
     - 2.0287
     - +0.58%

Every code is within the 5% limit. The LC figure is high because the pairs' capacitance at the operating point is their small-signal value, while at a swing near 0.9 V they load the tank with more, as finding B1 found. Worked back from the transient frequency, the extra capacitance is about 56 fF at code 0 and 22 fF at code 15, and it is a larger share of the smaller tank, so the difference grows from code 15 to code 0.

The transient is read at the bench's 10 ps step and the LC figure has no step, so part of each difference is the step's. By (omega h)^2 / 12, which the time-step study above matches within 20%, the transient reads 0.23% low at code 0, 0.17% at code 7 and 0.13% at code 15, and the differences without it would be about 2.4%, 1.2% and 0.4%. The step inflates the difference, so the check errs on the safe side.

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
