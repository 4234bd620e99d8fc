Corner crossings
================

Every corner of the specification sets the transistor models, the cap and res libraries and the temperature together. The slow corners (ss_hot, ss_cold) pair slow transistors with worst-case passives, the fast corners (ff_hot, ff_cold) pair fast transistors with best-case passives, and sf and fs take typical passives. The kit gives the MOS, cap and res corners as separate libraries because the MIM and rppd layers vary apart from the transistors, so a wafer with slow transistors can just as well carry best-case capacitors. A crossing is one such pairing. We run the crossings outside CI to see whether any of them misses a row that the specification's own corners meet.

Every corner of the specification is at VDD = 1.2 V. The slow-and-cold and fast-and-hot crossings are run a second time with the supply 10% low, at 1.08 V.

A crossing is named by its MOS corner, temperature, cap library and res library, so ``ss_m40_capwcs_resbcs`` is mos_ss at -40 C with cap_wcs and res_bcs. A crossing at 1.08 V has the supply at the end of its name (``ss_m40_capwcs_resbcs_1v08``). We run these at VDD = 1.2 V:

* slow and cold: mos_ss at -40 C with every cap and res library (typ, bcs, wcs), 9 crossings
* fast and hot: mos_ff at 125 C with every cap and res library, 9 crossings
* passives against transistors: mos_ss with cap_bcs and res_bcs, and mos_ff with cap_wcs and res_wcs, each at -40 C and 125 C
* sf and fs at 27 C with every cap library and res_typ, 6 crossings

and these at VDD = 1.08 V:

* slow and cold, low supply: mos_ss at -40 C with every cap and res library, 9 crossings
* fast and hot, low supply: mos_ff at 125 C with every cap and res library, 9 crossings

Two of the passives-against-transistors crossings (``ss_m40_capbcs_resbcs`` and ``ff_125_capwcs_reswcs``) are already in the first two lists. Each is run once, so the study has 26 crossings at 1.2 V and 18 at 1.08 V, 44 in all. Four of the 1.2 V crossings equal a corner of the specification (ss_cold, ff_hot, sf and fs), which is named in brackets in the table. Their swings agree with the start-up runs of the frequency tables at those corners to the 0.1 mV shown (Calibration and the behavioural model, Frequency tables). No crossing at 1.08 V equals a corner of the specification. ``ss_m40_capwcs_reswcs_1v08`` and ``ff_125_capbcs_resbcs_1v08`` have the libraries and temperature of ss_cold and ff_hot, but not their supply.

Benches
-------

At each crossing the shortest bench of each kind is run on our merged extraction of ``lcvco``. The start-up bench is the one signoff runs (``bench/lcvco/startup.sp``, code 15, VTUNE = 0, EN rising at 5 ns) and gives the start-up time, the swing and the core current. The band edges come from a single run of two fixed points, code 15 at VTUNE = 0 and code 0 at VTUNE = VDD. Each point is kicked near its final swing and read over 10 cycles after 2 ns, like the tuning bench. At a 1.08 V crossing the supply source, EN, the high level of each bit and the top VTUNE point are all 1.08 V. Every run has its own folder and one ngspice thread, and ``--jobs`` runs go at once (two unless set). The merged netlist and the spiral model are read from the build folder (``merged/lcvco.spice`` and ``model/inductor2.lib`` under ``build`` unless ``--build`` names another).

The two fixed points stand for band_low and band_high only because the frequency falls with the code and rises with VTUNE. The frequency tables at every corner of the specification show this for the code at every VTUNE. In VTUNE the tables of commit 00f0963 show it everywhere except the first step (0 to 12.5 mV) of code 15 at tt, sf and fs and of code 12 at tt and sf, where the table falls by up to 0.05%. That dip is the tables' reading error at the end hold, not the tank. On the earlier layout, fixed points on code 15 at tt (``tables.run_stepped`` at 0, 12.5, 25 and 50 mV) rise steadily through 2.01112, 2.01182, 2.01261 and 2.01443 GHz, and codes 12 and 15 at ff_cold rise from 0 to 12.5 mV in the same way. The crossings themselves are not checked for this, since each has only the two points. The frequency tables are made at 1.2 V only, so at 1.08 V the ordering is assumed and not shown.

Results
-------

Every figure below comes from one run of::

    python -m galena_tank.lcvco.crossings --jobs 4

