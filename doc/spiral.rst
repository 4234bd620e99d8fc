Spiral inductor
===============

The spiral is a square two-port spiral drawn by ``galena_tank.primitives.spiral`` from the ``spiral`` section of
the design YAML. Each turn starts and ends on the bottom side, where it steps in by one pitch with a short jog, so
both ports leave through the bottom of the IND marker. The outer lead (LA) joins the outer turn's bottom side away
from its corners, and the inner end (LB) is brought out by an underpass that runs straight down under the bottom
sides. Outside the marker both leads are on TopMetal2 with TopMetal2 pins, and a small substrate tie with a Metal1
pin (VSS) sits between them for the inductor's third terminal.

Under the marker we draw only the spiral's metal and vias, the IND pins (27/2) at the marker's bottom edge, the
labels LA and LB (27/25) and the text ``inductor2`` on TEXT (63/0).

=========  ==============================================  ================================================
Stack      Turns                                           Underpass
=========  ==============================================  ================================================
single     TopMetal2                                       TopMetal1, joined by TopVia2 arrays
strapped   TopMetal2 and TopMetal1, TopVia2 arrays along   Metal5 and Metal4, joined to the turns by a
           every segment                                   TopVia2, TopVia1 and Via4 stack
=========  ==============================================  ================================================

In the ``one_piece`` style the turns are one continuous TopMetal2 path. In the ``bridged`` style every turn is its
own TopMetal2 piece. The left side of each inner turn is cut at mid height with a gap of one spacing, and a
TopMetal1 bridge under the cut carries the current across. Each bridge lands on 2 w of line at either end, under
about 98 TopVia2 cuts for the 15 um line.

Deck recognition
----------------

The kit's KLayout LVS deck extracts inductor2 with its general N-terminal extractor. Reading its derivations and
the extractor code gives the rules below. The core is TopMetal2 and TopMetal1 under IND, merged, and a port is an
IND pin on the core that touches the marker's edge, picked by the LA and LB labels.

==========  ===================================================================================================
Parameter   How the deck computes it
==========  ===================================================================================================
w           least interior width of the TopMetal2 under the marker (projection metric)
s           least space between TopMetal2 edges under the marker
nr_r        number of separate TopMetal2 pieces under the marker
d           the core's bounding box edges that touch no port, and no edge that touches a port, summed, minus
            2 (nr_r - 1) s + 2 nr_r w
terminals   LA, LB and the substrate under the marker
==========  ===================================================================================================

Two things follow. A one-piece spiral always reads as one turn, whatever its geometry. And with both ports on the
bottom edge only the top edge survives the diameter rule, so d comes out right only if the outer lead stays off
the spiral's side edges. Our first draft ran the outer lead down the spiral's left edge, which also excludes the
left edge and, through it, the top edge. That draft of the one-piece single spiral read as w = 15u, s = 5u, d = 0u
and nr_r = 1.

Each row below was made from the repository root with the two commands shown under the table, CASE being the row's
name. Every case has the starting geometry (w = 15 um, s = 5 um, inner diameter 90 um, 4 turns) except the probe
row, which has the first probe's geometry (9 um, 5 um, 100 um, 4 turns). Every case was clean in the kit's DRC
deck (``run_drc.py --path=build/study/CASE.gds --topcell=spiral --no_density``, 0 errors, about 10 s a case).

========================  =========  ===========  ===============================  =========================
CASE                      Stack      Underpass    Deck reports (w, s, d, nr_r)     Terminals
========================  =========  ===========  ===============================  =========================
one_piece_single          single     TopMetal1    15u, 5u, 210u, 1                 LA, LB, substrate
one_piece_strapped        strapped   Metal5       no device                        none
bridged_single            single     TopMetal1    15u, 5u, 90u, 4                  LA, LB, substrate
bridged_strapped          strapped   Metal5       no device                        none
one_piece_strapped_tm1    strapped   TopMetal1    15u, 5u, 210u, 1                 LA, LB, substrate
bridged_strapped_tm1      strapped   TopMetal1    15u, 5u, 90u, 4                  LA, LB, substrate
probe_9um (one piece)     single     TopMetal1    9u, 5u, 184u, 1                  LA, LB, substrate
========================  =========  ===========  ===============================  =========================

