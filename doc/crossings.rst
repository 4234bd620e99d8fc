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

At each crossing the shortest bench of each kind is run on our merged extraction of ``lcvco``. The start-up bench is the one signoff runs (``bench/startup.sp``, code 15, VTUNE = 0, EN rising at 5 ns) and gives the start-up time, the swing and the core current. The band edges come from a single run of two fixed points, code 15 at VTUNE = 0 and code 0 at VTUNE = VDD. Each point is kicked near its final swing and read over 10 cycles after 2 ns, like the tuning bench. At a 1.08 V crossing the supply source, EN, the high level of each bit and the top VTUNE point are all 1.08 V. Every run has its own folder and one ngspice thread, and ``--jobs`` runs go at once (two unless set). The merged netlist and the spiral model are read from the build folder (``merged/lcvco.spice`` and ``model/inductor2.lib`` under ``build`` unless ``--build`` names another).

The two fixed points stand for band_low and band_high only because the frequency falls with the code and rises with VTUNE. The frequency tables at every corner of the specification show this for the code at every VTUNE. In VTUNE the tables of commit 384bd5f show it everywhere except the first step (0 to 12.5 mV) of code 15 at tt, sf and fs and of code 12 at ff_cold, where the table falls by up to 0.07%. That dip is the tables' reading error at the end hold, not the tank. On the earlier layout, fixed points on code 15 at tt (``tables.run_stepped`` at 0, 12.5, 25 and 50 mV) rise steadily through 2.01112, 2.01182, 2.01261 and 2.01443 GHz, and codes 12 and 15 at ff_cold rise from 0 to 12.5 mV in the same way. The crossings themselves are not checked for this, since each has only the two points. The frequency tables are made at 1.2 V only, so at 1.08 V the ordering is assumed and not shown.

Results
-------

Every figure below comes from one run of::

    python -m galena_tank.vco.crossings --jobs 4

with PDK=ihp-sg13g2 in the environment, on commit 384bd5f (the two-row bank with the sizes of the lcvco notes, Band edges), with ngspice 45 on 2026-12-25. It read ``build/merged/lcvco.spice`` and ``build/model/inductor2.lib`` and exited with 0. The command writes the same table with each crossing's libraries, verdict and CPU time to ``crossings.md`` in its output folder (``build/characterise/crossings`` unless ``--out`` is given) and exits with 1 if any crossing misses a row or any run fails. A run that fails is reported as failed and never as met.

