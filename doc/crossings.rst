Corner crossings
================

Every corner of the specification sets the transistor models, the cap and res libraries and the temperature together. The slow corners (ss_hot, ss_cold) pair slow transistors with worst-case passives, the fast corners (ff_hot, ff_cold) pair fast transistors with best-case passives, and sf and fs take typical passives. The kit gives the MOS, cap and res corners as separate libraries because the MIM and rppd layers vary apart from the transistors, so a wafer with slow transistors can just as well carry best-case capacitors. A crossing is one such pairing. We run the crossings outside CI to see whether any of them misses a row that the specification's own corners meet.

A crossing is named by its MOS corner, temperature, cap library and res library, so ``ss_m40_capwcs_resbcs`` is mos_ss at -40 C with cap_wcs and res_bcs. We run these, all at VDD = 1.2 V:

* slow and cold: mos_ss at -40 C with every cap and res library (typ, bcs, wcs), 9 crossings
* fast and hot: mos_ff at 125 C with every cap and res library, 9 crossings
* passives against transistors: mos_ss with cap_bcs and res_bcs, and mos_ff with cap_wcs and res_wcs, each at -40 C and 125 C
* sf and fs at 27 C with every cap library and res_typ, 6 crossings

Two of the passives-against-transistors crossings (``ss_m40_capbcs_resbcs`` and ``ff_125_capwcs_reswcs``) are already in the first two lists. Each is run once, so the study has 26 crossings. Four of them equal a corner of the specification (ss_cold, ff_hot, sf and fs), which is named in brackets in the table. Their swings agree with the start-up runs of the frequency tables at those corners to the 0.1 mV shown (Calibration and the behavioural model, Frequency tables).

Benches
-------

At each crossing the shortest bench of each kind is run on our merged extraction of ``lcvco``. The start-up bench is the one signoff runs (``bench/startup.sp``, code 15, VTUNE = 0, EN rising at 5 ns) and gives the start-up time, the swing and the core current. The band edges come from a single run of two fixed points, code 15 at VTUNE = 0 and code 0 at VTUNE = 1.2 V. Each point is kicked near its final swing and read over 10 cycles after 2 ns, like the tuning bench. Every run has its own folder and one ngspice thread, and two runs go at once.

The two fixed points stand for band_low and band_high only because the frequency falls with the code and rises with VTUNE. The frequency tables at every corner of the specification show this for the code at every VTUNE. In VTUNE they show it everywhere except the first step (0 to 12.5 mV) of code 15 at tt, ff_cold, sf and fs and of code 12 at ff_cold, where the table falls by up to 0.06%. That dip is the tables' reading error at the end hold, not the tank. Fixed points on code 15 at tt (``tables.run_stepped`` at 0, 12.5, 25 and 50 mV) rise steadily through 2.01112, 2.01182, 2.01261 and 2.01443 GHz, and codes 12 and 15 at ff_cold rise from 0 to 12.5 mV in the same way. The crossings themselves are not checked for this, since each has only the two points.

Results
-------

The table comes from::

    python -m galena_tank.vco.crossings --jobs 2 --out build/characterise/crossings

on commit 2805166, with uncommitted changes in the tree, with ngspice 45 on 2026-12-24. The command writes the same table with each crossing's libraries, verdict and CPU time to ``build/characterise/crossings/crossings.md`` and exits with 1 if any crossing misses a row or any run fails. A run that fails is reported as failed and never as met.