.. code-block:: sh

   .venv/bin/python tests/cases/spiral/variant.py tests/cases/spiral/CASE.yaml build/study/CASE.gds
   $PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py --layout=build/study/CASE.gds \
       --topcell=spiral --run_dir=build/study/lvs_CASE --net_only

The ``_tm1`` rows take the strapped case's YAML and add ``--underpass TopMetal1`` to the first command, which
draws the underpass on TopMetal1 and cuts the turns' TopMetal1 straps for one spacing either side of it. The probe
row takes ``tests/cases/spiral/probe_9um.yaml``. The deck writes the device into
``build/study/lvs_CASE/CASE_extracted.cir``.

With the Metal5 underpass the LB pin lies on no TopMetal2 or TopMetal1, so the core touches only one port and the
deck extracts nothing, with no message in its log. Our own recognition (``galena_tank.inductor.recognise``) gave
the drawn width, spacing, inner diameter and turns for all seven cases.

The bridged style is read right on both stacks where the underpass is TopMetal1. Its cost is the bridges' series
resistance. By squares, each bridge trades 5 um of TopMetal2 (0.33 square at 11 mohm) for 0.33 square of
TopMetal1 (18 mohm per square) and two arrays of 98 TopVia2 cuts (1.1 ohm each, from the kit's Magic
extraction rules), which is about 25 mohm more. The model's reader finds the 98 cuts under each bridge of
``build/gds/spiral.gds``. A resistor ladder of the same bridge with 30 um landings, where TopMetal1 and TopMetal2
share the current over the landings, gave 17 mohm more than the plain line. That ladder was a probe and is not
kept. The three bridges of the 4-turn spiral therefore add about 50 to 75 mohm to a DC resistance of about 2.1 ohm
(the centre-line sum of the plain spiral in the checks below, 2.115 ohm from 176.5 squares of TopMetal2, 7.2
squares of TopMetal1 underpass and the end arrays), 2.4 to 3.5%, and less of Rs at 2.4 GHz where skin effect
raises the line's share.

We therefore draw ``lcvco``'s spiral in the bridged style on the single stack. The schematic's inductor2 carries
w, s, d and nr_r from the YAML, and LVS compares them.

The strapped spiral is signed off as a cell of its own, ``spiral_strapped``, drawn as the ``bridged_strapped_tm1`` case: the spiral of the design file on the strapped stack, with the underpass on TopMetal1 and the turns' TopMetal1 straps cut for one spacing either side of it, so the turns cross the underpass on TopMetal2 alone. Its schematic is the inductor2 line of ``spiral`` under its own name. ``signoff run signoff/lcvco.toml --only drc,lvs,pex`` on a build of this tree passed its DRC, matched 1 device and 3 ports in LVS (the kit's deck read its inductor2) and took our own extraction with 340.5 fF of wiring. No bench simulates the cell. ``make model`` models it into ``build/model/strapped`` for comparison (Thick metal, below).

The model's reader groups TopMetal2 and TopMetal1 drawn on one footprint into a strapped level. In this cell the two layers also cross each other without a via, at the underpass, so the reader parts them there: the strapped parts, the TopMetal2 of the turns over the crossing and the TopMetal1 underpass become three levels, joined where they share a metal edge. Read whole, the cell would have shorted its turns through the underpass (a first reading gave 7 bars and 0.51 nH).

Comparison against a schematic
------------------------------

The deck names its extracted class ``inductor``, while its netlist reader names a schematic's class after the
model. A CDL with ``L1 LA LB VSS inductor2 w=15u s=5u d=90u nr_r=4`` therefore fails against the bridged single
spiral in ``run_lvs.py --netlist=...`` on the device class alone, and the same line with the model ``inductor``
passes (``tests/cases/spiral/deck_sized.cdl`` and ``deck_sized_class.cdl``). signoff's own comparison takes
inductor2 and inductor as one model, so the schematic keeps the name inductor2. Its LVS of the ``spiral`` cell
runs the kit's deck for the inductor and passes on the bridged spiral. With the one-piece spiral's GDS put in a
build folder's place of ``spiral.gds`` (``signoff run signoff/lcvco.toml --only lvs -D build=FOLDER``), it reports
``1$1 (la lb vss) inductor w=15 s=5 d=210 nr_r=1 m=1`` against ``XL1 (la lb vss) inductor w=15 s=5 d=90 nr_r=4 m=1``.

