# Current-tuned 10 GHz oscillator on IHP SG13G2

A 10 GHz LC oscillator tuned by bias current instead of varactors. A cross-coupled npn13G2 pair with emitter-follower buffers drives a tank of two octagonal TopMetal2 spirals over patterned ground shields. Each follower drives a small capacitor on its emitter, and the pole that its emitter resistance forms there lags the loop's phase, so the tank runs below its own resonance by an amount that the follower current sets. A 4-bit current DAC steers fixed unit currents between the pair's tail and the two followers: a higher code moves units from the tail to the followers, which shortens the lag and raises the frequency, while the swing stays nearly level. Every layout is drawn by the project's own Magic Tcl library: hand-drawn leaves tiled into common-centroid mirrors, interdigitated pairs, matched HBT pairs and spirals. The block is handed over as the top cell `vco` with a symbol, a LEF abstract, a Verilog-A model and a datasheet.

The library so far holds the thin-oxide MOS leaves, the guard rings, the two MOS tilers, the npn13G2 unit and its matched-pair tiler, the MIM and rppd leaves, the octagonal spiral with its patterned ground shield, three single-turn spirals that are the candidates for the tank, and the spiral's single-pi model, which every simulation uses for the kit's `inductor2`. The model takes the winding's resistance from a two-dimensional solve of the current in each line's cross-section. What is not built or not met yet is listed in `signoff/pending`.

The oscillator core `vco_core` exists as a schematic. The tuning study (`doc/tuning.rst`) sized it, chose `spiral_oct` as its tank spiral and fixed the DAC's unit and offsets, and on the schematic, with ideal sinks for the DAC's outputs, it meets every binding `tune` row at the five corners of the specification. The tuning DAC `tune_dac` is drawn and signed off (`doc/tune_dac.rst`): every `dac` row of the specification holds over 40 mismatch samples of its extraction. The core's layout and the top cell are not drawn yet, and with the DAC's 0.43 pF on `TAIL` the core's span falls under the 5 % row (`study:tail_capacitance`).

## Cells

| cell | contents | ports |
|---|---|---|
| `nmos_finger` | one sg13_lv_nmos finger, W 1.0 um, L 0.13 um, in a substrate ring | D G S B |
| `pmos_finger` | one sg13_lv_pmos finger, W 2.0 um, L 0.13 um, gate contacted below, in an NWell ring | D G S B |
| `mirror_cc_demo` | common-centroid NMOS mirror, W 2 um, L 1 um leaves: reference of 2 leaves, outputs of 2, 4, 8 and 16, a ring of dummies and a substrate ring | IREF OUT0 OUT1 OUT2 OUT3 VSS |
| `pair_id_demo` | interdigitated NMOS pair (ABBA), 4 fingers a side, W 1 um, L 0.5 um, a dummy at each end, substrate ring | GA GB DA DB S VSS |
| `npn13g2_unit` | one npn13G2, one emitter of 0.07 um by 0.9 um, in its own substrate tie | C B E SUB |
| `hbt_pair_demo` | matched npn13G2 pair mirrored about its axis, 2 emitters a device, separate collectors, shared emitter, a dummy unit at each end | CA CB BA BB E SUB |
| `cmim_unit` | cap_cmim of 10 um by 10 um, top plate on TopMetal1 | TOP BOTTOM |
| `rppd_unit` | rppd of W 0.5 um, L 5 um, in a substrate ring | P M B |
| `spiral_oct` | octagonal TopMetal2 spiral, 1.5 turns, 80 um outer radius, 10 um lines, 3 um spacing, 20 um feed lines, over a patterned ground shield | LA LB GND |
| `spiral_oct_2t` | the same with 2.5 turns and 100 um outer radius | LA LB GND |
| `spiral_1t_350p` | single-turn TopMetal2 loop without an underpass, 107.5 um outer radius, 20 um line, both ends 3 um apart on the bottom side, over a patterned ground shield; 0.35 nH, Q 29 at 10 GHz | LA LB GND |
| `spiral_1t_450p` | the same at 128.5 um; 0.45 nH, Q 30 | LA LB GND |
| `spiral_1t_550p` | the same at 148.5 um; 0.55 nH, Q 30 | LA LB GND |
| `tune_dac` | 4-bit steering DAC: 113 mirror leaves (W 5.6 um, L 0.72 um over 3.7 kohm of rppd, each with its own steering pair) in a 9 by 13 common-centroid array with a ring of dummies, a substrate ring and a Metal5 ground plane, the gate filter of 3 Mohm and 9.6 pF; `FOLP` and `FOLN` sink (7 + code) Iu and `TAIL` (41 - 2 code) Iu, Iu = 2 IREF / 3 | IREF B0 B1 B2 B3 TAIL FOLP FOLN GND |
| `vco_core` | schematic only: two `spiral_oct` tank spirals with MIM tank capacitors, the cross-coupled npn13G2 pair, the emitter followers with their MIM emitter loads and sink cascodes, the open-collector cascode buffer and the bias network (The tuning study, section Circuit) | VCC GND TAIL FOLP FOLN OUTP OUTN |

