Tail mirror
===========

The tail current of lcvco comes from ``tail_mirror``, an NMOS mirror fed by an rppd reference. With EN high, the reference current flows from VDD through a PMOS switch and the rppd into the diode-connected reference device, and the tail device copies it 10:1 onto TAIL. With EN low, the switch opens and an NMOS pulldown holds the mirror gate (BIAS) at VSS, so the tail device is off. EN drives both the switch and the pulldown through a small inverter inside the cell. The schematic is written by ``galena_tank.netlist`` from the ``tail_mirror`` section of the design YAML, and we aim for about 1.5 mA at tt.

.. list-table:: Ports of tail_mirror
   :header-rows: 1

   * - Port
     - Description
   * - TAIL
     - mirror output, the common source of the NMOS pair
   * - EN
     - enable, high turns the tail on
   * - VDD
     - 1.2 V, feeds the reference
   * - VSS
     - ground and substrate

.. list-table:: Devices of the schematic
   :header-rows: 1

   * - Device
     - Size
   * - tail (XT), sg13_lv_nmos
     - 20 units of 2 fingers of 5 um, 200 um, L = 0.5 um
   * - reference diode (XR), sg13_lv_nmos
     - 2 units of 2 fingers of 5 um, 20 um, L = 0.5 um
   * - switch (XSW), sg13_lv_pmos
     - 4 fingers of 4 um, L = 0.13 um
   * - reference resistor (XRREF), rppd
     - w = 1 um, l = 19 um, no bend
   * - BIAS pulldown (XPD), sg13_lv_nmos
     - 1 um, L = 0.13 um
   * - EN inverter (XIN, XIP)
     - NMOS 1 um, PMOS 2 um, L = 0.13 um

Layout
------

The tail and reference devices are units of two 5 um fingers on one row, at L = 0.5 um. The row follows the YAML's pattern ``TTTTTRTTTTTTTTTTRTTTTT``, 20 tail units and 2 reference units whose centroids coincide, with two dummy fingers at each end tied to VSS. The loader refuses a pattern whose centroids differ, a ratio that is no whole number of tail units, an odd unit, fewer than one dummy a side and an rppd under the kit's 0.5 um width. Three Metal2 bands run along the row as in the pairs: TAIL below, the sources (VSS) in the middle, and BIAS above, where it also takes every gate. A substrate ring encloses the array.

The reference branch sits above the array. The pulldown and the inverter's NMOS share a second substrate ring, and the inverter's PMOS and the switch share an n-well ring. The rppd is drawn as two bars of 9.5 um joined in series, right of the n-well ring, with both heads on top. Each terminal rises on Metal3 to its own Metal2 track above everything (EN, ENB, TOP and BIAS), and BIAS drops on Metal3 beside the resistor onto the array's gate band.

Binary slices
-------------

The ring oscillator sets its band with binary-weighted slices of the tail current, so the same cell can carry switched units beside the fixed ones. The pattern then also holds the digits 0 to 3, one per unit of a slice, and digit j must appear exactly 2^j times. A pattern holds either all four slices or none. Slice j's devices have their gates on Gj, which the level above ties to BIAS to turn the slice on and pulls to VSS to turn it off. ``ratio`` still counts the fixed T units per R unit and leaves the slices out. Besides the T and R check above, the loader refuses a pattern in which any slice's centroid lies more than half a unit from the centre of the row, and names the slice that is worst.

With ``reference: false`` the cell is the array alone, and BIAS becomes a port that one shared reference drives. The rppd, the switch, the pulldown and the inverter are then left out, and the loader refuses ``resistor_width``, ``resistor_length``, ``switch_finger_width`` and ``switch_fingers`` rather than ignoring them. ``reference`` is true unless it is given, so lcvco's file is unchanged. A ringvco stage uses this form, for example:

.. code-block:: yaml

   tail_mirror:
     unit_finger_width: 2.0
     unit_fingers: 2
     length: 0.5
     ratio: 6
     pattern: T3T2T3T1T3T2R303R2T3T1T3T2T3T
     dummies: 2
     reference: false

.. list-table:: Ports of tail_mirror with slices and without its reference
   :header-rows: 1

   * - Port
     - Description
   * - TAIL
     - mirror output
   * - BIAS
     - mirror gate, the diode-connected R units' drain
   * - G0 to G3
     - gates of slices 0 to 3, at BIAS for on and at VSS for off
   * - VSS
     - ground and substrate

The schematic holds the T units as XT, the R units as XR and each slice's units as one device, XS0 to XS3. With the reference kept, the ports are TAIL, EN, G0 to G3, VDD and VSS. In the layout the slice units stay on the same row, but their gates are drawn below it. Those gates get no via to the TAIL band that runs over them, and each drops on Metal1 to its own Metal2 track under the row, G0 nearest. The tracks run out over the substrate ring on both sides, and each carries its pin. The row's three bands need fingers of at least 1.74 um, so the stage uses 2 um fingers rather than 1 um.

Characterisation
----------------

The figures below come from::

    .venv/bin/python -m galena_tank.lcvco.tail --out build/characterise/tail --jobs 2

