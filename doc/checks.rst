Layout checks
=============

Three layout checks of our own run on the built GDS cells beside the kit's DRC deck. Each reads one cell flat, with
its subcells, through klayout.db and checks it against the rules below. They cover the latch-up distance from N+
Activ to a substrate tie, the space beside wide metal lines, and a closed guard ring around every transistor group.

Rules
-----

.. list-table::
   :header-rows: 1
   :widths: 14 30 56

   * - Check
     - Layers
     - Rule
   * - ``latchup``
     - Activ, pSD, NWell, Cont
     - Every point of N+ Activ (Activ outside pSD and NWell) lies within 20 um of a substrate tie, which is Activ
       under pSD outside NWell that holds a Cont.
   * - ``wide_spacing``
     - Metal1
     - 0.22 um or more beside a line wider than 0.3 um over a parallel run above 1 um
   * -
     - Metal2 to Metal5
     - 0.24 um or more beside a line wider than 0.39 um over a parallel run above 1 um
   * -
     - Metal1 to Metal5
     - 0.6 um or more beside a line wider than 10 um over a parallel run above 10 um
   * -
     - TopMetal2
     - 5 um or more beside a line wider than 5 um over a parallel run above 50 um
   * - ``guard_ring``
     - Activ, GatPoly, pSD, NWell, Cont
     - Every Activ island that holds an NMOS gate lies in a hole of one merged ptap polygon that holds a Cont, and every island that
       holds a PMOS gate lies in a hole of one merged ntap polygon that holds a Cont.

An NMOS gate is GatPoly over Activ outside NWell and pSD, and a PMOS gate is GatPoly over Activ inside NWell and
under pSD. A ptap is Activ under pSD outside NWell and an ntap is Activ inside NWell outside pSD, and a ring
counts only where it holds at least one Cont, as the latch-up check's ties do.

For latch-up we grow the ties by a round reach of 20 um, built from a band along every tie edge and a 512-sided
polygon at every corner, and subtract it from the N+ Activ. Any N+ area with something left fails. Its farthest
distance is then found by halving the reach until the area is covered to 1 nm, and the line names the farthest
point, not the area's centre. The wide part of a metal layer is the merged metal opened by half the width, so only
parts strictly wider than the width remain. The rest of the metal is measured against the wide part, and the wide
part against itself, with the projection metric and a least projection of the run plus 1 nm. A notch between a
wide arm and a narrow arm of one polygon is found this way. A ring with any gap merges into a polygon without a
hole, so the group inside it fails.

Command line
------------

::

   .venv/bin/python -m galena_tank.checks CHECK --gds DIR CELL [CELL ...]

CHECK is ``latchup``, ``wide_spacing``, ``guard_ring`` or ``all``, and each cell is read from ``DIR/CELL.gds``.
Violations are printed worst first.

.. list-table::
   :header-rows: 1
   :widths: 24 56 20

   * - Outcome
     - Line
     - Exit status
   * - violation
     - ``CELL: CHECK: FAIL LAYER at (X, Y) um:`` and what was measured
     - 1
   * - pass
     - ``CELL: CHECK: pass,`` and what was counted
     - 0
   * - nothing to check
     - ``CELL: CHECK:`` what the cell lacks, ``, nothing to check``
     - 0
   * - missing or unreadable GDS, or no such cell in it
     - ``CELL: error:`` and the reason, on standard error
     - 2

A guard ring violation reads ``NMOS group not enclosed by a ptap ring`` or ``PMOS group not enclosed by an ntap
ring``, followed by the group's box and gate count. For example::

   ring_gap_0p1: guard_ring: FAIL Activ at (2.500, 1.000) um: NMOS group not enclosed by a ptap ring, box (0.000, 0.000; 5.000, 2.000) um, 4 gates
   spiral: latchup: no N+ Activ outside NWell, nothing to check

The Python interface is ``galena_tank.checks.load(path, cell)`` and ``galena_tank.checks.run(check, source)``, and
a missing or unreadable GDS or a missing cell raises ``CheckError``.

On the seven primitive cells a run of ``all`` printed no violation and took about 1.0 s of wall time::

   .venv/bin/python -m galena_tank.checks all --gds build/gds spiral ring_sub ring_nwell pair_n pair_p cap_bank varactor

The farthest N+ point lies 3.85 um from a tie in ``pair_n``, 3.475 um in ``cap_bank`` and 3.105 um in ``varactor``.
``make checks`` runs the same on every built cell, ``tail_mirror``, ``lcvco_core`` and ``lcvco`` among them, and it
printed no violation on any. The two block cells alone took 2.1 to 2.4 s, and the farthest N+ point is 3.515 um from
a tie in ``tail_mirror`` and 3.85 um in ``lcvco_core`` and ``lcvco``.

