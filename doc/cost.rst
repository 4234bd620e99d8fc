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
    .venv/bin/python -m galena_tank.lcvco.cost --out build/characterise/cost --jobs 2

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

Cost of CI
----------

Every step of ``make check`` prints its CPU seconds (user and system of the step and all it starts) into CI's log, and ``.ci/run`` does the same for the install. The table gives three clean-clone runs of ``bash .ci/run`` with an empty HOME, on this machine's 8 cores, each timed whole by ``/usr/bin/time -v``: before any lever (commit 8d3beb2), with the levers on the benches, the faults and the extraction (2ca9c99), and with KLU as well (bca23d4). All three ended with SIGNOFF OPEN, whose open items are the two ring LVS rows of the pending list. In the last run two tests of ``tests/test_veriloga_block.py`` failed because a test before them had left the build folder of ``galena_tank.paths`` pointing at its own temporary folder. ``tests/conftest.py`` now resets it for every test, and the whole suite then passed (1,135 tests).

.. list-table:: CPU seconds of each step of ``bash .ci/run`` on a clean clone
   :header-rows: 1

   * - Step
     - 8d3beb2
     - 2ca9c99
     - bca23d4
   * - install (venv and pip)
     - 24.2
     - 23.0
     - 26.3
   * - ``make all``: layouts, netlists, spiral model, extractions, LEF, symbol
     - 45.1
     - 47.1
     - 46.4
   * - ``make veriloga``: frequency tables and the Verilog-A model
     - 807.3
     - 607.2
     - 621.9
   * - pytest
     - 150.2
     - 146.5
     - 134.8
   * - ``make checks``
     - 9.9
     - 10.1
     - 9.7
   * - ``make calibrate``
     - 55.0
     - 37.3
     - 35.8
   * - ``signoff run``
     - 3,648.0
     - 2,366.0
     - 1,867.3
   * - ``make datasheet``
     - 2.2
     - 2.1
     - 2.8
   * - whole run
     - 4,741.9
     - 3,239.3
     - 2,744.9
   * - wall time on 8 cores
     - 30 min 14 s
     - 22 min 59.6 s
     - 18 min 58 s
   * - lcvco's share (all but install, build and pytest)
     - 4,522.4
     - 3,022.7
     - 2,537.5

Every CPU figure in these notes was measured on one host, the developers' (8 virtual cores of an AMD EPYC, ngspice 45), unless it names another. The same work can take a third more CPU elsewhere (Two cores and a slower host, below), so a figure here is a figure of this host. The last run's share for lcvco is 2,537.5 CPU s, against the 1,500 that the plan now gives it.

signoff's step is split below by running each bench alone over every corner and sample, as the sign-off runs it, in the clone of the last run (``signoff sim signoff/lcvco.toml BENCH -j 4``, each under ``/usr/bin/time``), and the checks with ``signoff run signoff/lcvco.toml --only lock,drc,lvs,pex,lef``. The faults are what is left of the whole step, so that row also holds signoff's own work.

.. list-table:: signoff's step of the run of bca23d4, CPU seconds
   :header-rows: 1

   * - Part
     - Runs
     - CPU (s)
   * - tuning
     - 7 corners and 30 samples at tt, 32 points each
     - 959.0
   * - start-up
     - 7 corners and 30 samples each at ss_hot and ss_cold
     - 241.9
   * - phase noise
     - one ``.noise`` run and one 1,040 ns transient at tt
     - 249.1
   * - spiral
     - 7 corners, one AC run each
     - 3.9
   * - lock, DRC, LVS, pex, LEF
     -
     - 31.1
   * - faults and the rest (by difference)
     - 4 faults, each with its build
     - 382.3

Levers
~~~~~~

Each lever was held to a tolerance stated before it was tried: frequencies within 0.05%, swing within 1%, current within 0.5%, start-up time within 2% and phase noise within 0.5 dB.

