The spiral and its shield
=========================

``spiral_oct`` in ``lib/spiral.tcl`` draws an octagonal TopMetal2 spiral over
a patterned ground shield in Metal1, with its feed lines, its TopMetal1
underpass and the inductor marker. It is set by the number of turns (a
multiple of 1/16 from 1 up), the line width, the spacing, the outer radius and
the feed length. Five cells are signed off.

.. list-table::
   :header-rows: 1

   * - cell
     - turns
     - outer radius (um)
     - width (um)
     - spacing (um)
     - feed (um)
     - Ls (nH)
   * - ``spiral_oct``
     - 1.5
     - 80
     - 10
     - 3
     - 20
     - 0.536
   * - ``spiral_oct_2t``
     - 2.5
     - 100
     - 10
     - 3
     - 20
     - 1.437
   * - ``spiral_1t_350p``
     - 1
     - 107.5
     - 20
     - 3
     - 20
     - 0.350
   * - ``spiral_1t_450p``
     - 1
     - 128.5
     - 20
     - 3
     - 20
     - 0.450
   * - ``spiral_1t_550p``
     - 1
     - 148.5
     - 20
     - 3
     - 20
     - 0.550

The first two are the thesis's 1.5-turn and 2.5-turn octagons (High-Q spiral
inductors and a current-tuned oscillator, section 2.3.1, table 2.2), kept for
comparison. The three single turns are the candidates for the oscillator's
tank (see Tank spiral).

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
       on the bottom edge; the other end of the loop for one turn
   * - ``GND``
     - Metal1
     - the shield's ring, in the middle of its right side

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
end to the lane. A whole number of eighths ends in the middle of a side. An
odd sixteenth ends at the inner corner of the last side, where the via
sits, and an underpass piece joins it to the lane. Both leads on one side is
what a user of the block expects, and it is also what the kit's deck needs
to measure d (see below).

One turn is drawn as a single loop at one radius. LA leaves the middle of
the bottom side away from LB, the loop runs clockwise round to LB's lane,
and the two ends lie a spacing apart. Nothing crosses, so the loop has no
underpass and no via, and its TopMetal2 is one piece.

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
  spiral with an underpass, whatever its turns, and 1 for the loop of one
  turn.
- ``d`` is taken from the extent of the TopMetal2 and TopMetal1 in the
  marker. The edges of that box that touch a pin are dropped, and so are
  the edges that meet a dropped edge. What is left is summed, less
  2 (nr_r - 1) s and 2 nr_r w. With both pins on the bottom edge only the
  top edge is left, so d is the outer width less 2 s and 4 w, or less 2 w
  for the loop. With pins on two edges nothing is left and d is 0, which
  signoff refuses as a size.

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
   * - ``spiral_1t_350p``
     - 19.997
     - 3.0
     - 158.636
     - 1
   * - ``spiral_1t_450p``
     - 19.997
     - 3.0
     - 197.446
     - 1
   * - ``spiral_1t_550p``
     - 19.997
     - 3.0
     - 234.396
     - 1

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
capacitance (``make extracted``) is the oxide capacitance of the winding
to the shield and the substrate, which the model's Cox also computes (see
Model). The instance therefore carries ``oxide=0``, and the model leaves its
Cox out of the extracted netlist.

.. list-table::
   :header-rows: 1

   * - cell
     - Magic's winding capacitance (fF)
     - the model's Cox (fF)
   * - ``spiral_oct``
     - 30.85
     - 29.68
   * - ``spiral_oct_2t``
     - 53.41
     - 52.91
   * - ``spiral_1t_350p``
     - 46.95
     - 46.67
   * - ``spiral_1t_450p``
     - 56.38
     - 56.26
   * - ``spiral_1t_550p``
     - 65.39
     - 65.40

LVS
---

signoff matches the spiral cells with the kit's KLayout deck. Every spiral
cell is clean in drc and passes pex, but signoff's lvs fails on them. signoff renames
every metal label to ``label<N>x`` before the deck runs, but not the ``LA``
and ``LB`` texts on 27/25 that the deck needs on the pins, and the deck names
the lead nets after those texts. signoff then finds no label on the ports LA
and LB. This is listed as a tool fault in ``signoff/pending``.

