Calibration and the behavioural model
=====================================

A user of ``lcvco`` picks the bank code once at power-up and then locks with VTUNE. The code that puts 2.4 GHz in the middle of the varactor's range differs from corner to corner, so we keep one table of frequency against code and VTUNE for every corner of the specification. The tables feed two things: the Verilog-A model, and a binary search over the code that is then checked at transistor level. Nothing in this page is committed output. ``make tables``, ``make veriloga`` and ``make calibrate`` rebuild all of it from the extraction, and ``make check`` runs all three in CI.

The tables, the Verilog-A model's check and the calibration below come from runs on commit 00f0963, the two-row bank with the present sizes (the lcvco notes, Floorplan and Band edges), with ngspice 45 and signoff 1.6c, on 2026-12-25, on a host about three times slower than the one behind the cost figures at the end. The ramp study was not run again for this layout, so its table is of the earlier one. The commands that made them are named with each table.

Frequency tables
----------------

Each corner gets one ngspice run on our merged extraction of ``lcvco`` (``bench/lcvco/tune_table.sp``). For each code the tank is kicked near its final swing, settles for 2 ns with VTUNE at 0 V, and VTUNE is then held for 4 ns, ramped to 1.2 V over 30 ns and held for another 4 ns. Every whole cycle on the ramp gives one frequency at the VTUNE of its middle, and the two holds give the ends.

A table point inside the range is a straight-line fit through the 6 cycles nearest it in VTUNE. The grid starts at 0.1 V steps and a step is halved wherever a straight line between its ends misses the ramp at its middle by more than 0.05%, down to 12.5 mV. The points therefore gather where the varactor moves (0.2 to 0.9 V at tt) and stay 0.1 V apart where it has saturated. A table whose straight lines still miss by more than 0.2% is refused. The first step (0 to 12.5 mV) of a few codes dips by up to 0.06% where the end hold meets the ramp's fit, while fixed points there rise (Corner crossings, Benches), so the tables are monotone in VTUNE only to within that.

A ramp is faster than a run per point because the tank never restarts, and 30 ns is slow enough to follow. The ramp study (``.venv/bin/python -m galena_tank.lcvco.ramp_study --jobs 2``, a step of ``make characterise``) builds the tables of tt and ff_cold with ramps of 30, 20, 15 and 10 ns and holds of 4 and 3 ns, and sets each against fixed points read like the tuning bench and against the same points run to 20 ns and read from 10 to 20 ns, where the tank has settled. Its run on commit 2ca9c99 with uncommitted changes in the tree (980 CPU s) gave these worst differences from the bench's fixed points:

.. list-table:: ``.venv/bin/python -m galena_tank.lcvco.ramp_study --jobs 2``
   :header-rows: 1

   * - Ramp / hold (ns)
     - tt
     - ff_cold
     - Ramp run CPU, tt / ff_cold (s)
   * - 30 / 4
     - -0.093%
     - -0.132%
     - 77 / 79
   * - 20 / 4
     - -0.100%
     - -0.142%
     - 57 / 60
   * - 15 / 4
     - -0.110%
     - -0.152%
     - 47 / 51
   * - 10 / 4
     - -0.136%
     - -0.173%
     - 40 / 42

Against the settled points the ramp's own error in mid-range is only -0.036% at 30 ns and -0.048% at 20 ns. The bench's fixed points read up to 0.10% above the settled tank at code 15 and 0.65 V at ff_cold, and the 0 V end of the table, read right after the kick, reads 0.10% (tt) to 0.12% (ff_cold) high against it at every ramp length. The study's rule was to shorten the ramp only where every fixed point stays within 0.1% at both corners. Not even 30 ns meets it at ff_cold, so it picked nothing and exits with 1, and the tables keep 30 ns and 4 ns. A 3 ns hold is barely readable and a 2 ns hold gives too few cycles. To check this, the table build also runs nine fixed points at tt between the grid's points, read like the tuning bench (every whole cycle from 2 ns to 8.5 ns at a fixed VTUNE). The table reads at most 0.093% low, at the steepest part of the curve, where the ramp's lag shows, and at most 0.096% low in the table build of commit 00f0963.

