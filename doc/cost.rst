Simulation cost of the extracted netlists
=========================================

The block's transient benches will run on extracted netlists of ``cap_bank``, ``pair_n`` and ``pair_p``, so we measured what a simulated nanosecond costs on each netlist of these cells. Three netlists are compared. The schematic comes from ``galena_tank.netlist``. signoff's extraction (``signoff extract``) writes every finger as its own device with its own diffusion areas. Our merged extraction (``galena_tank.merged``) runs Magic on the flat cell as the spiral extraction does, keeps every wiring capacitance (``ext2spice cthresh 0``), and writes each group of parallel fingers as one device.

Merged extraction
-----------------

Fingers are merged when they share the model, gate, bulk, unordered pair of drain and source nets, length and finger width. The merged device gets w as the sum of the widths, the same l and ng as the finger count. It carries no ad, as, pd or ps, so the kit's model works out the diffusion from w and ng as it does for the schematic. Drain and source follow the schematic's device on the same nets, or the order that most fingers have where the schematic has none. Shorted dummies are dropped. The MIMs and Magic's capacitors are kept as Magic writes them, the rppd bars are merged as described under Bias chains, and the subcircuit takes the schematic's name and port order. A cell that holds a spiral is extracted with the spiral metal stripped, and inductor2 and its shunt branches are put back as in our own spiral extraction.

Bias chains
~~~~~~~~~~~

Each bias resistor of the bank is drawn as six 11 um rppd bars in series, from a switch node to the bit's bias node NB, and the tail mirror's reference as two. Magic writes every bar as its own rppd, and each rppd is an r3_cmc instance that ngspice loads through OSDI, so the 182 bars of ``lcvco`` took most of the time of every bench. The merge joins a chain of bars of the same width and body, whose inner nodes reach nothing but the chain and capacitors, the way LVS joins series resistors. It reads each chain from its RF end, the end that a MIM or varactor reaches, keeps the two bars at that end as drawn, and writes the rest as one rppd with the summed length. A chain with no RF end, such as the mirror's reference, becomes one device. The kit's rppd carries a contact resistance of rzspec / w at each end with its own temperature coefficient, and a fixed end capacitance to the body, so the contacts that the merged device no longer has are put back as a plain resistor in series (tc1 = -950e-6), and their end capacitance goes to the body. Magic's capacitors on the nodes that go are shared between the two ends of the merged part by their place along it. The kit's figures are read from its model files under ``$PDK_ROOT`` at each run. signoff's pex check merges series resistors before it compares sizes, and it passes on the merged netlists.

The RF end must stay distributed. With every bank switch off, the switch nodes swing at the oscillation frequency, and a chain of about 35 kohm with its capacitance spread along it acts as an RC line there. One device a chain lumps its end capacitance on the switch node and moved f_max by -0.56% at tt, -0.61% at ss_hot and -0.48% at ff_cold. Two devices a chain moved it by -0.05% to -0.15%, whichever bars were joined. Three devices (one, one, four bars from the RF end) hold f_max within +0.013% and -0.008% at tt, ss_hot and ff_cold, f_center within 0.009%, and start-up time, swing and current within 0.01%, against the main build's netlist in ``signoff sim signoff/lcvco.toml tune`` and ``startup`` with ``--samples 0 -D build=FOLDER`` at each corner. ``lcvco`` then holds 91 rppd and 31 contact resistors, and a tuning run costs about 20% less CPU and a start-up run about 10% less. Every figure of every corner and sample is held against the run before the merge under Cost of CI, below.

Ties
~~~~

Magic leaves some nodes without a DC path, and ngspice needs one. The merged netlist ties them to ground as below.

