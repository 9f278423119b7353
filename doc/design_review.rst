Design review
=============

The oscillator is a 10 GHz LC design on IHP SG13G2 that is tuned by bias
current instead of varactors. A cross-coupled npn13G2 pair with emitter-follower
buffers drives a tank of two octagonal TopMetal2 spirals over patterned ground
shields, and a 4-bit binary-weighted current mirror sets the bias
(Architecture of the current-tuned 10 GHz oscillator, section The design).
Before any design work the architecture was checked against the specification
by working concrete cases through it, and every fault that came out of that
review is kept here with its failing case, its severity, the fix carried into
the architecture and the test or run that must cover it. Findings that were
raised more than once are merged into one row. A row stays open until its
covering test or run exists in the repository and passes. Later changes to the
architecture get the same review, and their cases are entered in the same way
(Architecture of the current-tuned 10 GHz oscillator, section Design review).

First review
------------

Only finding 6 has its covering run in the repository so far, and that run is
held open by a tool fault, with the kit's deck standing in for it in
``make check``. Every finding is open.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 28 20 7

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - 1
     - With the collectors at 1.65 V and the pair bases at 1.60 V, the
       conducting device has a forward Vbc of -0.05 V + (1 + k)A, which is
       0.71 V at A = 0.4 V. An ideal-tank schematic run with the collectors at
       1.95 V and a tail of 2 to 4 mA swung 2.5 to 2.9 V peak to peak, with Vbc
       0.8 V forward and the followers at 1.6 V Vce. Saturation would then set
       the frequency and Q instead of the tail current.
     - high
     - A window table bounds peak Vce (under 1.5 V), forward Vbc (under
       0.4 V), reverse Vbe (at most 1.0 V), lv terminals (at most 1.32 V) and
       the DAC compliance. The collectors sit about 0.45 V above the pair
       bases, and the amplitude stays nearly constant over the codes.
     - The tuning study's table at every code and corner, and ``tune`` rows
       ``vce_peak``, ``vbe_reverse`` and ``lv_stress``
     - open: the tuning study's table covers every code and corner on the
       schematic, and the pair's forward Vbc reaches 0.76 V, which the
       bound allows only if every row is met; the
       ``pnoise`` rows are not measured yet (``study:saturation``), and the
       ``tune`` rows wait for ``vco``
   * - 2
     - A current-limited pair swings A = (2/pi) I Rp, so a 4:1 tail range
       gives a 4:1 swing. A tank that holds code 15 under 1.5 V leaves code 0
       near 0.1 V per side, where Leeson gives about -98 dBc/Hz against the
       -95 dBc/Hz row.
     - high
     - The tuning study chooses the DAC's range and outputs (follower tuning
       or a narrow tail range). Leeson at the weakest code must keep 10 dB of
       margin.
     - The tuning study's table, and ``pnoise`` rows at codes 0 and 15
     - open: the study holds the swing between 0.67 and 1.0 V differential
       at codes 0, 8 and 15 and puts Leeson at code 0 at -104.5 dBc/Hz or less
       with the architecture's Q_L cos(lag), or -96.7 dBc/Hz with the
       tank's phase-slope Q_L cos^2(lag) (The tuning study, section Span
       and phase noise); the ``pnoise`` rows are not measured yet
   * - 3
     - The rough 5.2 % span was taken from 0.6 to 4 mA at 12 GHz with a light
       tank. For 1.0 to 4.0 mA and with fixed capacitance added to reach
       10 GHz, the same data gives about 3.4 %, which is short of the 5 % row.
     - high
     - The span is budgeted as a change of at least 10.3 % of the total tank
       capacitance (about 45 fF per side), with 7 % at typical as the target.
       The study runs before the DAC is drawn, with 46 fF of wiring, 0.08 nH
       of feed lines and the shield.
     - The study's span at tt, ss and ff, and ``tune`` row ``span``
     - open: the study's span is 5.98 to 6.42 % at the five corners on the
       schematic, and 5.97 % at tt with 46 fF of wiring on each tank node;
       the ``tune`` row waits for ``vco``
   * - 4
     - The follower current sinks were bare sg13_lv NMOS whose drains sat on
       follower emitters at 1.5 to 2.2 V, and the tail rises to about 1.2 V at
       the crest. A 1.2 V device breaks down there, and signoff does not judge
       device voltages.
     - high
     - No bare lv drain is placed on a high node (npn13G2 sources with
       degeneration, rppd, or an lv cascode instead). A binding ``lv_stress``
       row at 1.32 V is added and ``vbe_reverse`` is made binding.
     - ``tune`` rows ``lv_stress`` and ``vbe_reverse``, and the corner
       crossings
     - open: each follower sink is a DAC output behind an npn13G2 cascode,
       and the study's lv stress is at most 1.291 V on the schematic; the
       rows wait for ``vco`` and the crossings are not run
   * - 5
     - Magic by itself extracts each npn13G2 with an open emitter and with le
       and we swapped, and it joins a spiral's ``LA`` and ``LB`` into one net.
       An own extraction of ``vco_core`` made that way matches nothing, so pex
       and every ``tune`` and ``pnoise`` row cannot run. Spirals left as black
       boxes lose their winding capacitance.
     - high
     - The own extraction is ``signoff extract`` of a variant cell without the
       windings, plus the winding capacitance from Magic's extraction of the
       spiral alone split between ``LA`` and ``LB``, plus one ``inductor2``
       for each spiral. Every probed net carries a layout label.
     - signoff's pex of ``vco_core`` and ``vco``, device for device against
       the schematic
     - open
   * - 6
     - Magic writes only 27/0 for the inductor. Without pins on 27/2, the
       texts ``LA`` and ``LB`` on 27/25 and ``inductor2`` on 63/0, and with the
       underpass leaving the marker on TopMetal1, the kit's deck finds no
       ``inductor2`` and LVS fails on every spiral cell. The kit's inductor
       symbol also puts ``m=`` on the project's own subcircuit.
     - high
     - The KLayout layer step adds the pins and texts, and the underpass
       returns to TopMetal2 inside the marker. The schematic gives the w, s, d
       and turns that the deck measures, and the spiral has a symbol of its
       own.
     - signoff's lvs of the spiral cells
     - open: the layer step, the underpass and the schematic sizes are
       built, but signoff's lvs of the spiral cells fails on a tool fault
       listed in the pending list. Until it is mended, ``make check`` runs
       the kit's deck on both cells on every landing and holds their sizes
       to 1 % (The spiral and its shield, section LVS)
   * - 7
     - An opened emitter stops the oscillation. A 16-code run whose crossing
       measures fail is voided, which catches nothing, and a post script that
       takes 90 % of a dead amplitude reports a small ``startup_ns`` that
       passes. A fault planted in the layout alone also makes the own netlist
       differ from the schematic, and then nothing is simulated.
     - high
     - A dead oscillator gives finite failing figures, and its measures are
       listed in ``may_fail``. Start-up is measured from a 1 fC kick at codes 0
       and 15. Row faults are planted in the schematic and the layout together,
       and their build remakes the own extraction.
     - A post-script test fed a dead waveform, and the ``[[fault]]`` run of
       the open emitter
     - open: the ``tune`` post script gives finite failing figures for a
       dead, dying or late code (``tune-post-7.4`` to ``tune-post-7.8``,
       ``tune-post-6.8``); the open-emitter fault waits for ``vco``
   * - 8
     - On a 2-core machine the architecture's own caps add up to about 98 CPU
       minutes of simulation, or about 49 minutes of wall time. With builds,
       DRC, LVS and fault rebuilds the run takes 70 to 85 minutes, which is
       over the 60-minute limit. ``pnoise`` alone takes 60 of the 98 CPU
       minutes.
     - high
     - The budget is counted in CPU minutes (77) with 2 cores as the design
       point. ``pnoise`` runs one transient for each code, with a local period
       reference and the linearity impulse inside it. Temperature and supply
       move from CI to characterisation, and the ``minutes`` caps are set from
       timed extracted runs.
     - Timed extracted ``tune`` and ``pnoise`` runs, and the recorded duration
       of CI
     - open
   * - 9
     - The 1 % sigma rows were sized on the unit alone. A 100 uA reference of
       half a unit carries more than 90 % of the variance, and every code ends
       up near 1.5 %.
     - medium
     - The reference gets at least 7.5 um2 of gate, and about 12 um2 to reach
       the 0.8 % target that allows for the 11 % uncertainty of a 40-sample
       sigma. It is a 100 uA leaf at the array centre.
     - A Pelgrom hand calculation beside the ``dac`` bench's 40 samples
     - open
   * - 10
     - Temperature and supply appeared only in two stretch rows at the typical
       corner. At slow and cold the DC Vce and the tail move with Vbe, and at
       fast, hot and low supply the compliance shrinks, but no run covered
       either case.
     - medium
     - Corner crossings run once outside CI before the corners close (slow
       and cold, fast and hot at low supply, passives against transistors). A
       miss becomes a row or is listed as pending.
     - Corner crossings in ``make char``, recorded with the documents
     - open

