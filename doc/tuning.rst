The tuning study
================

``vco_core`` is the oscillator core at transistor level
(``xschem/vco_core.sch``, typed out by ``tools/vco_core_sch.tcl``). Its
frequency is set by the phase lag of each follower's emitter pole, I_F /
(VT C_E): the tank makes up the lag by running below its own resonance, by
tan(phi) / (2 Q_L). The DAC steers unit currents from the pair's tail to the
two followers, so a higher code shortens the lag and raises the frequency,
while the smaller tail holds the swing. This study fixes the core's sizes, its
DC levels, the tank spiral and the DAC's law, and it estimates the phase noise
and the DAC's share of it. It runs on the schematic, with the spirals' model
and ideal sinks in place of the DAC's three outputs.

The tables under ``doc/tuning/`` are written by ``make tuning``, which runs
the ``tune`` and ``tank`` benches through ``signoff sim ... --schematic`` at
the five corners of the specification and at the points of the rows kept
from the corner crossings, a grid of currents at tt, and the DAC's noise deck.
CI writes them again on every landing and fails on a difference. Three
tables are written outside CI: the comparison of tank spirals by ``make
candidates`` (about 50 CPU minutes at tt), the comparison of biases by
``make bias`` and the crossings by ``make crossings`` (about 20 CPU minutes
each). The candidates table was made at commit 6ea41b9; the spiral and the
tank have not changed since, and the bias has, so that table stands for the
choice of spiral only. The table of ``make bias`` was made on the sources
of the commit that brought the bias window, whose DAC noise deck held the
study's own copy of the DAC, so its 1 % points are those of that copy. The
crossings table and CI's tables were made with the drawn ``tune_dac``, on
the sources of the commit that brought it.

Circuit
-------

Each row below is one device of each half, P and N, unless it is shared.

.. list-table::
   :header-rows: 1

   * - devices
     - kind
     - size
     - role
   * - ``LP``, ``LN``
     - ``inductor2`` (``spiral_oct``)
     - 1.5 turns, 80 um radius, 10 um line, 3 um space
     - tank inductor, LA on the collector, LB on the common node ``CT``
   * - ``CTP``, ``CTN``
     - cap_cmim
     - 15.7 um by 15.7 um, 370 fF
     - tank capacitor to ground, trimmed after extraction
   * - ``QP``, ``QN``
     - npn13G2
     - 8 emitters
     - cross-coupled pair, emitters on ``TAIL``
   * - ``CCP``, ``CCN``
     - cap_cmim
     - 14.1 um by 14.1 um, 300 fF
     - couples the opposite collector to the follower's base
   * - ``RBP``, ``RBN``
     - rppd
     - 0.5 um by 19 um, 10 kohm
     - follower base bias from ``VB``
   * - ``FP``, ``FN``
     - npn13G2
     - 6 emitters
     - emitter follower, collector on ``VCC``, emitter on the pair's base
   * - ``CEP``, ``CEN``
     - cap_cmim
     - 7 um by 7 um, 75 fF
     - emitter load
   * - ``KP``, ``KN``
     - npn13G2
     - 6 emitters
     - common-base cascode of the follower's sink, emitter on ``FOLP``, ``FOLN``
   * - ``DP``, ``DN``
     - npn13G2
     - 6 emitters
     - buffer pair, bases on the follower emitters
   * - ``OP``, ``ON``
     - npn13G2
     - 6 emitters
     - buffer cascode, collectors on ``OUTP``, ``OUTN``
   * - ``RBT``
     - rppd
     - 3 um by 3 um
     - buffer tail, about 3 mA
   * - ``MCT``
     - sg13_lv_pmos
     - 60 um (12 fingers) by 0.13 um, diode
     - holds ``CT`` 0.5 to 0.7 V below ``VCC``
   * - ``QT1`` to ``QT3``
     - npn13G2
     - 8 emitters each, diodes in series
     - from ``CT`` to ground; conduct only hot, and pull ``CT`` down there
   * - ``RV1``; ``QV1`` to ``QV3``
     - rppd; npn13G2
     - 1 um by 4.8 um; one emitter each, diodes in series
     - ``VB`` a few mV under ``VCC`` when cold, held near three Vbe above ground when hot
   * - ``RK1``, ``RK2``, ``QK1``
     - rppd, npn13G2
     - 0.5 um by 26 um and by 32 um, then a diode of one emitter
     - ``VK``, one Vbe plus 0.55 of the rest of ``VCC``
   * - ``RO1``, ``RO2``
     - rppd
     - divider of about 25 kohm
     - ``VO`` (2.39 V), which follows ``VCC`` as the output loads do
   * - ``CCT``, ``CV``, ``CK``, ``CO``
     - cap_cmim
     - 26 um by 26 um, 1 pF
     - decoupling of ``CT``, ``VB``, ``VK`` and ``VO``

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - description
   * - ``VCC``
     - supply
     - 2.5 V
   * - ``GND``
     - supply
     - ground and substrate
   * - ``TAIL``
     - sink
     - the pair's tail, sunk by the DAC
   * - ``FOLP``, ``FOLN``
     - sink
     - the follower cascodes' emitters, sunk by the DAC
   * - ``OUTP``, ``OUTN``
     - output
     - open collectors, each loaded by 50 ohm to ``VCC`` off chip

