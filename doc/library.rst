Layout library
==============

The layout library is a set of Tcl procedures for Magic 8.3 with the kit's
technology file. Leaves paint boxes of the kit's Magic types at a given origin
and return the Metal1 boxes of their terminals, so that a tiler can route them.
Tilers place leaves from a placement grid, route the array and write the grid
beside the layout. Every signed-off cell is one script in ``cells/`` that calls
the library, built by ``lib/build.tcl`` in one Magic process a cell. No kit
cell, PCell or Magic device generator is instanced.

Coordinates are in um and every vertex is snapped to the 5 nm grid.

MOS leaves
----------

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - procedure
     - result
   * - ``nmos_finger w l x y ?side?``
     - one sg13_lv_nmos finger, diffusion corner at (x, y)
   * - ``pmos_finger w l x y ?side?``
     - one sg13_lv_pmos finger; the caller draws the NWell
   * - ``mos_dummy kind w l x y ?side?``
     - a finger whose gate is joined to its source strip on Metal1
   * - ``guard_ring kind x1 y1 x2 y2 ?width?``
     - a ``p`` (substrate) or ``n`` (well) tie ring around the inner box
   * - ``leaf::finger_size kind w l``
     - the geometry of a finger at the origin, painting nothing

A finger has its source on the left and its drain on the right, each contacted
over the whole width with a 0.16 um Metal1 strip. The gate is contacted at one
end, on the side given (``top`` or ``bottom``). Its Metal1 pad starts 0.18 um
beyond the ends of the strips and is 0.36 um long, which meets the Metal1 area
rule. The finger pitch is the diffusion width plus the 0.21 um diffusion space,
so fingers in a row have separate diffusions. W must be at least 0.30 um for a
contact and L at least 0.13 um.

The result of a finger is a dict with the Metal1 boxes ``s``, ``d`` and ``g``,
the gate centre ``xc``, the ``extent`` and the ``pitch``.

Guard rings are 0.34 um wide and contacted on all four sides. The contact
strips stop short of the corners, so that no two contact arrays merge. The
ring is plain substrate or well diffusion, which extracts as a wire.

HBT unit
--------

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - procedure
     - result
   * - ``npn13g2_unit x y``
     - one npn13G2 with one emitter, centred at (x, y), in its own substrate
       tie

The device is written layer by layer by ``lib/npn13g2_unit.py`` into
``build/npn/npn13g2_core.gds`` and read into Magic after ``gds readonly
true``, so Magic writes it back unchanged. The leaf places it and adds two
Metal1 bridges of 0.21 um: one joins the base strips 0.30 um above the
emitter, the other joins the collector strips below the emitter's via. The
result holds the emitter's Metal2 pad ``e``, the emitter's Metal1 strip
``e1``, the bridges ``b`` and ``c``, the outer box of the substrate tie
``tie`` and its width ``tie_width``. The reasons for the layer-by-layer
device and its geometry are in the leaf reference (``doc/leaves.rst``).

The unit's substrate tie is a 0.34 um ring of p+ Activ whose pSD hole is
the TRANS area, so units placed at a pitch of the ring's outer width less
one ring width share their tie sides, which rule npnG2.f allows.

Passive leaves
--------------

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - procedure
     - result
   * - ``cmim_unit w l x y``
     - cap_cmim of w by l with its Metal5 corner at (x, y)
   * - ``rppd_unit w l x y``
     - rppd of width w and SalBlock length l along x, its poly corner at
       (x, y)

The MIM is painted as one contact area, so the TopMetal1 top plate is the
MIM itself, and the Metal5 bottom plate encloses it by 0.6 um (MIM.c). The
result holds ``top``, ``bottom`` and the ``extent``. Sides under 1.14 um and
areas under 1.3 um2 are refused.

The rppd has a poly head at each end with one column of square contacts
0.2 um outside the SalBlock (Rppd.c), so no ContBar is drawn. The result
holds the Metal1 boxes ``p`` (left) and ``m`` (right) and the ``extent``,
which is the poly. Widths and lengths under 0.5 um are refused. Magic
writes the resistor without EXTBlock, which the layer step adds (see
Build below).

Tilers
------

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - procedure
     - result
   * - ``mirror_cc kind w l counts rows outputs rail file cell``
     - common-centroid mirror with a ring of dummies and a guard ring
   * - ``pair_id kind w l fingers nets rail file cell``
     - interdigitated pair (ABBA) with a dummy at each end and a guard ring
   * - ``hbt_pair units nets sub dummies file cell``
     - matched npn13G2 pair, mirrored about the vertical axis
   * - ``tile::label_straps array order``
     - port labels on the Metal3 straps, in port order

