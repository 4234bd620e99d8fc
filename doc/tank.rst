Tank: bank and varactor
=======================

The tank capacitance of lcvco is set in two steps. A 4-bit binary-weighted bank of MIM units (``cap_bank``) picks the band, and a pair of NMOS varactors (``varactor``) tunes inside it. Both cells are drawn from the kit's layers with our MOS template and guard ring, and their schematics are written by ``galena_tank.netlist`` apart from the layout generators.

Bank
----

Each differential unit is a cap_cmim, an sg13_lv_nmos switch and a second cap_cmim in series from OUTP to OUTN. The cmim's top plate (PLUS) is on the tank node and its Metal5 bottom plate on the switch. Bit k is 2^k identical units, so the MSB is eight units. A set bit drives the switch gates high, and its inverter pulls the bias resistors of that bit to VSS, so the switch is on with source and drain at 0 V. A clear bit leaves the gates at 0 V and the bias at VDD, so source and drain sit at 1.2 V and the switch stays off under a 0.4 V peak swing. Every switch node has its own rppd to the bit's inverted level.

The fixed MIM of the budget is split in two halves between OUTP and OUTN, one each way round, so that each node carries one bottom plate.

.. list-table:: Ports of cap_bank
   :header-rows: 1

   * - Port
     - Description
   * - OUTP, OUTN
     - tank nodes, on TopMetal2
   * - B0 to B3
     - bank code, B3 is the MSB, high switches the bit in (Metal4)
   * - VDD
     - 1.2 V, the inverters' n-well ring
   * - VSS
     - ground and substrate, the substrate rings

.. list-table:: Sizes in design/lcvco.yaml
   :header-rows: 1

   * - Part
     - Size
     - Differential value (tt)
   * - unit cmim, each of two
     - 9.5 x 9.5 um
     - 136.9 fF each, 68.4 fF for the unit when on
   * - switch, one per unit
     - 8 fingers of 4.2 um, L = 0.13 um
     - 8.9 fF for the unit when off
   * - bias rppd, two per unit
     - w = 0.5 um, 66 um in six bars of 11 um
     - about 35 kohm
   * - fixed MIM, each half
     - 4.95 x 4.95 um (6.6 x 6.6 um before the band was re-centred, 7.0 x 7.0 um earlier still)
     - 37.5 fF each, 75.1 fF for both, from the cmim's 1.5 fF/um2 and 0.04 fF/um at tt
   * - bit inverters
     - NMOS 1 um, PMOS 2 um, L = 0.13 um
     -

The loader refuses a bit count other than 4, a unit or fixed MIM under the kit's minimum width of 1.14 um or area of 1.30 um2 (MIM.a, MIM.f), and a bias resistor under 0.5 um wide (Rppd.a).

The layout is one row or two (``cap_bank.rows``), and lcvco draws two. In one row, the four PMOS and the four NMOS of the inverters sit in an n-well ring and a substrate ring at the left end, then come the units from the MSB to the LSB, and the fixed MIM halves close the row. Each unit is mirrored about the row's centre line, with its OUTP cap and resistor above the switch and its OUTN cap and resistor below. Every switch has a substrate ring of its own, and the rings are joined on Metal1 along the centre line. The bit and inverted-bit lines run the length of the row as eight Metal4 tracks over the switches, and OUTP and OUTN run as TopMetal2 buses along the top and bottom edges. Source strips rise to a Metal2 bar above the gates and drain strips drop to one below, so that no wire of one switch node runs over the other's strips.

In two rows, the upper row is the inverters and half of the units of B3, B2 and B1 (4, 2 and 1), and the lower row is the other halves, the LSB unit and the fixed MIM halves. The lower row is the same generator's drawing turned over about its centre line, so its OUTN bus lands on the upper row's, and the two rows share it. Their OUTP buses, along the cell's top and bottom edges, are joined by 3 um TopMetal2 straps at both ends, 3 um clear of the OUTN bus. The lower row's eight tracks are joined to the upper row's by Metal3 lines left of the bank, and its substrate rings reach the inverters' substrate ring by a Metal1 drop at the left end. ``tests/test_bank.py`` holds that each row's MIMs mirror about its own centre line and that the split puts 2^k units of bit k in the cell.