with PDK=ihp-sg13g2 in the environment, on commit 00f0963 (the two-row bank with the sizes of the lcvco notes, Band edges), with ngspice 45 on 2026-12-25. It read ``build/merged/lcvco.spice`` and ``build/model/inductor2.lib`` and exited with 0. The command writes the same table with each crossing's libraries, verdict and CPU time to ``crossings.md`` in its output folder (``build/characterise/crossings`` unless ``--out`` is given) and exits with 1 if any crossing misses a row or any run fails. A run that fails is reported as failed and never as met.

.. list-table:: ``python -m galena_tank.lcvco.crossings --jobs 4``
   :header-rows: 1

   * - Crossing
     - List
     - VDD (V)
     - Start-up (ns)
     - Swing (mV)
     - Current (mA)
     - Code 15 at 0 V (GHz)
     - Code 0 at VDD (GHz)
   * - ``ss_m40_captyp_restyp``
     - slow and cold
     - 1.2
     - 8.7
     - 1013.8
     - 1.352
     - 2.0366
     - 2.9222
   * - ``ss_m40_captyp_resbcs``
     - slow and cold
     - 1.2
     - 8.5
     - 1057.4
     - 1.457
     - 2.0346
     - 2.9137
   * - ``ss_m40_captyp_reswcs``
     - slow and cold
     - 1.2
     - 9.1
     - 974.4
     - 1.256
     - 2.0382
     - 2.9321
   * - ``ss_m40_capbcs_restyp``
     - slow and cold
     - 1.2
     - 8.3
     - 1042.7
     - 1.349
     - 2.0958
     - 2.9394
   * - ``ss_m40_capbcs_resbcs``
     - slow and cold, passives against transistors
     - 1.2
     - 8.0
     - 1085.4
     - 1.455
     - 2.0936
     - 2.9312
   * - ``ss_m40_capbcs_reswcs``
     - slow and cold
     - 1.2
     - 8.7
     - 1003.6
     - 1.254
     - 2.0977
     - 2.9494
   * - ``ss_m40_capwcs_restyp``
     - slow and cold
     - 1.2
     - 9.2
     - 985.5
     - 1.349
     - 1.9824
     - 2.9062
   * - ``ss_m40_capwcs_resbcs``
     - slow and cold
     - 1.2
     - 9.0
     - 1029.4
     - 1.458
     - 1.9806
     - 2.8974
   * - ``ss_m40_capwcs_reswcs`` (ss_cold)
     - slow and cold
     - 1.2
     - 9.6
     - 945.8
     - 1.256
     - 1.9839
     - 2.9160
   * - ``ff_125_captyp_restyp``
     - fast and hot
     - 1.2
     - 8.6
     - 797.3
     - 1.862
     - 1.9848
     - 2.8181
   * - ``ff_125_captyp_resbcs``
     - fast and hot
     - 1.2
     - 8.4
     - 836.0
     - 2.008
     - 1.9793
     - 2.8032
   * - ``ff_125_captyp_reswcs``
     - fast and hot
     - 1.2
     - 8.9
     - 763.5
     - 1.738
     - 1.9896
     - 2.8327
   * - ``ff_125_capbcs_restyp``
     - fast and hot
     - 1.2
     - 8.1
     - 822.1
     - 1.857
     - 2.0380
     - 2.8333
   * - ``ff_125_capbcs_resbcs`` (ff_hot)
     - fast and hot
     - 1.2
     - 7.9
     - 861.1
     - 2.004
     - 2.0320
     - 2.8183
   * - ``ff_125_capbcs_reswcs``
     - fast and hot
     - 1.2
     - 8.3
     - 788.0
     - 1.736
     - 2.0433
     - 2.8480
   * - ``ff_125_capwcs_restyp``
     - fast and hot
     - 1.2
     - 9.3
     - 773.4
     - 1.867
     - 1.9351
     - 2.8039
   * - ``ff_125_capwcs_resbcs``
     - fast and hot
     - 1.2
     - 8.6
     - 811.9
     - 2.010
     - 1.9300
     - 2.7891
   * - ``ff_125_capwcs_reswcs``
     - fast and hot, passives against transistors
     - 1.2
     - 9.5
     - 739.7
     - 1.740
     - 1.9395
     - 2.8183
   * - ``ss_125_capbcs_resbcs``
     - passives against transistors
     - 1.2
     - 8.4
     - 881.2
     - 1.666
     - 2.0924
     - 2.9461
   * - ``ff_m40_capwcs_reswcs``
     - passives against transistors
     - 1.2
     - 7.9
     - 939.9
     - 1.560
     - 1.9294
     - 2.7950
   * - ``sf_27_captyp_restyp`` (sf)
     - sf and fs
     - 1.2
     - 8.5
     - 895.7
     - 1.541
     - 2.0146
     - 2.8773
   * - ``sf_27_capbcs_restyp``
     - sf and fs
     - 1.2
     - 8.3
     - 921.9
     - 1.539
     - 2.0705
     - 2.8934
   * - ``sf_27_capwcs_restyp``
     - sf and fs
     - 1.2
     - 8.7
     - 870.4
     - 1.544
     - 1.9628
     - 2.8622
   * - ``fs_27_captyp_restyp`` (fs)
     - sf and fs
     - 1.2
     - 7.9
     - 957.0
     - 1.648
     - 2.0049
     - 2.8736
   * - ``fs_27_capbcs_restyp``
     - sf and fs
     - 1.2
     - 7.6
     - 985.1
     - 1.639
     - 2.0605
     - 2.8901
   * - ``fs_27_capwcs_restyp``
     - sf and fs
     - 1.2
     - 8.2
     - 929.8
     - 1.653
     - 1.9535
     - 2.8580
   * - ``ss_m40_captyp_restyp_1v08``
     - slow and cold, low supply
     - 1.08
     - 15.3
     - 885.9
     - 1.050
     - 2.0565
     - 2.9591
   * - ``ss_m40_captyp_resbcs_1v08``
     - slow and cold, low supply
     - 1.08
     - 14.1
     - 926.1
     - 1.161
     - 2.0553
     - 2.9520
   * - ``ss_m40_captyp_reswcs_1v08``
     - slow and cold, low supply
     - 1.08
     - 18.4
     - 849.0
     - 1.040
     - 2.0574
     - 2.9672
   * - ``ss_m40_capbcs_restyp_1v08``
     - slow and cold, low supply
     - 1.08
     - 14.9
     - 916.5
     - 1.051
     - 2.1177
     - 2.9775
   * - ``ss_m40_capbcs_resbcs_1v08``
     - slow and cold, low supply
     - 1.08
     - 12.7
     - 955.5
     - 1.032
     - 2.1162
     - 2.9705
   * - ``ss_m40_capbcs_reswcs_1v08``
     - slow and cold, low supply
     - 1.08
     - 15.0
     - 880.3
     - 0.983
     - 2.1188
     - 2.9855
   * - ``ss_m40_capwcs_restyp_1v08``
     - slow and cold, low supply
     - 1.08
     - 16.0
     - 855.3
     - 1.037
     - 2.0006
     - 2.9420
   * - ``ss_m40_capwcs_resbcs_1v08``
     - slow and cold, low supply
     - 1.08
     - 15.0
     - 896.5
     - 1.143
     - 1.9996
     - 2.9351
   * - ``ss_m40_capwcs_reswcs_1v08``
     - slow and cold, low supply
     - 1.08
     - 18.9
     - 817.2
     - 1.032
     - 2.0013
     - 2.9501
   * - ``ff_125_captyp_restyp_1v08``
     - fast and hot, low supply
     - 1.08
     - 9.3
     - 715.1
     - 1.596
     - 1.9984
     - 2.8494
   * - ``ff_125_captyp_resbcs_1v08``
     - fast and hot, low supply
     - 1.08
     - 8.9
     - 750.5
     - 1.719
     - 1.9938
     - 2.8360
   * - ``ff_125_captyp_reswcs_1v08``
     - fast and hot, low supply
     - 1.08
     - 9.7
     - 684.0
     - 1.489
     - 2.0024
     - 2.8627
   * - ``ff_125_capbcs_restyp_1v08``
     - fast and hot, low supply
     - 1.08
     - 8.7
     - 739.8
     - 1.590
     - 2.0531
     - 2.8652
   * - ``ff_125_capbcs_resbcs_1v08``
     - fast and hot, low supply
     - 1.08
     - 8.3
     - 775.2
     - 1.716
     - 2.0480
     - 2.8518
   * - ``ff_125_capbcs_reswcs_1v08``
     - fast and hot, low supply
     - 1.08
     - 9.1
     - 708.6
     - 1.487
     - 2.0575
     - 2.8786
   * - ``ff_125_capwcs_restyp_1v08``
     - fast and hot, low supply
     - 1.08
     - 10.0
     - 691.5
     - 1.596
     - 1.9475
     - 2.8346
   * - ``ff_125_capwcs_resbcs_1v08``
     - fast and hot, low supply
     - 1.08
     - 9.6
     - 726.5
     - 1.722
     - 1.9433
     - 2.8212
   * - ``ff_125_capwcs_reswcs_1v08``
     - fast and hot, low supply
     - 1.08
     - 10.4
     - 660.4
     - 1.490
     - 1.9511
     - 2.8477