* Each tuning point stops on the time point after its eleventh rising crossing rather than at 8.5 ns (the block notes, Tuning). The figures and every measured crossing are identical, and a tuning run costs 19% less.
* A start-up run whose envelope, under 400 mV, has fallen by more than 10% at three checks running ends at 45 ns (the block notes, Start-up). A live start is never cut, so no figure of the sign-off moves. Under the fault ``pair_width_cut`` each of the 7 runs now ends at 45 ns instead of 255 ns.
* Each fault's build remakes only the cells its patch touches (``make spiral-pex CELLS=spiral`` or ``make merged CELLS='...'``) on top of the copied build. ``signoff run signoff/lcvco.toml --only faults`` caught all four.
* The bias chains of the merged extraction become three devices each (Bias chains, above).
* ``options = "klu"`` in signoff's ``[spice]``. KLU printed the tuning figures at tt (every point of ``tune.txt``), the start-up figures at ss_hot, the phase noise at tt (-119.771 dBc/Hz) and the spiral's Q at ss_hot exactly as the sparse solver did, in 14% less CPU on a tuning run and 20% less on the phase-noise run. ngspice has no ``.noise`` under KLU, so the phase-noise command's ``.noise`` deck sets ``.option sparse`` again.

* Each tuning point reads 8 cycles after 2 ns instead of 10, and stops at its ninth rising crossing (Run length of a tuning point, below). Every frequency moved by at most +0.019%, and a tuning run costs 12.6% less.

Tried and not kept:

* One rppd for a whole bias chain, and two for it, moved f_max by up to -0.61% and -0.15% (Bias chains, above).
* Shorter ramps for the frequency tables. The ramp study (the calibration notes, Frequency tables) picked none, because even the present 30 ns ramp misses its rule at ff_cold, and KLU moved 6 points of the ff_cold table by up to 0.007%, so the tables keep the sparse solver. Run again at every corner of the specification (``ramp_study --jobs 6 --ramps 30 20 15 --holds 4 --corners tt ss_hot ss_cold ff_hot ff_cold sf fs``, 2,233 CPU s), a 20 ns ramp would save about 30% of each table run, but its table moves by up to -0.103% against the 30 ns table (fs, code 12, at the first step of 12.5 mV) and a 15 ns ramp by up to -0.128% (ff_hot), both past the 0.05% that holds for frequencies.
* The sum of parallel capacitors. Magic and the bias chain merge leave 3,037 capacitors on 2,286 pairs of nodes in ``lcvco``. A probe on a copy of signoff's tt tuning deck, not committed, with each pair's capacitors summed into one, ran a 6.5 ns point in 2% to 5% less time, about the spread between two runs of the same deck, so it was not added.
* The operating point before each tuning point. The same probe timed it at 13 ms against about 0.9 s for the 6.5 ns transient, so a tuning run spends under 2% there.
* A shorter phase-noise transient was not tried. The figure's spread between runs of different sources is about 0.4 dB at 2,430 cycles (the phase-noise notes), and it grows as the run shortens, against a tolerance of 0.5 dB.

The figures of every row at every corner before and after, from the two runs' ``spec/values.csv``, are below. Every figure holds its tolerance. The code overlap, a share of a range of about 130 MHz, moved by up to 0.22 points (0.39%) while the frequencies behind it moved by at most 0.024%. The phase noise moved by 0.03 dB. The mismatch samples draw their devices' variation in the order of the devices, and the merged extraction has fewer rppd devices, so samples of the same number are not the same draw. Their worst figures went from 65.673% to 65.766% for the overlap (30 samples), and code_spread from 0.000726 to 0.000729.

The start-up rows are not from those two runs. The bench then took the start-up time at the first half-cycle peak that reached 90% of the final envelope, so its figure moved in half periods, about 3% at 8 ns, and ff_hot moved by -3.06% (7.852 ns to 7.612 ns) where the envelope itself had moved by under 1%. The post script now interpolates between the two peaks that straddle 90% (the block notes, Start-up). We built both commits again (``make all`` in a work tree of each) and ran ``signoff sim signoff/lcvco.toml startup -j 3`` on each build with the new post script. The old rule, applied to the same waveforms, gives the earlier figures to the last digit, so the runs are the same. With the new figure the largest change is -0.78% at ff_hot, and the worst of the 60 mismatch samples went from 11.132 ns to 11.220 ns (+0.79%).