``counts`` lists each segment of a mirror with its number of leaves, the
reference first. ``outputs`` gives the drain net of each segment, and the
first output is also the gate net, so the reference is diode connected.

The grid is filled with point-symmetric pairs of cells, innermost first, so
every segment with an even count has its centroid exactly at the centre of the
array. The reference takes the innermost pairs. The other segments share the
remaining pairs in proportion to their counts, and a segment loses priority
for a pair that touches its own cells, which keeps the units of a segment
apart. At most one segment may have an odd count, and only on a grid with a
centre cell. An interdigitated pair needs an even number of fingers a side.

Every row of an array has the same tracks. Metal2 tracks for the source and
drain nets and the rail run below the fingers, Metal2 tracks for the gate nets
run above them, and each terminal strip drops to its own track through one
Via1. Metal3 straps at the right of the array join the tracks of each net, one
strap a net. The rail strap drops onto the guard ring. Dummies tie their
source and drain to the rail track, and PMOS arrays get their NWell with the
well ring inside it.

An HBT pair places ``units`` npn13G2 units for each device in one row, A
left of the axis and B right of it, with ``dummies`` units at each end.
``nets`` gives the collector, base and emitter net of each device
(``{A {c CA b BA e E} B {c CB b BB e E}}``). Every unit is routed alike:
its base rises on Metal2 to a track above the row, its collector drops on
Metal2 to a track below the row and its emitter drops on Metal3 to a track
below that. A net named for both devices gets one track across the axis,
so a shared emitter or collector is a matter of naming. A net may not
appear on two levels, and none may be the substrate net. A dummy has its
emitter, base and collector tied to the substrate ring. The result holds
the ``tracks`` (net to layer and box), the ``ring`` and the pitches.

Spiral
------

.. code-block:: tcl

   spiral_oct turns width space radius feed ?shield?

draws an octagonal TopMetal2 spiral with its TopMetal1 underpass, both feed
lines on the bottom side, a patterned ground shield in Metal1 with its ring
and substrate ties, and the IND marker, all about the origin. Turns are a
multiple of 1/16 from 1 up, and one turn is a single loop without an
underpass. The other sizes lie on the 5 nm grid. With ``shield`` 0 the
shield, its ring and ties are left out, for the model's comparisons. The
result holds every drawn polygon, the lead ends, the sizes that the kit's
LVS deck measures and the centre lines of the current path from LA to LB
(``segments``: ends in um, width and layer of each straight piece), and
``spiral::ports`` gives the port boxes of LA, LB and GND. The project's
spiral cells and their parameters are listed in ``spiral::cells``.

.. code-block:: tcl

   stack::read ?file?
   greenhouse::model geometry stack frequency resistivity ?rule? ?permittivity?
   current::resistance conductors frequencies ?columns? ?rows?

``stack::read`` reads the kit's typical ITF and gives each conductor's
thickness, sheet resistance and height and each dielectric's thickness,
permittivity and height. ``greenhouse::model`` turns the result of
``spiral_oct`` into the single-pi model's elements, and
``current::resistance`` solves the current distribution over the
cross-section of parallel conductors for their resistance per length. The construction, the
shield, its check and the model are described in the spiral reference (The
spiral and its shield).

Placement list
--------------

Each tiler writes ``build/gds/CELL.place``, read by ``place::read_list``.

::

   cell mirror_cc_demo pitch 1.890 5.840
   row 0 dummy dummy dummy ...
   row 1 dummy out2 out1 out3 ...

The header gives the column and row pitch in um. Rows follow from the bottom,
and each names its cells from the left. The reader refuses any line out of
this form, a row of another length and a pitch that is not a plain positive
number.

Build
-----

Each cell is built by Magic in batch from its script in ``cells/``, and the
GDS that Magic writes then passes through ``tools/layers.py`` in KLayout.
The layer step adds EXTBlock (111/0) over every rppd, found as the kit's DRC
deck finds it (GatPoly and pSD and SalBlock, no nSD, touching no Activ), by
0.18 um around the whole resistor poly (Rppd.d) with gaps under 0.31 um
closed (EXTB.b). For every IND marker it adds the pins on 27/2 over the last
1 um of each lead that ends on the marker's edge, the texts LA and LB on
27/25 taken from Magic's port labels, and the text ``inductor2`` on 63/0. A
GDS without an rppd or a marker is left as it is, and a missing or
unreadable GDS, or a marker whose leads and labels are not one LA and one
LB, stops the build.