Kit deck as a second opinion
----------------------------

One failing case of each check was drawn and put through the kit's KLayout DRC, with a second latch-up case and a
notch case added. The cases were written by::

   .venv/bin/python tests/cases/checks/draw_checks.py /tmp/checks_deck/gds

and each was run as below, with the table named in the results. The ring case was run without ``--table``, which
runs the whole deck. Our own column is printed by
``.venv/bin/python -m galena_tank.checks all --gds /tmp/checks_deck/gds CASE``.

::

   PDK=ihp-sg13g2 .venv/bin/python $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py \
       --path=/tmp/checks_deck/gds/CASE.gds --topcell=CASE --table=TABLE --run_dir=/tmp/checks_deck/run_CASE

.. list-table::
   :header-rows: 1
   :widths: 26 26 10 38

   * - Case
     - Own check
     - Deck table and rule
     - Deck output
   * - N+ strip (3, 0.5; 22.1, 1.5) beside a 2 um tie at the origin, far edge 20.1 um from the tie
     - FAIL at (22.100, 1.500) um, 20.100 um
     - latchup, LU.b
     - ``No DRC violations detected``
   * - 1 um N+ square (22.1, 0.5; 23.1, 1.5), wholly beyond 20.1 um
     - FAIL at (23.100, 1.500) um, 21.100 um
     - latchup, LU.b
     - ``Violated rules are : {'LU.b'}``, marker on the square (22.1, 0.5; 23.1, 1.5)
   * - Metal1 line 0.2 um wide, 0.219 um above a 0.31 um line over a 5 um run
     - FAIL at (4.500, 0.419) um, space 0.219 um, run 5.000 um
     - metal1, M1.e
     - ``Violated rules are : {'M1.e'}``, edge pair at y = 0.31 and 0.529 for x from 2 to 7, the same place
   * - Metal1 U of one polygon, 0.31 um arm and 0.2 um arm 0.219 um apart over 5 um
     - FAIL at (0.419, 2.700) um, space 0.219 um, run 5.000 um
     - metal1, M1.e
     - ``Violated rules are : {'M1.e'}``, edge pair at x = 0.31 and 0.529 for y from 0.2 to 5.2, the same place
   * - TopMetal2 line 2 um wide, 4.9 um above a 5.1 um line over a 51 um run
     - FAIL at (27.500, 7.550) um, space 4.900 um, run 51.000 um
     - topmetal2, TM2.bR
     - ``Violated rules are : {'TM2.bR'}``, edge pair at y = 5.1 and 10 for x from 2 to 53, the same place
   * - NMOS (0, 0; 5, 2) in a 1 um ptap ring (-3, -3; 8, 5) whose right side has a 0.1 um gap at y = 1
     - FAIL at (2.500, 1.000) um, not enclosed
     - whole deck, no ring rule
     - Act.b at the gap (the 0.1 um Activ space), LU.d1 on the parts of the ring more than 6 um from its single
       Cont, Cnt.h, M1.c and M1.c1 on that Cont, which has no Metal1, and the density rules of a small cell. No rule
       names the open ring.

The deck agrees on both wide-spacing rules and places its markers where ours are. It disagrees on the first
latch-up case because its LU.b flags only an N+ area that has no part within reach of a ptap, the reach being 40
octagon sizings of 0.5 um, so a long N+ strip whose far end is 20.1 um from a tie passes the deck and fails ours.
The deck's ptap also needs no Cont. Its TM2.bR leaves out TopMetal2 under IND, while ours does not, and the spiral's
5 um spacing meets the 5 um limit.

The deck has no guard-ring rule, so a hand calculation stands in. The merged ptap of the open ring is one C-shaped
polygon without a hole, so the NMOS Activ lies in no hole and fails. Closed, the ring has the hole (-2, -2; 7, 4),
which holds the Activ (0, 0; 5, 2), and the group passes. The deck's Act.b flags this gap only because it is
narrower than the 0.21 um Activ space, which is not a ring rule.

The latchup, metal1, metaln and topmetal2 tables were also run on the seven built cells (``--path=build/gds/CELL.gds
--topcell=CELL --table=TABLE``), and each printed ``No DRC violations detected``. The diagonal latch-up case and the
Metal2 to Metal5 and 0.6 um cases were not put through the deck.