The DAC sinks (N0 + code) Iu at each follower output and (NT - 2 code) Iu at
``TAIL``, with Iu = 66.7 uA, N0 = 7 and NT = 41. Code 0 thus runs the tail at
2.73 mA and each follower at 0.47 mA, code 15 the tail at 0.73 mA and each
follower at 1.47 mA, and the DAC sinks 3.67 mA at every code. A unit is two
leaves of 33.3 uA, and the reference is three of them at the 100 uA of
``IREF`` (design review, finding 24). The ``tune`` and ``tank`` benches hold
these three sinks as ideal current sources until ``tune_dac`` exists.

N0 sets the ratio of the follower currents from code 0 to code 15, and with
it the span, and NT sets the code-0 tail, and with it code 0's swing. NT - 30
= 11 units keep the tail alive at code 15. A larger N0 flattens the swing over
the codes but narrows the span, and a larger NT or Iu raises every swing
toward the voltage window.

Voltage window
--------------

The DC levels at the operating point are below. ``CT`` moves with the MOS
corner, since ``MCT`` sets it, and by about 0.18 V over the codes, since the
tail current that it carries falls by 2 mA. ``VB`` sits 0.12 to 0.14 V under
``VCC`` at 27 degC, where the clamp on it already carries about 0.1 mA. The
follower bases sit at ``VB`` less their base current's drop, and the pair's
bases and the tail follow them down by one and two Vbe.

.. include:: tuning/levels.rst