While that row stands, ``make check`` runs the kit's deck itself on every
landing (``checks/lvs_standin.tcl``). It takes its cells from the
``NAME:lvs:CELL`` rows of ``signoff/pending`` whose reason starts with
``tool:``, so a cell leaves the stand-in when its row goes. For each cell it
runs ``run_lvs.py`` flat on the built GDS against a copy of the schematic
netlist in ``build/lvs/CELL/``. The deck extracts the spiral as class
``inductor``, but its reader keeps ``inductor2`` from the subcircuit call, so
the copy gives the device as ``LL1 LA LB GND inductor ...``. The check fails
unless the deck's log reports that the netlists match.

The deck's inductor class accepts w, s and d within 5 %, so a schematic with
d or w 2 % off the drawn spiral still matches in the deck alone. signoff's
lvs holds sizes to 1 %, and the stand-in does the same: it compares every
size of each schematic inductor with the device that the deck extracted on
the same nodes. The tests in ``tests/lvs_standin.test`` run the deck on
``spiral_oct``, ``spiral_oct_2t`` and the single turn ``spiral_1t_350p``, on copies of the ``spiral_oct`` schematic with d and w moved by
2 % (both fail on the size comparison) and on a schematic that the deck does
not match, and feed the check a missing layout, a missing schematic, a file
that is not GDS, a missing deck and deck logs without a verdict. The planted
fault ``schematic_d`` (``tests/faults/schematic_d.patch``) gives the
``spiral_oct`` schematic a d 2 % above the drawn one, and signoff's faults
check requires ``make check`` to fail on it with the size message.

``make check`` prints the deck's run time for each cell. On the 8-core
machine of this workplace it was 3.5 to 5.2 s for a cell, on one core.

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

The check finds faults of the generator too. Two turns of 10 um at an outer
radius of 69 to 72 um, and of 15 um at 95 to 105 um, leave a stretch of the
innermost turn near its end uncovered, where the sector edge through the
outer corners cuts the strips short. No signed-off cell is drawn so, and
the fault is listed in ``signoff/pending``.

Model
-----

No field solver is installed, so the single-pi model in ``models/spiral.lib``
is the inductor in every simulation. It holds one subcircuit,
``inductor2 LA LB sub``, whose parameters are the sizes that the kit's deck
measures (``w``, ``s``, ``d``, ``nr_r``) and ``oxide`` (1 unless the
extraction holds the oxide capacitance). The element values belong to the
spiral cell whose sizes match the instance's within 0.5 nm. An instance
that matches no spiral cell gives the resistor
``Rsizes_match_no_spiral_of_the_project`` an infinite value, and ngspice
stops with that name in its message. Because d follows the outer width
alone, two cells of one outer radius and one nr_r would carry the same
sizes, and the generator refuses such a pair.

``make models`` writes the library with ``tools/spiral_model.tcl``. It draws
every cell of ``spiral::cells`` with ``spiral_oct`` (nothing is painted),
reads the kit's typical layer stack and computes the elements with
``greenhouse::model``. The library is committed, and CI writes it again and
fails when it differs.

.. list-table::
   :header-rows: 1

   * - element
     - between
     - value
   * - ``L1``, ``R1``, then ``Rskin`` parallel to ``Lskin``
     - LA and LB, in series
     - L1, Rdc, Rskin, Lskin
   * - ``C1``
     - LA and LB
     - Cs
   * - ``Cox_a``, ``Cox_b``
     - each port and its shield node
     - half the Cox over the shield, times ``oxide``
   * - ``Coxo_a``, ``Coxo_b``
     - each port and its substrate node
     - half the Cox over bare substrate, times ``oxide``
   * - ``Rsh_a``, ``Rsh_b``
     - each shield node and sub
     - 2 Rsh each
   * - ``Csh_a``, ``Csh_b``
     - each shield node and its substrate node
     - Csh/2 each
   * - ``Rsi_a``, ``Rsi_b``, ``Csi_a``, ``Csi_b``
     - each substrate node and sub, in parallel
     - 2 Rsi and Csi/2 each

A spiral without a shield has no shield node, and its whole Cox ends on the
substrate node. Every spiral cell of the project has a shield.