.. list-table:: ``python -m galena_tank.vco.crossings --jobs 2 --out build/characterise/crossings``
   :header-rows: 1

   * - Crossing
     - List
     - Start-up (ns)
     - Swing (mV)
     - Current (mA)
     - Code 15 at 0 V (GHz)
     - Code 0 at 1.2 V (GHz)
   * - ``ss_m40_captyp_restyp``
     - slow and cold
     - 9.1
     - 1010.7
     - 1.345
     - 2.0348
     - 2.8619
   * - ``ss_m40_captyp_resbcs``
     - slow and cold
     - 9.1
     - 1053.7
     - 1.447
     - 2.0321
     - 2.8542
   * - ``ss_m40_captyp_reswcs``
     - slow and cold
     - 9.4
     - 971.9
     - 1.252
     - 2.0371
     - 2.8713
   * - ``ss_m40_capbcs_restyp``
     - slow and cold
     - 8.6
     - 1040.3
     - 1.343
     - 2.0967
     - 2.8868
   * - ``ss_m40_capbcs_resbcs``
     - slow and cold, passives against transistors
     - 8.4
     - 1082.5
     - 1.449
     - 2.0937
     - 2.8791
   * - ``ss_m40_capbcs_reswcs``
     - slow and cold
     - 8.9
     - 1001.6
     - 1.251
     - 2.0992
     - 2.8958
   * - ``ss_m40_capwcs_restyp``
     - slow and cold
     - 9.6
     - 981.8
     - 1.343
     - 1.9785
     - 2.8386
   * - ``ss_m40_capwcs_resbcs``
     - slow and cold
     - 9.9
     - 1025.2
     - 1.441
     - 1.9761
     - 2.8307
   * - ``ss_m40_capwcs_reswcs`` (ss_cold)
     - slow and cold
     - 9.9
     - 942.8
     - 1.251
     - 1.9806
     - 2.8479
   * - ``ff_125_captyp_restyp``
     - fast and hot
     - 8.6
     - 798.1
     - 1.862
     - 1.9874
     - 2.7645
   * - ``ff_125_captyp_resbcs``
     - fast and hot
     - 8.1
     - 837.0
     - 2.008
     - 1.9816
     - 2.7507
   * - ``ff_125_captyp_reswcs``
     - fast and hot
     - 9.0
     - 764.0
     - 1.738
     - 1.9924
     - 2.7781
   * - ``ff_125_capbcs_restyp``
     - fast and hot
     - 8.1
     - 824.0
     - 1.858
     - 2.0435
     - 2.7863
   * - ``ff_125_capbcs_resbcs`` (ff_hot)
     - fast and hot
     - 7.9
     - 863.2
     - 1.998
     - 2.0372
     - 2.7723
   * - ``ff_125_capbcs_reswcs``
     - fast and hot
     - 8.5
     - 789.6
     - 1.736
     - 2.0491
     - 2.8001
   * - ``ff_125_capwcs_restyp``
     - fast and hot
     - 9.1
     - 772.9
     - 1.867
     - 1.9351
     - 2.7440
   * - ``ff_125_capwcs_resbcs``
     - fast and hot
     - 8.6
     - 811.6
     - 2.013
     - 1.9298
     - 2.7302
   * - ``ff_125_capwcs_reswcs``
     - fast and hot, passives against transistors
     - 9.6
     - 739.2
     - 1.740
     - 1.9397
     - 2.7573
   * - ``ss_125_capbcs_resbcs``
     - passives against transistors
     - 8.7
     - 880.7
     - 1.665
     - 2.0956
     - 2.8940
   * - ``ff_m40_capwcs_reswcs``
     - passives against transistors
     - 8.1
     - 940.8
     - 1.562
     - 1.9294
     - 2.7352
   * - ``sf_27_captyp_restyp`` (sf)
     - sf and fs
     - 8.5
     - 895.3
     - 1.543
     - 2.0153
     - 2.8198
   * - ``sf_27_capbcs_restyp``
     - sf and fs
     - 8.3
     - 922.6
     - 1.537
     - 2.0741
     - 2.8429
   * - ``sf_27_capwcs_restyp``
     - sf and fs
     - 9.0
     - 868.8
     - 1.543
     - 1.9610
     - 2.7979
   * - ``fs_27_captyp_restyp`` (fs)
     - sf and fs
     - 8.0
     - 956.4
     - 1.644
     - 2.0066
     - 2.8165
   * - ``fs_27_capbcs_restyp``
     - sf and fs
     - 7.8
     - 985.4
     - 1.638
     - 2.0651
     - 2.8401
   * - ``fs_27_capwcs_restyp``
     - sf and fs
     - 8.5
     - 928.4
     - 1.652
     - 1.9527
     - 2.7943

Every crossing meets all five rows. The worst crossing of each row is given below, with its margin to the limit.

.. list-table:: Worst crossing of each row
   :header-rows: 1

   * - Row
     - Limit
     - Worst crossing
     - Figure
     - Margin
   * - startup_time
     - at most 200 ns
     - ``ss_m40_capwcs_resbcs``
     - 9.9 ns
     - 190.1 ns
   * - swing
     - at least 400 mV
     - ``ff_125_capwcs_reswcs``
     - 739.2 mV
     - 339.2 mV
   * - core_current
     - at most 4 mA
     - ``ff_125_capwcs_resbcs``
     - 2.013 mA
     - 1.987 mA
   * - band_low
     - at most 2.2 GHz
     - ``ss_m40_capbcs_reswcs``
     - 2.0992 GHz
     - 100.8 MHz
   * - band_high
     - at least 2.7 GHz
     - ``ff_125_capwcs_resbcs``
     - 2.7302 GHz
     - 30.2 MHz

band_high is the tightest row. Fast transistors at 125 C with cap_wcs and res_bcs put the top of the band 30.2 MHz (1.1%) above 2.7 GHz, where the lowest top among the specification's corners is 2.7578 GHz at ff_cold on the same kind of fixed point (Calibration and the behavioural model, The Verilog-A model). The crossings therefore take about half of that margin. band_low is tightest with best-case MIM (``ss_m40_capbcs_reswcs``), and every cap_bcs crossing stays at least 100 MHz under 2.2 GHz.

The 52 runs took 293 s of ngspice CPU, about 11 s a crossing, and 2.5 minutes on two workers.