.. csv-table:: Each row at each corner, before the levers (clean-clone run of 8d3beb2) and after them (clean-clone run of bca23d4), start-up time from the runs of both builds with the interpolated figure
   :header: "Row", "Corner", "Before", "After", "Change", "Tolerance"

   "band_low", "tt", "2.01151", "2.01152", "+0.000%", "0.05%"
   "band_low", "ss_hot", "1.98451", "1.98451", "+0.000%", "0.05%"
   "band_low", "ss_cold", "1.98083", "1.98083", "+0.000%", "0.05%"
   "band_low", "ff_hot", "2.0374", "2.03742", "+0.001%", "0.05%"
   "band_low", "ff_cold", "2.02762", "2.02765", "+0.001%", "0.05%"
   "band_low", "sf", "2.0157", "2.01571", "+0.000%", "0.05%"
   "band_low", "fs", "2.00702", "2.00702", "+0.000%", "0.05%"
   "band_high", "tt", "2.81875", "2.81904", "+0.010%", "0.05%"
   "band_high", "ss_hot", "2.8673", "2.86767", "+0.013%", "0.05%"
   "band_high", "ss_cold", "2.84773", "2.84841", "+0.024%", "0.05%"
   "band_high", "ff_hot", "2.77276", "2.77269", "-0.003%", "0.05%"
   "band_high", "ff_cold", "2.75798", "2.75775", "-0.008%", "0.05%"
   "band_high", "sf", "2.82003", "2.82044", "+0.015%", "0.05%"
   "band_high", "fs", "2.81669", "2.81668", "-0.000%", "0.05%"
   "code_overlap", "tt", "66.018", "66.176", "+0.239%", "none stated"
   "code_overlap", "ss_hot", "63.175", "63.279", "+0.165%", "none stated"
   "code_overlap", "ss_cold", "56.903", "57.124", "+0.388%", "none stated"
   "code_overlap", "ff_hot", "73.334", "73.386", "+0.071%", "none stated"
   "code_overlap", "ff_cold", "69.985", "70.092", "+0.153%", "none stated"
   "code_overlap", "sf", "65.351", "65.503", "+0.233%", "none stated"
   "code_overlap", "fs", "66.729", "66.863", "+0.201%", "none stated"
   "core_current", "tt", "1.59378", "1.59386", "+0.005%", "0.5%"
   "core_current", "ss_hot", "1.43473", "1.43479", "+0.004%", "0.5%"
   "core_current", "ss_cold", "1.25121", "1.25124", "+0.002%", "0.5%"
   "core_current", "ff_hot", "1.99842", "1.99854", "+0.006%", "0.5%"
   "core_current", "ff_cold", "1.78695", "1.78702", "+0.004%", "0.5%"
   "core_current", "sf", "1.54256", "1.54263", "+0.005%", "0.5%"
   "core_current", "fs", "1.64399", "1.64401", "+0.001%", "0.5%"
   "swing", "tt", "926.127", "926.213", "+0.009%", "1%"
   "swing", "ss_hot", "739.725", "739.722", "-0.000%", "1%"
   "swing", "ss_cold", "942.761", "942.758", "-0.000%", "1%"
   "swing", "ff_hot", "863.242", "863.324", "+0.009%", "1%"
   "swing", "ff_cold", "1074.13", "1074.12", "-0.001%", "1%"
   "swing", "sf", "895.317", "895.384", "+0.007%", "1%"
   "swing", "fs", "956.389", "956.401", "+0.001%", "1%"
   "startup_time", "tt", "8.157", "8.155", "-0.025%", "2%"
   "startup_time", "ss_hot", "10.942", "10.938", "-0.037%", "2%"
   "startup_time", "ss_cold", "9.893", "9.893", "+0.000%", "2%"
   "startup_time", "ff_hot", "7.653", "7.593", "-0.784%", "2%"
   "startup_time", "ff_cold", "6.741", "6.742", "+0.015%", "2%"
   "startup_time", "sf", "8.423", "8.418", "-0.059%", "2%"
   "startup_time", "fs", "7.918", "7.916", "-0.025%", "2%"
   "spiral_q", "tt", "14.4217", "14.4217", "+0.000%", "none stated"
   "spiral_q", "ss_hot", "11.803", "11.803", "+0.000%", "none stated"
   "spiral_q", "ss_cold", "17.1273", "17.1273", "+0.000%", "none stated"
   "spiral_q", "ff_hot", "11.803", "11.803", "+0.000%", "none stated"
   "spiral_q", "ff_cold", "17.1273", "17.1273", "+0.000%", "none stated"
   "spiral_q", "sf", "14.4217", "14.4217", "+0.000%", "none stated"
   "spiral_q", "fs", "14.4217", "14.4217", "+0.000%", "none stated"
   "phase_noise", "tt", "-119.801", "-119.771", "+0.03 dB", "0.5 dB"