on the schematic netlist with ngspice 45, the same study that ``make characterise`` runs on the schematic. The tables hold the schematic figures only. ``make characterise`` then runs the same study on signoff's extraction of tail_mirror, where every finger is its own device::

    signoff extract signoff/lcvco.toml --to build/extracted tail_mirror
    .venv/bin/python -m galena_tank.lcvco.tail --extracted build/extracted/tail_mirror.spice \
        --out build/characterise/extracted/tail --jobs 2

On that extraction the tail current at 0.4 V is 1.512 mA at tt, 1.244 mA at ss_cold and 1.830 mA at ff_hot, about 1% under the schematic, the hand figure is 4.8% high, and the slowest settling is 2.91 ns at ss_hot. The full tables of that run are not copied here. The study writes its table to ``build/characterise/tail/tail.md``. Each corner has its own res and cap libraries (res_wcs at ss, res_bcs at ff), VDD is 1.2 V, and each ngspice run has its own folder with one thread. The whole study on the schematic took 1.6 to 1.9 s of wall time with two runs at a time.

The DC bench (``bench/lcvco/char_tail_dc.sp``) sweeps V(TAIL) from 0.2 to 0.6 V with EN high. A second copy of the cell sits in the same deck with EN at 0 and TAIL at 0.6 V for the leakage, and a lone rppd of the reference's size sits at 1 V for the hand check.

.. list-table:: Tail current (mA) against V(TAIL), EN high, schematic
   :header-rows: 1

   * - Corner
     - 0.2 V
     - 0.3 V
     - 0.4 V
     - 0.5 V
     - 0.6 V
     - I(VDD) (mA)
     - V(BIAS) (V)
   * - tt
     - 1.349
     - 1.446
     - 1.530
     - 1.606
     - 1.676
     - 0.1542
     - 0.4168
   * - ss_hot
     - 1.190
     - 1.284
     - 1.355
     - 1.416
     - 1.473
     - 0.1367
     - 0.4202
   * - ss_cold
     - 1.094
     - 1.181
     - 1.259
     - 1.332
     - 1.400
     - 0.1313
     - 0.4742
   * - ff_hot
     - 1.626
     - 1.761
     - 1.850
     - 1.925
     - 1.993
     - 0.1813
     - 0.3560
   * - ff_cold
     - 1.555
     - 1.667
     - 1.766
     - 1.856
     - 1.941
     - 0.1766
     - 0.4018

I(VDD) is the whole supply current of the cell, which with EN high is the reference branch. At 0.4 V the tail current runs from 1.259 mA at ss_cold to 1.850 mA at ff_hot, 16% under and 23% over the 1.5 mA aim. The reference moves with the rppd's sheet resistance and the diode's V(BIAS). From 0.2 to 0.6 V the tail current rises by 0.28 mA (ss_hot) to 0.39 mA (ff_cold).

The enable bench (``bench/lcvco/char_tail_enable.sp``) holds TAIL at 0.4 V and raises EN from 0 to 1.2 V at 1 ns with a 100 ps edge. It runs for 50 ns with a maximum step of 10 ps. Settling is measured in Python from the waveform, from EN crossing 0.6 V until V(BIAS) stays within 1% of its value at 50 ns. A waveform that is still outside the band in the last fifth of the run after EN is a failure, not a figure.

.. list-table:: Disabled leakage at V(TAIL) = 0.6 V, and settling after EN, schematic
   :header-rows: 1

   * - Corner
     - I(TAIL), EN = 0 (nA)
     - I(VDD), EN = 0 (nA)
     - Settling to 1% (ns)
   * - tt
     - 60.0
     - 0.69
     - 2.07
   * - ss_hot
     - 807.5
     - 6.80
     - 2.64
   * - ss_cold
     - 0.11
     - 0.015
     - 2.05
   * - ff_hot
     - 8467
     - 193.8
     - 2.34
   * - ff_cold
     - 6.93
     - 0.37
     - 1.74

The worst leakage is at ff_hot, 8.47 uA into TAIL and 194 nA from VDD. The tail figure is about 0.4% of the on current at the same corner and tail voltage. The slowest settling is 2.64 ns at ss_hot.

Hand check
----------

The hand figure is the mirror ratio times the reference current (VDD - V(BIAS)) / R, with V(BIAS) simulated at tt and R worked from the kit. The kit's res_typ gives rsh_rppd = 260 ohm/sq. The rppd subcircuit widens the drawn width by 0.006 um (weff = w + 0.006 um), its r3_cmc card adds its own xw of 0.006 um to that, and each head adds rzspec / w with rzspec = 35 ohm um. For w = 1 um and l = 19 um with no bend::

    R = 260 x 19 / (1 + 0.006 + 0.006) + 2 x 35 / 1 = 4881.4 + 70.0 = 4951.4 ohm
    I = 10 x (1.2 - 0.4168) / 4951.4 = 1.5817 mA

The lone rppd of the same size simulates at 4951.4 ohm at tt. The simulated tail current at V(TAIL) = 0.4 V and tt is 1.5299 mA, so the hand figure is 3.4% high, inside the 10% limit. Most of the gap is the drop across the switch, which the hand figure leaves out. The simulated reference current of 0.1542 mA puts 0.764 V across the rppd, which leaves about 20 mV on the switch. The rest is the tail's drain at 0.4 V against the diode's 0.417 V.