.. list-table:: DC ties in the merged netlist
   :header-rows: 1

   * - Node
     - Tie
   * - substrate with no tap (Magic's ``sub``, in pair_p)
     - 1 mohm
   * - a node that only capacitors reach (the body of each rppd bar, 180 in cap_bank)
     - 1 Gohm

signoff ties the second kind through 1e15 ohm. Such a tie leaves a pivot under ngspice's pivtol of 1e-13, so the sparse solver reorders with fifteen times the fill-in. In the study below, the merged cap_bank has 38,680 fill-in non-zeroes with 1e15 ohm ties and 2,554 with 1 Gohm ones. A 1 Gohm tie keeps the pivot far above pivtol, and its time constant with the bar's 1.2 fF is over a microsecond, so it has no effect at the tank frequency.

Benches
-------

Both benches run at tt with the kit's model libraries, VDD at 1.2 V, a maximum step of 10 ps, and one ngspice thread. The tank is ideal. It has 3.246 nH between OUTP and OUTN, 800 ohm and 0.85 pF across it, and starts from a 50 ps current pulse worth 60 uV on the 0.85 pF.

.. list-table:: Bench settings
   :header-rows: 1

   * - Bench
     - Active part
     - Run
   * - pairs
     - pair_n and pair_p, tail fed by an ideal 1.5 mA source
     - 20 ns
   * - cap_bank at code 15 and code 0 (B pins tied to VDD or VSS)
     - ideal negative conductance of 0.8 mA tanh(V/20 mV), tank centre tap at 0.6 V
     - 10 ns

The pair_n row runs pair_n on the netlist named and pair_p on its schematic, and the pair_p row the other way round. The pairs row has both on the netlist named. The bank holds about 0.35 V peak a side.

The CPU time is the user and system time of the ngspice process, taken from the resource usage of the child. ngspice's own timers measure wall-clock time in this build (they doubled when two runs shared one core), so they are not used. From the least of five transient runs we take away the least of five op runs of the same deck, which removes loading, parsing and the operating point, and divide by the simulated time.

Results
-------

The figures come from one run of the study on this machine (8 cores, ngspice 45), two single-thread runs at a time::

    make all PYTHON=.venv/bin/python
    .venv/bin/python -m galena_tank.vco.cost --out build/characterise/cost --jobs 2

The study and these figures were committed together in 24fb0cd on 2026-12-24, so the run was made on the tree just before that commit with the study not yet committed. It has not been run again since, and every table in this section and the next two is from that one run. The study runs ``signoff extract signoff/lcvco.toml cap_bank pair_n pair_p`` and our merged extraction itself, and writes ``cost.csv``, ``counts.csv`` and ``results.json``.

.. list-table:: CPU seconds per simulated ns, with the ratio to the schematic
   :header-rows: 1

   * - Case
     - Schematic
     - signoff's extraction
     - Merged extraction
   * - cap_bank, code 15
     - 0.054
     - 2.99 (55)
     - 0.179 (3.3)
   * - cap_bank, code 0
     - 0.052
     - 3.09 (60)
     - 0.169 (3.3)
   * - pair_n
     - 0.0079
     - 0.101 (13)
     - 0.0067 (0.85)
   * - pair_p
     - 0.0057
     - 0.104 (18)
     - 0.0069 (1.2)
   * - both pairs
     - 0.0089
     - 0.207 (23)
     - 0.0058 (0.66)

The three schematic rows of the pairs run the same deck and give 0.0057 to 0.0089 s/ns, so figures this small vary by up to half with the other work on the machine. Within that, the pairs on the merged extraction cost what the schematic does.

.. list-table:: Elements in each netlist
   :header-rows: 1

   * - Cell
     - Netlist
     - Transistors
     - Devices
     - Capacitors
   * - cap_bank
     - schematic
     - 23
     - 85
     - 0
   * - cap_bank
     - signoff's
     - 128
     - 340
     - 2299
   * - cap_bank
     - merged
     - 23
     - 235
     - 2677
   * - pair_n, pair_p
     - schematic
     - 2
     - 2
     - 0
   * - pair_n, pair_p
     - signoff's
     - 64
     - 64
     - 6
   * - pair_n, pair_p
     - merged
     - 2
     - 2
     - 6

Devices count every kit device. The bank's 235 are its 23 transistors, 32 MIMs and 180 rppd bars, since each of the 30 bias resistors is drawn as six bars. signoff's extraction of the present layout (``signoff run signoff/lcvco.toml --only pex``) holds the same counts. Our merged extraction held them too when the study was run, and it has since merged the bars of each bias resistor into three devices (Bias chains, below).

Where the bank's time goes
--------------------------

The same run holds three more netlists of the bank at code 15, each made from one of the two above.

.. list-table:: cap_bank at code 15, CPU seconds per simulated ns
   :header-rows: 1

   * - Netlist
     - s/ns
     - Ratio to the schematic
   * - merged, floating nodes tied through 1e15 ohm as signoff ties them
     - 2.92
     - 54
   * - signoff's, floating nodes tied through 1 Gohm
     - 0.351
     - 6.4
   * - merged, without any wiring capacitance
     - 0.095
     - 1.7

Most of the cost of signoff's extraction is its 1e15 ohm ties. With them at 1 Gohm it runs at 0.351 s/ns, and the split fingers make up most of the gap to the merged 0.179 s/ns. On the merged netlist the wiring takes 0.085 of the 0.179 s/ns. The remaining factor of 1.7 lies in the rppd bars, since the transistors and MIMs are the schematic's. A fold of small coupling capacitances into capacitance to ground could save at most that 0.085 s/ns, which is small beside the 3 s/ns of signoff's extraction, so we did not add one.

Frequency
---------

Frequencies are taken from the rising zero crossings of V(OUTP) - V(OUTN) once the wave first reaches half its final peak, over at least ten cycles.

.. list-table:: Oscillation frequency in GHz
   :header-rows: 1

   * - Case
     - Schematic
     - signoff's extraction
     - Merged extraction
   * - cap_bank, code 15
     - 1.9597
     - 1.9435
     - 1.9434
   * - cap_bank, code 0
     - 2.6202
     - 2.5010
     - 2.5130
   * - pair_n
     - 2.4199
     - 2.3873
     - 2.3939
   * - pair_p
     - 2.4199
     - 2.4324
     - 2.3959
   * - both pairs
     - 2.4199
     - 2.3993
     - 2.3712

The two extractions of the bank at code 15 agree to 0.01%, and the merged bank without wiring gives the schematic's 1.9597 GHz, so the merged devices are the schematic's. The other cases differ by up to 1.5% (pair_p). signoff's pair_p runs above its schematic although it adds about 80 fF of wiring, so we take the difference to lie in its one-finger devices rather than in the wiring, which both extractions share.

Signing off on the merged extraction
------------------------------------

signoff accepts the merged netlists as the cells' own extraction. In a copy of the project with these entries added to signoff's configuration, ``signoff run signoff/lcvco.toml --only pex,lvs`` passed pex and lvs for all three cells, and it passes them again on the present layout::

    [[cell]]
    name = "pair_n"
    extracted = "build/merged/pair_n.spice"

    [[cell]]
    name = "pair_p"
    extracted = "build/merged/pair_p.spice"

    [[cell]]
    name = "cap_bank"
    extracted = "build/merged/cap_bank.spice"

In that pex run the merged netlists hold 84.1, 87.0 and 1047 fF of wiring, against the 83.2, 82.3 and 1030 fF of signoff's own extraction in ``signoff run signoff/lcvco.toml --only pex``. pex counts the 1 Gohm and 1 mohm ties as wiring resistors. A merged netlist is made with::

    .venv/bin/python -m galena_tank.merged --gds build/gds/pair_n.gds --schematic build/netlist/pair_n.spice \
        --out build/merged/pair_n.spice pair_n