Each bias resistor is drawn as an even number of straight bars joined in series by Metal1, so both of its ends sit beside the switch. Each bar is PolyRes over a GatPoly body with GatPoly heads, inside pSD, EXTBlock and SalBlock, with single contacts (no contact bars) 0.2 um from the SalBlock edge. LVS merges the bars into one resistor and does not compare resistor bodies. Each MIM is MIM over a Metal5 plate 0.6 um larger, with a Vmim array under a TopMetal1 top plate, then a TopVia2 array up to TopMetal2.

Varactor
--------

Each side is one sg13_lv_nmos with its gate on the tank node and source and drain on VTUNE, bulk on VSS, drawn as one row of 24 fingers of 4 um at L = 0.5 um (48 um2 of gate a side, where it was 19 fingers before the band was re-centred). The two sides sit in their own substrate rings, mirrored about the cell's centre, and the schematic keeps each side as one device with w = 96 um and ng = 24. VTUNE joins the two rows on Metal2 across the rings. The loader refuses a varactor of zero finger width, fingers or length.

.. list-table:: Ports of varactor
   :header-rows: 1

   * - Port
     - Description
   * - OUTP, OUTN
     - tank nodes, the gates (Metal1)
   * - VTUNE
     - tuning voltage, 0 to 1.2 V (Metal2)
   * - VSS
     - substrate ring

Sign-off of the cells
---------------------

Both cells pass the kit's DRC and LVS in signoff::

    .venv/bin/python -m galena_tank.build gds cap_bank varactor --out build/gds
    .venv/bin/python -m galena_tank.build netlist cap_bank varactor --out build/netlist
    signoff run signoff/lcvco.toml --only drc,lvs

LVS reports 85 devices and 8 ports matched for cap_bank and 2 devices and 4 ports for varactor. signoff gives 15816 um2 for the two-row cap_bank and 404 um2 for varactor among the figures that the last command prints on commit 00f0963 (13724 um2 and 331 um2 for the one-row bank and the 19-finger varactor). Magic's extraction splits every finger into its own device.

Characterisation
----------------

The benches are ``bench/lcvco/char_*.sp``, run by::

    .venv/bin/python -m galena_tank.lcvco.characterise
    .venv/bin/python -m galena_tank.lcvco.characterise --extracted build/extracted --out build/characterise/extracted

The first runs on the schematic netlists and the second on ``signoff extract signoff/lcvco.toml cap_bank varactor``. The first took 36 s of wall time. On the extraction each bank transient took about 3 minutes, and the second command ran for about 40 minutes with two runs at a time. Each ngspice run has its own folder under ``build/characterise/runs`` with the kit's ``.spiceinit`` and one thread, and two runs go at a time. The corners are tt, ss_hot, ss_cold, ff_hot and ff_cold of the specification, with mos_tt, mos_ss or mos_ff, the corner's res library, and the cap library named in each table. The tables go to ``build/characterise/bank.csv``, ``varactor.csv`` and ``budget.txt``.

Capacitance is differential, Im(Y)/omega with OUTP and OUTN driven in antiphase about 0.6 V. We take 0.6 V as the tank's common mode at every corner. Unit Q is Im(Y)/Re(Y) at 2.7 GHz of a bank with only that bit. The on and off figures of each bit come from a bank with only that bit, built by the same netlister, and the step is the whole cell's capacitance at code 2^k minus code 0.

.. list-table:: Bank on the schematic with the sizes above, fF at 2.4 GHz, each corner with its own cap library, from the first command above on commit 00f0963
   :header-rows: 1

   * - Corner
     - LSB off / on
     - LSB step
     - MSB step
     - Unit Q
     - Code 0
     - Code 15
   * - tt, typ
     - 8.9 / 68.4
     - 59.5
     - 476.2
     - 45.6
     - 208.5
     - 1101.3
   * - ss_hot, wcs
     - 9.1 / 75.2
     - 66.1
     - 528.6
     - 32.7
     - 219.1
     - 1210.1
   * - ss_cold, wcs
     - 9.1 / 75.2
     - 66.1
     - 528.9
     - 44.1
     - 218.2
     - 1209.9
   * - ff_hot, bcs
     - 8.7 / 61.7
     - 52.9
     - 423.5
     - 41.6
     - 198.7
     - 992.8
   * - ff_cold, bcs
     - 8.7 / 61.6
     - 53.0
     - 423.7
     - 56.6
     - 198.0
     - 992.4

