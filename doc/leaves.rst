Leaf reference
==============

The oscillator core is built from three kinds of leaf beside the MOS
fingers: the npn13G2 unit, the MIM capacitor and the rppd resistor. Each is
a signed-off cell of its own, and each has a short bench that compares the
extracted cell with the kit's model or with a hand calculation. Every
figure below names the command that made it. The runs were made on the
commit that added this reference.

npn13G2 unit
------------

The unit is one npn13G2 with one emitter (0.07 um by 0.9 um) in its own
substrate tie. Its geometry is written layer by layer by
``lib/npn13g2_unit.py`` and read into Magic after ``gds readonly true``, so
the GDS that Magic writes holds the device exactly as drawn. The leaf adds
the Metal1 bridges that join the two base strips and the two collector
strips.

.. list-table:: Device geometry, from the unit's centre
   :header-rows: 1
   :widths: 30 20 50

   * - shape
     - layer
     - box (um)
   * - emitter window
     - EmWind 33/0
     - x +-0.035, y +-0.45
   * - intrinsic region
     - Activ:mask 1/20
     - x +-0.25, y +-0.60
   * - base
     - nSD:block 7/21
     - x +-0.85, y +-0.75
   * - base contact bars
     - Cont 6/0
     - x +-(0.50 to 0.66), y +-0.35
   * - collectors
     - Activ 1/0
     - x +-(0.85 to 1.47), y +-0.75
   * - collector contact bars
     - Cont 6/0
     - x +-(1.24 to 1.40), y +-0.55
   * - emitter strip
     - Metal1 8/0
     - x +-0.08, y -0.765 to 0.45
   * - emitter pin
     - Metal2 10/0 and 10/2
     - x +-0.15, y -0.765 to -0.285, with Via1 at y -0.62
   * - device marker
     - TRANS 26/0
     - x +-1.65, y +-1.25
   * - substrate tie
     - Activ, Metal1, pSD
     - Activ ring 0.34 um wide, 0.20 um outside TRANS; pSD from the TRANS
       edge to 0.20 um beyond the ring

The emitter window is the emitter's contact to Metal1, as the kit's LVS
deck connects it. A Cont over the window would lie on nSD:block, which
Magic reads as a base contact, so the first build of the unit shorted its
base to its emitter. The collectors touch the base's nSD:block, so that the
kit's LVS deck and Magic's extraction both find them as terminals of the
device. The text ``npn13G2`` and the text ``E`` on the emitter's Metal2 pin
are written on TEXT (63/0): the kit's DRC deck recognises the device by
them and then leaves the nSD:block and ContBar rules of other devices out
inside TRANS.

The unit is the project's own geometry, taken from the device table and the
HBT rules of the SG13G2 layout rules (section 6.1) and from the layers by
which the kit's decks recognise the device. The same section states that
the bipolar design rules are not disclosed and that a modified device can
fail to work. Nothing here shows that the drawn unit behaves in silicon as
the kit's compact model, which describes the foundry's own layout, so the
unit must be compared with the foundry's device before a tape-out.

Attempts
~~~~~~~~

Each attempt was written to GDS and run through the kit's three DRC decks
with the settings that ``signoff run`` uses.

.. list-table::
   :header-rows: 1
   :widths: 8 42 50

   * - No.
     - drawn
     - what the deck said
   * - 1
     - Magic types painted by a Tcl script: ``npn`` base, ``nemitter``
       with a ``gec`` window, ``pbc`` base bars, ``ndiff`` collectors with
       ``ndc`` bars, a ``psd`` tie ring
     - NBL.e twice, CntB.h1 four times, nSDB.e twice, CntB.g twice
   * - 2
     - as 1, with a Metal2 emitter pad labelled ``E`` through Via1 and a
       label ``npn13G2`` on Magic's comment layer
     - the same four rules. Magic wrote the ``E`` label on 10/25 and moved
       the ``npn13G2`` label off the comment layer, so no text reached
       TEXT (63/0) and the deck did not recognise the device
   * - 3
     - the layers of the table above, written by KLayout Python and read
       into Magic read-only
     - no violation. ``signoff run`` passes drc, lvs and pex of
       ``npn13g2_unit`` and ``hbt_pair_demo``

Magic's output style makes nBuLay (32/0) from every ``npn`` tile, and rule
NBL.e measures 1.0 um from it to the collector's N+ Activ, which must touch
the base for Magic's extraction to find the collector. Together with the
missing texts, this is why no drawing in Magic's types can pass the deck,
and why the unit is written layer by layer.

The kit's own KLayout LVS deck was also run once on the unit
(``run_lvs.py --run_mode=flat`` against a one-device CDL netlist). It
extracted ``npn13G2 we=70n le=900n Nx=1`` with the collector, base, emitter
and substrate on the cell's ports, and the netlists matched.

Bench
~~~~~

``benches/npn.sp`` simulates the extracted unit beside one bare npn13G2,
which is the unit's schematic. The Gummel plot runs at Vcb = 0 from
Vbe = 0.65 V to 0.95 V in steps of 50 mV. The transit frequency is taken
as the process specification takes it (SG13G2 process specification,
section 3.1, note A.s): the short-circuit current gain at 40 GHz times
40 GHz, at Vce = 1.2 V, for Vbe from 0.80 V to 1.06 V in steps of 20 mV.
The deck prints one row a bias point, and ``benches/npn_post.tcl`` takes
the peaks and the worst Gummel error from the rows. It refuses a sweep whose
peak lies at either end and any row that does not parse. The collector current at Vbe = 0.7 V and
Vcb = 0 is compared with NPN13G2_IC07 of the same table (2.6, 3.8 and
5.2 uA). Stretch rows of ``signoff/vco.toml`` run the bench at every corner,
and goals hold the fT ratio at 0.95 or more and the current inside the
specification's range.

