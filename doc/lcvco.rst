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

The spiral takes the top of the block, with both leads leaving its bottom edge 80 um apart. The core sits below on the spiral's symmetry axis. From the top down it holds the PMOS pair, the NMOS pair, the tail mirror turned upside down so that its output band faces the NMOS pair, the varactor pair, and the bank. OUTP and OUTN run as two 6 um TopMetal2 trunks 30 um apart, mirrored about the axis, from the spiral's leads down through the core. Each pair's OUTP and OUTN bands and each varactor's gate bar reach their trunk through a via stack. The OUTP trunk ends on the bank's OUTP bus. The OUTN trunk drops to TopMetal1 above the bank and runs under the OUTP bus, in the gap between two units' plates, to the bank's OUTN bus at the bottom.

The tail current leaves the NMOS pair's source band on three Metal3 straps to the mirror's output band. VSS runs down the left on Metal1 and joins each substrate ring. VDD runs beside it on Metal2 to the PMOS pair's n-well ring and the mirror's n-well ring. Both continue on rails above the bank to its inverter rings at the bank's left end. The spiral's substrate tie is joined to VSS by Metal1 that stays at least 20 um from the inductor marker.

Nothing but the spiral's own metal lies within 20 um of the IND marker, and the core starts 35 um below it. The block measures 316.5 um by 400 um (126,580 um2 in signoff's area figure), which is 5% over the stretch goal of 120,000 um2. The bank's 316 um length sets the width.

The cells are placed as laygo2 instances and every wire is a laygo2 rectangle whose coordinates the generator works out from the placed cells' pins. No laygo2 router is used for the block.

Extraction
----------

signoff checks both cells on our own merged extraction (``make pex``, ``galena_tank.merged``). Magic extracts the flat cell with every wiring capacitance, each group of parallel fingers becomes one device with w, l and ng as in the schematic, and shorted dummies are dropped. For ``lcvco`` the spiral's metal is removed before Magic runs, and inductor2 and the spiral's shunt branches are put back on OUTP, OUTN and VSS. Nodes that only capacitors reach (the bodies of the rppd bars) are tied to ground through 1 Gohm, so that ngspice has a DC path, as the cost notes explain. DRC, LVS and pex of ``lcvco`` and ``lcvco_core`` pass in ``signoff run`` with these netlists.

The merged extraction of the core was compared at tt with signoff's own Magic extraction of the core (``signoff extract``, every finger its own device). Each bench adds the same spiral extraction (inductor2 and its shunt branches) across OUTP and OUTN. The start-up run is code 15 at VTUNE = 0 from a 1 uA, 90 fC kick as EN rises at 5 ns, run to 255 ns. The tuning run is code 7 at VTUNE = 0.6 V from a 10 mA kick, read over 10 cycles after 2 ns.

.. list-table:: Merged against signoff's extraction of the core, tt
   :header-rows: 1

   * - Figure
     - Merged
     - signoff's
     - Difference
     - Limit
   * - start-up frequency (GHz)
     - 2.0015
     - 2.0138
     - -0.61%
     - 1%
   * - swing, peak differential (mV)
     - 923.8
     - 930.6
     - -0.73%
     - 3%
   * - supply current (mA)
     - 1.6124
     - 1.6106
     - +0.11%
     - 3%
   * - tuning frequency, code 7 at 0.6 V (GHz)
     - 2.3764
     - 2.3882
     - -0.49%
     - 1%

First oscillation
-----------------

The same start-up run on ``lcvco``'s own extraction at tt (code 15, VTUNE = 0) oscillates at 2.0016 GHz with 924.0 mV of peak differential swing and 1.612 mA from VDD. It reaches 90% of its final envelope 9.04 ns after EN crosses half supply. This is an early look at one corner, and the rows of the specification come with the start-up and tuning benches.

The figures of this section and the one before come from::

    make pex
    python -m galena_tank.vco.block_study --jobs 5 --out build/characterise/block

with ngspice 45 on this machine, one thread a run. ``make characterise`` runs the same study.

Simulation cost and the CI budget
---------------------------------

.. list-table:: CPU seconds per simulated ns at tt, one ngspice thread
   :header-rows: 1

   * - Netlist
     - Start-up run
     - Tuning run
   * - ``lcvco``, own merged extraction
     - 0.248
     -
   * - ``lcvco_core``, merged, with the spiral
     - 0.247
     - 0.297
   * - ``lcvco_core``, signoff's, with the spiral
     - 4.46
     - 4.68

signoff's extraction is 18 times dearer than ours, most of it from the 1e15 ohm ties to floating nodes that the cost notes trace, so every bench runs on the merged extraction. The CI budget below is worked from 0.25 CPU s per simulated ns, halved for a machine of 2 cores. The slow and fast corners were not timed yet, and the start-up and tuning benches will give their own figures.

.. list-table:: CI budget on 2 cores
   :header-rows: 1

   * - Step
     - Runs
     - Simulated time per run
     - As planned (min)
     - With the plan's levers (min)
   * - start-up, 7 corners and 60 samples
     - 67
     - 255 ns, or about 60 ns when stopped once settled above 400 mV for 25 ns
     - 35.6
     - 8.4
   * - tuning, 7 corners and 30 samples
     - 37
     - 32 points of 12 ns, or of about 6.2 ns with 10 cycles after 2 ns of settling
     - 29.6
     - 15.3
   * - faults on the spec rows: band_high at 7 corners, startup_time at 7 corners on a dead oscillator
     - 14
     - as above, the dead runs at the full 255 ns
     - 9.3
     - 6.6
   * - install, build, tests, own checks, DRC, LVS, pex and the layout faults
     -
     -
     - 8
     - 8
   * - Total
     -
     -
     - 82.5
     - 38.3

Without the levers CI would pass 60 minutes, so the start-up bench stops a run once its envelope has settled above 400 mV for 25 ns (a run that never starts still prints 255 ns), and the tuning bench reads each point over 10 cycles after 2 ns. No corner or sample is cut. The install and test line is the plan's estimate until a CI run on a clean clone is timed.
