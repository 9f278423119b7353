The tuning DAC
==============

``tune_dac`` sets the oscillator's code. It is one NMOS mirror of 113
identical leaves fed from ``IREF``. Every leaf flows at every code, and each
bit steers its leaves either to a follower output or to the pair's tail, so
the total current changes little with the code (3.73 mA at code 0 and
3.86 mA at code 15 in the extraction at tt). Each leaf is a mirror finger
over its own rppd degeneration and its own steering pair, placed with the
others in a common-centroid array inside a ring of dummy leaves and a
substrate guard ring. The schematic is typed out by
``tools/tune_dac_sch.tcl`` and the layout is drawn by ``cells/tune_dac.tcl``,
both from the table in ``lib/dac.tcl``, so that the two cannot differ in a
segment's count or nets.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - ``IREF``
     - input
     - 100 uA pushed into the block; the pin sits near 0.86 V (0.76 to
       0.96 V over the corners and -40 to 125 degC), so the source must
       hold its current with its output anywhere in that range
   * - ``B0`` to ``B3``
     - input
     - code, 1.2 V CMOS levels, ``B3`` most significant; gates only
   * - ``TAIL``
     - sink
     - the pair's tail
   * - ``FOLP``, ``FOLN``
     - sink
     - the follower cascodes' emitters
   * - ``GND``
     - ground
     - sources, substrate and the filter's bottom plates, on the Metal5
       plane

Output law
----------

With Iu the current of a unit (two leaves), 2 IREF / 3 or 66.7 uA, ``FOLP``
and ``FOLN`` each sink (7 + code) Iu and ``TAIL`` sinks (41 - 2 code) Iu. A
unit steered to a follower carries 6 to 7 % more than one steered to
``TAIL`` at tt (9 % at ff and 125 degC), because its pair's source sits below the 1.2 V of its code pin
rather than below the bias of the other side, and the mirror's drain follows.
The error is the same in every steered unit, so it adds a gain error and no
non-linearity. The extracted cell at tt, with the outputs held at the
bench's voltages, gives (``signoff sim signoff/vco.toml dac --corner tt
--samples 0``):

.. list-table::
   :header-rows: 1

   * - code
     - FOLP (uA)
     - law (uA)
     - TAIL (uA)
     - law (uA)
   * - 0
     - 474.9
     - 466.7
     - 2780.6
     - 2733.3
   * - 8
     - 1050.5
     - 1000.0
     - 1697.0
     - 1666.7
   * - 15
     - 1554.4
     - 1466.7
     - 748.2
     - 733.3

The extraction runs 1.7 to 1.8 % above the schematic at codes 0 and 15,
where the schematic gives 468.8 uA and 2746.3 uA at code 0. The rppd pieces
are extracted with ``postsim=1``, which takes the heads' own resistance out
of the model, and with four heads a leaf this accounts for about a quarter
of the rise. The rest has not been traced.

Compliance
----------

An output's 1 % point is the lowest voltage at which it holds its current
within 1 % of its value high in the sweep, with the followers sunk through
their npn13G2 cascodes as in the core. From the tuning study's DAC noise
deck on this cell's netlist (``doc/tuning/compliance.txt``, every code):

.. list-table::
   :header-rows: 1

   * - case
     - TAIL, code 0 (V)
     - TAIL, code 15 (V)
     - FOLP and FOLN, code 0 (V)
     - FOLP and FOLN, code 15 (V)
   * - tt, 27 degC, 2.5 V
     - 0.484
     - 0.531
     - 0.557
     - 0.575
   * - ff_bcs, 125 degC, 2.625 V
     - 0.530
     - 0.601
     - 0.671
     - 0.672
   * - ss_wcs, 125 degC, 2.625 V
     - 0.553
     - 0.597
     - 0.702
     - 0.638
   * - ff_wcs, -40 degC, 2.375 V
     - 0.399
     - 0.484
     - 0.417
     - 0.553

Every point lies at least 0.2 V under the trough of its node in the core
at the same case (The tuning study, table of the rows kept from the
crossings).

Circuit
-------