Run length of a tuning point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tuning bench kicks each point to about 0.5 V, and the tank's amplitude and frequency then settle over several nanoseconds. The window study (``.venv/bin/python -m galena_tank.lcvco.window_study --jobs 6``, a step of ``make characterise``) runs every tuning point at every corner of the specification to 16 ns on our merged extraction and reads each window against the bench's former reading of 10 cycles after 2 ns. A window is kept where no point moves by more than 0.05%, the tolerance for frequencies stated above. Its run on commit f849c3b with this change in the tree (586 CPU s) gave:

.. list-table:: Worst change of a point's frequency against 10 cycles after 2 ns, over the seven corners
   :header-rows: 1

   * - Window
     - Run at 2.4 GHz
     - Worst
     - Where
   * - 6 cycles after 1.5 ns
     - 4.21 ns
     - +0.167%
     - ff_cold
   * - 10 cycles after 1.5 ns
     - 5.88 ns
     - +0.063%
     - ff_cold
   * - 6 cycles after 2 ns
     - 4.71 ns
     - +0.069%
     - ff_cold
   * - 7 cycles after 2 ns
     - 5.12 ns
     - +0.047%
     - ff_cold
   * - 8 cycles after 2 ns
     - 5.54 ns
     - +0.029%
     - ff_cold

Every worst case is code 15 at 1.2 V, where the tank is largest and settles slowest. Seven cycles are kept by the study but leave only 0.003% at ff_cold, with the mismatch samples not in the study, so the bench reads 8. The bench's former reading itself lies 0.03% to 0.13% above the settled tank (12 cycles after 9 ns), because the frequency is still falling after the kick. That is the bias of every tuning figure since the bench was written, and a reading that settles better would move the figures by more than their tolerance, so the 2 ns start stays.

``signoff sim signoff/lcvco.toml tune -j 6`` over every corner and the 30 samples on a build of f849c3b took 1,003.4 CPU s with 8 cycles, against 1,147.7 CPU s for the deck of bca23d4 on the same build under the same load. The mean run of a point at tt fell from 6.55 ns to 5.69 ns. The old deck printed every figure of the pinned run of 32e9ae6 exactly, and the new one moved the frequencies by -0.002% to +0.019% (band_low at sf), the code overlap by -0.008% to +0.074% of its value (ff_cold) and code_spread by -0.24%.

Two cores and a slower host
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The same commit 32e9ae6 was run from a clean clone with an empty HOME on another host. It took 3,663 CPU s (3,584 user, 79 system) and 24 min 52 s of wall time on 8 cores, against 2,665 CPU s on this host. Every step grew. The table is as measured on that host, beside this host's run of bca23d4, which has the same netlists and benches.

.. list-table:: CPU seconds of each step on two hosts
   :header-rows: 1

   * - Step
     - bca23d4, this host
     - 32e9ae6, another host
     - Ratio
   * - install
     - 26.3
     - 22.8
     - 0.87
   * - ``make all``
     - 46.4
     - 57.3
     - 1.23
   * - ``make veriloga``
     - 621.9
     - 856.6
     - 1.38
   * - pytest
     - 134.8
     - 199.7
     - 1.48
   * - ``make checks``
     - 9.7
     - 18.7
     - 1.93
   * - ``make calibrate``
     - 35.8
     - 58.7
     - 1.64
   * - ``signoff run``
     - 1,867.3
     - 2,444.6
     - 1.31
   * - whole run
     - 2,744.9
     - 3,663
     - 1.33

CI may also get only two cores. We ran ``bash .ci/run`` on a clean clone of 32e9ae6 with an empty HOME, pinned to two cores of this host (``HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run``). It ended with exit 0, 1,135 tests passed and SIGNOFF OPEN, whose open items are the two ring LVS rows, after 35 min 18 s of wall time. The other six cores were busy with the studies below (start-up rows, run length, ramps) for most of that run, so its CPU figures are high by an amount we did not measure.