Model
=====

The spiral is modelled with the equivalent circuit of the inductor paper (Park et al., Section III-C, Fig. 12). Ls and Rs are in series between LA and LB, Cs shunts them, and each port has Cox to a substrate node that reaches ground through Csi in parallel with Rsi. Every element is worked out from the drawn GDS and the kit's stack, so nothing is fitted to measurements.

The reader in ``galena_tank.inductor.segments`` takes the metal under the IND marker, groups layers that are drawn on one footprint into a strapped level, cuts each level into rectangles and follows the conductor from the LA label to the LB label through shared edges and via arrays. The result is a list of bars, each with its level, width, centre line and current direction, and the via joints with their cut counts.

.. list-table::
   :header-rows: 1

   * - Element
     - How it is found
   * - Ls
     - Partial-inductance sum over the bars read from the GDS, leads and underpass included: the self term of each bar plus the mutual term of every parallel pair, signed by current direction (Greenhouse's method with Grover's filament formula and the geometric mean distance of side-by-side tapes). The current-sheet expression is kept as a cross-check.
   * - Rs
     - DC part from our own square count along the path (a right-angle corner counts 0.56 squares) times the sheet resistance, with the metal's temperature coefficient, plus the vias at their kit resistance. The AC factor comes from coupled filaments (below) at each temperature and frequency.
   * - Cs
     - Overlap of the underpass with the turns it crosses, over the oxide between them.
   * - Cox
     - Half the spiral's metal area over the oxide to the silicon, plus half the edge fringe. Each edge carries half of Sakurai and Tamaru's two-edge fringe term, shared down to (2/pi) atan(g / 2h) where a neighbour lies g away, at height h.
   * - Csi, Rsi
     - Half the metal area over a silicon slab of resistivity 50 ohm cm. The slab depth, sqrt(pi A) / 4 for an outer area A (112 um for lcvco), is the depth at which a slab has the spreading resistance of a disc of the same area on a half-space.

The current-sheet expression is Mohan's, L = mu0 n^2 d_avg c1 / 2 (ln(c2 / rho) + c3 rho + c4 rho^2), with c1 = 1.27, c2 = 2.07, c3 = 0.18 and c4 = 0.13 for a square spiral, d_avg the mean of outer and inner diameter and rho the fill ratio.

For the filaments, each bar is split into strips across its width and layers through each metal's thickness, and the counts come from the skin depth of the metal at 2.4 GHz and -40 C, where it conducts best and the skin is thinnest (1.61 um in TopMetal2, 1.69 um in TopMetal1, 1.87 um in Metal5). The strips are spaced as a cosine, so they are narrowest at the edges where skin effect and crowding act, and there are just enough of them for the edge strip to be no wider than a quarter of a skin depth. Their count grows as the square root of the width, 10 for the 15 um line and 17 to 23 for the 42.5 to 82.5 um jog pieces of the drawn spiral, so a wide bar gets wide strips in its middle, where the current is flat. Each metal gets equal layers no thicker than two thirds of its skin depth, which is 3 in TopMetal2, 2 in TopMetal1 and 1 in Metal5 and Metal4. That gives 530 filaments for the plain 4-turn spiral of the checks below (18 bars) and 1,294 for the drawn spiral of ``design/lcvco.yaml`` (38 bars, with its bridges and jogs), as ``tests/cases/model/study.py`` prints them.

The filaments of one bar are in parallel and the bars are in series. Two crossed filaments have no partial inductance, so the filaments along x and those along y form two systems, which are solved apart without approximation. Each system is Z = R + j omega L with L symmetric, and one eigen decomposition of R^-1/2 L R^-1/2 gives the bars' impedance at any frequency from a few small products. A temperature scales each metal's resistance by its own coefficient. The metal with the most filaments in a system sets a common scale, which the decomposition takes as it is, and the others (the TopMetal1 bridges and underpass of the single stack) enter as a low-rank correction through the Woodbury identity, so the one decomposition serves every temperature too. Where the other metals hold more than a third of the filaments, as on strapped turns, a new decomposition is made for each temperature instead. ``tests/test_inductor_filaments.py`` holds both against one dense solve of all filaments to 1e-9. Solving each bar on its own gives skin effect alone, and solving them coupled adds current crowding between turns. The model's Rs uses the coupled result.