The model is the kit's typical stack at its nominal temperature. The kit
ships one ITF, so no element follows the process corners, and the metal's
temperature coefficient is not applied. The spread that the corners would
give is shown under Corners and temperature.

Elements
~~~~~~~~

The layer stack is read from the kit's ``sg13g2_typ.itf`` by ``stack::read``.
Only dielectrics add height there: each conductor stands on the dielectric
listed below it, and the thickness of the dielectric above includes the
conductor. Heights are counted from the bottom of the stack, so the bottom
of TopMetal2 lies at 11.63 um, that of TopMetal1 at 6.83 um and the top of
Metal1 at 1.90 um. The ITF lists ``oxTopMetal2`` twice, and both count.
Unit tests hold the result to the process specification: the sheet
resistance of TopMetal2 and TopMetal1 (11 and 18 mohm, section 2.13) and
their thickness (3.0 and 2.0 um, section 2.16), the isolator thicknesses of
section 2.16 (2.8 um between TopMetal1 and TopMetal2, 0.85 um between Metal5
and TopMetal1, 0.54 um between metal layers) and the area capacitances of
section 2.17 between metal layers. Metal1 to the substrate comes out at
28.7 aF/um2 against CAMET1SUB's 31 to 43, because the ITF's bottom layer
(Trench, 0.4 um of permittivity 8.85) lies in the path. That test is a
listed miss. It bears on Csh and on the Cox over bare substrate.

``spiral_oct`` returns the centre lines of the current path from LA to LB
(``segments``): the LA feed up to the centre line of the first side, each
side from corner to corner, where neighbouring centre lines cross, the last
side up to the inner via, the TopMetal1 underpass and the TopMetal2 stub of
LB, or for the loop the LB feed. A unit test checks that every centre line
lies on drawn metal of its layer and that the path runs without a gap from
the LA end to the LB end. It also returns the shield's open centre
(``hole``), the octagon inside the strips' inner ends, and its outer edge
(``edge``), which the model reads for the part of each segment over the
strips and for the substrate's area.

- Ls is Greenhouse's sum (Phase noise lecture notes, section Green House
  method): the self inductance of every segment,
  (mu0/2 pi) l [ln(2l/(w + t)) + 0.50049 + (w + t)/3l], and twice the
  mutual inductance of every pair of centre lines. Parallel pairs use
  Grover's formula for offset parallel filaments, with Greenhouse's
  geometric mean distance for equal bars side by side in one layer and the
  distance between the lines in 3-D otherwise. Pairs on one line, which the
  loop's two bottom sides are, take the same formula at zero distance,
  where the terms in the distance cancel. Inclined pairs in one layer use
  Grover's formula for two filaments meeting at a point, taken four times
  about the crossing of their lines, so a pair at 45 degrees counts with
  cos 45 deg and a perpendicular pair with zero. Inclined pairs in two
  layers (the underpass against the diagonal sides) are integrated, along
  one line in closed form and along the other by 32-point Gauss-Legendre.
  Signs follow the current directions. The vertical vias are left out.
- Rs comes from the current distribution over each line's cross-section,
  described below. Rdc is the lines at the ITF's sheet resistance and the
  TopVia2 arrays, each RPV over its cuts, which are counted by the kit's
  Magic rule (0.9 um cuts, 1.06 um apart, 0.5 um inside the via area): 25
  cuts and 0.044 ohm for each of the two arrays of a spiral with an
  underpass. Rskin parallel to Lskin is set so that the real part of the
  series branch is Rs at 10 GHz and at 20 GHz. L1 is Ls less what the skin
  branch adds at 10 GHz, so the branch gives Ls and Rs at the design
  frequency.
- Cs is the area where the underpass crosses the winding, not counting its
  two vias, over the 2.8 um of oxide between TopMetal1 and TopMetal2.
- Cox is the area of each segment times the capacitance per area of the
  dielectrics below it: down to the top of Metal1 where the segment lies
  over the strips, between the ring and the open centre, and down to the
  substrate in the open centre and outside the ring. TopMetal2 over the
  underpass faces TopMetal1, not the shield, and is taken off. The part
  over the strips ends on the shield node, the rest on the substrate node.