.. list-table:: CPU seconds of each step, and the wall time
   :header-rows: 1

   * - Step
     - bca23d4, 8 cores
     - 32e9ae6, 2 cores
   * - install
     - 26.3
     - 24.1
   * - ``make all``
     - 46.4
     - 55.7
   * - ``make veriloga``
     - 621.9
     - 918.7
   * - pytest
     - 134.8
     - 180.7
   * - ``make checks``
     - 9.7
     - 14.8
   * - ``make calibrate``
     - 35.8
     - 46.4
   * - ``signoff run``
     - 1,867.3
     - 2,134.3
   * - ``make datasheet``
     - 2.8
     - 2.5
   * - whole run
     - 2,744.9
     - 3,377.2
   * - wall time
     - 18 min 58 s
     - 35 min 18 s
   * - lcvco's share (all but install, build and pytest)
     - 2,537.5
     - 3,116.7

The wall time on two cores is 0.63 of the CPU time, because the tables, the calibration and the sign-off run two simulations at a time while the build and pytest run one.

The plan's budget for four blocks is set on this host with room for a host 1.35 times slower. The whole run of four blocks must end within 44 minutes pinned to two cores, which is about 4,300 CPU s, with 600 for the install, build and pytest and 1,500 for lcvco. The first part is met (260.5 CPU s in the pinned run). lcvco's share is 2,537.5 CPU s in the last 8-core run and 3,116.7 in the pinned one, against 1,500, so ``plan:budget:ci_four_blocks`` stays on the pending list with its figure.

The last pinned run was made on a third host (8 cores of an AMD EPYC at 2.0 GHz) with nothing else of ours running beside it. It ran ``bash .ci/run`` on a clean clone of ffa5304 with an empty HOME, pinned to two cores (``taskset -c 0,1``), and ended with exit 0, 1,337 tests passed and SIGNOFF OPEN, whose open items are the two ring LVS rows. It took 10,332.8 CPU s (10,194.5 user, 138.3 system) and 1 h 44 min 4 s of wall time. Most of its work is the same as in the run of 32e9ae6, apart from the spiral model, the strapped spiral cell and the 8-cycle tuning window. ``make veriloga`` runs the same decks on nearly the same netlists, and it took 2.93 times the CPU, so this host is about three times slower than the developers'. Its figures are therefore not set against the plan's budget, which is set on the developers' host.

.. list-table:: CPU seconds of each step pinned to two cores, on two hosts
   :header-rows: 1

   * - Step
     - 32e9ae6, developers' host
     - ffa5304, third host
     - Ratio
   * - install
     - 24.1
     - 67.2
     - 2.79
   * - ``make all``
     - 55.7
     - 83.0
     - 1.49
   * - ``make veriloga``
     - 918.7
     - 2,692.3
     - 2.93
   * - pytest
     - 180.7
     - 539.6
     - 2.99
   * - ``make checks``
     - 14.8
     - 53.7
     - 3.63
   * - ``make calibrate``
     - 46.4
     - 157.0
     - 3.38
   * - ``signoff run``
     - 2,134.3
     - 6,732.1
     - 3.15
   * - ``make datasheet``
     - 2.5
     - 7.8
     - 3.14
   * - wall time
     - 35 min 18 s
     - 1 h 44 min 4 s
     -
   * - lcvco's share (all but install, build and pytest)
     - 3,116.7
     - 9,642.9
     - 3.09

``make all`` grew least, because it now builds the spiral model in about a second (Speed and reach, in the spiral notes), where the old model spent some 30 s of dense solves on each temperature it was asked for on this host.

The two-row floorplan and the re-centred band (commit 39892fc) were run the same way on a clean clone with an empty HOME on 2026-12-25, on all 8 cores of a host of the same kind (an AMD EPYC) rather than pinned, with nothing else of ours running beside it. The run ended with exit 0, 1,346 tests passed and SIGNOFF OPEN, whose open items are the two ring LVS rows. It took 6,015.3 CPU s (5,946.6 user, 68.6 system) and 37 min 4 s of wall time by ``/usr/bin/time -v``.