The levels were set against three limits that meet at the middle codes. The
peak Vce of the pair rises with ``CT``, the crest of the tail node (which the
DAC's tail drain sees against the substrate) rises with ``VB``, and the pair's
forward Vbc rises as ``CT`` falls. The swing is largest at the middle codes,
where the tail is still large and the lag already short, because a
current-limited pair swings about (2/pi) I_tail Rp cos(phi) differentially,
with Rp the tank's differential resistance.
The pair's base-collector junction is forward biased at the crest past the
architecture's 0.4 V bound at codes 0 and 8 (main table, below), and by up
to 0.77 V over all the codes (ss_bcs, rows table). The bound allows this
where every row is still met. The ``tune`` rows are (Results, below), but
the ``pnoise`` rows are not measured yet, so the saturation stays on the
pending list (``study:saturation``). Three other
ways were tried on the schematic first. A capacitor on the tail node made the
tuning non-monotonic and raised the swing, a higher ``CT`` raised the pair's
peak Vce at ff_wcs toward the row, and a smaller Iu cost code 0 phase noise.
Those runs were not kept.

The peak Vce is at most 1.335 V (ff_wcs, code 15), under the 1.4 V design
target. No base-emitter junction is ever reversed, because the tail
follows the higher of the two bases. The tail node's crest reaches 1.219 V
(ff_bcs), 101 mV under the 1.32 V row for the DAC's lv devices, and the
bench counts it as an lv terminal voltage, together with the follower sinks'
crests and the drops across ``MCT``. The bench measures every npn13G2 and
sg13_lv device of the netlist, because ``tools/tune_deck.tcl`` writes its
deck from the core's netlist and the post script fails when a device has no
line.

The rows judge the settled swing. While the supply comes up in the bench's
1 ns ramp, the buffer cascodes reach 2.2 to 2.3 V Vce (rows table), because
``VO`` follows ``VCC`` only through its 1 pF decoupling, and the ideal sinks
pull ``TAIL`` to -1.6 V, which a real DAC output cannot. The decoupling of the
bias network and the ramp are to be set with the real DAC outputs before
``vco`` is laid out (``study:power_up``).

Bias window
-----------

With every bias node a divider from ``VCC``, the tail sat two Vbe under a
follower base that moved with the supply, so it rose about 0.2 V from 27 to
125 degC and followed the supply nearly one to one. At 125 degC and 2.625 V
its crest reached 1.55 V (ff_bcs) against the 1.32 V row for the DAC's lv
drain, and at -40 degC and 2.375 V its trough and the follower cascode
emitters fell to within a few millivolts of the DAC's 1 % points. The bias
now has to hold the window of the architecture (Bias window): the tail's
crest at most 1.27 V hot with the supply high (1.22 V for the margin of the
``lv_stress_hot`` row), the troughs at least 50 mV above the 1 % points cold
with the supply low, and the pair's and the cascodes' peak Vce under 1.4 V.

The cold end leaves no room below ``VCC``. There the follower bases must sit
within about 20 mV of the supply for the tail's trough to clear its point,
so no current source can feed them. The follower bases are therefore taken
from ``VCC`` through ``RV1`` as before, and a stack of three diodes
(``QV1`` to ``QV3``) holds them from above ground. Cold, three Vbe exceed
the supply and the stack is off, so ``VB`` follows ``VCC``. Hot, the stack
conducts and holds ``VB`` near 2.2 V, so the tail comes down by about
0.35 V. Lowering the follower bases alone would raise the pair's Vce by as
much, because ``CT`` hangs from ``VCC`` by the drop of ``MCT``, which shrinks
hot. A second stack (``QT1`` to ``QT3``, 8 emitters each) on ``CT`` conducts
only hot and pulls the common node down with the bases, and ``MCT`` is
halved so that its drop grows at code 15, where it carries least. The
cascode bases take one Vbe plus a fixed share of the supply (``RK1``,
``RK2``, ``QK1``), so that the cascode emitters keep nearly their level over
temperature. The buffer's cascode bases stay on a divider, since its output
loads return to ``VCC``.

Three biases were compared at the window's cases (``make bias``, which runs
the ``tune`` deck of each on plain ngspice and the DAC noise deck's 1 % points
at the same case). The divider is the bias before this change. The reference
candidate takes ``VB`` and ``VK`` from Vbe stacks fed by PMOS mirrors of a
50 uA current, which stands for a DAC output that the study does not draw.
The clamp is the chosen bias.

.. include:: tuning/bias.rst

The divider fails both ends. Hot with the supply high its tail crest reaches
1.544 V (ff_bcs) and 1.420 V (ss_wcs) against the 1.32 V row, and cold with
the supply low its cascode emitters clear their 1 % points by only 30 mV at
ff_wcs, while the pair reaches 1.411 V to 1.418 V. The reference candidate
holds the crest down to 1.08 V, but its follower bases then sit a fixed
stack above ground, so the tail falls under its 1 % point hot (-57 mV at
ss_wcs) and cold (-44 mV at ff_wcs), and the pair's Vce rises to 1.605 V,
over the 1.5 V row. The clamp holds every bound at every case of the table:
a crest of at most 1.203 V hot, 111 mV and more above the 1 % points cold,
and a peak Vce of at most 1.367 V for the pair and 1.182 V for the cascodes.
The clamps draw current only hot, and even there the supply current falls
(8.47 mA against 8.92 mA at ff_bcs, 125 degC and 2.625 V), because the
buffer's current follows the lower follower emitters.

At the five corners of the specification the new bias moved the tables of
this study as follows, against those of commit 16f4e26. The span went from
5.98 to 6.42 % to 6.02 to 6.57 %, start-up stayed within 2.56 ns, and the
supply current fell from at most 8.13 mA to 7.87 mA. Code 0's Leeson figure
went from -104.5 to -104.2 dBc/Hz at the worst corner (-96.7 to -96.5 with
the phase slope). The bias-noise figure went from -111.4 to -109.4 dBc/Hz,
because the bias nodes now count and ``CT`` adds -114.0 dBc/Hz. The tail's
crest at 27 degC fell from 1.291 V to 1.219 V and the peak Vce from 1.353 V
to 1.335 V, while the pair's forward Vbc rose from 0.76 V to 0.77 V at
most.