- Rsh is the resistance from the strips to the GND pin. The strips are in
  parallel, each with a third of its resistance, because the charge enters
  along the strip. Their charge then runs along the ring, which is cut in
  the middle of its left side, to the pin in the middle of its right side.
  Each strip brings charge in proportion to its area at the point of the
  ring nearest its direction, and the ring's loss over the square of the
  whole current is added. The ring is most of Rsh (1.55 of 1.56 ohm for
  ``spiral_oct``). The substrate ties along the ring reach the substrate,
  not the pin, and are left out of this path. Csh is the strips and the
  ring over the substrate.
- Rsi and Csi are those of a disc of the shield's area (the winding's,
  without a shield) on a half-space of 50 ohm cm (process specification,
  section 2.13): Rsi = rho/4a and Csi = 4 eps_si a for the disc's radius a,
  with a relative permittivity of 11.9. Their product is the substrate's
  rho eps_si, 53 ps.

Series resistance
~~~~~~~~~~~~~~~~~

Each segment of the path is cut where another segment of its layer that
runs parallel to it, and the same way, starts or ends beside it. These are
the turns beside it in its side of the octagon, which carry the same
current. Each piece is then solved as a cross-section of its own line and
those turns (``current::resistance`` in ``lib/current.tcl``). Lines that
run the other way, on the far side of the octagon and in the feeds, are not
in the cross-section. Offsets are taken to 10 nm, within which the diagonal
sides' grid steps lie, and each cross-section is solved once.

Each rectangle of a cross-section is cut into 16 columns and 8 rows of
filaments, 0.15 skin depths wide at the edges at twice the design frequency
and growing geometrically towards the middle. A filament carries a uniform
current, and the filaments of one line share one voltage per length. The
partial inductance per length between two filaments is -(mu0/2 pi) times
the mean of ln r over both rectangles, exact where they are near and by a
second-order expansion about their centres where they lie more than four
times their size apart. The constant of ln r drops out because every line's
current is given. The loss of each line over the square of its current is
its resistance per length. Mirror symmetries of the cross-section and its
currents, one line's top and bottom and two turns about their middle, cut
the filaments that are solved for.

``tclsh tools/spiral_sections.tcl 2.5 10 3 100 20`` prints every
cross-section of ``spiral_oct_2t`` with its figures.

.. list-table::
   :header-rows: 1

   * - cross-section
     - R/Rdc at 10 GHz
     - R/Rdc at 20 GHz
   * - 10 um of TopMetal2, alone
     - 1.80
     - 2.51
   * - 10 um of TopMetal2, with a turn 3 um away
     - 1.97
     - 2.78
   * - 10 um of TopMetal2, the outer two of three turns
     - 2.36
     - 3.38
   * - 10 um of TopMetal2, the middle of three turns
     - 1.60
     - 2.26
   * - 10 um of TopMetal1 (the underpass), alone
     - 1.43
     - 1.82
   * - TopVia2 array of 5 by 5 cuts
     - 1.013
     - 1.049

The one-sided skin formula R = l/(sigma w delta (1 - exp(-t/delta))) of the
thesis (section 3.1, equation 3.2) takes the current to flow near one face
and gives 3.4 times DC for the 10 um line at 10 GHz. The current crowds to
both faces and to the edges, and the turns beside a line push it further to
its outer edges, so the middle of three turns carries the least loss.

A TopVia2 cut is mostly interface resistance, so each cut is given the
resistivity that RPV makes over its area and the 2.8 um between TopMetal1
and TopMetal2, and the cuts of an array are solved as one conductor. The
solve takes them as long bars, which overstates the crowding of an array
shorter than it is wide, and the array's resistance is the ratio times
its DC value. The shield's strips and ring are solved alone in the same way,
and their Metal1, 0.42 um thick, stays within 0.4 % of its sheet
resistance at 10 GHz.

The skin branch is a fit at 10 and 20 GHz. For ``spiral_oct`` Rs is
1.731 ohm at 10 GHz against 1.012 ohm at DC, of which the underpass's
TopMetal1 is 0.34 ohm, about a fifth.

Capacitance
~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - part
     - schematic simulation
     - extracted simulation
   * - Ls, Rs, Cs
     - model
     - model
   * - winding to shield and substrate
     - model's Cox (``oxide=1``)
     - Magic's winding capacitance, half at each port; the instance gives
       ``oxide=0``
   * - shield and substrate (Rsh, Csh, Rsi, Csi)
     - model
     - model, but reached by nothing once Cox is out