.. list-table::
   :header-rows: 1

   * - device
     - size
     - count
     - role
   * - mirror finger
     - sg13_lv_nmos W 5.6 um, L 0.72 um
     - one a leaf
     - 33.3 uA at an overdrive near 0.17 V, 4.0 um2 of gate
   * - degeneration
     - rppd W 1 um, L 7 um, two in series
     - two a leaf
     - 3.7 kohm, 0.125 V at 33.3 uA, gm R near 1.3
   * - steering pair
     - sg13_lv_nmos W 3 um, L 0.13 um
     - two a leaf
     - side a to the leaf's output, side b to ``TAIL``; an unused side
       has its gate on its drain at ``GND``
   * - ``RBIAS``
     - rppd W 1 um, L 11.5 um
     - one
     - holds ``IREF``, the gates of every pair's bias side, 0.3 V above
       the mirror's gate node ``GREF``
   * - gate filter
     - rppd W 0.5 um, L 48 um, 120 in series; two cap_cmim of 56.6 um
       square
     - one
     - 3 Mohm and 9.6 pF between ``GREF`` and the units' gate line, corner
       near 5.5 kHz

The reference is three leaves whose side a is a cascode from ``GREF`` with
its gate on ``IREF``, so the reference's mirror fingers sit at the units'
drain voltage. The reference carries 12.1 um2 of gate, the amount that the
sigma rows need at the architecture's 0.8 % target.

The pairs' bias side sits on ``IREF`` rather than on a fixed voltage,
because the block has no supply. ``IREF`` rides on ``GREF``, so the bias
follows the mirror's threshold: at ff and 125 degC it falls to 0.76 V, which
keeps the bias side of a pair steered to a follower from conducting
backwards into a low ``TAIL``. At ss and -40 degC it rises to 0.96 V, and
the 0.24 V that remains below the code pin's 1.2 V still turns the bias side
off.

The switches are 3 um wide, three eighths of the tuning study's first
sizing, and the degeneration drops 0.125 V rather than 0.24 V, so that the
switch's overdrive fits in the headroom that the degeneration gave back.
Both keep ``TAIL`` light, since its capacitance slows the pair's tail at
twice the oscillation frequency (Capacitance on TAIL). The noise and the 1 %
compliance points of this circuit are those of the tuning study, whose deck
instantiates this cell's netlist (The tuning study, sections Bias noise and
Bias window).

Layout
------

The array holds 9 rows of 13 leaves: the reference's three leaves at the
centre, the 110 leaves of the outputs and four spare leaves, each segment
placed in point-symmetric pairs so that its centroid is the array's centre,
with a ring of 48 dummy leaves around them. The placement list is written
beside the GDS (``build/gds/tune_dac.place``). A leaf is, from the left, a
substrate tie, the two rppd pieces, the mirror finger and the two switches,
at a pitch of 8.21 um by 18.41 um with its tracks. Every leaf carries its own tie, so that no
N+ area lies far from one (LU.b).

Each row has Metal2 tracks below the leaves for ``GND``, ``FOLP``,
``FOLN``, ``GREF`` and ``TAIL``, and above them for the gates (``GLINE``,
``GREF``, ``IREF``, ``B0`` to ``B3``). Metal3 straps right of the ring join
the rows. ``TAIL`` has the outermost track of each row, on Metal4 under a
5.4 um slot of the plane, its drains reaching it through via stacks, and
the last strap, 2 um from the others. Every leaf's
degeneration drops through a via stack from its ``GND`` track to a Metal5
plane over the whole array, slotted over the ``TAIL`` tracks (Slt.c) with
bridges of 5 um every 25 um. The filter's 120 rppd pieces lie in a row under the array and
the two MIMs right of the straps, their bottom plates joined to the plane.
The block measures 204 um by 258 um (``tune_dac.area_um2`` in the
sign-off report).

Straps and IR drop
------------------

``tune_dac`` is extracted with wire resistance (``parasitics = "rc"``), so
the sigma and DNL rows see the drops of its wiring. By hand, with the kit's
0.088 ohm/sq for Metal2 to Metal5:

