ringvco
=======

``ringvco`` is a differential ring VCO for the same band as ``lcvco``, built from the same primitives and with the same ports and 20 fF loads. Three identical stages sit in a ring, each driving the next, and the last stage's outputs come back to the first crossed, which gives the ring its one inversion. Each stage is an NMOS differential pair on rppd loads, with a narrow cross-coupled PMOS pair across its outputs for gain and sharper edges, an NMOS varactor pair on its outputs, and a tail from a common-centroid mirror of its own. The bank code B0 to B3 picks the band by switching binary slices of load conductance and tail current together, and VTUNE tunes within the band. The design file is ``design/ringvco.yaml`` and everything is built into ``build/ringvco`` by ``make ringvco``. Below the top cell ``ringvco``, each cell's name is its generator's name led by ``ringvco_`` (``ringvco_ring_stage``, ``ringvco_pair_n``, ``ringvco_varactor_ring``), so that one library holds the ring's cells beside ``lcvco``'s.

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
     - high enables the reference and so every tail
   * - VTUNE
     - input
     - varactor control, 0 to 1.2 V, a higher voltage gives a higher frequency
   * - B0 to B3
     - input
     - band code, B3 is the MSB, a set bit switches its slice off
   * - OUTP, OUTN
     - output
     - the last stage's outputs, each loaded by 20 fF in every bench

Stage
-----

A stage's frequency is set by how fast its tail current charges the output nodes through the swing that the loads allow. With the swing held at I R, the stage delay goes as R C, so the frequency follows the load conductance at a fixed capacitance. The band code therefore switches load conductance and tail current in the same binary steps. Each side has a fixed rppd to VDD that is always on and four slices, each an rppd with a PMOS switch at its VDD end, whose conductances are 1, 2, 4 and 8 times the smallest. The tail mirror has 12 fixed units and slices of 1, 2, 4 and 8 units, whose gates the bias cell ties to BIAS or pulls to VSS. A set bit turns its PMOS switch off and pulls its slice gates to VSS, so code 0 has every slice on and is the fastest code and the one that draws most, and code 15 is the slowest. An off load slice leaves only its resistor on the output, because the switch sits at the VDD end.

.. list-table:: Devices of one stage and of the bias cell (``design/ringvco.yaml``)
   :header-rows: 1

   * - Device
     - Cell
     - Size
   * - input pair, sg13_lv_nmos
     - ``pair_n``, ``wiring: differential``
     - 2 fingers of 5 um each device, L = 0.13 um
   * - cross-coupled pair, sg13_lv_pmos
     - ``pair_p``
     - 2 fingers of 2 um each device, L = 0.13 um
   * - varactors, sg13_lv_nmos
     - ``varactor``
     - 6 fingers of 1 um each, L = 0.5 um, gates on the outputs
   * - fixed loads, rppd
     - ``load``
     - 0.5 um by 5.1 um, about 2.65 kohm each
   * - load slices, rppd with a PMOS switch
     - ``load``
     - 0.5 um by 41.6 um divided by 2^j, switches of 2^j fingers of 0.5 um
   * - tail mirror, sg13_lv_nmos
     - ``tail_mirror``, ``reference: false``
     - units of 2 fingers of 2 um at L = 0.5 um: 12 fixed, 2 diode, slices of 1, 2, 4 and 8
   * - reference, rppd
     - ``bias``
     - 1 um by 9.6 um from the EN switch to BIAS
   * - EN switch, sg13_lv_pmos
     - ``bias``
     - 4 fingers of 4 um, L = 0.13 um

The diode units sit in each stage's own mirror, placed about the middle of its common-centroid row, so the three stages' diodes share the reference current. The bias cell holds the reference resistor, the EN switch, inverter and pulldown as ``lcvco``'s tail mirror does, and for each bit an inverter, a pass switch from BIAS to the slice gate line and a pulldown.

First probe
-----------

