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