One claim of the first review was not a fault. signoff's lvs runs the kit's
KLayout deck on the built GDS of any cell whose schematic holds an
``inductor2``, and its report says so, while pex holds the project's netlist to
the schematic separately. The part of that claim that was true (the sizes that
the deck measures and the marker layers) is finding 6.

Second review
-------------

A second review of the architecture added two cases. Case A concerns the
phase-noise method (Architecture of the current-tuned 10 GHz oscillator,
section Phase noise), and case B concerns the LEF abstract and the KLayout
layer step (Architecture of the current-tuned 10 GHz oscillator, sections Build
and Hand-over views). Neither fix is built yet, so both cases are open.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 28 20 7

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - A
     - The impulse-sensitivity step refers noise to the tank at the balanced
       operating point, where the DAC's output current noise is common mode
       and cancels. In oscillation that current is the tuning input, and its
       noise modulates the frequency. With N0 = 15, Iu = 100 uA, a 5 % span
       (500 MHz over 1.5 mA) and code 15, the 100 uA reference at 0.3 V
       overdrive has a gm of 0.67 mS and about 2.7 pA/rtHz of thermal noise.
       The mirror's gain of 30 raises this to 82 pA/rtHz, which is 27 Hz/rtHz
       at 333 MHz/mA. L(1 MHz) = 27^2/(2 x 10^12) is then about -94 dBc/Hz
       before flicker and misses the -95 dBc/Hz row, while the tank-referred
       bench could report about -109 dBc/Hz and pass. The validation tank has
       no bias noise and cannot show the gap.
     - high
     - Every phase-noise figure adds the term (DAC output noise density at
       1 MHz, flicker included, times df/dI)^2 / (2 x (1 MHz)^2). The term is
       validated with a noisy bias source on the ideal tank.
     - The ``pnoise`` bench with the bias-noise term, and its validation on
       the ideal tank with a noisy bias source
     - open, not built yet
   * - B
     - Plain Magic ``lef write`` makes obstructions only from drawn shapes, so
       the abstract shows free routing area on Metal2 to TopMetal1 under and
       inside the windings. A chip-level power mesh on Metal5 and TopMetal1
       across the block would then close loops under the tank and lower L and
       Q. The KLayout layer step adds no fill exclusion, and chip-level metal
       fill would enter the spirals too.
     - high
     - The LEF obstructs every routing layer over each spiral plus a stated
       margin. The kit's fill-exclusion (no-fill) layers are drawn over the
       same area, and the datasheet gives the keep-out.
     - A check of the lef view that every routing layer is obstructed over
       each spiral plus margin, and the built GDS holding the no-fill layers
       over each spiral
     - open, not built yet