Every crossing meets all five rows at both supplies (26 of 26 at 1.2 V and 18 of 18 at 1.08 V). No row is missed at 1.08 V, so this study adds nothing to the pending list. The worst crossing of each row at each supply is given below, with its margin to the limit.

.. list-table:: Worst crossing of each row
   :header-rows: 1

   * - Row
     - Limit
     - VDD (V)
     - Worst crossing
     - Figure
     - Margin
   * - startup_time
     - at most 200 ns
     - 1.2
     - ``ss_m40_capwcs_reswcs``
     - 9.6 ns
     - 190.4 ns
   * - swing
     - at least 400 mV
     - 1.2
     - ``ff_125_capwcs_reswcs``
     - 739.7 mV
     - 339.7 mV
   * - core_current
     - at most 4 mA
     - 1.2
     - ``ff_125_capwcs_resbcs``
     - 2.010 mA
     - 1.990 mA
   * - band_low
     - at most 2.2 GHz
     - 1.2
     - ``ss_m40_capbcs_reswcs``
     - 2.0977 GHz
     - 0.1023 GHz
   * - band_high
     - at least 2.7 GHz
     - 1.2
     - ``ff_125_capwcs_resbcs``
     - 2.7891 GHz
     - 0.0891 GHz
   * - startup_time
     - at most 200 ns
     - 1.08
     - ``ss_m40_capwcs_reswcs_1v08``
     - 18.9 ns
     - 181.1 ns
   * - swing
     - at least 400 mV
     - 1.08
     - ``ff_125_capwcs_reswcs_1v08``
     - 660.4 mV
     - 260.4 mV
   * - core_current
     - at most 4 mA
     - 1.08
     - ``ff_125_capwcs_resbcs_1v08``
     - 1.722 mA
     - 2.278 mA
   * - band_low
     - at most 2.2 GHz
     - 1.08
     - ``ss_m40_capbcs_reswcs_1v08``
     - 2.1188 GHz
     - 0.0812 GHz
   * - band_high
     - at least 2.7 GHz
     - 1.08
     - ``ff_125_capwcs_resbcs_1v08``
     - 2.8212 GHz
     - 0.1212 GHz