.. list-table:: ``.venv/bin/python -m galena_tank.osc.tables --jobs 4 --out build/calibration/tables`` (``make tables JOBS=4``)
   :header-rows: 1

   * - Corner
     - Points
     - Worst straight-line miss
     - Code 15 at 0 V (GHz)
     - Code 0 at 1.2 V (GHz)
     - Start-up swing (mV)
   * - tt
     - 217
     - 0.056%
     - 2.0106
     - 2.8755
     - 926.7
   * - ss_hot
     - 208
     - 0.046%
     - 1.9868
     - 2.9358
     - 742.1
   * - ss_cold
     - 208
     - 0.047%
     - 1.9845
     - 2.9167
     - 945.8
   * - ff_hot
     - 209
     - 0.050%
     - 2.0325
     - 2.8173
     - 861.1
   * - ff_cold
     - 210
     - 0.048%
     - 2.0240
     - 2.8016
     - 1071.9
   * - sf
     - 219
     - 0.057%
     - 2.0153
     - 2.8771
     - 895.7
   * - fs
     - 212
     - 0.060%
     - 2.0058
     - 2.8734
     - 957.0

The swing column is the start-up bench (``bench/lcvco/startup.sp``, code 15 at VTUNE = 0) run by the table build at each corner on the same netlist. At ss_hot it gives 742.1 mV, the same as signoff's swing row in the signoff run of the same commit.

The Verilog-A model
-------------------

``make veriloga`` writes ``build/va/lcvco.va`` from the tables and compiles it with OpenVAF to ``build/va/lcvco.osdi``. The module has the block's ports in the block's order (VDD VSS EN VTUNE B0 B1 B2 B3 OUTP OUTN).

The model decodes the code from B3 to B0 at half supply and interpolates that code's frequency linearly in VTUNE between the table's points, holding the end values outside 0 to 1.2 V. It integrates the frequency into a phase, in cycles, on an internal node through ``ddt``, because OpenVAF compiles the compact-model subset of Verilog-A and has no ``idt``. The phase node is tied to zero at the operating point. OUTP and OUTN sit at half supply and, while EN is high, carry a sine whose differential peak is the corner's start-up swing, each through ``rout`` (100 ohm by default). The model parameter ``corner`` picks the corner by its place in the specification's corner list (0 tt, 1 ss_hot, 2 ss_cold, 3 ff_hot, 4 ff_cold, 5 sf, 6 fs).

In ngspice the model is loaded and placed like this::

    .model vco lcvco corner=4
    N1 vdd vss en vtune b0 b1 b2 b3 outp outn vco
    .control
    pre_osdi build/va/lcvco.osdi
    ...

The model draws no supply current, has no start-up envelope, no supply pushing and no noise, and gives one swing for every code at a corner. Its inputs only sense voltage, so each one must be driven.

The test ``tests/test_veriloga_block.py`` runs the model and the extraction at codes 0, 7 and 15 and VTUNE 0 and 1.2 V, at tt and at ff_cold, where the band's top lies. The extraction's points are fixed-VTUNE runs read like the tuning bench, so they are independent of the ramps behind the tables. Every point must agree within 1%.

.. list-table:: ``.venv/bin/python -m galena_tank.osc.model_check --jobs 4``
   :header-rows: 1

   * - Corner
     - Code
     - VTUNE (V)
     - Model (GHz)
     - Extraction (GHz)
     - Difference
   * - tt
     - 0
     - 0
     - 2.62794
     - 2.62775
     - +0.007%
   * - tt
     - 0
     - 1.2
     - 2.87554
     - 2.87572
     - -0.006%
   * - tt
     - 7
     - 0
     - 2.27737
     - 2.27693
     - +0.019%
   * - tt
     - 7
     - 1.2
     - 2.44131
     - 2.44219
     - -0.036%
   * - tt
     - 15
     - 0
     - 2.01060
     - 2.00991
     - +0.034%
   * - tt
     - 15
     - 1.2
     - 2.12452
     - 2.12564
     - -0.053%
   * - ff_cold
     - 0
     - 0
     - 2.56626
     - 2.56611
     - +0.006%
   * - ff_cold
     - 0
     - 1.2
     - 2.80158
     - 2.80206
     - -0.017%
   * - ff_cold
     - 7
     - 0
     - 2.26417
     - 2.26358
     - +0.026%
   * - ff_cold
     - 7
     - 1.2
     - 2.42492
     - 2.42629
     - -0.057%
   * - ff_cold
     - 15
     - 0
     - 2.02405
     - 2.02327
     - +0.038%
   * - ff_cold
     - 15
     - 1.2
     - 2.13915
     - 2.14119
     - -0.095%

The model reads slightly high at VTUNE = 0 and slightly low at 1.2 V. The end holds of the table runs last 4 ns, and the tank is still settling a little from the kick and from the end of the ramp.

