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

The two fixed points stand for band_low and band_high only because the frequency falls with the code and rises with VTUNE. The frequency tables at every corner of the specification show this for the code at every VTUNE. In VTUNE they show it everywhere except the first step (0 to 12.5 mV) of code 15 at tt, ff_cold, sf and fs and of code 12 at ff_cold, where the table falls by up to 0.06%. That dip is the tables' reading error at the end hold, not the tank. Fixed points on code 15 at tt (``tables.run_stepped`` at 0, 12.5, 25 and 50 mV) rise steadily through 2.01112, 2.01182, 2.01261 and 2.01443 GHz, and codes 12 and 15 at ff_cold rise from 0 to 12.5 mV in the same way. The crossings themselves are not checked for this, since each has only the two points. The frequency tables are made at 1.2 V only, so at 1.08 V the ordering is assumed and not shown.

Results
-------

Every figure below comes from one run of::

    python -m galena_tank.vco.crossings --jobs 3 --out /tmp/taskC/crossings

with PDK=ihp-sg13g2 in the environment, on commit 212595f with uncommitted changes in the tree, with ngspice 45 on 2026-12-24. The run was made before the bias chains of the merged extraction were merged (the cost notes, Bias chains), which moved the frequencies at the corners of the specification by at most 0.03%. It read ``build/merged/lcvco.spice`` and ``build/model/inductor2.lib`` and exited with 0. The command writes the same table with each crossing's libraries, verdict and CPU time to ``crossings.md`` in its output folder (``build/characterise/crossings`` unless ``--out`` is given) and exits with 1 if any crossing misses a row or any run fails. A run that fails is reported as failed and never as met.