The tilers write their placement order beside the layout (`build/gds/CELL.place`). The spiral cells are extracted by the project (`build/extracted/`), and `make check` runs the shield check on them and the kit's KLayout LVS deck in place of signoff's lvs, which a tool fault holds (see below). Each leaf kind has a bench in `benches/` that compares the extracted cell with the kit's model or a hand calculation; the figures are in `doc/leaves.rst`. The `spiral` bench holds the extracted `spiral_oct` to the model of its drawn sizes (`doc/spiral.rst`). `make studies` prints the spiral reference's tables into `doc/spiral/`: the model against the thesis's measured octagons, the shield's worth, the spread over the sheet-resistance limits and the tank spiral candidates.

## Tools

The machine must provide Magic 8.3, KLayout (with the klayout Python module in `$PYTHON_EXE`), xschem, ngspice, netgen, the IHP SG13G2 kit under `$PDK_ROOT` and the `signoff` command. `signoff` is the project's sign-off: its last line decides, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything failing is on the pending list. Debian's `tcl` and `make` and PyPI's `pytest` and `numpy` are installed by `make deps` where they are missing.

## Use

On a fresh machine two commands do all set-up:

    make signoff    # builds every layout and netlist, then runs signoff run signoff/vco.toml
    make test       # the Tcl and pytest unit tests, the own checks, then the whole sign-off

Both start with `make deps`, which installs the Debian packages the project uses and stops with a message when a tool of the machine is missing. `make -j` builds the layouts in parallel, one Magic process a cell. CI runs `.ci/run`, which calls the same targets and prints the pending list.

A fresh clone ends with `SIGNOFF OPEN` rather than `SIGNOFF PASS`. Every check that fails there is a row of `signoff/pending`, the list of what is not yet built or met (the blocks and their specification rows, the studies, the views and the later release), each with its reason, and nothing is signed off until that list is empty. CI also writes the spiral studies again (`make studies`, about 1.5 minutes) and the tuning study's tables (`make tuning`, which runs the `tune` and `tank` benches at the five corners and the `tune` bench at the points of the rows kept from the corner crossings through `signoff sim`, and the DAC noise deck on `tune_dac`). On 2 cores of the 8-core machine of this workplace (`taskset -c 6,7`), the whole of `.ci/run` took 43 minutes in a fresh clone of commit 9421eed, most of it in `make tuning` and in the sign-off's 40 mismatch samples of `tune_dac`, which its planted fault `code8_unit` runs once more. `make candidates` compares the tank spirals in the core (about 50 CPU minutes), `make bias` compares three biases of the core at the cases of its voltage window (about 20 CPU minutes) `make crossings` runs the `tune` bench at the corner crossings (about 20 CPU minutes) and `make dac` runs the DAC's 40 mismatch samples at every corner (about 50 CPU minutes); none of them is part of CI.