Review of the spiral model
--------------------------

The single-pi model of the spirals (The spiral and its shield, section
Model) was reviewed against its requirements and against the architecture
(Architecture of the current-tuned 10 GHz oscillator, section Spiral and its
model) before any circuit used it. Each case below was shown with a
script or an ngspice deck on the model as first written.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 28 20 7

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - M1
     - Cox counted every segment inside the shield ring as over the shield,
       but the strips end 3 um inside the innermost turn, and 88 um of the
       131 um underpass of ``spiral_oct`` lie over bare substrate. Cox from
       the drawn shield came out 7.0 % and 5.2 % below the library's for
       the two cells, and the part over bare substrate ended on the lossless
       shield node.
     - medium
     - ``spiral_oct`` returns the shield's open centre. Cox over it and
       outside the ring goes through the whole stack to the substrate node
       (``Coxo_a``, ``Coxo_b``), and the hand calculation counts it.
     - ``greenhouse-8.1``, ``greenhouse-4.1``
     - closed
   * - M2
     - Rs was one value at 10 GHz for every frequency: 2.91 ohm at DC
       against 0.92 ohm of lines, Q 5.73 at 5 GHz against 7.50 and 19.5 at
       20 GHz against 14.4 with the skin formula. Nor does it follow the
       corners or temperature: Q at 10 GHz spans 9.6 to 13.5 over the sheet
       resistance limits of the process specification (section 2.13) and is
       9.2 at 125 degC, while the library gives 11.1. That run was not kept;
       ``tclsh studies/spiral.tcl corners`` gives the spread of the present
       model, 15.5 to 23.0 and 15.5 at 125 degC against 18.7.
     - medium
     - The series branch is Rdc with a skin branch (Rskin parallel to
       Lskin) fitted to the skin formula at 10 and 20 GHz. The corners and
       temperature are not modelled, because the kit ships one ITF.
     - ``greenhouse-7.1``; the corners stay on the pending list
       (``model:spiral_corners``)
     - open
   * - M3
     - The two TopVia2 arrays (25 cuts each, 1.1 ohm a cut) were left out
       of Rs, 0.088 ohm or 3 % of Rs at 10 GHz and 10 % at DC.
     - low
     - Each array adds RPV over its cuts, counted by the kit's Magic rule.
     - ``greenhouse-7.3``, ``greenhouse-4.1``
     - closed
   * - M4
     - Under the shield, Rsh (7 mohm a side) shorts the substrate branch, so
       the ngspice comparison could not see Rsi or Csi: Rsi times 100 and
       Csi times 0.001 moved Im(Z)/w by 2e-12.
     - low
     - A library of ``spiral_oct`` without its shield runs through the same
       comparison, once as written and once with Cox and Csi swapped or Rsi
       doubled.
     - ``greenhouse-5.7``
     - closed
   * - M5
     - The ITF's bottom layer (Trench, 0.4 um, permittivity 8.85) lies
       between Metal1 and the substrate, which gives 28.7 aF/um2 against
       CAMET1SUB's 31 to 43 (process specification, section 2.17).
     - low
     - None in the model, which takes the kit's stack as it is. The test
       against the process specification stays in as a listed miss.
     - ``stack-3.2``, listed in ``signoff/pending``
     - open
   * - M6
     - NaN and Inf in the ITF passed the number check and failed later
       without naming the file and line.
     - low
     - The reader takes finite numbers only.
     - ``stack-2.9``
     - closed