On the plain spiral at 2.4 GHz and 27 C the AC factor is 1.3371 with the model's split, 1.3290 (-0.60%) with 6 strips by 2 layers in every bar and 1.3456 (+0.64%) with 20 by 6 (``study.py``). The finer split still raises it, so Rs from the model may read up to about 1% low.

Speed and reach
---------------

The model used to solve the whole filament matrix at 26 frequencies for each temperature it was asked for, and refused more than 1,200 filaments, which stopped a 5-turn single spiral and the strapped 4-turn spiral. ``tests/cases/model/speed.py`` times both codes in one run, each in its own process on one thread, on spirals drawn beforehand. Its run on commit 22b4ae7 gave the table below. lcvco's spiral is the one drawn from ``design/lcvco.yaml``, Q is taken at 2.4 GHz, and the sweep builds 20 plain 4-turn spirals (widths 8 to 20 um, inner diameters 60 to 180 um) with their Q at 27 C. Over the sweep the two codes' Q differ by 0.25% at most. A model of lcvco's spiral with its Q at a temperature it has not solved takes under a second, and a new temperature on a model already built takes a few tens of milliseconds, because the decomposition is kept.

.. list-table:: CPU seconds on one thread (``speed.py``, commit 22b4ae7 against e1b4794)
   :header-rows: 1

   * - Task
     - Dense solves
     - One decomposition per axis
   * - lcvco's spiral: model and Q at 27 C
     - 32.40
     - 0.82
   * - then Q at 60 C, a temperature not seen before
     - 33.27
     - 0.022
   * - 20 spirals, each model and Q at 27 C
     - 70.92
     - 2.53

A system may hold at most 2,400 filaments, where one decomposition takes about 12 s. The loader counts the filaments along each axis for the spiral and for the strapped cell from the design file's fields, bar by bar as the GDS reader will find them (``galena_tank.inductor.reach``), and refuses a spiral past that with one ``error:`` line naming ``spiral.turns``, before anything is written. The 15 um line of ``lcvco`` can have up to 9 turns on the single stack and 10 on the strapped one. ``tests/test_inductor_reach.py`` holds the count against nine drawn spirals and cells of both stacks and styles, where it lies 0 to 9% above the drawn count.

The model before this change is kept as figures: Rdc, Rs and Q at 2.4 GHz at 27 C and 125 C of six spirals, in ``tests/fixtures/spiral_q_e1b4794.csv``, written by ``tests/cases/model/q_figures.py`` with the code of commit e1b4794. The new model is held within 1% of every Rs and Q there, and the largest change is 0.64%. The largest change is the drawn spiral's Rs at 27 C (+0.64%, Q -0.52%), where the jog pieces now get 17 to 23 strips in place of 10. The spiral_q row of sign-off moved by -0.36% to -0.69% (Spiral bench, below).

Spirals from the design file
----------------------------

``tests/cases/model/spirals.py`` draws the spiral of ``design/lcvco.yaml`` with other turns and stacks, and the strapped cell, and prints the model's figures. Its run on commit 22b4ae7 gave:

.. list-table::
   :header-rows: 1

   * - Spiral
     - Bars
     - Filaments along x, y
     - Ls (nH)
     - Rdc at 27 C (ohm)
     - Rs at 2.4 GHz, 27 C (ohm)
     - Q at 2.4 GHz, 27 C
     - Q at 2.4 GHz, 125 C
   * - single, 2 turns
     - 18
     - 314, 250
     - 0.762
     - 0.769
     - 0.968
     - 11.63
     - 9.16
   * - single, 4 turns (lcvco)
     - 38
     - 764, 530
     - 3.246
     - 2.035
     - 2.717
     - 14.38
     - 11.79
   * - single, 6 turns
     - 58
     - 1278, 810
     - 8.187
     - 3.776
     - 5.224
     - 10.25
     - 9.10
   * - strapped, 4 turns, Metal5 underpass
     - 26
     - 642, 618
     - 3.172
     - 1.343
     - 2.139
     - 16.40
     - 13.88
   * - ``spiral_strapped`` cell, TopMetal1 underpass
     - 39
     - 840, 910
     - 3.172
     - 1.239
     - 2.045
     - 17.24
     - 14.64