The plan asked for the top of the band to be shown at ss_hot, with the varactors at their minimum and every slice device in place, before the slices were sized. ``tests/cases/ring/probe.py`` writes the rings itself, apart from the design file and the netlister, and runs each from a small kick for 14 ns. The devices-only ring is the plan's first probe (800 ohm loads, no varactor and no slices). The first rings carry the sizes of the first layout, at four and at three stages. "Wiring" adds 30 fF to ground on each stage output and 10 fF from OUTP to OUTN, about what signoff's extraction of the first layout found (Extraction below). The final ring has the sizes of ``design/ringvco.yaml`` with that wiring.

.. list-table:: First probe (``PDK=ihp-sg13g2 .venv/bin/python tests/cases/ring/probe.py OUT 2``, run on the tree of this change; n/a is a frequency under 0.88 GHz, which the probe's window cannot read)
   :header-rows: 1

   * - Ring
     - Corner
     - Code, VTUNE (V)
     - Frequency (GHz)
     - Swing (mV)
     - Supply current (mA)
   * - devices only
     - tt
     - no slices, no varactor
     - 4.681
     - 348
     - 2.15
   * - devices only
     - ss_hot
     - no slices, no varactor
     - 4.382
     - 292
     - 1.93
   * - first, 4 stages
     - tt
     - 0, 1.2
     - 4.037
     - 531
     - 2.76
   * - first, 4 stages
     - tt
     - 15, 0
     - 1.544
     - 538
     - 1.39
   * - first, 4 stages
     - ss_hot
     - 0, 1.2
     - 3.626
     - 516
     - 2.46
   * - first, 4 stages
     - ss_hot
     - 15, 0
     - 1.414
     - 524
     - 1.24
   * - first, 4 stages
     - ss_cold
     - 0, 1.2
     - 3.726
     - 464
     - 2.21
   * - first, 4 stages
     - ss_cold
     - 15, 0
     - 1.450
     - 448
     - 1.11
   * - first, 4 stages
     - ff_hot
     - 0, 1.2
     - 4.327
     - 581
     - 3.44
   * - first, 4 stages
     - ff_hot
     - 15, 0
     - 1.660
     - 608
     - 1.73
   * - first, 4 stages
     - ff_cold
     - 0, 1.2
     - 4.420
     - 552
     - 3.19
   * - first, 4 stages
     - ff_cold
     - 15, 0
     - 1.657
     - 573
     - 1.60
   * - first, 3 stages
     - tt
     - 0, 1.2
     - 6.459
     - 449
     - 2.52
   * - first, 3 stages
     - tt
     - 15, 0
     - 2.542
     - 467
     - 1.28
   * - first, 3 stages
     - ss_hot
     - 0, 1.2
     - 5.821
     - 397
     - 2.21
   * - first, 3 stages
     - ss_hot
     - 15, 0
     - 2.338
     - 440
     - 1.14
   * - first, 3 stages
     - ss_cold
     - 0, 1.2
     - 6.129
     - 380
     - 2.02
   * - first, 3 stages
     - ss_cold
     - 15, 0
     - 2.507
     - 360
     - 1.02
   * - first, 3 stages
     - ff_hot
     - 0, 1.2
     - 6.590
     - 520
     - 3.13
   * - first, 3 stages
     - ff_hot
     - 15, 0
     - 2.580
     - 576
     - 1.60
   * - first, 3 stages
     - ff_cold
     - 0, 1.2
     - 6.978
     - 495
     - 2.93
   * - first, 3 stages
     - ff_cold
     - 15, 0
     - 2.662
     - 527
     - 1.48
   * - first, 4 stages, wiring
     - tt
     - 0, 1.2
     - 2.090
     - 484
     - 2.75
   * - first, 4 stages, wiring
     - tt
     - 15, 0
     - n/a
     - 511
     - 1.38
   * - first, 4 stages, wiring
     - ss_hot
     - 0, 1.2
     - 1.841
     - 477
     - 2.45
   * - first, 4 stages, wiring
     - ss_hot
     - 15, 0
     - n/a
     - 501
     - 1.23
   * - first, 4 stages, wiring
     - ss_cold
     - 0, 1.2
     - 1.934
     - 419
     - 2.20
   * - first, 4 stages, wiring
     - ss_cold
     - 15, 0
     - 0.817
     - 422
     - 1.11
   * - first, 4 stages, wiring
     - ff_hot
     - 0, 1.2
     - 2.205
     - 556
     - 3.44
   * - first, 4 stages, wiring
     - ff_hot
     - 15, 0
     - 0.903
     - 608
     - 1.73
   * - first, 4 stages, wiring
     - ff_cold
     - 0, 1.2
     - 2.326
     - 504
     - 3.17
   * - first, 4 stages, wiring
     - ff_cold
     - 15, 0
     - 0.935
     - 548
     - 1.59
   * - final, 3 stages, wiring
     - tt
     - 0, 1.2
     - 2.633
     - 747
     - 3.24
   * - final, 3 stages, wiring
     - tt
     - 15, 0
     - n/a
     - 920
     - 1.72
   * - final, 3 stages, wiring
     - ss_hot
     - 0, 1.2
     - 2.318
     - 692
     - 2.75
   * - final, 3 stages, wiring
     - ss_hot
     - 15, 0
     - n/a
     - 878
     - 1.49
   * - final, 3 stages, wiring
     - ss_cold
     - 0, 1.2
     - 2.470
     - 640
     - 2.65
   * - final, 3 stages, wiring
     - ss_cold
     - 15, 0
     - 0.785
     - 837
     - 1.40
   * - final, 3 stages, wiring
     - ff_hot
     - 0, 1.2
     - 2.919
     - 754
     - 3.85
   * - final, 3 stages, wiring
     - ff_hot
     - 15, 0
     - 0.935
     - 928
     - 2.08
   * - final, 3 stages, wiring
     - ff_cold
     - 0, 1.2
     - 2.974
     - 786
     - 3.82
   * - final, 3 stages, wiring
     - ff_cold
     - 15, 0
     - 0.920
     - 963
     - 2.00

On devices alone four stages reach the top of the band with room to spare (3.63 GHz at ss_hot at code 0 with VTUNE at 1.2 V), and that is how the first layout was drawn. Three stages of the same sizes run faster, but their swing falls under 400 mV at ss_cold. With the wiring of the first layout both rings lose most of their speed, four stages to 1.84 GHz at ss_hot. The final three-stage ring reads 2.32 GHz there with that wiring, which is still under the row. Its own layout carries less wiring than the first one did, and signoff's extraction of it gives 2.91 GHz (Sign-off). Note that the probe's swing is higher than the sign-off bench's at code 15 (837 mV against 619 mV at ss_cold), and this difference was not traced.

Extraction
----------

The first layout had four stages in a row with the ring's lines of each stage's OUTP and OUTN side by side on Metal4. signoff's extraction of it (``signoff run signoff/ringvco.toml --only drc,lvs,pex`` on the build of commit 7e11201) put 34 to 67 fF of wiring on each stage output, and 13 to 26 fF of it between a stage's OUTP and OUTN, where the differential swing counts it twice. At tt the top of the band fell from 4.04 GHz in the first probe to 1.93 GHz (``signoff sim signoff/ringvco.toml tune --corner tt`` on the same build), far under the 2.7 GHz row, and no trade of load against current within the 4 mA row could win it back. Five changes brought the band back. The last three were found on three-stage builds that were not committed, whose runs are quoted here:

- the P lines of the channel were put above the VTUNE line and the N lines below it, so no stage's OUTP line runs beside its OUTN line, and each riser stops at the highest line it can meet. The coupling between a stage's outputs fell to 2.7 to 3.2 fF;
- three stages instead of four, with the same total current shared among them, so each stage's tail current is larger (a 10.6 um reference instead of 15 um, since shortened to 9.6 um) and the ring has a third fewer delays and lines;
- six varactor fingers instead of two, because with the wiring the two-finger varactor tuned only 11% at tt while the largest code steps were 10%, and adjacent codes no longer overlapped (-5.4% at tt, -9.2% at ss_hot);
- a fixed load of 5.1 um instead of 4.0 um, because with a 3.9 um load the swing at code 15 was 322 mV at ss_cold;
- slices of 41.6 um instead of 40 um, with the shorter reference, which brought the swing at code 0 at ss_cold from 387 mV to 425 mV and kept the current at ff_hot under 3.6 mA.

The block is signed off on signoff's own extraction (Magic, every finger a device of its own, 457 devices and about 1,020 fF of wiring). Our merged extraction, which writes parallel fingers as one device, does not agree with it closely enough for this block. At tt it read the tuning band 6.3% low with the kit's model working out the diffusion areas, and 6.9% high with Magic's drawn areas summed onto each merged device, against the plan's 1% for frequency. The node capacitance of a ring stage is mostly its own devices and the wiring, so a difference that stays under 1% on ``lcvco``'s 1.9 pF tank shows here. The merged extraction is therefore not used for ``ringvco`` yet.

We traced the difference on a copy of this tree with a trial patch of ``galena_tank.merged``, which is not committed. Three effects add up. signoff writes ``pre_layout=0`` on every transistor of its own netlist, and our merged netlist does not, so the kit's model takes its pre-layout gate overlap, which slows the ring by about 13%. A device written with ng fingers carries 1/ng of the fringe capacitance that the same fingers carry as separate devices, because the kit scales that capacitance by 1/ng, which speeds the ring by about 10%. And our own Magic run reads the layout hierarchically, so it finds 2% less wiring and lumps a net's diffusion onto one finger. Writing each finger group as one finger with a multiplier and Magic's own diffusion, with ``pre_layout=0``, flattening the layout before Magic, and keeping one bar as drawn at each resistor chain's end on a transistor gate brought the tuning bench at tt within 0.26% at the top and 0.17% at the bottom of signoff's extraction, with 141 devices. One tuning run then took 24.7 CPU s of ngspice against 93.8 CPU s on signoff's netlist. That change would also move ``lcvco``'s figures, so it waits for its own issue.

.. list-table:: Wiring capacitance on the stage outputs, signoff's extraction of the final layout
   :header-rows: 1

   * - Node
     - Total (fF)
     - To the other output of the stage (fF)
   * - stage 0 (P0, N0)
     - 31.8, 28.8
     - 2.70
   * - stage 1 (P1, N1)
     - 36.9, 33.8
     - 2.66
   * - stage 2 (OUTP, OUTN)
     - 46.7, 45.2
     - 3.17

Stage 2's outputs carry the line back to stage 0, which runs the length of the block.

Floorplan
---------

The bias cell (``ringvco_bias``) sits at the left of the block and the three stage cells (``ringvco_ring_stage``) to its right in a row, 84 um apart. Inside a stage the tail mirror lies at the bottom, the PMOS pair, the varactors and the NMOS pair sit in a row above it, then comes a channel of nine Metal4 lines, and the load cell is on top. Each device band rises to the channel on a Metal3 riser. The NMOS pair's inputs and its tail leave its bands sideways on Metal2 to risers right of its ring, and the tail drops on Metal3 to the mirror's output band. Each stage joins its own OUTP and OUTN on the outermost lines of the channel. The block's lines take the rest: stage k's outputs to stage k+1's inputs, alternately on two pairs of lines, the last stage's outputs back to the first stage on their own pair, and VTUNE in the middle. The mirrors' slice gate tracks and the loads' bit tracks are joined on Metal2 from stage to stage, and the bit lines reach the bias cell on Metal4 over it. BIAS and the four slice gate lines leave the bias cell's right edge and step down on Metal3 to the first mirror's tracks. VSS runs on Metal1 along the mirrors' rings and VDD on Metal5 over the loads.

The block measures 360.85 um by 68.59 um, which is 24,751 um2 in signoff's area figure (``signoff run signoff/ringvco.toml -j 7`` on commit 615b561), against the 20,000 um2 stretch row. The stage cell is as wide as its load cell (82.25 um), whose switches and resistors are spread out in a row, and a compact load would take the most off the block's width.

Sign-off
--------

Every binding row holds at every corner and sample on signoff's extraction, run outside CI. The figures come from ``signoff run signoff/ringvco.toml -j 7`` on commit 615b561, and those of the start-up bench from ``signoff sim signoff/ringvco.toml startup -j 7`` on commit f8e4b7a, which reads the swing over a longer window than the bench of 615b561 did.

The start-up bench (``bench/ringvco/startup.sp``) makes three runs. The first starts the ring at code 15 with VTUNE = 0 as EN rises and gives the start-up time. The second runs code 0, which draws most, for the core current. The third reads the swing at every code and both ends of VTUNE, and the swing row takes the least of those 32 readings. Its codes follow a Gray sequence from code 0, so one slice moves at each step. Each code holds VTUNE low for 24 ns and then high for 6 ns, and each setting is read over its final 3 ns, which holds a whole cycle down to 0.67 GHz. The ring's swing settles slowly after a code step and within 3 ns after a VTUNE step. At ss_cold, single 45 ns runs from EN at code 3 with VTUNE = 1.2 V, at code 6 with either end of VTUNE and at code 9 with VTUNE = 0 read within 1.4 mV of the stepped run, and at code 3 both read 447.0 mV.

.. list-table:: Rows of the specification, worst case
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - Where
   * - band_low
     - at most 2.2 GHz
     - 1.0912 GHz
     - ff_hot
   * - band_high
     - at least 2.7 GHz
     - 2.8729 GHz
     - ss_hot
   * - code_overlap
     - at least 30%
     - 62.1%
     - ss_cold
   * - code_overlap_mc
     - at least 30%
     - 65.8%
     - tt, sample 14 of 30
   * - core_current
     - at most 4 mA
     - 3.711 mA
     - ff_hot, code 0
   * - swing
     - at least 400 mV
     - 447.0 mV
     - ss_cold, code 3, VTUNE = 1.2 V
   * - startup_time
     - at most 200 ns
     - 3.22 ns
     - ss_cold
   * - startup_time_mc
     - at most 200 ns
     - 3.71 ns
     - ss_hot, sample 14 of 30 (ss_cold at most 3.50 ns)
   * - phase_noise (stretch)
     - at most -85 dBc/Hz
     - -84.994 dBc/Hz, missed
     - tt
   * - area (stretch)
     - at most 20,000 um2
     - 24,751 um2
     - missed

The band is wide. At tt it runs from 1.00 GHz (code 15, VTUNE = 0) to 3.26 GHz (code 0, VTUNE = 1.2 V), and 2.4 GHz lies inside it at every corner. The ring's frequency moves with temperature far more than ``lcvco``'s, so its band code must be chosen again when the temperature moves. A code held from one end of the temperature range to the other can leave 2.4 GHz outside the VTUNE range. The top keeps 6.4% over its row at ss_hot, and the current keeps 7.2% under its row at ff_hot. The swing is least at code 3 with VTUNE = 1.2 V at every corner. Outside the specification's corners, the crossing of ss and -40 C with bcs resistors and capacitors reads 428.8 mV there. That run is the ss_cold start-up deck of the run of f8e4b7a with the kit's ``res_bcs`` and ``cap_bcs`` sections in place of ``res_wcs`` and ``cap_wcs``, run by ngspice on the same extraction and read by the same post script. Under mismatch, which the swing row does not ask for, the least swing is 430.2 mV (ss_cold, sample 21 of 30). Start-up takes only a few nanoseconds because each stage has gain well over what three stages need.

The phase-noise command runs a 1,040 ns transient on signoff's extraction, which can take longer than signoff's default 30 minutes while the other benches share the machine, so ``signoff/ringvco.toml`` gives it 120 minutes. It reads -84.994 dBc/Hz at 1 MHz at tt, 0.006 dB short of the stretch row. The method is the one of the phase-noise notes, which holds each device group's noise at its operating-point value and leaves out flicker noise. The phase-noise and area rows are missed and stand on the pending list as missed stretch rows.

The binding rows are met and off the pending list, but CI does not run them. The bench runs on signoff's extraction took about 31,500 CPU s, far over the block's line in the plan's budget (cost notes, ringvco), so CI checks the ring's lock, DRC, LVS and extraction and our own layout checks only, and the budget row of the pending list says so.

What is left
------------

The views of ``lcvco`` (LEF, symbol, tables, Verilog-A model and datasheet), the calibration, the second opinions on frequency, swing and current, the crossings study and the second phase-noise method are the next issue's, and their rows stand on the pending list. The rows of this block run outside CI until the merged extraction above is in and the benches are cheaper (cost notes, ringvco). The area row wants a compact load cell. The probe's swing at code 15 is higher than the sign-off bench's, and that was not traced.