Review of the built library and the spiral model
------------------------------------------------

The built library, the spiral cells and the spiral model went to a reviewer
who had not worked on them, with the requirements, to be read as a designer
would read them. Three of its findings concern the spiral model and the tank
spiral (Architecture of the current-tuned 10 GHz oscillator, section Spiral
and its model). Findings 18 and 19 belong to the core and the DAC, and wait
for those blocks.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 28 20 7

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - 16
     - The series resistance used the one-sided skin formula, which puts a
       3 um TopMetal2 line at 3.4 times its DC resistance at 10 GHz. The
       model gave the thesis's 0.5 nH octagon a Q of about 11 at 11 GHz and
       the 0.4 nH one about 11.6 at 15 GHz, against 16 and 19 measured
       (High-Q spiral inductors and a current-tuned oscillator, table 3.3).
       A Q a third low inflates the span that a lag buys and misstates the
       swing and the phase noise.
     - high
     - The resistance of each line comes from a two-dimensional solve of its
       cross-section with the turns beside it, and so do the underpass and
       the TopVia2 arrays. A numpy twin solves the same cross-sections. The
       model runs on the thesis's own process against its measured
       octagons, with bars of 10 % on L and 20 % on Q.
     - ``tests/current.test``, ``tests/test_current.py``,
       ``thesis-1.1`` to ``thesis-2.4`` in ``tests/study.test`` and
       ``doc/spiral/thesis.rst`` (``make studies``)
     - open: the winding's part is repaired, but the 0.4 nH octagon's Q
       still misses by 32 %, and L misses on three octagons (listed in
       ``signoff/pending``)
   * - 17
     - Both leads leave one side because the kit's deck measures d only
       then. On a 1.5-turn spiral this sends a TopMetal1 underpass of 131 um
       through the centre, about a fifth of Rs.
     - medium
     - The tank spiral is chosen among spirals whose leads leave one side:
       one turn needs no underpass and two turns a short one. The
       candidates are signed-off cells with their models, and the tuning
       study chooses among them by the worst code's Leeson figure.
     - ``doc/spiral/tank.rst`` (``make studies``), the candidate cells in
       signoff's drc, pex and the LVS stand-in, and the tuning study's
       comparison in the oscillator (``doc/tuning/candidates.rst``)
     - closed: the study keeps ``spiral_oct``, whose lower Q_L reaches the
       span with the least emitter load (The tuning study, section Span and
       phase noise)
   * - 23
     - The architecture held Rs to a DC hand calculation within 5 %. The
       repaired Rs is about 1.8 times DC at 10 GHz, and a
       surface-resistance estimate over the perimeter gives 34 % less than
       the solve, so neither can hold 5 %.
     - medium
     - Two exact hand points hold the solve: the DC limit of the sheet
       resistance, and the two-sided plate formula on a strip of w/t 100.
       The plate formula assumes a current uniform across the width, so the
       strip is solved as one column of filaments. A free strip crowds its
       current to the edges and comes out at about twice the formula. The
       winding's own lines are held to the numpy twin within 2 %.
     - ``current-1.1``, ``current-1.2`` and ``current-1.4``, and the twin's
       tests in ``tests/test_current.py``
     - closed

Review of the tuning change
---------------------------

