Views of the block
==================

A designer who places ``lcvco`` in a larger layout needs its LEF abstract, one who draws it into a schematic needs the xschem symbol, and one who simulates a system around it needs the Verilog-A model (calibration notes) and the datasheet. Every view is written by ``make`` from the same GDS and schematic netlist that signoff checks, and none is committed.

LEF abstract
------------

``make lef`` reads ``build/gds/lcvco.gds`` and the port order of ``build/netlist/lcvco.spice`` and writes ``build/lef/lcvco.lef`` as a CLASS BLOCK macro. SIZE is the cell's bounding box, 250 um by 440.57 um in the file that ``make lef`` writes on commit 00f0963, and the geometry stays in GDS coordinates through ORIGIN.

Each pin is the merged piece of metal under the port's label in the top cell, on the label's layer. OUTP and OUTN are cut where the spiral's inductor marker begins, so that a router joins the leads and never taps the winding. Every other piece of metal is written as obstruction, layer by layer, with gaps too narrow for a wire closed. The whole inductor marker is obstructed on every metal, which keeps routing out of the coil's field.

.. list-table::
   :header-rows: 1

   * - Pin
     - DIRECTION
     - USE
   * - VDD
     - INOUT
     - POWER
   * - VSS
     - INOUT
     - GROUND
   * - EN, B0 to B3
     - INPUT
     - SIGNAL
   * - VTUNE
     - INPUT
     - ANALOG
   * - OUTP, OUTN
     - OUTPUT
     - ANALOG

signoff's lef check reads the file through the block's entry in the project's configuration. ``signoff run signoff/lcvco.toml --only lef`` passes its three items (size, ten pins, no metal outside a PIN or OBS). The LEF has been read by KLayout's reader and by signoff only, not by a place-and-route tool.

xschem symbol
-------------

``make symbol`` writes ``build/xschem/lcvco.sym`` with the pins in the schematic's order. The inputs are on the left, OUTP and OUTN on the right, VDD on top and VSS below. The symbol is a subcircuit that netlists as ``x1 VDD VSS EN VTUNE B0 B1 B2 B3 OUTP OUTN lcvco`` and carries an ``.include`` of ``build/netlist/lcvco.spice``, so xschem never looks for a schematic of its own. The include is an absolute path, so the symbol must be rebuilt after the tree moves.

``tests/cases/xschem/lcvco_tb.sch`` places the symbol with xschem's own sources, drives every input (code 7, VTUNE = 0.6 V, EN rising at 1 ns, a kick across the tank) and loads each output with 20 fF. ``tests/test_symbol.py`` netlists it with xschem in batch mode, checks that the netlist holds one lcvco with its nets in port order, then runs it at tt for 35 ns on the schematic. The test prints its figures, and ``.venv/bin/python -m pytest -s tests/test_symbol.py -k oscillates`` shows an oscillation of 1127.2 mV of differential swing at 2.5341 GHz on commit 00f0963 (1119.5 mV at 2.4996 GHz with the earlier bank and varactor). A missing xschem fails the test.

Datasheet
---------

``make datasheet`` writes ``build/doc/datasheet.md`` and its four plots into ``build/doc``. It reads signoff's ``spec/table.md`` and ``spec/values.csv`` from the last run, the locked limits and the pending list. Every locked row is printed with its limit, its worst figure and where that falls, and its margin. A row with no figure must stand on the pending list and is printed as pending with the list's reason. Otherwise the build fails. The plots are the spiral bench at 27 C and 125 C, run by the datasheet's build, frequency against VTUNE for every code at tt, ss_hot and ff_cold from the frequency tables, the start-up bench at ss_hot from the same table build, and the floorplan drawn from the GDS. Each names its commit, signoff's version and its date. No HTML or PDF copy is made.