L rises with turns, and at 2.4 GHz Q is highest at 4 turns, because 6 turns add more resistance and substrate loss than the inductance repays. The strapped turns have about two thirds of the single stack's Rdc and more Q. ``tests/test_inductor_q.py`` holds these trends on the four spirals of the design file.

Stack numbers
-------------

Every number lives in ``galena_tank.inductor.stack`` with the document and section it comes from. Sheet resistances, temperature coefficients and via resistances are from the SG13G2 Process Specification, Sections 2.13 and 2.14, thicknesses and heights from Section 2.16, and permittivities from Section 1.1 (Fig. 1.1.2). The heights are taken above the silicon under field oxide. They give 3.23 aF/um2 from TopMetal2 to the substrate, which is Magic's own area capacitance for that layer, and 13.0 and 42.7 aF/um2 between TopMetal1 and TopMetal2 and between Metal5 and TopMetal1, against 13 and 42.5 in Section 2.17.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Source
   * - TopMetal2 sheet resistance, thickness
     - 11 mohm/sq, 3.0 um
     - Section 2.13 (RSTM2), Section 2.16 (TTM2)
   * - TopMetal1 sheet resistance, thickness
     - 18 mohm/sq, 2.0 um
     - Section 2.13 (RSTM1), Section 2.16 (TTM1)
   * - Temperature coefficient
     - 3800 ppm/K on TopMetal2, 3700 ppm/K on TopMetal1
     - Section 2.13 (TC1RSTM2, TC1RSTM1)
   * - TopVia2 resistance
     - 1.1 ohm per cut
     - Section 2.14 (RTV2)
   * - TopMetal2 and TopMetal1 bottom above silicon
     - 11.23 um and 6.43 um
     - Section 2.16, TSTI added
   * - Oxide permittivity
     - 4.1
     - Section 1.1, Fig. 1.1.2
   * - Substrate resistivity
     - 50 ohm cm
     - Section 2.13 (RSBLK)

The 3.75 um epitaxial layer of 20 ohm cm shown in Fig. 1.1.2 is not modelled separately. For the plain spiral of the checks below, Q at 2.4 GHz and 125 C stays between 9.69 and 13.36 for slab depths from 5 um to 300 um at either 20 or 50 ohm cm (``.venv/bin/python tests/cases/model/study.py``), so the choice does not decide the result against the limit of 7.

The drawn spiral
----------------

``make model`` runs the model on ``build/gds/spiral.gds``, the bridged single-stack spiral of ``design/lcvco.yaml``. Its bridges and jogs make it differ a little from the plain spirals of the checks below. The figures are from ``.venv/bin/python -m galena_tank.inductor.model --gds build/gds/spiral.gds --out build/model --design design/lcvco.yaml``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Ls, partial-inductance sum over 38 bars
     - 3.246 nH
   * - Ls, current-sheet expression
     - 3.423 nH (5.4% above the sum)
   * - Rs at DC, 27 C and 125 C
     - 2.035 ohm and 2.758 ohm
   * - Cs, and Cox, Csi, Rsi on each side
     - 8.75 fF, and 107.3 fF, 19.6 fF, 2693 ohm
   * - Q at 2.4 GHz, 27 C, with and without crowding
     - 14.38 and 15.69
   * - Q at 2.4 GHz, 125 C, with and without crowding
     - 11.79 and 12.78

Checks
------

The checks run on spirals drawn by ``tests/cases/model/draw_spiral.py`` with the generator's conventions (turns on TopMetal2, TopMetal1 underpass joined by TopVia2 arrays, IND over the spiral, LA and LB on the IND pin layer). The figures below come from ``.venv/bin/python tests/cases/model/study.py`` and the pass or fail from ``.venv/bin/python -m pytest tests/test_inductor_*.py``.

