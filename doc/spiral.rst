The spiral and its shield
=========================

``spiral_oct`` in ``lib/spiral.tcl`` draws an octagonal TopMetal2 spiral over
a patterned ground shield in Metal1, with its feed lines, its TopMetal1
underpass and the inductor marker. It is set by the number of turns (a
multiple of 1/8 from 1 up), the line width, the spacing, the outer radius and
the feed length. Two cells are signed off.

.. list-table::
   :header-rows: 1

   * - cell
     - turns
     - outer radius (um)
     - width (um)
     - spacing (um)
     - feed (um)
   * - ``spiral_oct``
     - 1.5
     - 80
     - 10
     - 3
     - 20
   * - ``spiral_oct_2t``
     - 2.5
     - 100
     - 10
     - 3
     - 20

The first is the thesis's 1.5-turn octagon (High-Q spiral inductors and a
current-tuned oscillator, section 2.3.1, table 2.2).

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - description
   * - ``LA``
     - TopMetal2
     - outer end, at the end of its feed line on the bottom edge
   * - ``LB``
     - TopMetal2
     - inner end, brought out by the underpass, at the end of its feed line
       on the bottom edge
   * - ``GND``
     - Metal1
     - the shield's ring and its substrate tie

Winding
-------

The winding follows the decaying radius of the thesis (section 2.3.1,
equation 2.9). Each side of the octagon is a straight line at a multiple of
45 degrees, and the outer edge of each side lies (w + s)/8 nearer the centre
than the side before, so the corner radius falls by (w + s)/cos(22.5 deg) in
a turn. R0 is the corner radius that the outer edge would have at the start,
where the apothem of the first side is R0 cos(22.5 deg). The corners of
``spiral_oct`` run from 79.15 um at the first to 59.81 um at the last, a
sixteenth of a turn before the end, against the thesis's 80 um and 59 um;
those of ``spiral_oct_2t`` run from 99.15 um to 65.74 um against 100 um and
65 um.

Every edge is a line whose integer normal dotted with a point gives a value in
5 nm units. Diagonal normals are (1, 1) and its turns, and their values are
kept even, so that any two lines of the drawing cross on the 5 nm grid and
every 45-degree edge stays exact. A 10 um line on a diagonal is therefore
9.998 um wide and the spacing between diagonal sides 2.998 um. Each side is
painted as one convex piece, and Magic joins them.

Both leads leave the bottom side, 3 um apart. LA leaves the start of the
outer turn, at the middle of the bottom side. The inner end lies over the
lane of LB, where a TopVia2 array takes it down to a TopMetal1 underpass that
runs straight down through the centre and under the bottom turns, and a
second array brings it back to TopMetal2 one spacing below the outer turn,
inside the marker. Where the winding ends at the top or the bottom, it stops
over the lane, so ``spiral_oct`` is 6.5 um of line short of 1.5 turns. Where
it ends on another side, a horizontal piece of the underpass joins the inner
end to the lane. Both leads on one side is what a user of the block expects,
and it is also what the kit's deck needs to measure d (see below).

Shield
------

The shield is cut into eight sectors, one for each side direction. The strips
of a sector run along that side's normal, so they cross every turn above them
at right angles. A sector ends 0.25 um short of the line through the
winding's corners, which lies parallel to the corner's bisector, about 2 um
off it, because the sides step inwards at every corner. A strip near that
line has its inner end cut at 45 degrees to follow it, with a 0.2 um square
step at the far side, where a bare 45-degree cut would meet the strip's side
at an acute angle. The other strips end 3 um inside the innermost turn.

.. list-table::
   :header-rows: 1

   * - item
     - value (um)
   * - strip width
     - 1.5
   * - slot
     - 1.0
   * - gap between sectors
     - 0.5
   * - ring width
     - 3.0
   * - ring to the outer turn
     - 5.0
   * - ring cut
     - 1.0

Slots are centred on every edge of a lead and of the winding's ends, so no
winding edge that runs along a strip lies over metal. The strips join an
octagonal Metal1 ring at their outer ends, and a strip that would pass the
corner of its ring side is left out, because it would meet the next side at
45 degrees and leave a notch under the Metal1 space. The ring is cut once,
over a slot in the middle of the left side, so the shield holds no closed
loop. Its four orthogonal sides carry substrate ties of p+ Activ, 1 um wide,
with a row of contacts, and the left one is split around the cut.

Marker, pins and the kit's deck
-------------------------------

The IND marker covers the shield and the ring with 1 um to spare, and a
corridor 3 um wider than the leads on each side carries it to the end of the
feed lines, so both lead ends lie on the marker's edge. Magic writes only
27/0 for the marker. The KLayout layer step (``tools/layers.py``) then adds a
pin on 27/2 over the last 1 um of each lead, the texts ``LA`` and ``LB`` on
27/25 from Magic's port labels, and the text ``inductor2`` on 63/0 inside the
marker.