In the extracted netlist the winding capacitance goes straight to GND, so
the loss of Rsh and Rsi behind it is left out. The ``spiral`` bench of the
sign-off holds the extracted ``spiral_oct`` to an ``inductor2`` of its
schematic sizes in two rows of the project's own, which bind at every
corner: Im(Z)/w at 10 GHz with LB grounded within 2 % (``spiral_l``) and
the capacitance to GND with both ports driven within 10 % (``spiral_c``).
``signoff sim signoff/vco.toml spiral --corner tt`` gives 1.0014 and 1.043
on the extracted netlist (30.85 fF of Magic's against 29.68 fF of the
model). The planted fault ``tests/faults/oxide_twice.patch`` drops
``oxide=0`` from the extraction, and ``spiral_c`` must fail.

Figures
~~~~~~~

Printed by ``make models``. Ls and Rs are at 10 GHz, Im(Z)/w and Q are taken
into LA with LB grounded, and the self-resonance is where that Im(Z)
crosses zero.

.. list-table::
   :header-rows: 1

   * - element
     - ``spiral_oct``
     - ``spiral_oct_2t``
     - ``spiral_1t_350p``
     - ``spiral_1t_450p``
     - ``spiral_1t_550p``
   * - Ls (nH)
     - 0.5355
     - 1.437
     - 0.3499
     - 0.4500
     - 0.5500
   * - Rs (ohm)
     - 1.731
     - 3.190
     - 0.7308
     - 0.8802
     - 1.022
   * - Rdc (ohm), of which vias
     - 1.012, 0.088
     - 1.705, 0.088
     - 0.3459, 0
     - 0.4166, 0
     - 0.4840, 0
   * - Rskin (ohm), Lskin (pH), L1 (nH)
     - 1.888, 23.56, 0.5209
     - 3.776, 48.38, 1.407
     - 0.9451, 12.47, 0.3425
     - 1.138, 15.02, 0.4411
     - 1.322, 17.44, 0.5396
   * - Cs (fF)
     - 2.645
     - 3.891
     - 0
     - 0
     - 0
   * - Cox (fF), of which over bare substrate
     - 29.68, 5.66
     - 52.91, 6.27
     - 46.67, 1.53
     - 56.26, 1.53
     - 65.40, 1.53
   * - Rsh (ohm)
     - 1.56
     - 1.95
     - 2.15
     - 2.55
     - 2.92
   * - Csh (fF)
     - 281.1
     - 447.3
     - 363.3
     - 439.2
     - 511.6
   * - Rsi (ohm)
     - 1486
     - 1212
     - 1134
     - 960.5
     - 838.2
   * - Csi (fF)
     - 35.46
     - 43.45
     - 46.45
     - 54.85
     - 62.85
   * - Im(Z)/w at 10 GHz (nH)
     - 0.5559
     - 1.734
     - 0.3615
     - 0.4736
     - 0.5919
   * - Q at 10 GHz
     - 18.7
     - 22.8
     - 28.9
     - 30.1
     - 30.5
   * - Q at 5 GHz
     - 13.3
     - 19.5
     - 22.7
     - 24.1
     - 25.2
   * - self-resonance (GHz)
     - 52.8
     - 24.3
     - 56.3
     - 45.2
     - 37.9

Shield
~~~~~~

The shield's worth is the model run on each signed-off spiral with its
shield and without it (``spiral_oct ... 0``), at the design frequency of
10 GHz. Without the shield the Cox of the whole winding ends on the
50 ohm cm substrate.

.. include:: spiral/shield.rst

On this substrate the shield adds 2 % to 13 % to Q at 10 GHz and costs a
quarter to a third of the self-resonance, because the winding then faces Metal1 at
9.73 um instead of the substrate at 11.63 um and more. Its main purpose is
to hold the substrate's loss and its spread out of the tank, which the
model's single substrate resistivity does not show.

Corners and temperature
~~~~~~~~~~~~~~~~~~~~~~~