.. list-table::
   :header-rows: 1

   * - Check
     - Geometry (w, s, d, n in um)
     - Model
     - Reference
     - Difference
     - Tolerance
   * - Current sheet against partial sum
     - 15, 5, 90, 4 (lcvco)
     - 3.423 nH
     - 3.401 nH
     - +0.6%
     - 10%
   * -
     - 9, 5, 100, 4
     - 3.641 nH
     - 3.576 nH
     - +1.8%
     - 10%
   * -
     - 8, 10, 220, 2
     - 2.352 nH
     - 2.305 nH
     - +2.0%
     - 10%
   * -
     - 10, 2, 100, 8
     - 15.55 nH
     - 15.34 nH
     - +1.4%
     - 10%
   * -
     - 20, 5, 150, 6
     - 13.20 nH
     - 13.15 nH
     - +0.4%
     - 10%
   * -
     - 30, 10, 220, 12
     - 102.6 nH
     - 102.5 nH
     - +0.1%
     - 10%
   * -
     - 30, 2, 60, 12
     - 57.19 nH
     - 57.05 nH
     - +0.3%
     - 10%
   * -
     - 8, 2, 20, 2
     - 0.193 nH
     - 0.193 nH
     - -0.1%
     - 10%
   * - Rs at DC, square count against centre-line sum
     - 15, 5, 90, 4
     - 2.038 ohm
     - 2.115 ohm
     - -3.7%
     - 5%
   * -
     - 9, 5, 100, 4
     - 3.187 ohm
     - 3.264 ohm
     - -2.4%
     - 5%
   * -
     - 8, 2, 60, 6
     - 4.124 ohm
     - 4.240 ohm
     - -2.7%
     - 5%
   * - Cox with fringe, both sides, against Magic
     - 15, 5, 90, 4
     - 212.1 fF
     - 217.3 fF
     - -2.4%
     - 20%
   * -
     - 9, 5, 100, 4
     - 143.9 fF
     - 146.4 fF
     - -1.7%
     - 20%
   * -
     - 8, 2, 60, 6
     - 126.3 fF
     - 129.8 fF
     - -2.7%
     - 20%
   * - Q at 2.4 GHz, scikit-rf against ngspice AC
     - 15, 5, 90, 4 at 27 C
     - 14.85
     - 14.85
     - under 0.001%
     - 2%
   * -
     - 15, 5, 90, 4 at 125 C
     - 12.11
     - 12.11
     - under 0.001%
     - 2%

The centre-line sum counts each corner as a full square, so the square count sits 2 to 4% under it. The script works each difference from unrounded values, so the first row reads -3.7% where the rounded ones would give -3.6%. Magic was run as ``magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc`` with ``extract all`` and ``ext2spice cthresh 0`` (``tests/cases/model/magic_cap.py``), and takes under a second, so the test runs it live.

The closed form and the sum agree within 2% on every geometry tried, once the leads are short against the turns. The lcvco tank is sized from the sum for the drawn spiral, 3.246 nH from ``make model``, which is 5.4% under the closed form. The closed form knows nothing of the drawn spiral's leads, jogs and bridges.

The trends of the inductor paper (Sections III-A1 to III-A3) are held by sweeps of the model in ``tests/test_inductor_q.py``, and ``study.py`` prints the same sweeps with the model's own split. L rises with turns (0.93 to 16.13 nH over 2 to 8 turns) and with inner diameter (1.71 to 8.20 nH over 40 to 220 um). L moves by 21% while the width goes from 8 to 30 um at a fixed inner diameter, because the outer size grows with it, against a factor of 17.4 over the turn sweep. Q at 0.9 GHz rises with width (5.51 to 11.62), spacing from 2 to 10 um moves Q at 2 GHz by 2.6%, and Q of the plain lcvco spiral peaks at 16.29 near 3.8 GHz and falls through zero at self-resonance near 16.3 GHz. The tests take a coarser split (4 by 2) to save time, so their Q values differ a little from these.

Q of lcvco
----------