.. list-table:: ``python -m galena_tank.vco.crossings --jobs 4``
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
     - 1004.8
     - 1.349
     - 2.0302
     - 2.9385
   * - ``ss_m40_captyp_resbcs``
     - slow and cold
     - 1.2
     - 8.5
     - 1047.8
     - 1.455
     - 2.0275
     - 2.9301
   * - ``ss_m40_captyp_reswcs``
     - slow and cold
     - 1.2
     - 9.1
     - 966.1
     - 1.255
     - 2.0325
     - 2.9487
   * - ``ss_m40_capbcs_restyp``
     - slow and cold
     - 1.2
     - 8.3
     - 1034.6
     - 1.346
     - 2.0921
     - 2.9548
   * - ``ss_m40_capbcs_resbcs``
     - slow and cold, passives against transistors
     - 1.2
     - 8.0
     - 1076.8
     - 1.454
     - 2.0892
     - 2.9465
   * - ``ss_m40_capbcs_reswcs``
     - slow and cold
     - 1.2
     - 8.7
     - 996.1
     - 1.252
     - 2.0947
     - 2.9653
   * - ``ss_m40_capwcs_restyp``
     - slow and cold
     - 1.2
     - 9.2
     - 975.8
     - 1.348
     - 1.9738
     - 2.9233
   * - ``ss_m40_capwcs_resbcs``
     - slow and cold
     - 1.2
     - 9.1
     - 1019.1
     - 1.455
     - 1.9714
     - 2.9147
   * - ``ss_m40_capwcs_reswcs`` (ss_cold)
     - slow and cold
     - 1.2
     - 9.6
     - 936.8
     - 1.254
     - 1.9759
     - 2.9334
   * - ``ff_125_captyp_restyp``
     - fast and hot
     - 1.2
     - 8.7
     - 794.0
     - 1.862
     - 1.9833
     - 2.8333
   * - ``ff_125_captyp_resbcs``
     - fast and hot
     - 1.2
     - 8.4
     - 832.6
     - 2.005
     - 1.9776
     - 2.8183
   * - ``ff_125_captyp_reswcs``
     - fast and hot
     - 1.2
     - 8.9
     - 760.1
     - 1.736
     - 1.9882
     - 2.8481
   * - ``ff_125_capbcs_restyp``
     - fast and hot
     - 1.2
     - 8.0
     - 819.8
     - 1.857
     - 2.0396
     - 2.8477
   * - ``ff_125_capbcs_resbcs`` (ff_hot)
     - fast and hot
     - 1.2
     - 7.9
     - 859.1
     - 2.001
     - 2.0334
     - 2.8326
   * - ``ff_125_capbcs_reswcs``
     - fast and hot
     - 1.2
     - 8.3
     - 785.8
     - 1.735
     - 2.0451
     - 2.8626
   * - ``ff_125_capwcs_restyp``
     - fast and hot
     - 1.2
     - 9.3
     - 768.8
     - 1.865
     - 1.9309
     - 2.8200
   * - ``ff_125_capwcs_resbcs``
     - fast and hot
     - 1.2
     - 8.6
     - 807.0
     - 2.011
     - 1.9257
     - 2.8050
   * - ``ff_125_capwcs_reswcs``
     - fast and hot, passives against transistors
     - 1.2
     - 9.6
     - 735.0
     - 1.740
     - 1.9354
     - 2.8346
   * - ``ss_125_capbcs_resbcs``
     - passives against transistors
     - 1.2
     - 8.4
     - 876.3
     - 1.666
     - 2.0910
     - 2.9616
   * - ``ff_m40_capwcs_reswcs``
     - passives against transistors
     - 1.2
     - 8.0
     - 934.8
     - 1.557
     - 1.9254
     - 2.8113
   * - ``sf_27_captyp_restyp`` (sf)
     - sf and fs
     - 1.2
     - 8.5
     - 890.6
     - 1.542
     - 2.0110
     - 2.8928
   * - ``sf_27_capbcs_restyp``
     - sf and fs
     - 1.2
     - 8.3
     - 917.9
     - 1.537
     - 2.0699
     - 2.9082
   * - ``sf_27_capwcs_restyp``
     - sf and fs
     - 1.2
     - 8.7
     - 864.3
     - 1.543
     - 1.9567
     - 2.8786
   * - ``fs_27_captyp_restyp`` (fs)
     - sf and fs
     - 1.2
     - 7.9
     - 951.2
     - 1.646
     - 2.0024
     - 2.8899
   * - ``fs_27_capbcs_restyp``
     - sf and fs
     - 1.2
     - 7.6
     - 980.4
     - 1.638
     - 2.0609
     - 2.9055
   * - ``fs_27_capwcs_restyp``
     - sf and fs
     - 1.2
     - 8.3
     - 923.1
     - 1.652
     - 1.9483
     - 2.8754
   * - ``ss_m40_captyp_restyp_1v08``
     - slow and cold, low supply
     - 1.08
     - 15.4
     - 877.1
     - 1.047
     - 2.0488
     - 2.9764
   * - ``ss_m40_captyp_resbcs_1v08``
     - slow and cold, low supply
     - 1.08
     - 14.2
     - 917.0
     - 1.157
     - 2.0470
     - 2.9693
   * - ``ss_m40_captyp_reswcs_1v08``
     - slow and cold, low supply
     - 1.08
     - 18.8
     - 840.5
     - 1.029
     - 2.0503
     - 2.9846
   * - ``ss_m40_capbcs_restyp_1v08``
     - slow and cold, low supply
     - 1.08
     - 14.9
     - 908.7
     - 1.050
     - 2.1126
     - 2.9939
   * - ``ss_m40_capbcs_resbcs_1v08``
     - slow and cold, low supply
     - 1.08
     - 12.7
     - 947.5
     - 1.031
     - 2.1105
     - 2.9868
   * - ``ss_m40_capbcs_reswcs_1v08``
     - slow and cold, low supply
     - 1.08
     - 15.1
     - 872.9
     - 0.979
     - 2.1143
     - 3.0020
   * - ``ss_m40_capwcs_restyp_1v08``
     - slow and cold, low supply
     - 1.08
     - 16.2
     - 845.9
     - 1.032
     - 1.9906
     - 2.9602
   * - ``ss_m40_capwcs_resbcs_1v08``
     - slow and cold, low supply
     - 1.08
     - 15.2
     - 886.7
     - 1.136
     - 1.9891
     - 2.9531
   * - ``ss_m40_capwcs_reswcs_1v08``
     - slow and cold, low supply
     - 1.08
     - 18.9
     - 808.5
     - 1.033
     - 1.9918
     - 2.9684
   * - ``ff_125_captyp_restyp_1v08``
     - fast and hot, low supply
     - 1.08
     - 9.3
     - 711.2
     - 1.594
     - 1.9965
     - 2.8653
   * - ``ff_125_captyp_resbcs_1v08``
     - fast and hot, low supply
     - 1.08
     - 8.9
     - 746.3
     - 1.718
     - 1.9918
     - 2.8517
   * - ``ff_125_captyp_reswcs_1v08``
     - fast and hot, low supply
     - 1.08
     - 9.8
     - 680.3
     - 1.489
     - 2.0006
     - 2.8787
   * - ``ff_125_capbcs_restyp_1v08``
     - fast and hot, low supply
     - 1.08
     - 8.7
     - 737.0
     - 1.589
     - 2.0544
     - 2.8803
   * - ``ff_125_capbcs_resbcs_1v08``
     - fast and hot, low supply
     - 1.08
     - 8.3
     - 772.3
     - 1.713
     - 2.0491
     - 2.8667
   * - ``ff_125_capbcs_reswcs_1v08``
     - fast and hot, low supply
     - 1.08
     - 9.1
     - 705.9
     - 1.486
     - 2.0590
     - 2.8939
   * - ``ff_125_capwcs_restyp_1v08``
     - fast and hot, low supply
     - 1.08
     - 10.0
     - 686.3
     - 1.596
     - 1.9429
     - 2.8513
   * - ``ff_125_capwcs_resbcs_1v08``
     - fast and hot, low supply
     - 1.08
     - 9.7
     - 721.2
     - 1.719
     - 1.9386
     - 2.8379
   * - ``ff_125_capwcs_reswcs_1v08``
     - fast and hot, low supply
     - 1.08
     - 10.5
     - 655.3
     - 1.488
     - 1.9466
     - 2.8647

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
     - 735.0 mV
     - 335.0 mV
   * - core_current
     - at most 4 mA
     - 1.2
     - ``ff_125_capwcs_resbcs``
     - 2.011 mA
     - 1.989 mA
   * - band_low
     - at most 2.2 GHz
     - 1.2
     - ``ss_m40_capbcs_reswcs``
     - 2.0947 GHz
     - 0.1053 GHz
   * - band_high
     - at least 2.7 GHz
     - 1.2
     - ``ff_125_capwcs_resbcs``
     - 2.8050 GHz
     - 0.1050 GHz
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
     - 655.3 mV
     - 255.3 mV
   * - core_current
     - at most 4 mA
     - 1.08
     - ``ff_125_capwcs_resbcs_1v08``
     - 1.719 mA
     - 2.281 mA
   * - band_low
     - at most 2.2 GHz
     - 1.08
     - ``ss_m40_capbcs_reswcs_1v08``
     - 2.1143 GHz
     - 0.0857 GHz
   * - band_high
     - at least 2.7 GHz
     - 1.08
     - ``ff_125_capwcs_resbcs_1v08``
     - 2.8379 GHz
     - 0.1379 GHz