band_high is the tightest row at 1.2 V and band_low at 1.08 V. At 1.2 V fast transistors at 125 C with cap_wcs and res_bcs put the top of the band 0.0891 GHz (3.30%) over 2.7 GHz, and best-case MIM with slow transistors at -40 C (``ss_m40_capbcs_reswcs``) puts the bottom 0.1023 GHz (4.65%) under 2.2 GHz. With the one-row bank of the earlier floorplan, whose run on commit 212595f these notes gave before, the top there was only 0.0302 GHz (1.1%) over its limit and the bottom 0.1008 GHz under. The band was re-centred for 3% at both edges at every crossing (the lcvco notes, Band edges).

At 1.08 V every crossing starts more slowly, swings less and draws less current than the same crossing at 1.2 V, and both of its band points sit higher. band_high therefore gains margin (0.1212 GHz at ``ff_125_capwcs_resbcs_1v08``) and band_low loses some: 0.0812 GHz (3.69%) at ``ss_m40_capbcs_reswcs_1v08``. The slowest start is 18.9 ns at ``ss_m40_capwcs_reswcs_1v08`` and the least swing is 660.4 mV at ``ff_125_capwcs_reswcs_1v08``, both well inside their limits. In the earlier run they were 18.7 ns and 659.2 mV. At 1.2 V the slowest start went from 9.9 to 9.6 ns, the least swing from 739.2 to 739.7 mV and the most current from 2.013 to 2.010 mA. The earlier run was made before the bias chains of the merged extraction were merged, so these comparisons hold the layout's change and that one together.

The 88 runs (a start-up run and a band run at each crossing) took 818 s of ngspice CPU and 207 s of wall time on four workers, on a host about three times slower than the one of the earlier run (443 s of CPU on three workers).