The library follows no corner, so the spread of Q at 10 GHz is shown here:
TopMetal2 and TopMetal1 at the least and greatest sheet resistance of the
process specification (section 2.13, 7.5 to 14.5 and 15 to 21 mohm) with
TopVia2 at 0.5 and 2.2 ohm a cut (section 2.14), and the typical values at
125 degC by the temperature coefficients of section 2.13 (3800 and
3700 ppm/K about 300 K). The thickness is kept, so the skin depth follows
the resistivity.

.. include:: spiral/corners.rst

References
~~~~~~~~~~

Each comparison is a test of ``make test``, with a case just past its bar.

.. list-table::
   :header-rows: 1

   * - reference
     - bar
     - result
   * - numpy twin (``tools/greenhouse.py``), Neumann's integral by
       Gauss-Legendre on pieces split at every singular point, against the
       Tcl Ls
     - 1 %
     - the five cells and a sweep of 24 geometries, 1.5 to 4.5 turns, 5 to
       15 um lines, 2 to 5 um spaces, 60 to 150 um radius: worst 7e-9
   * - numpy twin of the current solve (``tools/current.py``), its own mesh
       and its own mean of ln r, on every cross-section of the five cells at
       10 and 20 GHz
     - 2 %
     - within 0.6 % on every line and on the via arrays
   * - the solve at 1 MHz against the sheet resistance over the width
     - 5 %
     - exact to 1e-5
   * - the solve of a strip of 300 um by 3 um of TopMetal2, its current held
       uniform across the width (one column of filaments), against the
       two-sided plate formula (x/2)(sinh x + sin x)/(cosh x - cos x),
       x = t/delta, 1.507 at 10 GHz
     - 5 %
     - 1.47 in the Tcl and 1.48 in the twin
   * - current-sheet expression for octagons (Mohan et al., 1999)
     - 10 %
     - passes for ``spiral_oct`` (+7.8 %), the three single turns (+3.7 % to
       +4.9 %) and 3 of the sweep; misses ``spiral_oct_2t`` (+13.4 %) and 21 of
       the sweep, by +10.4 % to +20.7 %
   * - hand calculation of Rdc and Cox of ``spiral_oct`` (below)
     - 5 %
     - 1.012 ohm against 1.012 ohm, 29.68 fF against 29.7 fF
   * - hand calculation of the ring's resistance: two equal strips at the
       top and bottom of the ring each bring half the charge two sides from
       the pin
     - 1e-6
     - exact
   * - ngspice ``.ac`` of ``inductor2`` for each cell, Im(Z)/w and Q at 1, 5
       and 10 GHz with LB grounded, against the model's closed form
     - 1e-6
     - within 1e-8; with Cox and Csi swapped in a copy of the library every
       point misses; a library without a shield, whose substrate branch is
       not shorted by the shield, agrees too and misses with Cox and Csi
       swapped or Rsi doubled
   * - the thesis's measured octagons on the thesis's process (below)
     - L 10 %, Q 20 %
     - 4 of 8 figures pass

A free strip solved with its width cut into filaments does not reach the
plate formula. The current crowds to its edges, and 300 um of TopMetal2
comes out at 3.1 times DC at 10 GHz in both codes, about twice the
formula. The plate formula holds where the current is uniform across the
width, so its hand point solves the strip as one column.

The closed form's misses are listed in ``signoff/pending``. It is high in 28
of the 29 geometries, by up to 20.7 %. Mohan's d_out and d_in describe
concentric turns, while this winding steps inwards by a pitch every turn,
so its mean diameter is smaller than the formula assumes. The bar is judged
with the formula as published.

The hand calculation for ``spiral_oct`` follows. The centre line of side k
lies 73.91 - 5 - 1.625 k um from the centre, and a whole side is
2 tan 22.5 deg times that. Sides 1 to 11 give 539.1 um, side 0 runs
35.0 um from the LA feed to its corner and side 12 runs 14.0 um to the via,
and the feeds add 25.0 um (LA) and 12.0 um (stub), so the TopMetal2 path is
625.1 um long. The underpass runs from the top side's centre line at
49.41 um down to the stub's via at -81.91 um, 131.3 um. The strips end 3 um
inside the innermost turn, at 41.41 um above the centre and 47.91 um below
it, so 89.3 um of the underpass lie over the open centre.