Q is Im/Re of the input impedance at LA with LB grounded, from the two-port that scikit-rf builds out of the model. The table is for the plain spiral of lcvco's geometry (15, 5, 90, 4) that the checks draw, as printed by ``.venv/bin/python tests/cases/model/study.py``. The drawn spiral of ``design/lcvco.yaml`` has its own figures in the section above.

.. list-table::
   :header-rows: 1

   * - At 2.4 GHz
     - 27 C
     - 125 C
   * - Rs at DC
     - 2.038 ohm
     - 2.779 ohm
   * - Rs with skin effect only
     - 2.478 ohm
     - 3.191 ohm
   * - Rs with skin effect and crowding (model)
     - 2.710 ohm
     - 3.469 ohm
   * - Rs from Kuhn and Ibrahim's estimate
     - 10.00 ohm
     - 8.55 ohm
   * - Q without crowding
     - 15.94
     - 12.99
   * - Q with crowding (model)
     - 14.85
     - 12.11

Crowding between turns adds 9% to Rs at 2.4 GHz and costs about 7% of Q (27 C, from the table). The first-order estimate Reff = Rdc (1 + 0.1 (w / wc)^2) with wc = 3.1 (W + S) Rsheet / (mu0 W^2) puts the critical frequency of 15 um TopMetal2 at 384 MHz (27 C), so 2.4 GHz is 6.3 times past it. The quadratic term is a low-frequency expansion and gives nearly four times the filament result there, so it is reported and not used. Q at 125 C with crowding is 12.11 for the plain spiral (``study.py``) and 11.79 for the drawn one (``make model``), well above 7 at 15 um width. A probe with TopMetal2 and TopMetal1 at their maximum sheet resistance in Section 2.13 gave 10.1 for the plain spiral. That probe is not kept, because the model takes its sheet resistances from the stack table and has no switch for the maximum values, so the figure has not been run again.

The Q and L plots, ``build/model/spiral_q.png`` and ``build/model/spiral_l.png``, are made by ``make model`` and not committed.

Thick metal
-----------

The inductor paper found 1.7 times the Q with 2 um metal in place of 1.1 um (Section III-B). The same geometry on the strapped stack (TopMetal2 and TopMetal1 in parallel, Metal5 and Metal4 underpass) gives Q of 15.09 at 2 GHz against 13.72 on the single stack, a ratio of 1.10 (``study.py``). TopMetal2 is already 3 um thick, so strapping lowers the sheet resistance only to 6.8 mohm/sq, crowding and skin effect take back part of that, the Metal5 underpass is worse than TopMetal1, and Cox grows as the turns come closer to the substrate. The ratio gates nothing.

The same comparison on the drawn cells that sign-off checks, at the design frequency, is in the table of Spirals from the design file. The strapped cell ``spiral_strapped`` has Q of 17.24 at 27 C and 14.64 at 125 C against 14.38 and 11.79 for ``spiral``, ratios of 1.20 and 1.24 (``spirals.py``, run named there). Its TopMetal1 underpass is better than the Metal5 one of the strapped stack (16.40 and 13.88), and it still falls well short of the paper's 1.7, for the reasons above. The comparison gates nothing, and ``lcvco`` keeps the single stack.

Views
-----

``.venv/bin/python -m galena_tank.inductor.model --gds build/gds/spiral.gds --out build/model --design design/lcvco.yaml`` writes these files.

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - ``inductor2.lib``
     - ``.subckt inductor2 LA LB SUB`` with L1 (Ls), R1 (Rs at 2.4 GHz with tc1 and tc2 fitted at -40, 27 and 125 C) and C1 (Cs). SUB is a pin only.
   * - ``spiral_shunt.spice``
     - Cox, Csi and Rsi at each port as plain elements, from ``shunt_elements()``, for the project's extraction and the spiral bench
   * - ``spiral.s2p``
     - the whole model from 0.1 to 20 GHz at 27 C
   * - ``spiral_q.png``, ``spiral_l.png``
     - Q at 27 and 125 C with and without crowding, and L with port 2 grounded

The fitted resistor is exact at 2.4 GHz and the three temperatures, and is a fit at one frequency, so the subcircuit is meant for runs near the tank's frequency.

Sign-off
========

Extraction
----------