``make tuning`` also runs the ``tune`` bench at the points of the rows kept
from the crossings, at each of its five corners, and CI writes this table
again with the others. The 1 % points are those of the DAC noise deck at the
same case (``doc/tuning/compliance.txt``), which holds the corners that the
rows name.

.. include:: tuning/kept.rst

Every kept row holds at every corner: the crest is at most 1.203 V at
125 degC and 2.625 V (ff_bcs), and at -40 degC and 2.375 V the tail clears
its 1 % point by 258 mV and the cascode emitters theirs by 224 mV (ff_wcs),
with spans of 5.81 % or more and start-up within 2.75 ns. The pair's peak
Vce reaches 1.427 V at ff_wcs hot with the supply high, over the window's
1.4 V target and under the 1.5 V row (``study:window_pair_vce``).

The crossings of the specification's ranges run the ``tune`` bench through
``signoff sim`` (``make crossings``, about 15 CPU minutes, not in CI). The
passives corners are extra corners of ``signoff/crossings.toml``, which no
row reads. The last four cases are the rows kept from the crossings
(``lv_stress_hot`` and the four cold rows), which stand in ``signoff/pending``
until the top cell exists, because only the real DAC under the core can lose
its compliance. The 1 % points are those of the DAC noise deck at the case's
own process, temperature and supply.

.. include:: tuning/crossings.rst

Every row of the specification holds at every crossing on the schematic:
f8 9.77 to 10.71 GHz, a span of 5.62 % or more, start-up within 2.90 ns and
an lv stress of at most 1.319 V. Two bounds of the window are close or
missed. Cold with the supply high the ``VB`` clamp is off and the crest
follows the supply to 1.319 V with bcs passives (``fast_bcs_cold_high``),
1 mV under the lv bound (``study:window_crest_cold``). The pair reaches
1.427 V at ff_wcs hot with the supply high (``study:window_pair_vce``). With
the drawn DAC every trough clears its 1 % point by 124 mV or more, the
least at the cascode emitters hot with the supply low at ff_wcs
(``fast_wcs_hot_low``), where the study's first copy of the DAC left only
19 mV.

With the DAC's own capacitance on ``TAIL`` the oscillation changes more than
any crossing moves it. The bench has a parameter ``ctail`` for it, 0 unless a
run sets it. At tt the span falls to 5.74 % with 0.1 pF, 4.92 % with 0.2 pF
and 4.35 % with 0.43 pF (4.15 % at ff_bcs), and with 0.43 pF the lv stress
at ff_bcs, 125 degC and 2.625 V reaches 1.340 V (``signoff sim
signoff/vco.toml tune --schematic --corner tt,ff_bcs --at ctail=0.43e-12``,
and ``--corner tt --at ctail=0.1e-12,0.2e-12``). The drawn ``tune_dac`` puts
0.39 to 0.40 pF on ``TAIL`` at 20 GHz (The tuning DAC, section Capacitance
on TAIL), so the core has to be centred again with it, or its load on
``TAIL`` isolated, before ``vco`` is drawn (``study:tail_capacitance``).

Bias noise
----------

The DAC's output current noise is frequency noise through df/dI. The noise
deck (``studies/dac_noise.sp``) instantiates the schematic netlist of
``tune_dac`` (The tuning DAC) with the follower cascodes under its outputs,
and injects its noise input on the cell's gate line. Its sizes therefore
follow the cell: leaves of sg13_lv_nmos W 5.6 um, L 0.72 um over 3.7 kohm of
rppd (0.125 V of drop), each with its own steering pair of 3 um switches
whose bias side sits on ``IREF``, units of two leaves, a reference of three
leaves, and a gate filter of 3 Mohm of rppd and 9.6 pF of MIM (corner near
5.5 kHz). ``.noise`` gives the density at 1 MHz of K_T i_TAIL + K_F (i_FOLP +
i_FOLN), with each corner's K from the ``tank`` bench, so the parts common to
the outputs are summed with their signs. L_bias = S_f / (2 fm^2).

.. include:: tuning/noise.rst