The tuning section of the architecture was rewritten after a probe showed
that the transistors' own capacitance moves a 10 GHz tank by under 1 %, so
the frequency is set by the phase lag of the followers' emitter pole and the
DAC steers units between the tail and the followers. The changed
architecture went, with the requirements, to a reviewer who had not worked
on it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 28 20 7

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - 11
     - The DAC's NMOS outputs sink current, but an npn13G2 follower mirror
       fed from one follower output needs current pushed into its diode.
       Wired that way the followers get no current at any code, and a PMOS
       turnaround from ``VCC`` would put 1.5 to 1.9 V on lv terminals.
     - high
     - Three sinking outputs (``TAIL``, ``FOLP``, ``FOLN``). Each follower
       sink is the DAC's NMOS output behind an npn13G2 common-base cascode in
       ``vco_core``, with no turnaround.
     - ``tune`` row ``lv_stress`` at every code, and the study's lv column
       (``doc/tuning/main.rst``, ``make tuning``)
     - open: built in the ``vco_core`` schematic with the lv stress at most
       1.291 V; the row waits for ``vco``
   * - 12
     - A follower mirror of gain 2 with 2.5 mA steered at code 15 takes the
       supply to 11.8 mA with a free turnaround and 14.3 mA with a real one,
       against the 12 mA row.
     - high
     - Direct sinking outputs and nearly pure steering hold the supply near
       7.3 mA at every code.
     - ``tune`` row ``icc`` at every corner, and the study's Icc column
     - open: at most 8.13 mA on the schematic, without the DAC's reference
       branch; the row waits for ``vco``
   * - 13
     - A grounded npn13G2 sink under a follower emitter that peaks near
       1.7 V reaches 1.59 to 1.64 V Vce at code 0, and a lower follower
       bias pushes the pair to 1.58 V at code 15 instead.
     - high
     - The sink is an lv NMOS output behind an npn13G2 cascode with its base
       near 1.4 V, which takes the swing. Both devices are held to the rows
       at codes 0 and 15.
     - ``tune`` rows ``vce_peak`` and ``lv_stress``
     - open: the cascode's base sits at 1.64 V, and every npn13G2 stays at or
       under 1.353 V Vce on the schematic; the rows wait for ``vco``
   * - 14
     - Off resonance the effective Q falls to about Q_L cos(phi). Code 0 ran
       at a 67 degree lag, about 8 to 9 dB worse than the architecture's Leeson
       figure, and with 80 fF of real emitter load at hbt_wcs its swing fell
       to 0.11 V a side and the estimate to about -93 dBc/Hz.
     - high
     - Leeson with Q_eff at each code's own lag and swing, the code-0 swing
       held level, the real emitter load counted in C_E.
     - The study's Leeson column per code and corner, and ``pnoise`` rows
       ``pn_code0`` and ``pn_code15``
     - open: with the lag measured in the oscillation, Leeson with Q_eff =
       Q_L cos(lag) is at most -104.5 dBc/Hz on the schematic, but reading
       Q_eff from the tank's phase slope, Q_L cos^2(lag), puts code 0 at
       -96.7 dBc/Hz (The tuning study, section Span and phase noise); the
       ``pnoise`` rows by the impulse sensitivity method will decide
   * - 15
     - The bias-noise estimate used 270 MHz/mA, while the local sensitivity
       at code 0 was about +790 MHz/mA for the summed followers and
       -313 MHz/mA for the tail, and the units, follower path and mirror
       outputs after the gate filter summed to about -99 dBc/Hz at code 0.
     - high
     - The budget uses local sensitivities at each reported code and every
       device after the filter, with rppd degeneration of the units and a
       smaller code-0 lag.
     - The study's bias-noise table (``doc/tuning/noise.rst``), and the
       impulse sensitivity method's bias term with its sideband validation
     - open: the study's estimate is -111.4 dBc/Hz or less at codes 0, 8
       and 15 with sensitivities of -137 to -182 and +64 to +436 MHz/mA; the
       method's term and its validation are not written yet
       (``case:bias_noise``)

Review of the changes after the library review
----------------------------------------------

The changes made after the library review (the bound on Q_eff at code 0, the
winding's resistance, the tank spiral, the current-density row and the
tilers) went to one more reviewer with the requirements and the whole
architecture. The rows below are the ones that the tuning study covers.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 28 20 7

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - 20
     - With the repaired Q the loaded Q nears 11, and a code-0 lag held to
       55 degrees allows S0 of 6.7 % and a span of about 5.3 %, so the 7 %
       target is out of reach. Choosing the tank spiral by Q pushes the same
       way.
     - medium
     - S0 near 9 % at every corner with the lag following from Q_L, and the
       tank spiral chosen by the worst code's Leeson figure at the
       specification's span.
     - The study's table of phase, lag and Leeson per code and corner, and
       its comparison of tank spirals
     - open: the study keeps the span at 6.0 to 6.4 %, with a lag of 64 to
       67 degrees at code 0 and 29 to 34 at code 15, rather than S0 near 9 %
       with code 15 near resonance, because a larger lag costs code 0 phase
       noise, and keeps ``spiral_oct`` by the comparison; the deviation is
       written in The tuning study, section Frequency and tuning
   * - 21
     - The process specification gives current densities for 105 degC over
       11 years, not for 125 degC, and none for RF. The 4-emitter pair with a
       3.0 mA code-0 tail carries 0.375 mA an emitter on average through a
       0.16 um Metal1 strap (0.36 mA allowed) and one Via1 (0.4 mA).
     - medium
     - The row states its basis, holds average current for electromigration
       and rms current for heating, and the pair's emitter connections are
       sized for the largest code-0 tail.
     - The core's current-density table
     - open: the pair has 8 emitters and every other npn13G2 6, so no emitter
       averages over 0.25 mA (The tuning study, section Current density);
       the straps and vias are the layout's
   * - 24
     - A unit of whole 100 uA leaves cannot carry the study's Iu near
       70 uA. At 100 uA the follower range is 1.5 mA, the tail range 3.0 mA,
       and the code-0 tail about 4.2 mA, which moves every code-0 figure.
     - medium
     - The reference is built of smaller leaves (three of 33.3 uA), so that
       a unit of two leaves carries 66.7 uA.
     - The DAC's sizes in its reference and the ``dac`` bench
     - open: the study takes Iu = 66.7 uA, N0 = 7 and NT = 41, and its noise
       deck draws units of two 33.3 uA leaves; ``tune_dac`` is not drawn yet