.. list-table:: ``python -m galena_tank.vco.crossings --jobs 3 --out /tmp/taskC/crossings``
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
     - 9.1
     - 1010.7
     - 1.345
     - 2.0348
     - 2.8619
   * - ``ss_m40_captyp_resbcs``
     - slow and cold
     - 1.2
     - 9.1
     - 1053.7
     - 1.447
     - 2.0321
     - 2.8542
   * - ``ss_m40_captyp_reswcs``
     - slow and cold
     - 1.2
     - 9.4
     - 971.9
     - 1.252
     - 2.0371
     - 2.8713
   * - ``ss_m40_capbcs_restyp``
     - slow and cold
     - 1.2
     - 8.6
     - 1040.3
     - 1.343
     - 2.0967
     - 2.8868
   * - ``ss_m40_capbcs_resbcs``
     - slow and cold, passives against transistors
     - 1.2
     - 8.4
     - 1082.5
     - 1.449
     - 2.0937
     - 2.8791
   * - ``ss_m40_capbcs_reswcs``
     - slow and cold
     - 1.2
     - 8.9
     - 1001.6
     - 1.251
     - 2.0992
     - 2.8958
   * - ``ss_m40_capwcs_restyp``
     - slow and cold
     - 1.2
     - 9.6
     - 981.8
     - 1.343
     - 1.9785
     - 2.8386
   * - ``ss_m40_capwcs_resbcs``
     - slow and cold
     - 1.2
     - 9.9
     - 1025.2
     - 1.441
     - 1.9761
     - 2.8307
   * - ``ss_m40_capwcs_reswcs`` (ss_cold)
     - slow and cold
     - 1.2
     - 9.9
     - 942.8
     - 1.251
     - 1.9806
     - 2.8479
   * - ``ff_125_captyp_restyp``
     - fast and hot
     - 1.2
     - 8.6
     - 798.1
     - 1.862
     - 1.9874
     - 2.7645
   * - ``ff_125_captyp_resbcs``
     - fast and hot
     - 1.2
     - 8.1
     - 837.0
     - 2.008
     - 1.9816
     - 2.7507
   * - ``ff_125_captyp_reswcs``
     - fast and hot
     - 1.2
     - 9.0
     - 764.0
     - 1.738
     - 1.9924
     - 2.7781
   * - ``ff_125_capbcs_restyp``
     - fast and hot
     - 1.2
     - 8.1
     - 824.0
     - 1.858
     - 2.0435
     - 2.7863
   * - ``ff_125_capbcs_resbcs`` (ff_hot)
     - fast and hot
     - 1.2
     - 7.9
     - 863.2
     - 1.998
     - 2.0372
     - 2.7723
   * - ``ff_125_capbcs_reswcs``
     - fast and hot
     - 1.2
     - 8.5
     - 789.6
     - 1.736
     - 2.0491
     - 2.8001
   * - ``ff_125_capwcs_restyp``
     - fast and hot
     - 1.2
     - 9.1
     - 772.9
     - 1.867
     - 1.9351
     - 2.7440
   * - ``ff_125_capwcs_resbcs``
     - fast and hot
     - 1.2
     - 8.6
     - 811.6
     - 2.013
     - 1.9298
     - 2.7302
   * - ``ff_125_capwcs_reswcs``
     - fast and hot, passives against transistors
     - 1.2
     - 9.6
     - 739.2
     - 1.740
     - 1.9397
     - 2.7573
   * - ``ss_125_capbcs_resbcs``
     - passives against transistors
     - 1.2
     - 8.7
     - 880.7
     - 1.665
     - 2.0956
     - 2.8940
   * - ``ff_m40_capwcs_reswcs``
     - passives against transistors
     - 1.2
     - 8.1
     - 940.8
     - 1.562
     - 1.9294
     - 2.7352
   * - ``sf_27_captyp_restyp`` (sf)
     - sf and fs
     - 1.2
     - 8.5
     - 895.3
     - 1.543
     - 2.0153
     - 2.8198
   * - ``sf_27_capbcs_restyp``
     - sf and fs
     - 1.2
     - 8.3
     - 922.6
     - 1.537
     - 2.0741
     - 2.8429
   * - ``sf_27_capwcs_restyp``
     - sf and fs
     - 1.2
     - 9.0
     - 868.8
     - 1.543
     - 1.9610
     - 2.7979
   * - ``fs_27_captyp_restyp`` (fs)
     - sf and fs
     - 1.2
     - 8.0
     - 956.4
     - 1.644
     - 2.0066
     - 2.8165
   * - ``fs_27_capbcs_restyp``
     - sf and fs
     - 1.2
     - 7.8
     - 985.4
     - 1.638
     - 2.0651
     - 2.8401
   * - ``fs_27_capwcs_restyp``
     - sf and fs
     - 1.2
     - 8.5
     - 928.4
     - 1.652
     - 1.9527
     - 2.7943
   * - ``ss_m40_captyp_restyp_1v08``
     - slow and cold, low supply
     - 1.08
     - 15.7
     - 882.6
     - 1.042
     - 2.0537
     - 2.8977
   * - ``ss_m40_captyp_resbcs_1v08``
     - slow and cold, low supply
     - 1.08
     - 14.7
     - 922.4
     - 1.145
     - 2.0518
     - 2.8914
   * - ``ss_m40_captyp_reswcs_1v08``
     - slow and cold, low supply
     - 1.08
     - 16.9
     - 846.1
     - 0.946
     - 2.0552
     - 2.9048
   * - ``ss_m40_capbcs_restyp_1v08``
     - slow and cold, low supply
     - 1.08
     - 14.8
     - 913.9
     - 1.054
     - 2.1174
     - 2.9234
   * - ``ss_m40_capbcs_resbcs_1v08``
     - slow and cold, low supply
     - 1.08
     - 13.8
     - 952.5
     - 1.163
     - 2.1152
     - 2.9173
   * - ``ss_m40_capbcs_reswcs_1v08``
     - slow and cold, low supply
     - 1.08
     - 15.2
     - 878.2
     - 0.980
     - 2.1192
     - 2.9305
   * - ``ss_m40_capwcs_restyp_1v08``
     - slow and cold, low supply
     - 1.08
     - 16.7
     - 851.6
     - 1.022
     - 1.9956
     - 2.8734
   * - ``ss_m40_capwcs_resbcs_1v08``
     - slow and cold, low supply
     - 1.08
     - 15.9
     - 892.3
     - 1.121
     - 1.9940
     - 2.8673
   * - ``ss_m40_capwcs_reswcs_1v08``
     - slow and cold, low supply
     - 1.08
     - 18.7
     - 814.3
     - 1.038
     - 1.9968
     - 2.8806
   * - ``ff_125_captyp_restyp_1v08``
     - fast and hot, low supply
     - 1.08
     - 9.5
     - 715.0
     - 1.595
     - 2.0008
     - 2.7947
   * - ``ff_125_captyp_resbcs_1v08``
     - fast and hot, low supply
     - 1.08
     - 9.0
     - 750.2
     - 1.718
     - 1.9960
     - 2.7822
   * - ``ff_125_captyp_reswcs_1v08``
     - fast and hot, low supply
     - 1.08
     - 10.0
     - 683.9
     - 1.488
     - 2.0050
     - 2.8071
   * - ``ff_125_capbcs_restyp_1v08``
     - fast and hot, low supply
     - 1.08
     - 8.7
     - 740.7
     - 1.592
     - 2.0585
     - 2.8173
   * - ``ff_125_capbcs_resbcs_1v08``
     - fast and hot, low supply
     - 1.08
     - 8.5
     - 776.0
     - 1.712
     - 2.0532
     - 2.8047
   * - ``ff_125_capbcs_reswcs_1v08``
     - fast and hot, low supply
     - 1.08
     - 9.2
     - 709.5
     - 1.486
     - 2.0632
     - 2.8299
   * - ``ff_125_capwcs_restyp_1v08``
     - fast and hot, low supply
     - 1.08
     - 10.1
     - 690.1
     - 1.596
     - 1.9473
     - 2.7734
   * - ``ff_125_capwcs_resbcs_1v08``
     - fast and hot, low supply
     - 1.08
     - 9.8
     - 725.2
     - 1.720
     - 1.9429
     - 2.7610
   * - ``ff_125_capwcs_reswcs_1v08``
     - fast and hot, low supply
     - 1.08
     - 10.6
     - 659.2
     - 1.489
     - 1.9511
     - 2.7856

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
     - ``ss_m40_capwcs_resbcs``
     - 9.9 ns
     - 190.1 ns
   * - swing
     - at least 400 mV
     - 1.2
     - ``ff_125_capwcs_reswcs``
     - 739.2 mV
     - 339.2 mV
   * - core_current
     - at most 4 mA
     - 1.2
     - ``ff_125_capwcs_resbcs``
     - 2.013 mA
     - 1.987 mA
   * - band_low
     - at most 2.2 GHz
     - 1.2
     - ``ss_m40_capbcs_reswcs``
     - 2.0992 GHz
     - 0.1008 GHz
   * - band_high
     - at least 2.7 GHz
     - 1.2
     - ``ff_125_capwcs_resbcs``
     - 2.7302 GHz
     - 0.0302 GHz
   * - startup_time
     - at most 200 ns
     - 1.08
     - ``ss_m40_capwcs_reswcs_1v08``
     - 18.7 ns
     - 181.3 ns
   * - swing
     - at least 400 mV
     - 1.08
     - ``ff_125_capwcs_reswcs_1v08``
     - 659.2 mV
     - 259.2 mV
   * - core_current
     - at most 4 mA
     - 1.08
     - ``ff_125_capwcs_resbcs_1v08``
     - 1.720 mA
     - 2.280 mA
   * - band_low
     - at most 2.2 GHz
     - 1.08
     - ``ss_m40_capbcs_reswcs_1v08``
     - 2.1192 GHz
     - 0.0808 GHz
   * - band_high
     - at least 2.7 GHz
     - 1.08
     - ``ff_125_capwcs_resbcs_1v08``
     - 2.7610 GHz
     - 0.0610 GHz

band_high is the tightest row at both supplies. At 1.2 V fast transistors at 125 C with cap_wcs and res_bcs put the top of the band 0.0302 GHz above 2.7 GHz. band_low is tightest with best-case MIM (``ss_m40_capbcs_reswcs``), and no crossing at 1.2 V comes closer to 2.2 GHz than its 0.1008 GHz.

At 1.08 V every crossing starts more slowly, swings less and draws less current than the same crossing at 1.2 V, and both of its band points sit higher. band_high therefore gains margin (0.0610 GHz at ``ff_125_capwcs_resbcs_1v08``) and band_low loses some (0.0808 GHz at ``ss_m40_capbcs_reswcs_1v08``). The slowest start is 18.7 ns at ``ss_m40_capwcs_reswcs_1v08`` and the least swing is 659.2 mV at ``ff_125_capwcs_reswcs_1v08``, both well inside their limits.

The 88 runs (a start-up run and a band run at each crossing) took 443 s of ngspice CPU and 183 s of wall time on three workers.