.. list-table:: ``signoff run signoff/vco.toml``, bench ``npn``
   :header-rows: 1
   :widths: 16 16 16 14 18 20

   * - corner
     - peak fT, unit (GHz)
     - peak fT, bare (GHz)
     - ratio
     - Ic at the peak (mA)
     - Ic at 0.7 V (uA)
   * - tt
     - 336.9
     - 352.9
     - 0.955
     - 2.58
     - 3.69
   * - ss_wcs, ff_wcs
     - 282.5
     - 295.2
     - 0.957
     - 2.86
     - 2.73
   * - ff_bcs, ss_bcs
     - 409.7
     - 428.7
     - 0.956
     - 2.82
     - 4.65

The bare device's 352.9 GHz at tt agrees with the specification's typical
350 GHz, which is given for four emitters, and its 3.69 uA with the typical
3.8 uA. The Gummel plots of the unit and the bare device agree to 1e-9 %,
because Magic gives the device's wires no resistance, so that comparison
only shows that the extracted device has the schematic's terminals and
emitter count.

The unit loses 4.5 % of its peak fT to the capacitance of its own metal
from the base to the emitter, the collector and the substrate (0.16 fF
each). At 40 GHz the bare device's base admits only about 10 fF, so each
0.1 fF from base to ground costs about 1 % of fT. The metal beside the
emitter is therefore kept narrow, the emitter's via sits below the base
contacts, and the base and collector contacts stand 0.465 um and 1.205 um
from the emitter's edge. The layouts tried on the way were run with the
same bench at tt.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - layout
     - fT lost, unity crossing
     - fT lost, 40 GHz
   * - emitter Metal1 0.26 um wide with its via at the centre, base strips
       0.22 um from it
     - 7.1 %
     - not run
   * - emitter Metal1 0.16 um wide, via below the base contacts, base bars
       0.465 um from the emitter
     - 4.0 %
     - 5.0 %
   * - as above, collector bars 0.2 um farther out, base bars 0.1 um shorter
     - not run
     - 4.5 %

MIM unit
--------

``cmim_unit`` is a cap_cmim of 10 um by 10 um. The MIM is painted as one
``mimcc`` contact area, so Magic places 8 by 8 Vmim cuts of 0.42 um, 0.38 um
from the edge, and the TopMetal1 top plate equals the MIM. The Metal5 bottom
plate encloses it by 0.6 um (11.2 um by 11.2 um). The ports are ``TOP`` on
TopMetal1 and ``BOTTOM`` on Metal5.

``benches/cmim.sp`` drives the top plate with 1 V at 1 GHz, the bottom plate
grounded, and turns the current into a capacitance. The hand value follows
the SG13G2 process specification, section 2.12: CMIMA of 1.5 fF/um2 times
100 um2 is 150 fF, and CMIMP of 40 aF/um times the 40 um perimeter is 1.6 fF,
151.6 fF in all.

.. list-table:: Bench ``cmim``: extracted by ``signoff run signoff/vco.toml`` at every corner, schematic by ``signoff sim signoff/vco.toml cmim --schematic --corner tt``
   :header-rows: 1
   :widths: 34 33 33

   * - netlist
     - capacitance (fF)
     - against 151.6 fF
   * - extracted
     - 153.8
     - 1.015
   * - schematic
     - 151.6
     - 1.000

The extracted cell holds 2.2 fF more, its wiring and the top plate's
capacitance to the substrate. No corner of the specification sets the
capacitor corner, so every corner gives the same value.

rppd unit
---------

``rppd_unit`` is an rppd of W 0.5 um and L 5.0 um (the SalBlock length), in
a substrate ring 1 um out. Each poly head is 0.43 um long with one square
contact 0.2 um from the SalBlock (Rppd.c), so no ContBar is drawn. The
ports are ``P`` and ``M`` on Metal1 and the ring ``B``, which is the body.
Magic writes the resistor without EXTBlock (111/0), and Magic reads an rppd
back only where EXTBlock is present, so ``tools/layers.py`` adds it after
Magic's GDS output. It finds every rppd as the kit's DRC deck does
(GatPoly and pSD and SalBlock, no nSD, touching no Activ) and covers the
whole resistor poly, heads included, by 0.18 um (Rppd.d), closing gaps
under 0.31 um (EXTB.b).

``benches/rppd.sp`` forces 10 uA through the resistor. The hand value
follows the SG13G2 process specification, section 2.8: RSRPPD of
260 ohm/sq times 5 / (0.5 + 0.006), with DWRPPD of 6 nm, is 2569.2 ohm, and
two ends of RCRPPD 35 ohm um over 0.5 um add 140 ohm, 2709.2 ohm in all.
The contact plugs, under 1 ohm each, are left out.

.. list-table:: Bench ``rppd``: extracted by ``signoff run signoff/vco.toml`` at every corner, schematic by ``signoff sim signoff/vco.toml rppd --schematic --corner tt``
   :header-rows: 1
   :widths: 34 33 33

   * - netlist
     - resistance (ohm)
     - against 2709.2 ohm
   * - extracted
     - 2679.1
     - 0.989
   * - schematic
     - 2679.1
     - 0.989

The kit's model is 1.1 % below the hand value. Its rppd subcircuit passes a
width of W + 6 nm to a model card that adds 6 nm again (``xw``), and
260 x 5 / 0.512 + 140 gives the simulated 2679.1 ohm exactly. The project
uses the kit's model as it is, and the goal holds the ratio between 0.95
and 1.05.