Review of the core's bias window
--------------------------------

The corner crossings found the tail and the follower cascode emitters
outside the DAC's window at both ends, and the architecture's Bias window
section was added. Findings 25 to 28 come from those crossings. The chosen
bias (The tuning study, section Bias window) then went, with the
requirements and the architecture, to one reviewer who had not worked on it,
before the core is drawn.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 28 20 7

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - 25
     - With every bias a divider from ``VCC``, the tail's crest, which the
       DAC's lv drain sees, reached 1.544 V at ff_bcs and 1.420 V at
       ss_wcs, 125 degC and 2.625 V, against the 1.32 V row.
     - high
     - The follower bases are clamped by three diodes that conduct only
       hot, and the common node by a second stack, so the tail comes down
       hot without raising the pair's Vce.
     - ``lv_stress_hot`` on ``vco``; the bias table and the crossings table
       of the tuning study
     - open: on the schematic the crest is at most 1.203 V (ff_bcs) and
       1.133 V (ss_wcs) there, so the row holds with 0.1 V of margin; the
       row waits for ``vco``
   * - 26
     - A cascode under the tail costs its Vbe less the allowed 0.4 V of
       forward Vbc, more than the room between the tail's trough and the
       ``TAIL`` output's 1 % point.
     - high
     - No series device on the tail; the bias holds the window instead.
     - The window table of the tuning study
     - open: the trough clears the 1 % point by 111 mV or more at -40 degC
       and 2.375 V on the schematic; the real DAC is not under the core yet
   * - 27
     - The tune deck listed its ten npn13G2 by hand and probed the ``TAIL``
       pin, so a device added to the core went unmeasured.
     - medium
     - ``tools/tune_deck.tcl`` writes the deck from the core's netlist, and
       the post script fails when a device of the netlist has no line or a
       line names no device; each trough is printed beside its 1 % point.
     - ``tests/tune_deck.test`` and ``tests/tune_post.test``
     - closed on the schematic; the extracted top cell renames devices, and
       its check is the top cell's
   * - 28
     - Cold with the supply low, the divider left the tail 50 mV and the
       cascode emitters 30 mV above their 1 % points at ff_wcs, and the
       pair at 1.411 V.
     - medium
     - The follower bases follow ``VCC`` cold, and the cascode bases take a
       Vbe plus a share of the supply, so both troughs rise cold.
     - The cold rows on ``vco``; the window table
     - open: 111 mV and 146 mV of margin and a pair Vce of 1.295 V on the
       schematic; the rows wait for ``vco``
   * - 29
     - The ``tune`` bench holds the DAC as ideal sinks, but the DAC noise
       deck puts 0.53 to 0.61 pF of steering-switch drain on ``TAIL``. With
       0.53 pF on ``TAIL`` the span falls to 4.32 % at tt and 4.13 % at
       ff_bcs (27 degC), against the 5 % row, the smallest step to 3.9 MHz,
       and the lv stress at ff_bcs, 125 degC and 2.625 V rises to 1.339 V,
       over the 1.32 V row (``signoff sim signoff/vco.toml tune --schematic
       --corner tt,ff_bcs --at ctail=0.53e-12``).
     - high
     - The bench gains ``ctail``, a capacitance on ``TAIL`` that is 0 unless
       a run sets it. The DAC's drains on ``TAIL`` are to be kept small or
       isolated, and the core centred again with the DAC's own capacitance,
       before ``vco`` is drawn.
     - The ``tune`` rows on ``vco`` with the real DAC
     - open (``study:tail_capacitance``)
   * - 30
     - Cold with the supply high the clamp on ``VB`` is off, so the tail's
       crest follows ``VCC``. At ff_bcs with bcs passives, -40 degC and
       2.625 V it comes within a few millivolts of the 1.32 V bound that the
       window sets at every crossing (crossings table, case
       ``fast_bcs_cold_high``).
     - high
     - A clamp whose knee falls less steeply than three Vbe would hold
       ``VB`` under about 2.45 V cold. A Vbe multiplier with an rhigh lower
       leg was tried on the schematic, in runs that were not kept, and held
       ``VB`` far too low cold, so the diode stack stays. Not fixed.
     - The crossings table of the tuning study (case ``fast_bcs_cold_high``)
     - open (``study:window_crest_cold``)
   * - 31
     - The pair's peak Vce reaches 1.427 V at ff_wcs, 125 degC and 2.625 V
       (table of the rows kept from the crossings), over the 1.4 V target of
       the window. The
       common node hangs from the PMOS diode, whose drop follows the MOS
       corner, while the tail follows the HBT corner; the stack on ``CT``
       conducts little at hbt wcs.
     - medium
     - ``CT`` taken from a drop that follows the same devices as ``VB``.
       Two other ways were tried on the schematic in runs that were not
       kept: diodes of two emitters in ``QV``, which lowered the tail and
       raised this Vce further, and an npn follower from ``VB`` in place of
       ``MCT``, which drove the pair's forward Vbc far past 0.4 V. Neither
       held both bounds. Not fixed.
     - The rows kept from the crossings and the crossings table
     - open (``study:window_pair_vce``)
   * - 32
     - The follower bases now follow ``VCC`` with a gain of about 0.42 at
       27 degC while ``CT`` follows it fully, so the two frequency
       sensitivities no longer cancel as they did with the dividers: 141,
       82 and 35 MHz/V of supply pushing at codes 0, 8 and 15 at tt
       (``signoff sim signoff/vco.toml tune --schematic --corner tt --at
       temp=27 --at vdd=2.45,2.55``). 100 nV/rtHz on ``VCC`` at 1 MHz would
       give about -100 dBc/Hz at code 0.
     - medium
     - The same fix as finding 31, one reference for ``VB`` and ``CT``; the
       specification has no pushing row, and the supply's noise is the
       user's. Not fixed.
     - none yet
     - open (``study:supply_pushing``)
   * - 33
     - Each diode of ``QV1`` to ``QV3`` is one emitter. By hand, three Vbe
       of about 0.73 V at 125 degC hold ``VB`` near 2.19 V, so with the
       supply at 2.625 V the 1.31 kohm of ``RV1`` carries about
       (2.625 - 2.19) / 1310 = 0.33 mA, over the 0.25 mA an emitter that the
       core's current-density budget allows.
     - medium
     - Two emitters a diode lower the clamp's knee by about 50 mV, which
       raises the pair's Vce at ff_wcs hot (finding 31); the knee and the
       density are to be set together. Not fixed.
     - The core's current-density table
     - open (``study:clamp_current_density``)
   * - 34
     - Hot with the supply low the cascode bases fall with the supply while
       the DAC's 1 % points rise with temperature, so at ff_wcs, 125 degC
       and 2.375 V the follower cascode emitters come close to their 1 %
       point.
     - medium
     - The window table asks for the margin only cold; the case is in the
       crossings table with its own 1 % points.
     - The crossings table (case ``fast_wcs_hot_low``)
     - open: see the table
   * - 35
     - The CT node's noise, about 11 nV/rtHz at 1 MHz with the halved PMOS
       (``tank`` bench), is frequency noise through df/dV of ``CT``.
     - low
     - The bias nodes ``VB``, ``VK`` and ``CT`` enter the bias-noise figure
       with their own df/dV and noise from the ``tank`` bench.
     - The noise tables of the tuning study
     - closed: the worst figure is -109.4 dBc/Hz (ss_wcs, code 0), 4.4 dB
       under the budget, with ``CT`` at -114.0 dBc/Hz
   * - 36
     - The clamps draw about 0.9 mA (``QT``) and 0.34 mA (``QV``) at
       125 degC and 2.625 V, so the bias takes over 1 mA there against the
       0.5 mA of the budget's reference and bias line.
     - low
     - The supply current still falls hot (8.47 mA against 8.92 mA at
       ff_bcs, 125 degC and 2.625 V), because the buffer follows the lower
       follower emitters.
     - The bias table of the tuning study
     - open: the budget line is a design target at 27 degC
   * - 37
     - At ff, hbt bcs, 125 degC and 2.625 V the ``TAIL``-side transistor of
       each steering pair steered to a follower conducts backwards into
       ``TAIL`` once ``TAIL`` falls under the steered units' source node, so
       ``TAIL`` carries 0.91 to 0.94 of its units at codes 13 to 15 and its
       1 % point rises to 0.70 V (``tclsh studies/dac_noise.tcl compliance
       ff_bcs 125 2.625``); ngspice's measure had missed the crossing in the
       sweep's first step.
     - medium
     - The deck finds the crossing itself. In the drawn ``tune_dac`` the
       pairs' bias side sits on ``IREF``, which follows the mirror's
       threshold down to 0.76 V at ff and 125 degC, and ``TAIL`` holds
       0.993 to 0.996 of its units there.
     - The DAC noise deck on the cell's netlist (``tclsh
       studies/dac_noise.tcl compliance ff_bcs 125 2.625``); the ``dac``
       bench at the corners (``make dac``)
     - closed
   * - 38
     - The post script of the ``tune`` bench takes its device list from the
       cell netlist of the run. An extracted netlist names its devices
       otherwise, so the check would fail a run on the extracted top cell.
     - low
     - The top cell's bench maps its devices to the schematic's.
     - The ``tune`` rows on the extracted ``vco``
     - open