.. list-table:: CPU seconds of each step, clean clone of 39892fc, 8 cores
   :header-rows: 1

   * - Step
     - CPU (s)
   * - install
     - 35.7
   * - ``make all``
     - 49.6
   * - ``make veriloga``
     - 1,235.2
   * - pytest
     - 294.0
   * - ``make checks``
     - 30.3
   * - ``make calibrate``
     - 76.2
   * - ``signoff run``
     - 4,290.5
   * - ``make datasheet``
     - 3.8
   * - lcvco's share (all but install, build and pytest)
     - 5,636.0

Against the pinned run of ffa5304 above, ``make veriloga`` took 0.46 times the CPU and ``signoff run`` 0.64 times, so the two hosts differ by more than the layout does, and these figures are not set against the developers' host either. The layout adds no simulation, since the bank's devices and the benches are the same in number.

What is left of lcvco's share
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan's 1,500 CPU s for lcvco is out of reach with the specification's corners and samples and the tolerances above. Split as in the run of bca23d4 (signoff's step above, and the steps of the first table), lcvco's 2,537.5 CPU s are 621.9 of frequency tables, 35.8 of calibration, 12.5 of our checks and the datasheet, and 1,867.3 of sign-off. Of that, tuning took 959.0, start-up 241.9, phase noise 249.1, DRC, LVS, extraction and LEF 35.0, and the faults and signoff's own work 382.3. The 8-cycle reading cuts tuning by 12.6%, about 120 CPU s, which brings the share to about 2,420 by that split. No clean-clone run of that commit on the developers' host was made, so 2,420 is an estimate and the measured best stays 2,537.5.

Each part is held where it is by a study or by the specification:

* The tables and the calibration take the 30 ns ramp, because the ramp study found no shorter one within 0.05% at every corner.
* Tuning runs 7 corners and 30 samples of 32 points, as the specification names them, each at the shortest window that the window study keeps within 0.05%.
* Start-up runs 7 corners and 30 samples at each slow corner, as the specification names them, each to the point where its envelope has settled.
* The phase-noise transient is as long as its 0.4 dB spread between runs allows against a tolerance of 0.5 dB.

Even if the faults and the phase-noise run cost nothing, the rest would still be about 1,790 CPU s, over 1,500. The row ``plan:budget:ci_four_blocks`` therefore stays on the pending list with the measured figure.

ringvco
~~~~~~~

``ringvco`` is signed off on signoff's own extraction, because our merged extraction reads its frequencies about 6% off (the ringvco notes, Extraction). That netlist keeps every finger a device of its own, 457 devices against about 110 merged, and one tuning run of 32 points costs about 125 CPU s, against 25 CPU s for the same bench on the schematic. The whole ``signoff run signoff/ringvco.toml -j 7`` on commit 615b561 took 31,507 CPU s for its DRC, LVS, extraction, tuning, start-up and phase noise, read by ``/usr/bin/time -v``, and 1 h 39 min of wall time. Its phase-noise command alone took about 2,000 CPU s (``signoff sim signoff/ringvco.toml pnoise --corner tt --samples 0`` on the same commit). The start-up bench runs 7 corners and 30 samples at each slow corner, and each run starts the ring, runs code 0 for the current and steps through all 32 settings for the swing, about 490 ns of simulated time in all. On commit f8e4b7a it took 26,435 CPU s alone (``signoff sim signoff/ringvco.toml startup -j 7``), about 395 CPU s a run, against about 80 CPU s before the swing run was added. That is about 45 times the plan's 700 CPU s for the block.

CI therefore runs only the ring's lock, DRC, LVS and extraction groups and our own layout checks (``make check``). The ring's rows were met in the run outside CI (the ringvco notes, Sign-off), and ``plan:budget:ci_four_blocks`` records that CI does not run them. The levers we know of are a merged extraction that agrees with signoff's within the plan's tolerances, which would cut each run about five times, tuning points that start from the oscillating state of the previous point instead of a fresh operating point and kick, and a start-up bench that reads the code-0 current from a shorter second run. Most of the start-up bench is now its swing run, whose length is set by how slowly the ring's swing settles after a code step (the ringvco notes, Sign-off).