.. list-table::
   :header-rows: 1

   * - path
     - drop
     - effect on a leaf's current
   * - Metal5 plane, 3.77 mA drained at one edge, about 130 um by 200 um
     - about 0.25 mV across a row's stripe; the slots take 30 % of the
       plane's height and their bridges (5 um every 25 um) 20 % of its
       width, 0.018 ohm a slot, so up to 0.3 mV from the far row to the
       near one
     - up to 0.25 % across the array, gm / (1 + gm R) = 0.15 mS times 0.55 mV
       over 33.5 uA; a gradient, which the common centroid cancels in
       every segment to first order, with a square part under 0.1 %
   * - via stack of a leaf, four cuts
     - about 0.3 mV, the same in every leaf
     - about 10 ohm added to the 3.7 kohm degeneration of every leaf, no
       mismatch
   * - ``GND`` track between the degeneration's stub and its stack
     - none, the stack sits on the stub's via
     - none
   * - ``TAIL`` track (Metal4, 0.4 um, up to 130 um, up to 0.44 mA) and strap (2 um
       by 190 um, 2.8 mA at code 0)
     - up to 4 mV and 11 mV
     - a drain drop behind the cascode, under 0.01 %; 15 mV less
       compliance at the far leaves
   * - ``FOLP``, ``FOLN`` tracks (0.5 um) and straps (3 um, 1.6 mA at code
       15)
     - up to 3 mV and 4 mV
     - as for ``TAIL``
   * - gate lines ``GLINE``, ``GREF`` above the leaves
     - none, they carry no current
     - none

The straps' drop therefore reaches no source, and every segment sees the
same ``GND`` to within 0.1 %, against the 1 % sigma rows and the 0.5 LSB of
the DNL row.

Mismatch
--------

The specification holds the sigma of every output at every code to 1 % of
its mean and the DNL of every sample to -0.5 LSB or more, over 40 fixed-seed
samples of the extracted cell. The sign-off runs them at tt. The table below
runs the same 40 samples at every corner (``make dac``, outside CI, about 2
minutes a corner on 8 cores), and gives each output's worst sigma and the
least DNL of any output in any sample.

.. include:: tune_dac/samples.rst

Every corner draws the same 40 samples from the same seeds, and the
corners move each leaf's sensitivity to its mismatch by little, so the
sigmas agree to the second digit. The worst sigma is 0.58 %, 42 % under the
row, and the least DNL -0.065 LSB.

The bench (``benches/dac.sp``) holds ``TAIL`` at 0.86 V and both follower
outputs at 0.85 V, the lowest points of those nodes in the oscillator at
the corners (The tuning study, section Bias noise), and sweeps a code source
from 0 to 15, so that each code starts from the last. The extracted cell's
rppd thermal nodes leave ngspice's default solver stepping gmin for many
minutes at each code, and the deck asks for KLU, which solves the sweep in
about 10 s. Its post script (``benches/dac_post.tcl``) takes for each output
LSB = s (I_15 - I_0) / 15 and DNL_k = s (I_k - I_(k-1)) / LSB - 1 for codes
1 to 15, with s = +1 for the followers and -1 for ``TAIL``, and prints the
least.

A Pelgrom estimate from the kit's mismatch parameters (``delvto`` 3.9 mV um
and ``factuo`` 0.5 % um for sg13_lv_nmos, ``smm_rsh`` 1.5 % um and
``smm_w``, ``smm_l`` 0.01 um for rppd) and the leaf's operating point at tt
(gm 343 uS at 33.5 uA, R 3.74 kohm, gds 41 uS at 0.17 V of Vds) gives, for
one leaf:

.. list-table::
   :header-rows: 1

   * - term
     - sigma of the leaf's current
   * - mirror threshold, 1.94 mV times gm / I / (1 + gm R)
     - 0.87 %
   * - mirror current factor, 0.25 % / (1 + gm R)
     - 0.11 %
   * - degeneration, 0.49 % for two pieces times gm R / (1 + gm R)
     - 0.28 %
   * - switch threshold, 6.2 mV moving the mirror's drain, times gds / (1
       + gm R) / I
     - 0.34 %
   * - all, in power
     - 0.98 %

An output of N leaves then has a sigma of 0.98 % / sqrt(N) from its own
leaves and 0.98 % / sqrt(3) = 0.57 % from the reference, which is common to
every output and code:

.. list-table::
   :header-rows: 1

   * - FOLP at code
     - leaves
     - Pelgrom (%)
     - 40 samples at tt (%)
     - ratio
   * - 1
     - 16
     - 0.62
     - 0.54
     - 1.14
   * - 8
     - 30
     - 0.59
     - 0.52
     - 1.13
   * - 15
     - 44
     - 0.59
     - 0.51
     - 1.16

The samples come from ``make dac`` (tt). Both agree within the factor of
1.5 that a 40-sample sigma and the linearised terms allow, and the estimate puts
84 to 94 % of the variance in the reference, which is why the sigma hardly
falls with the code.