The core's own bias nodes add their noise in power: ``VB``, ``VK`` and
``CT``, each with its df/dV from the ``tank`` bench (a step of current into
the node against the base run) and its density at 1 MHz from ``.noise`` at
the operating point. ``CT`` matters most, at -114.0 dBc/Hz (ss_wcs, code
0), because the halved ``MCT`` has a larger 1/gm. The worst figure is
-107.8 dBc/Hz (ss_wcs, code 0), 2.8 dB under the -105 dBc/Hz budget; the
DAC's own term there is -109.2 dBc/Hz. The study's first copy of the DAC,
with twice the degeneration, gave -109.4 dBc/Hz; the drawn DAC halves the
degeneration's drop so that its narrower switches fit under the same
headroom (The tuning DAC, section Circuit). The reference's noise nearly cancels
at code 0, where K_T
I_TAIL + K_F (I_FOLP + I_FOLN) is close to zero, so the units' own noise
dominates there. The deck's leaf is held to a hand value of its channel and
degeneration noise within a factor 1.5 (``dac-noise-5.1``). In oscillation
the tail node's lowest point is 0.86 V or more and the follower outputs'
0.85 V or more (rows table), above each output's 1 % compliance point at
every corner. The compliance tables hold codes 0, 8 and 15; the 1 % points
of every code at the corners and at the rows kept from the crossings are in
``doc/tuning/compliance.txt``, and the ``tune`` bench's post script prints
each output's trough beside them. With ``TAIL`` held at 0.55 V the
followers' currents move by at most 0.05 % (last column of the compliance
tables), where the study's first copy of the DAC let up to 19 % more
through at ff: in the drawn DAC the bias side of each pair follows the
threshold on ``IREF``.

Current density
---------------

The process specification gives, for 11 years at 105 degC, 0.36 mA on a
Metal1 line of 0.16 to 0.36 um, 0.3 mA a contact and 0.4 mA a Via1
(SG13G2 process specification, section 2.15). The emitter counts are set so
that each emitter carries at most 0.25 mA on average. The pair carries its
largest tail at code 0, 2.73 mA, which averages 0.17 mA an emitter over its
eight emitters and peaks at 0.34 mA when one side takes it all. The
followers and their cascodes carry 1.47 mA at code 15, 0.25 mA an emitter,
and the buffer's 3 mA averages 0.25 mA an emitter. The connections of each
emitter are held to these figures in the core's layout (design review,
findings 18 and 21).

Output
------

Each open collector delivers -8.3 to -8.9 dBm at code 8 into its 50 ohm load,
above the -15 dBm stretch row. The second harmonic is -14.4 to -15.4 dBc at
the worse output, against the stretch row's -30 dBc. The buffer is driven from
the followers' emitters, whose rise is driven and whose fall is slewed by the
sink current, so each half of the buffer's current is not symmetric in time.
The row is a stretch row and stays on the pending list.

Measurement
-----------

The ``tune`` bench runs every code from its operating point with a 100 fC
kick and writes the differential tank voltage over 6 to 9 ns at 0.5 ps. Its
post script takes the frequency from the rising zero crossings, each placed
by linear interpolation, over the whole window (about 30 cycles). On a pure
sine of 10.0000375 GHz sampled the same way it lands within 0.1 MHz
(``tune-post-3.1``), and on a real waveform of code 8 it agrees with the FFT
peak of the same samples within 0.1 % (``tune-post-5.5``). The start-up runs
ramp ``VCC`` from 0 in 1 ns, kick the tank with 1 fC at 1 ns and run to 25 ns.
A code counts as dead if it has fewer than 21 crossings, less than 20 mV of
swing, or a last cycle under 0.9 of its first or over 1/0.9 of it (still
growing), and a start-up counts as dead
unless its last five cycles hold their swing and match the five that end at
80 % of the run within 2 %. A dead code gives finite failing figures: no
frequency, no span, no step, a second harmonic of 0 dBc and -200 dBm.

What the study leaves out
-------------------------

The DAC's outputs are ideal sinks, and the noise deck holds the DAC apart
from the oscillator. The schematic has no wiring, and its extraction follows
with the layout. The tables of ``make tuning`` stay at 27 degC and 2.5 V, as
in the specification's corners, and the crossings (Bias window) run the
``tune`` bench alone. A capacitance on ``TAIL`` changes the oscillation
(Voltage window), and the real DAC's drains and wiring will put some there,
so the window has to be measured again on the top cell. The Leeson figures
are estimates; the ``pnoise`` bench by the impulse sensitivity method will
judge the phase-noise rows.