The reviewer also checked, and found fine on the schematic, the tune rows at
the five corners, the cold troughs with bcs and wcs passives, a single
operating point over a supply sweep up and down with the DAC noise deck in
place of the sinks, and start-up with that deck. The extracted layout, the
real DAC, the phase noise by the impulse sensitivity method, supply ramps
slower than 1 ns and MOS and rppd mismatch were not checked.

Review of the tuning DAC
------------------------

The drawn ``tune_dac`` differs from the architecture in three ways: the pairs' bias
side sits on ``IREF`` rather than on a fixed voltage near 1 V, the
degeneration drops half the tuning study's, and ``GND`` returns through a
slotted Metal5 plane. The cell, its bench and its layout went with the
requirements and the architecture to one reviewer who had not worked on
them. The runs are plain ngspice on the schematic netlist unless named.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 28 20 7

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - 39
     - With the code pins high at 1.08 V, the bias side on ``IREF``
       (0.92 to 0.96 V at ss, -40 degC) is not turned off: about 10 % of
       each steered leaf goes to ``TAIL``, whose sigma over 40 samples is
       1.16 % (res typ) and 1.62 % (res wcs) at code 15, and the follower
       1 % point at code 15 rises to 0.76 to 0.84 V against the 0.777 V
       cold trough. At 1.32 V hot the follower point rises 40 to 55 mV.
     - high
     - Not made in this change. Either the bias side takes a tap of
       ``RBIAS`` nearer ``GREF``, which costs the mirror's drain headroom,
       or the datasheet asks for a code high of 1.14 V or more (0.91 % at
       1.14 V cold).
     - The ``dac`` bench at 1.08 V and 1.32 V, -40 and 125 degC
     - open (``study:code_level``)
   * - 40
     - The steered leaves' drains follow the code pins' high level, 17 to
       61 MHz/V at 1.2 V and up to 1 GHz/V at 1.08 V cold; 100 nV/rtHz on
       the driver's supply gives -107 to -118 dBc/Hz at 1 MHz.
     - medium
     - An RC filter on each code pin in the cell, or a noise limit for the
       code pins in the datasheet.
     - None yet
     - open (``study:code_pin_noise``)
   * - 41
     - ``IREF`` drives the pairs' bias gates ahead of the gate filter, so
       its noise reaches ``TAIL`` with a gain of 8 to 10 A/A at 1 MHz; a
       20 pA/rtHz source alone passes the -105 dBc/Hz budget.
     - medium
     - A filter of its own on the bias gates (they draw no current), or an
       ``IREF`` noise limit in the datasheet.
     - The DAC noise deck with a noisy ``IREF``
     - open (``study:iref_noise``)
   * - 42
     - With ``IREF`` open and the core at 2.625 V, ``TAIL`` and the
       follower outputs reach 1.39 to 1.41 V at 125 degC, over the 1.32 V
       lv bound; after ``IREF`` steps on the outputs take 171 us to settle
       within 3 %.
     - medium
     - ``IREF`` before ``VCC`` in the datasheet, or a clamp on the outputs
       and a bypass of the filter at start-up.
     - A start-up bench of ``vco`` with ``IREF`` late
     - open (``study:iref_sequence``)
   * - 43
     - The unit gates leak about 21 pA each through the 3 Mohm filter, so
       every output is 0.6 % (tt) to 2.1 % (ff, 125 degC) low.
     - low
     - A gain term; less resistance and more capacitance would cut it.
     - The ``dac`` bench against the filter shorted
     - open (``study:gate_leakage``)
   * - 44
     - The slot of the plane over the lowest ``TAIL`` track cut Metal5 and
       Via4 from 13 of the 16 stacks on the ring's lower side.
     - low
     - The lowest slot stops above the ring's stacks.
     - Every Via4 of the built GDS lies under Metal5 (199 of 199)
     - closed
   * - 45
     - The reference page gave 4 to 5 % for the extra current of a unit
       steered to a follower (6 to 7 % at tt, 9 % at ff and 125 degC), a
       constant total (3.73 to 3.86 mA in the extraction) and 0.3 mA on a
       ``TAIL`` track (up to 0.44 mA).
     - low
     - The page is corrected.
     - The tuning DAC, sections Output law and Straps and IR drop
     - closed
   * - 46
     - ``TAIL``'s output resistance is about 15 kohm at code 0 (2.4 %/V),
       from the 0.13 um switches, which adds about 11 MHz/V of supply
       pushing where ``TAIL`` follows ``VCC``.
     - low
     - A longer bias-side switch, against the capacitance on ``TAIL``.
     - ``study:supply_pushing``
     - open

The reviewer also checked, and found sound, the code-low side of each pair
(at least 0.27 V of gate under source, at most 11 nA of leakage), the bias
side's leakage at 1.2 V (at most 0.21 %, linear in the code), the ``IREF``
pin voltage (0.758 to 0.962 V), the compliance at 1.2 V against the study's
points, the 40 samples at tt, a 1 ns power-up with the real DAC (``TAIL``
never under 0 V, at most 1.14 V), the centroid of every segment in the
placement list, via enclosures, tie distances and the current density of
the tracks, straps and vias. The ``GND`` pin was a 2 um square at the
plane's corner, where a top cell joining the plane only there would have
put 93 % of Metal5's current limit; it now runs the whole upper edge of
the plane.