band_low is now the tightest row at both supplies. At 1.2 V best-case MIM with slow transistors at -40 C (``ss_m40_capbcs_reswcs``) puts the bottom of the band 0.1053 GHz (4.8%) under 2.2 GHz, and fast transistors at 125 C with cap_wcs and res_bcs put the top 0.1050 GHz (3.9%) over 2.7 GHz. With the one-row bank of the earlier floorplan, whose run on commit 212595f these notes gave before, the top there was only 0.0302 GHz (1.1%) over its limit and the bottom 0.1008 GHz under. The band was re-centred for 3% at both edges at every crossing (the lcvco notes, Band edges).

At 1.08 V every crossing starts more slowly, swings less and draws less current than the same crossing at 1.2 V, and both of its band points sit higher. band_high therefore gains margin (0.1379 GHz at ``ff_125_capwcs_resbcs_1v08``) and band_low loses some: 0.0857 GHz (3.9%) at ``ss_m40_capbcs_reswcs_1v08``, which is the least margin of either edge in the study. The slowest start is 18.9 ns at ``ss_m40_capwcs_reswcs_1v08`` and the least swing is 655.3 mV at ``ff_125_capwcs_reswcs_1v08``, both well inside their limits. In the earlier run they were 18.7 ns and 659.2 mV, and at 1.2 V the slowest start went from 9.9 to 9.6 ns and the least swing from 739.2 to 735.0 mV.

The 88 runs (a start-up run and a band run at each crossing) took 861 s of ngspice CPU and 272 s of wall time on four workers, on a host about three times slower than the one of the earlier run (443 s of CPU on three workers).