With the earlier sizes (4 um switch fingers, 6.6 um fixed halves) the same command gave an LSB of 8.6 / 68.4 fF, a unit Q of 43.3 at tt and 31.0 at ss_hot, and codes 0 and 15 at 261.5 and 1159.0 fF at tt. The 4.2 um fingers raise the unit Q to 32.7 at ss_hot for 0.3 fF more of off-state a unit.

Every bit has the same unit Q, and the least is 32.7 at ss_hot against the limit of 30 (31.0 with the earlier 4 um fingers). The extracted figures in the rest of this section come from ``signoff extract signoff/lcvco.toml -D build=build --to build/extracted cap_bank varactor tail_mirror`` and the second command above with ``--jobs 8``, run on commit 39892fc on 2026-12-25 (8,808 CPU s, 20 minutes, on a host about three times slower than the earlier run's). On the extracted two-row cell, code 0 rises to 331.1 fF at tt (329.3 to 333.3 fF over the corners with typical MIM), from 208.5 fF on the schematic, and the LSB step falls to 54.1 fF at tt. The one-row cell with the 6.6 um halves gave 377.5 fF and 54.4 fF (commit bf370f4, 2026-12-24), a rise of 116.0 fF against the present 122.6 fF. In that earlier run most of the rise was wiring that Magic finds from each switch node to ground and across the switch (about 4 fF each), which adds to the off state, and 47 fF from each tank node to ground, a good part of it the fringe of the TopMetal2 buses and straps. The split was not worked again for the two rows. Driven with 0.4 V peak a side at 2.4 GHz (``bench/lcvco/char_bank_tran.sp``, same fundamental method as the varactor below), the bank's capacitance at codes 0 and 15 stays within 0.2 fF of the small-signal figure at every corner, on the schematic (the first command above) and on the extraction, so no off switch turns on and no on switch lets go under the swing. The bank's differential loss was 0.18 mS at code 0 and 0.32 mS at code 15 on the extracted cell of the 7.0 um halves at tt (an older run that is not repeated here), against about 2.2 mS for a 450 ohm tank.

.. list-table:: Varactor on the schematic, differential fF at 2.4 GHz, small signal / 0.4 V peak a side, from the first command above on commit 00f0963
   :header-rows: 1

   * - VTUNE (V)
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - 0
     - 274.8 / 257.7
     - 257.7 / 244.8
     - 265.6 / 234.2
     - 283.7 / 276.3
     - 293.7 / 276.1
   * - 0.3
     - 132.3 / 154.5
     - 147.3 / 152.2
     - 68.7 / 126.9
     - 218.2 / 191.8
     - 144.8 / 166.3
   * - 0.6
     - 65.3 / 72.4
     - 63.7 / 73.7
     - 63.9 / 64.5
     - 67.6 / 94.1
     - 67.4 / 75.1
   * - 1.2
     - 61.5 / 61.7
     - 60.5 / 60.6
     - 60.2 / 60.3
     - 63.0 / 63.2
     - 62.8 / 63.0

The large-signal figure is the fundamental of the OUTP current over the last eight of twelve cycles of a 2.4 GHz drive, divided by omega and the 0.8 V differential peak. The tt small-signal range is 213.3 fF on the schematic. For the 19-finger varactor it was 168.9 fF on the schematic and 159.7 fF on the extraction, which added 10.6 fF at 1.2 V but only 1.5 fF at 0 V. On the extraction the 24-finger varactor's tt range is 201.7 fF, and the extraction adds 13.7 fF at 1.2 V and 2.1 fF at 0 V (commit 39892fc).

The cross-coupled pairs (150 um a side for both types, 30 fingers of 5 um, L = 0.13 um) were probed on the schematic by the same AC method at 0.6 V common mode with a 1.5 mA tail, ``bench/lcvco/char_pairs.sp``. They give 392.8 fF at tt, 374.7 fF at ss_hot, 387.5 fF at ss_cold, 399.0 fF at ff_hot and 414.7 fF at ff_cold, in the present run and in the older one alike.

A cmim of 9.5 x 9.5 um from the kit's cap_carea of 1.5 fF/um2 and its 0.04 fF/um of perimeter is 136.9 fF, and ``tests/test_bank.py`` checks that the simulated value at tt lies within 0.5% of it.

Tank budget
-----------

The inductance is 3.246 nH, the partial-inductance sum of the model for the drawn spiral, which ``make characterise`` reads from ``build/model/inductor2.lib``. The top edge needs at most 1031.8 fF (2.75 GHz) with code 0, the varactor at its least and the bank at cap_wcs, and the bottom edge needs at least 1688.1 fF (2.15 GHz) with code 15, the varactor at its most and the bank at cap_bcs. Each edge takes the devices at every corner with the cap library of the edge, and the varactor figure, small or large signal, that is worse for that edge. Beside the probes, we add 10 fF for the 20 fF loads and 70 fF for the spiral and the block's wiring, which is the plan's estimate until the block is extracted.

.. list-table:: Band edges, fF, on the extracted bank and varactor with the present sizes (commit 39892fc)
   :header-rows: 1

   * - Corner
     - Pairs
     - Varactor least / most
     - Code 0 wcs
     - Top
     - Code 15 bcs
     - Bottom
   * - tt
     - 392.8
     - 75.4 / 260.6
     - 342.7
     - 890.9 (2.960 GHz)
     - 1033.4
     - 1766.8 (2.102 GHz)
   * - ss_hot
     - 374.7
     - 74.7 / 248.8
     - 345.0
     - 874.3 (2.987 GHz)
     - 1033.5
     - 1737.0 (2.120 GHz)
   * - ss_cold
     - 387.5
     - 74.2 / 238.5
     - 343.9
     - 885.7 (2.968 GHz)
     - 1033.2
     - 1739.2 (2.118 GHz)
   * - ff_hot
     - 399.0
     - 76.6 / 278.0
     - 341.8
     - 897.4 (2.949 GHz)
     - 1033.6
     - 1790.6 (2.088 GHz)
   * - ff_cold
     - 414.7
     - 76.3 / 277.6
     - 340.9
     - 911.8 (2.925 GHz)
     - 1033.3
     - 1805.5 (2.079 GHz)

Both edges are met on the extraction. The top is worst at ff_cold, 120.0 fF under its limit, and the bottom at ss_hot, 48.9 fF over. With the 6.6 um halves, the 4 um fingers and the 19-finger varactor of the one-row cell the same run gave 83.9 fF and 42.2 fF. With the 7.0 um halves the same run gave 65.8 fF and 57.0 fF, and on their schematic the edges were 837.5 fF at ff_cold (194.3 fF of margin) and 1708.1 fF at ss_hot (20.0 fF of margin). With the 3.40 nH of the first model figure the fixed MIM halves were 5.7 um square, and the bottom edge then missed by 25 fF on the schematic once the drawn spiral's 3.246 nH was used, so the halves were raised to 7.0 um square. The 7.0 um figures come from ``make characterise JOBS=6`` with those halves and were written into these notes with commit 4734b4e on 2026-12-24.

The block's own tuning bench then found what finding B1 predicted. With the 7.0 um halves the top of the band at ff_cold was 2.7386 GHz, only 1.4% over the limit, while the bottom kept 7.7% at ff_hot. The halves were cut to 6.6 um square, which took about 16 fF off the tank and moved the top to 2.758 GHz (2.1%) at ff_cold and the bottom to 2.037 GHz (7.4%) at ff_hot. The 7.0 um figures come from the signoff run written into these notes with commit ae381fd on 2026-12-24, and the 6.6 um ones were printed again, as 2.7583 and 2.0379 GHz, by ``signoff sim signoff/lcvco.toml tune startup pnoise --samples 0`` on a build of df0e0e0. With the present sizes the signoff run of commit 00f0963 gives 2.802 GHz (3.8%) at ff_cold and 2.032 GHz (7.6%) at ff_hot. On the schematic, the first command above gave the top edge as 819.4 fF at ff_cold (212.4 fF of margin) and the bottom edge as 1693.3 fF at ss_hot (5.2 fF of margin) with the earlier sizes, and with the present sizes it gives 773.7 fF at ff_cold (258.1 fF of margin) and 1692.2 fF at ss_hot (4.1 fF of margin). The band was re-centred on the block's own extraction, with the frequencies of its tuning bench, and the block notes (Band edges) give how.

The LSB must be at most 0.45 of the tt small-signal varactor range. At the slow corners (cap_wcs) the LSB step is 66.1 fF on the schematic with the present sizes, 0.310 of the 24-finger varactor's 213.3 fF (first command above), and 60.5 fF on the extraction, 0.300 of 201.7 fF. With the 19-finger varactor it was 66.4 fF, 0.393 of 168.9 fF, and 60.8 fF on the extraction, 0.381 of 159.7 fF.

The overlap of neighbouring codes is worked in frequency from the code 0 capacitance, the steps of each bit and the large-signal varactor curve, as the share of the smaller range. The least is always between codes 15 and 14.

.. list-table:: Least code overlap and band on the extraction with the present sizes (commit 39892fc)
   :header-rows: 1

   * - Corner
     - cap_bcs: band (GHz), overlap
     - cap_wcs: band (GHz), overlap
   * - tt
     - 2.101 to 3.000, 75.8%
     - 1.983 to 2.960, 68.9%
   * - ss_hot
     - 2.119 to 3.030, 74.2%
     - 1.998 to 2.987, 66.9%
   * - ss_cold
     - 2.118 to 3.009, 72.5%
     - 1.997 to 2.968, 64.7%
   * - ff_hot
     - 2.087 to 2.989, 77.9%
     - 1.971 to 2.949, 71.5%
   * - ff_cold
     - 2.079 to 2.964, 77.8%
     - 1.964 to 2.925, 71.5%

The least overlap, 64.7% at ss_cold with cap_wcs, leaves 34.7 points over the 30% limit before mismatch (54.5% with the one-row cell's sizes).

Swing of the block at each corner
---------------------------------

The start-up bench on ``lcvco``'s own extraction gives the tank's swing at code 15 and VTUNE = 0, the most capacitance. These are the swings at which the pairs' large-signal loading of finding B1 should be taken for the tuning work. The figures come from ``signoff run signoff/lcvco.toml -j 4`` on commit 00f0963, with the present sizes, each corner with its own cap and res libraries. ``signoff sim signoff/lcvco.toml startup``, which runs that bench alone on the same extraction, prints the same figures.

.. list-table:: Peak differential swing and supply current, code 15, VTUNE = 0
   :header-rows: 1

   * - Corner
     - Swing (mV)
     - I(VDD) (mA)
   * - tt
     - 926.7
     - 1.595
   * - ss_hot
     - 742.1
     - 1.436
   * - ss_cold
     - 945.8
     - 1.256
   * - ff_hot
     - 861.1
     - 2.004
   * - ff_cold
     - 1071.9
     - 1.785
   * - sf
     - 895.7
     - 1.541
   * - fs
     - 957.0
     - 1.648

The swing passes 1.1 V only at ff_cold, which is where B1 found the pairs loading the tank as 489 to 507 fF. The other corners sit between 0.74 and 0.96 V, and only ss_hot is under the 0.8 V drive of the large-signal varactor figures above.

Limits of these figures
-----------------------

The 70 fF for the spiral and wiring is an estimate. The spiral model gives 107 fF of Cox with fringe on each side, but it reaches ground through the substrate's 2.7 kohm, and the spiral bench reads 3.32 nH at 2.4 GHz against 3.246 nH of Ls, which is about 30 fF across one port with the other grounded. Its share in the differential tank has not been simulated yet, and each 10 fF more than the 20 fF in the estimate takes 10 fF off the top margin. The 0.6 V common mode is an assumption at every corner, and the varactor curve moves with it. The per-bit on, off and Q figures always come from the schematic, because only the whole cell is extracted.