Magic cannot extract the inductor, so cells that hold the spiral are signed off on our own extraction, ``make pex``, which runs ``.venv/bin/python -m galena_tank.inductor.extract``. It flattens the cell, removes the spiral's metal and vias under the IND marker, and lets Magic extract what is left, which keeps the leads, the ports and the substrate tie. The inductor2 instance is then copied from the schematic, and the spiral's shunt branches (Cox, Csi and Rsi on each side) are written beside it as plain elements returned to the instance's third terminal. The model's ``build/model/inductor2.lib`` holds only the series branch, so the capacitance of the spiral is counted once.

For the ``spiral`` cell, ``build/pex/spiral.spice`` holds 9.2 fF of lead capacitance from Magic (3.15 fF on LA and 6.09 fF on LB) and the shunt branches. ``signoff run signoff/lcvco.toml --only pex`` reports 262.9 fF of wiring in it, which is the 9.2 fF of the leads with the shunt branches' Cox and Csi (2 x 107.28 fF and 2 x 19.56 fF) added. LVS of the spiral uses the kit's KLayout deck, which reads the bridged spiral as w = 15u, s = 5u, d = 90u and nr_r = 4, and the schematic carries the same sizes.

Spiral bench
------------

``bench/lcvco/spiral.sp`` drives LA with LB and the substrate grounded and writes the input impedance from 0.1 to 10.1 GHz. Its post script, ``galena_tank.inductor.q_post``, builds a one-port network with scikit-rf and prints Q as Im/Re and L as Im/omega at 2.4 GHz. The figures below are printed by ``signoff sim signoff/lcvco.toml spiral``, which runs this bench alone on the extraction above, as ``signoff run signoff/lcvco.toml`` does among its rows. They are from a build of commit 22b4ae7, and the last column gives q_2g4 from the model before the filament split came from the skin depth (signoff's run of bca23d4).

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature
     - q_2g4
     - l_nh
     - q_2g4 before
   * - tt, sf, fs
     - 27 C
     - 14.35
     - 3.32
     - 14.42 (-0.52%)
   * - ss_hot, ff_hot
     - 125 C
     - 11.76
     - 3.32
     - 11.80 (-0.36%)
   * - ss_cold, ff_cold
     - -40 C
     - 17.01
     - 3.32
     - 17.13 (-0.69%)

The limit is 7, so ``spiral_q`` holds at every corner with the least margin at 125 C. The model alone gives 14.38 at 27 C and 11.79 at 125 C, and the small gap is Magic's lead capacitance and the fitted temperature coefficient of the model's resistor. The fault ``spiral_width_cut`` narrows the line to 5 um, and the spiral bench then reads 5.62 at ss_hot (and 6.98 at tt, on a build of commit 22b4ae7), so the row catches it. That figure comes from the fault's design built into a folder of its own (the spiral's GDS, netlist, model and extraction) and ``signoff sim signoff/lcvco.toml spiral -D build=FOLDER``.

Simulation cost
---------------

The spiral bench is one AC sweep of 201 points, and one ngspice run of its deck at tt (``ngspice -b run.sp`` in the tt folder that ``signoff sim`` writes) took 0.12 to 0.15 s of wall time over three runs. For the transient cost, ``tests/cases/spiral/pairs_transient_probe.sp`` runs ``pair_n``, ``pair_p`` and the extracted spiral with an ideal 1.5 mA tail and 1 pF on each side, for 20 ns at a 10 ps step. It includes signoff's netlists from ``build/signoff/lcvco/netlists`` and was run with the kit's ``.spiceinit`` in its folder. With signoff's pex netlists of the pairs, where Magic writes each of the 64 fingers of a pair as its own device, ``ngspice -b`` took 3.0 s of wall time in each of three runs, about 0.15 s for each simulated nanosecond. The same deck with the schematic's merged devices (w = 150u, ng = 30, from ``build/netlist``) took 0.19 to 0.22 s, about 0.01 s a nanosecond, so the unmerged fingers cost about fourteen times. The architecture's budget assumed 0.1 s a nanosecond, which the unmerged netlists exceed, so the block's transient benches will need an extraction that keeps the fingers merged.
