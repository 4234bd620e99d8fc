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

Each row below was made from the worktree root with the two commands shown under the table, CASE being the row's
name. Every case has the starting geometry (w = 15 um, s = 5 um, inner diameter 90 um, 4 turns) except the probe
row, which has the first probe's geometry (9 um, 5 um, 100 um, 4 turns). Every case was clean in the kit's DRC
deck (``run_drc.py --no_density``, 0 errors).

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

   PYTHONPATH=src python tests/cases/spiral/variant.py tests/cases/spiral/CASE.yaml build/study/CASE.gds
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
TopMetal1 (18 mohm per square) and two arrays of about 98 TopVia2 cuts (1.1 ohm each, from the kit's Magic
extraction rules), which is about 25 mohm more. A resistor ladder of the same bridge with 30 um landings, where
TopMetal1 and TopMetal2 share the current over the landings, gives 17 mohm more than the plain line. The three
bridges of the 4-turn spiral therefore add about 50 to 75 mohm to a DC resistance of about 2.1 ohm (176 squares of
TopMetal2, 6.7 squares of TopMetal1 underpass and the end arrays), 2.4 to 3.6%, and less of Rs at 2.4 GHz where skin
effect raises the line's share.

We therefore draw ``lcvco``'s spiral in the bridged style on the single stack. The schematic's inductor2 carries
w, s, d and nr_r from the YAML, and LVS compares them.

Comparison against a schematic
------------------------------

The deck names its extracted class ``inductor``, while its netlist reader names a schematic's class after the
model. A CDL with ``L1 LA LB VSS inductor2 w=15u s=5u d=90u nr_r=4`` therefore fails against the bridged single
spiral in ``run_lvs.py --netlist=...`` on the device class alone, and the same line with the model ``inductor``
passes (``tests/cases/spiral/deck_sized.cdl`` and ``deck_sized_class.cdl``). signoff's own comparison takes
inductor2 and inductor as one model, so the schematic keeps the name inductor2. Its LVS of the ``spiral`` cell
runs the kit's deck for the inductor and passes on the bridged spiral, and it reports the one-piece spiral as
``1$1 (la lb vss) inductor w=15 s=5 d=210 nr_r=1`` against ``XL1 (la lb vss) inductor w=15 s=5 d=90 nr_r=4``.