The kit's deck measures the inductor as follows, and the schematic gives what
it measures.

- ``w`` is the least width of the TopMetal2 in the marker.
- ``s`` is the least space of that TopMetal2.
- ``nr_r`` is the number of TopMetal2 pieces in the marker. The winding with
  LA is one piece and the return of LB the other, so it is 2 for every
  spiral, whatever its turns.
- ``d`` is taken from the extent of the TopMetal2 and TopMetal1 in the
  marker. The edges of that box that touch a pin are dropped, and so are
  the edges that meet a dropped edge. What is left is summed, less
  2 (nr_r - 1) s and 2 nr_r w. With both pins on the bottom edge only the
  top edge is left, so d is the outer width less 2 s and 4 w. With pins on
  two edges nothing is left and d is 0, which signoff refuses as a size.

.. list-table::
   :header-rows: 1

   * - cell
     - w (um)
     - s (um)
     - d (um)
     - nr_r
   * - ``spiral_oct``
     - 9.998
     - 2.998
     - 88.832
     - 2
   * - ``spiral_oct_2t``
     - 9.998
     - 2.998
     - 125.792
     - 2

``spiral::deck_sizes`` computes the same figures from the drawn lines, and
the build writes them beside the GDS (``build/gds/CELL.spiral``). The values
in the table are the deck's, read from its netlist in the runs described
under LVS below. A unit test holds each schematic to the sizes of its drawn
spiral. Note that d follows the outer width alone, so two spirals of one
outer radius and different turns would carry the same sizes.

Extracted netlist
-----------------

Magic cannot extract an inductor, and with nothing but the inductor between
LA and LB it joins them into one net. The project's own netlist of a spiral
cell (``tools/spiral_extract.tcl``, into ``build/extracted/``) is therefore
the ``inductor2`` with the deck's sizes, plus the capacitance that Magic
extracts from that net to ground, half at LA and half at LB. The winding
capacitance is 30.85 fF for ``spiral_oct`` and 53.41 fF for
``spiral_oct_2t`` (``make extracted``). A plate estimate of the same
winding, with the TopMetal2 14.11 um and the bare TopMetal1 7.31 um above a
Metal1 plane in oxide of permittivity 4.1 (the kit's typical layer stack),
gives 21.4 fF and 37.3 fF. Magic's figures are 1.44 times as large, which is
the fringe of a 10 um line at that height. The inductor model that will
carry the rest of the spiral's capacitance comes in a later step.

LVS
---

signoff matches the spiral cells with the kit's KLayout deck. Both cells are
clean in drc and pass pex, but signoff's lvs fails on them. signoff renames
every metal label to ``label<N>x`` before the deck runs, but not the ``LA``
and ``LB`` texts on 27/25 that the deck needs on the pins, and the deck names
the lead nets after those texts. signoff then finds no label on the ports LA
and LB. This is listed as a tool fault in ``signoff/pending``.

In its place the kit's deck was run once outside signoff with ``run_lvs.py``
(flat) on each built GDS, against the schematic netlist with the device
written as
``L1 LA LB GND inductor ...``, because run_lvs names the extracted class
``inductor`` while its reader keeps ``inductor2``. Both cells matched. The
same run with d set to 80 um for ``spiral_oct`` did not match, so the deck
compares d.

The spiral was also drawn with 1, 1.125, 1.25, 1.375, 1.625, 1.75, 1.875,
2 and 3 turns at 100 um, outside CI. Every variant was clean in the three
DRC runs that signoff makes, passed the shield check, and gave an
``inductor2`` in the kit's deck.

Shield check
------------

``checks/shield.py`` reads the GDS of every spiral cell (``make check``) and
judges each IND marker. The winding is the TopMetal2 in the marker, the
shield the Metal1 in it.

.. list-table::
   :header-rows: 1

   * - rule
     - fails on
   * - coverage
     - a part of the winding farther than 1.6 um from shield metal, other
       than the lead ends beyond the ring
   * - orientation
     - a winding edge crossing a strip's side at other than 90 degrees, a
       winding edge over metal for more than 4 um, a winding edge on a
       shield edge, or metal under the winding that no winding edge crosses
   * - ties
     - a piece of the shield without a substrate tie
   * - loops
     - a hole in the shield's Metal1 or in the Activ in the marker

Shield edges up to 2.5 um long are strip ends. Their crossing angle is not
judged, because the 45-degree ends at the sector edges meet the turns at 45
degrees while the strips cross them at right angles. A missing file, an
unreadable or empty layout and a cell without a marker fail. Three cases that
the check passes but should fail are kept in the tests and listed in
``signoff/pending``.

The planted fault ``tests/faults/shield_strips.patch`` draws the spirals
without strips. The ``[[fault]]`` entry builds the patched copy and runs
``make check``, which must fail with ``strips missing under the winding``.