Calibration
-----------

At each corner the search first finds the VTUNE where the varactor sits at half its range. This is where, on code 7, 1/f² is midway between its values at 0 and 1.2 V, the same definition as the tuning bench's centre frequency. Each code's frequency there is its range centre. A binary search over the 16 codes then finds the two neighbouring codes whose centres bracket 2.4 GHz and takes the one whose centre is nearer. On equal distances it takes the lower code number. A target outside the band (least to greatest frequency in the whole table) is an error. The search takes 4 or 5 probes.

The chosen code is then run again on the extraction at VTUNE 0, 0.3, 0.6, 0.9 and 1.2 V, read like the tuning bench, and 2.4 GHz must lie between the least and greatest of the five. The last column places 2.4 GHz in that range, from 0% at its low end to 100% at its high end.

.. list-table:: ``.venv/bin/python -m galena_tank.osc.calibration --jobs 4 --tables build/calibration/tables --out build/calibration``
   :header-rows: 1

   * - Corner
     - Code
     - Codes probed
     - VTUNE at half range (V)
     - Table range (GHz)
     - Simulated range (GHz)
     - 2.4 GHz in the range
   * - tt
     - 6
     - 8 4 6 7
     - 0.373
     - 2.3189 to 2.4915
     - 2.3185 to 2.4923
     - 47%
   * - ss_hot
     - 6
     - 8 4 6 7
     - 0.409
     - 2.3248 to 2.4996
     - 2.3246 to 2.4998
     - 43%
   * - ss_cold
     - 6
     - 8 4 6 7
     - 0.331
     - 2.3262 to 2.4821
     - 2.3259 to 2.4828
     - 47%
   * - ff_hot
     - 6
     - 8 4 6 5
     - 0.462
     - 2.3056 to 2.4886
     - 2.3051 to 2.4897
     - 51%
   * - ff_cold
     - 6
     - 8 4 6 5
     - 0.357
     - 2.3007 to 2.4695
     - 2.3002 to 2.4707
     - 59%
   * - sf
     - 6
     - 8 4 6 7
     - 0.366
     - 2.3246 to 2.4947
     - 2.3242 to 2.4955
     - 44%
   * - fs
     - 6
     - 8 4 6 5
     - 0.380
     - 2.3126 to 2.4879
     - 2.3122 to 2.4886
     - 50%

2.4 GHz lies inside the chosen code's simulated range at every corner, between 43% and 59% of the way up. Every corner now takes code 6. With the earlier bank and varactor (one row, 6.6 um fixed halves, 19 varactor fingers) ff_cold took code 5 and every other corner code 6, at 39% to 67% of the way up. Mismatch samples are not calibrated, since the specification's calibration is by corner.

The tables, the model and the transistor-level check all run at the benches' 10 ps maximum step, which reads the frequency low by about 0.19% at 2.4 GHz (the lcvco notes, Tuning, give the time-step study). The step-free range of each chosen code therefore lies about 4.5 MHz higher than printed, and 2.4 GHz sits lower in it than the last column says, about 44% rather than 47% at tt and about 56% rather than 59% at ff_cold. The check is against a range read low at both ends alike, so it errs on neither side while 2.4 GHz stays this far inside every range. The same holds for the code the search picks. The Verilog-A model gives the tables' frequencies, so it too reads about 0.19% low at 2.4 GHz.

The calibration table above equals what ``make calibrate JOBS=4`` printed on commit 00f0963, on 2026-12-25.

Cost
----

.. list-table:: CPU seconds on one ngspice thread each
   :header-rows: 1

   * - Step
     - CPU (s)
   * - tables: 7 ramp runs of 16 codes by 40 ns and 7 start-up runs
     - 774
   * - tables: 9 fixed points at tt
     - 23
   * - ``make veriloga`` (writing and OpenVAF)
     - 1.3
   * - ``make calibrate``: 7 runs of 5 fixed points
     - 61
   * - ``tests/test_veriloga_block.py``: 12 fixed points and 12 model runs
     - 22

The first row is the sum of the CPU column that ``make veriloga JOBS=3`` printed in ``build/calibration/tables/tables.md`` on commit 212595f, on 2026-12-24. The other rows are from an earlier measurement that no kept run prints. Together they add about 7.3 minutes to CI on a machine of 2 cores. On commit 00f0963, on the host three times slower, the CPU column of ``tables.md`` summed to 1,935 s for the seven ramp runs and their start-up runs.