- Rdc = 11 mohm x 625.1/10 + 18 mohm x 131.3/10 + 2 x 1.1 ohm/25 =
  0.688 + 0.236 + 0.088 = 1.012 ohm.
- Over the shield (9.73 um of oxide of permittivity 4.1, 3.73 aF/um2) lie
  6011 um2 of TopMetal2, less 400 um2 over the underpass: 20.9 fF. Outside
  the ring each feed has 12 um, 240 um2 over the 11.63 um of the stack
  (3.18 aF/um2): 0.8 fF. The underpass has 420 um2 over the strips
  (4.93 um, 7.36 aF/um2): 3.1 fF, and 893 um2 over the open centre
  (6.83 um of the stack, 5.49 aF/um2): 4.9 fF. Cox = 29.7 fF.

The thesis's octagons
~~~~~~~~~~~~~~~~~~~~~

The model is run on the thesis's own process to hold its Q to measurements
(``studies/thesis.itf``): the material table of the thesis (table 3.7, top
metal of 10 mohm a square 4.8 um above the substrate, underpass metal of
30 mohm a square at 3.3 um, oxide of permittivity 3.9, 10 ohm cm of
substrate of permittivity 11.7) with the 3 um and 1 um metal thicknesses of
section 2.3, no shield, and the kit's TopVia2, for which the thesis gives
no figure. The octagons are those of table 2.2, 10 um lines and 3 um
spaces, with the sixteenth of a turn added to the 0.4 nH octagon and the
three sixteenths added to the 1.0 nH one. The pads and feed lines were
de-embedded in the measurement, so the drawn feed is the least that the
generator allows, 12 um. Each model is fitted at the octagon's measured
peak-Q frequency and compared with the basic inductors of table 3.3 (Cho
de-embedding) there. The last column is the winding's own Q, w Ls/Rs.

.. include:: spiral/thesis.rst

The misses are listed in ``signoff/pending``. The winding alone would give
22.4 and 20.0 at 15 and 11 GHz, against the measured 19 and 16, so most of
the 0.4 nH octagon's miss lies in the substrate branch: a disc of the
winding's area on a half-space of 10 ohm cm takes Q from 22.4 to 13.2 at
15 GHz, and the measured octagons lost less to their substrate. The drawn
spirals bring both leads out on the bottom side, and the thesis's 0.4 nH
octagon had a shorter and wider underpass (thesis, section 2.3.1, figure
2.11), which bears on L of the two smallest octagons. The 1.0 nH
octagon measured 1.42 nH, as much as the 1.5 nH one, where its drawing
gives 1.2 nH.

Tank spiral
-----------

The tank's spiral is not chosen by Q alone (Architecture of the
current-tuned 10 GHz oscillator, section Frequency and tuning). At code 0
and a fixed swing Leeson's figure goes as 1/Q_L + 4 Q_L S0^2, so a better
spiral lowers the current that a swing needs at codes 8 and 15 but does not
help code 0, which gains from a smaller inductance carrying more current.
The candidates are octagons of about 0.35 to 0.55 nH whose leads both leave
the bottom side: one turn, which needs no underpass, 1.5 turns, whose
underpass runs through the centre, and two turns, whose underpass is short.
Each was drawn with lines of 10 to 20 um and 3 um spaces, and its outer
radius set on a 0.5 um step so that Ls comes nearest the target. A geometry
whose least radius that fits gives an Ls more than 5 % over the target is
left out, which removes every two-turn spiral but one and the wider
1.5-turn ones at 0.35 and 0.45 nH. The figures are at 10 GHz
(``tclsh studies/spiral.tcl tank``).

.. include:: spiral/tank.rst

At each inductance the single turn has the highest Q, by 15 % to 21 % over
1.5 turns of the same width, because it has no underpass and no turn
beside it to crowd its current. Wider lines raise Q up to 20 um and add
Cox, which the tank's capacitance takes in. The two-turn spiral at 0.55 nH
is the smallest in area but has a Q of 20.9, and its shield fails the
shield check (see Shield check). The three single turns of 20 um are
therefore signed off as ``spiral_1t_350p``, ``spiral_1t_450p`` and
``spiral_1t_550p``, with their models in the library, and the tuning study
chooses among them by the worst code's Leeson figure.