The DNL of one sample, by hand from its printed currents (tt, sample 28 of
``make dac``, the least of the 40): ``FOLN`` runs from 471.295 uA at code 0
to 1544.66 uA at code 15, so its LSB is 1073.365 / 15 = 71.558 uA. From code
7 (974.367 uA) to code 8 (1041.40 uA) it steps by 67.033 uA, 0.9368 LSB, so
DNL_8 = -0.0632 LSB, as the post script printed (-0.0632311).

Capacitance on TAIL
-------------------

The tail node sees the drains of 82 switches and the ``TAIL`` wiring. An AC
run with ``TAIL`` at 1.0 V gives:

.. list-table::
   :header-rows: 1

   * - netlist
     - 1 GHz (pF)
     - 10.5 GHz (pF)
     - 20 GHz (pF)
   * - schematic, code 0
     - 0.57
     - 0.21
     - 0.18
   * - schematic, code 15
     - 0.26
     - 0.18
     - 0.17
   * - extracted, code 0
     - 0.62
     - 0.46
     - 0.39
   * - extracted, code 15
     - 0.50
     - 0.45
     - 0.40

At low frequency the sources of the pairs that conduct into ``TAIL`` add
their leaves' drain nodes, which their own channel hides at 20 GHz, the
frequency that the tail node carries. Three layouts were extracted: with
``TAIL`` as a Metal2 track between ``GND`` and ``FOLP`` in every row the
wiring held 0.59 pF (0.24 pF of it to ``FOLP``) and the total was 0.71 pF
at 20 GHz; with the track moved outermost and 1.2 um from its neighbours,
0.29 pF and 0.43 pF; with the track on Metal4 under a slot of the plane,
0.29 pF of wiring, of which 0.19 pF to ``GND``, and 0.39 to 0.40 pF, the
layout drawn. Magic puts those 0.19 pF in four equal capacitors, where the
wiring's area and fringe give about 30 fF by hand, and they have not been
traced to a shape (``study:tail_extraction``).

The tuning study's bench has a parameter ``ctail`` for this load. At tt
the span falls from 6.3 % without it to 5.74 % with 0.1 pF, 4.92 % with
0.2 pF and 4.35 % with 0.43 pF (4.15 % at ff_bcs), so the drawn DAC leaves
the core under the 5 % row, and the core has to be centred again with the
real DAC on ``TAIL`` before ``vco`` is drawn (``study:tail_capacitance``).

Limits of use
-------------

A review of the drawn cell (design review, section Review of the tuning
DAC) found four limits that the specification's benches, which drive the
code pins at exactly 1.2 V with an ideal ``IREF`` present from the start,
do not see. They stand in ``signoff/pending`` until the cell or the
datasheet answers them.

.. list-table::
   :header-rows: 1

   * - condition
     - effect
   * - code high at 1.08 V, ss, -40 degC
     - the bias side sits only 0.12 to 0.16 V below it and takes about
       10 % of each steered leaf; ``TAIL``'s sigma reaches 1.2 to 1.6 % at
       code 15, over the 1 % row (``study:code_level``)
   * - noise on the code pins' high level
     - the steered leaves' drains follow it, 17 to 61 MHz/V at 1.2 V and
       up to 1 GHz/V at 1.08 V cold (``study:code_pin_noise``)
   * - noise of the ``IREF`` source
     - the pairs' bias gates sit on ``IREF`` ahead of the gate filter, so
       a 20 pA/rtHz source alone exceeds the -105 dBc/Hz bias-noise budget
       (``study:iref_noise``)
   * - ``IREF`` absent or late
     - ``TAIL`` and the follower outputs reach 1.39 to 1.41 V at 125 degC
       with ``IREF`` open, over the 1.32 V lv bound, and the outputs settle
       within 3 % only 171 us after ``IREF`` steps on, behind the filter's
       29 us time constant (``study:iref_sequence``)

Planted fault
-------------

``tests/faults/code8_unit.patch`` takes one unit of bit 3 from ``FOLP`` in
the table, so that its two leaves become spare leaves on ``GND`` in the
schematic and the layout alike. LVS and extraction still pass, ``FOLP``
steps by almost nothing from code 7 to code 8, and ``spec:dac_dnl`` must
fail.
