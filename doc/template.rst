Row template
============

Our cells sit in an 8-track row of 3.36 um on a site of 0.48 x 3.36 um (``arden_site``, CLASS CORE, SYMMETRY Y). Rows share rails. Even rows are upright and odd rows are flipped about x, so two rows face each other across one VDD rail and their NWells merge. The cells do not abut sg13g2_stdcell, whose rows are 3.78 um high.

Every value below is computed in ``arden/layout/template.py`` and the drawing steps in ``arden/layout/`` from the kit's DRC rule table. The values were confirmed with the kit's DRC through ``signoff run signoff/arden.toml`` (checks drc and abutment) on ``arden_inv_1``, ``arden_tap_1`` and ``arden_dfrq_1`` alone and abutted in every flip, and in the routed row block.

.. list-table::
   :header-rows: 1

   * - item
     - value
     - basis
   * - Metal1 tracks
     - horizontal at y = 0.42 k, rails on k = 0 and 8, signals on k = 1 to 7
     - tech LEF Metal1 pitch 0.42
   * - Metal2 tracks
     - vertical at x = 0.24 + 0.48 j
     - tech LEF Metal2 pitch 0.48
   * - rails
     - Metal1, 0.26 um wide, centred on y = 0 (VSS) and y = 3.36 (VDD)
     - a Via1 landing on track 1 or 7 keeps 0.185 um to the rail (M1.b)
   * - NMOS active
     - y = 0.30 to 1.37
     - NW.d from the well edge, Gat.c and Gat.b between facing rows
   * - NWell
     - y = 1.68 to 3.67, full cell width
     - NW.c and NW.d, wells merge across a shared VDD rail
   * - pSD
     - y = 1.68 to 3.36, full width of logic cells
     - pSD.c, pSD.i and pSD.j, bands of facing rows meet at the VDD rail
   * - PMOS active
     - y = 1.99 to 3.06
     - NW.c from the well edge
   * - gate contacts
     - track 4 (y = 1.68), between the active rows
     - Cnt.e and Gat.d
   * - active to cell side
     - at least 0.18 um
     - pSD.c, because the tap cell has no pSD in the PMOS band
   * - Metal1 to cell side
     - at least 0.09 um, rails excepted
     - half of M1.b
   * - source marker
     - layer 235/0
     - absent from the kit's layer map

Pins
----

A pin is Metal1 of its net that offers a Via1 landing (0.29 x 0.21 um, endcaps along x) on two Metal2
tracks, with the Metal2 above each landing left free. The router of the generator places the two landings
wherever the net runs, so a horizontal pin crosses two Metal2 tracks on one Metal1 track, or meets them on two
tracks. A vertical output spine may stand instead on a Metal2 track, 0.21 um wide for a Via1 landing, across
every Metal1 track between its diffusion contacts. The inverter's input lands on x = 0.24 and 0.72 at
track 4, and its output spine stands on x = 1.20.

Inside a cell
-------------

- Diffusion contacts stand at the rail side of the active, Cnt.c from its edge, and a strap stops short of a
  gate contact on track 3 (NMOS) or track 5 (PMOS). Over narrow devices tracks 2 to 6 stay open.
- Gate contacts sit on tracks 3, 4 or 5, wherever Cnt.e and Gat.d allow next to the active of their column.
  A split gate stacks its NMOS contact on track 3 and its PMOS contact on track 5 when both fit, and staggers
  them to either side of the column when they do not.
- Nets are routed on the cell's columns and the seven Metal1 tracks, on Metal1 and on Metal2 where they must
  cross. Inside Metal2 is an obstruction in the LEF.
- Where the router still leaves nets sharing grid nodes, the generator adds one site (the Metal2 pitch) on
  the left of each gate column whose gap holds at least two thirds as many shared nodes as the most crowded
  one, places the columns again and routes again, for at most six rounds. A hard cell costs width rather
  than a hand-found setting. The rule is not minimal, since a round widens several gaps at once and none is
  taken back. Six router cases in ``tests/cases/router_dfrq_*.py`` (the flip-flop without its ``gaps`` hint,
  and five flip-flops with one gate net changed) route at 22 to 31 sites and pass the kit's DRC and LVS in
  ``tests/test_router_cases.py``.
- Metal1 and Metal2 notches under M1.b and Mn.b within a net are filled.

Taps
----

Logic cells are tapless. ``arden_tap_1`` holds an NWell tie in the PMOS band and a substrate tie in the NMOS band, each strapped to its rail. Its ties keep NW.e and NW.f, and its pSD keeps pSD.b to the pSD band of its neighbours. Every active edge must lie within 18 um of a tap, inside the 20 um of LU.a and LU.b.

.. list-table:: Cells
   :header-rows: 1

   * - cell
     - sites
     - area (um2)
   * - ``arden_inv_1``
     - 3
     - 4.84
   * - ``arden_tap_1``
     - 2
     - 3.23
   * - ``arden_dfrq_1``
     - 22
     - 35.48