Known misses, the `tests:` rows of `signoff/pending`, run with the tests and do not fail them. The Tcl runner prints each as `known miss NAME: reason` with its result and counts them after the totals, and pytest prints them as `x` and lists them as `XFAIL` with their reasons before its totals (`N xfailed`). A listed test that passes fails the run, so a row goes when its miss is mended.

signoff's lvs cannot judge the spiral cells (a 'tool:' row of `signoff/pending` says why). While such a row stands, `make check` runs the kit's KLayout LVS deck on the cell's built GDS against its schematic and holds the inductor's sizes to 1 %, and it fails when they do not match.

## Layout

| folder | contents |
|---|---|
| `lib/` | Magic Tcl library: `leaf.tcl` (fingers, dummies, guard rings, the npn13G2 unit), `passive.tcl` (MIM and rppd), `spiral.tcl` (octagonal spiral and shield), `tile.tcl` (mirror, steered mirror, pair and HBT pair tilers), `dac.tcl` (the DAC's leaf and segment table, read by its schematic writer and its layout), `place.tcl` (placement logic), `build.tcl` (batch driver), `npn13g2_unit.py` (the npn13G2 device, layer by layer), `extract.tcl` (the spiral cells' own netlist), `stack.tcl` (the kit's layer stack), `current.tcl` (the current solve of parallel lines' cross-sections), `greenhouse.tcl` (the spiral's single-pi model) |
| `cells/` | one script for each signed-off cell |
| `xschem/` | schematics; `vco_core.sch` and `tune_dac.sch` are typed out by `tools/vco_core_sch.tcl` and `tools/tune_dac_sch.tcl` |
| `netlist/` | netlists written by xschem from `xschem/` (`tools/netlist.sh`), committed |
| `models/` | `spiral.lib`, the single-pi model of every spiral cell, written by `make models` (`tools/spiral_model.tcl`), committed |
| `benches/` | leaf benches run by signoff, the oscillator's `tune` bench (written from the core's netlist by `tools/tune_deck.tcl`, committed) and its post script (`tune_post.tcl`), the DAC's `dac` bench and its post script (`dac_post.tcl`), and the tuning study's `tank` bench |
| `tools/` | netlist writer, the writers of the core's and the DAC's schematics (`vco_core_sch.tcl`, `tune_dac_sch.tcl`) and of the `tune` deck (`tune_deck.tcl`), dependency check, the KLayout layer step (`layers.py`), the spiral extraction (`spiral_extract.tcl`), the model's writer (`spiral_model.tcl`), the spiral's centre lines (`spiral_segments.tcl`) and cross-sections (`spiral_sections.tcl`), and the numpy twins of the Greenhouse sum (`greenhouse.py`) and of the current solve (`current.py`) |
| `studies/` | the spiral studies that write the tables of `doc/spiral/` (`spiral.tcl`), the thesis's layer stack (`thesis.itf`), the tuning study (`tuning.tcl`, `grid.sp`) and the DAC's noise deck (`dac_noise.sp`, `dac_noise.tcl`), which write the tables of `doc/tuning/`, and the table of the DAC's samples at every corner (`dac.tcl`, for `doc/tune_dac/`) |
| `checks/` | the shield check (`shield.py`) and the LVS stand-in for cells held by a signoff tool fault (`lvs_standin.tcl`) |
| `signoff/` | `vco.toml`, the locked `vco.limits.toml`, `crossings.toml` (the passives corners of the crossings, for `signoff sim` only) and the pending list |
| `doc/` | the layout library's reference, the leaf and spiral references with the spiral's generated tables (`doc/spiral/`), the tuning study with its generated tables (`doc/tuning/`), the DAC's reference (`tune_dac.rst`, `doc/tune_dac/`), and the design review table |
| `tests/` | tcltest runner, pytest tests, cases, fixtures and planted faults (`faults/`) |
