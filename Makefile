export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

SPIRALS := spiral_oct spiral_oct_2t spiral_1t_350p spiral_1t_450p spiral_1t_550p
CELLS := nmos_finger pmos_finger mirror_cc_demo pair_id_demo npn13g2_unit hbt_pair_demo cmim_unit rppd_unit tune_dac $(SPIRALS)
LIB := lib/place.tcl lib/leaf.tcl lib/tile.tcl lib/passive.tcl lib/spiral.tcl lib/dac.tcl lib/build.tcl
NPN := build/npn/npn13g2_core.gds
export PYTHON_EXE ?= /opt/eda/bin/python3

# cells drawn so far only as schematics
SCHEMATICS := vco_core

GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=netlist/%.spice) $(SCHEMATICS:%=netlist/%.spice)
EXTRACTED := $(SPIRALS:%=build/extracted/%.spice)
ITF := $(PDK_ROOT)/$(PDK)/libs.tech/parasitics/itf/sg13g2_typ.itf

.PHONY: all layout netlists extracted models studies tuning candidates crossings bias dac check signoff test unit deps clean
.DELETE_ON_ERROR:

all: layout netlists extracted models

layout: $(GDS)

extracted: $(EXTRACTED)

netlists: $(NETLISTS)

models: models/spiral.lib

build/gds/%.gds: cells/%.tcl $(LIB) $(NPN) tools/layers.py
	@mkdir -p build/gds build/mag build/log
	CELL=$* BUILD=build magic -dnull -noconsole -rcfile $(MAGICRC) lib/build.tcl \
		> build/log/$*.magic.log 2>&1 < /dev/null \
		|| { tail -n 20 build/log/$*.magic.log; exit 1; }
	klayout -b -r tools/layers.py -rd gds=$@ > build/log/$*.layers.log 2>&1 \
		|| { cat build/log/$*.layers.log; exit 1; }

# the npn13G2 device, read into Magic read-only
$(NPN): lib/npn13g2_unit.py
	@mkdir -p build/npn
	klayout -b -r $< -rd out=$@ -rd ports=$(@:.gds=.ports) > build/npn/log 2>&1 \
		|| { cat build/npn/log; exit 1; }

# the spiral cells' own netlists: the deck's inductor2 and Magic's winding
# capacitance
build/extracted/%.spice: build/gds/%.gds lib/extract.tcl tools/spiral_extract.tcl
	@mkdir -p build/extracted
	tclsh tools/spiral_extract.tcl $* build

# the spirals' single-pi model, committed
models/spiral.lib: tools/spiral_model.tcl lib/spiral.tcl lib/stack.tcl lib/current.tcl lib/greenhouse.tcl $(ITF)
	tclsh tools/spiral_model.tcl $@

# the spiral reference's tables, committed
STUDIES := thesis shield corners tank

studies: $(STUDIES:%=doc/spiral/%.rst)

doc/spiral/%.rst: studies/spiral.tcl studies/rst.tcl studies/thesis.itf lib/spiral.tcl lib/stack.tcl lib/current.tcl lib/greenhouse.tcl $(ITF)
	@mkdir -p doc/spiral
	tclsh studies/spiral.tcl $* > $@.partial
	mv $@.partial $@

netlist/%.spice: xschem/%.sch xschem/spiral.sym tools/netlist.sh
	tools/netlist.sh $*

# the DAC's schematic, typed out from the table that its layout is drawn
# from, committed
xschem/tune_dac.sch: tools/tune_dac_sch.tcl lib/dac.tcl
	tclsh $< > $@.partial
	mv $@.partial $@

# the core's schematic, typed out from its device table, committed
xschem/vco_core.sch: tools/vco_core_sch.tcl
	tclsh $< > $@.partial
	mv $@.partial $@

# the tuning study on the core's schematic: the tune and tank benches at
# every corner, the grid of currents, the DAC's noise; the tables are
# committed, and CI writes them again
STUDY := build/study
JOBS ?= 2

# the DAC's 40 mismatch samples at every corner on its extraction, which
# the specification's rows take at tt alone; not run by CI (about 2
# minutes a corner on 8 cores)
DAC_CORNERS := tt ss_wcs ff_bcs ss_bcs ff_wcs

dac: doc/tune_dac/samples.rst

$(STUDY)/dac/%/spec/values.csv: build/gds/tune_dac.gds netlist/tune_dac.spice benches/dac.sp benches/dac_post.tcl signoff/vco.toml signoff/vco.limits.toml
	@mkdir -p $(STUDY)/dac build/log
	signoff sim signoff/vco.toml dac --corner $* -j $(JOBS) --out $(STUDY)/dac/$* > build/log/dac_$*.log 2>&1 || true
	test -s $@ || { tail -n 20 build/log/dac_$*.log; exit 1; }

doc/tune_dac/samples.rst: $(DAC_CORNERS:%=$(STUDY)/dac/%/spec/values.csv) studies/dac.tcl
	@mkdir -p doc/tune_dac
	tclsh studies/dac.tcl table $(foreach corner,$(DAC_CORNERS),$(corner)=$(STUDY)/dac/$(corner)/spec/values.csv) > $@.partial
	mv $@.partial $@

TUNING_CORNERS := tt ss_wcs ff_bcs ss_bcs ff_wcs
TUNING := main rows levels load grid noise kept
empty :=
space := $(empty) $(empty)
comma := ,

tuning: $(TUNING:%=doc/tuning/%.rst) doc/tuning/compliance.txt

# signoff sim exits 1 here because the tune rows are about vco, which the
# bench does not hold yet; its log may say nothing else
# the tune bench's deck, written from the core's netlist, committed
benches/tune.sp: tools/tune_deck.tcl netlist/vco_core.spice
	tclsh tools/tune_deck.tcl netlist/vco_core.spice > $@.partial
	mv $@.partial $@

# the DAC's 1 % points at the corners and at the cases of the rows kept
# from the crossings, which the tune bench prints beside each trough
COMPLIANCE_CASES := $(foreach corner,$(TUNING_CORNERS),$(corner):27:2.5) \
	ss_wcs:125:2.625 ff_bcs:125:2.625 ss_wcs:-40:2.375 ff_wcs:-40:2.375

DAC_DECK := studies/dac_noise.sp studies/dac_noise.tcl netlist/tune_dac.spice lib/dac.tcl signoff/vco.limits.toml signoff/crossings.toml

# one case a file, so that the cases run in parallel
$(STUDY)/compliance/%.txt: $(DAC_DECK)
	@mkdir -p $(STUDY)/compliance
	tclsh studies/dac_noise.tcl compliance $$(echo $* | tr @ ' ') > $@.partial
	mv $@.partial $@

doc/tuning/compliance.txt: $(foreach case,$(COMPLIANCE_CASES),$(STUDY)/compliance/$(subst :,@,$(case)).txt)
	@mkdir -p doc/tuning
	echo "# generated by make tuning (tclsh studies/dac_noise.tcl compliance CORNER TEMP VDD); do not edit" > $@.partial
	cat $^ >> $@.partial
	mv $@.partial $@

$(STUDY)/tuning/done: netlist/vco_core.spice models/spiral.lib benches/tune.sp benches/tune_post.tcl benches/tank.sp signoff/vco.toml signoff/vco.limits.toml doc/tuning/compliance.txt
	@mkdir -p $(STUDY) build/log
	signoff sim signoff/vco.toml tune tank --schematic -j $(JOBS) --out $(STUDY)/tuning \
		--corner $(subst $(space),$(comma),$(TUNING_CORNERS)) > build/log/tuning.log 2>&1 || true
	tclsh studies/tuning.tcl sim_log build/log/tuning.log || { tail -n 20 build/log/tuning.log; exit 1; }
	touch $@

$(STUDY)/grid/run.log: netlist/vco_core.spice models/spiral.lib studies/grid.sp studies/tuning.tcl studies/dac_noise.tcl signoff/vco.limits.toml signoff/crossings.toml
	tclsh studies/tuning.tcl grid $(STUDY)/grid

doc/tuning/grid.rst: $(STUDY)/grid/run.log studies/tuning.tcl benches/tune_post.tcl
	@mkdir -p doc/tuning
	tclsh studies/tuning.tcl grid_table $(STUDY)/grid > $@.partial
	mv $@.partial $@

$(STUDY)/dac_noise/%.rst: $(STUDY)/tuning/done studies/tuning.tcl studies/rst.tcl $(DAC_DECK)
	@mkdir -p $(STUDY)/dac_noise
	tclsh studies/tuning.tcl kfile $(STUDY)/tuning $* > $(STUDY)/dac_noise/k_$*.txt
	tclsh studies/dac_noise.tcl $* $(STUDY)/dac_noise/k_$*.txt > $@.partial
	mv $@.partial $@

doc/tuning/noise.rst: $(TUNING_CORNERS:%=$(STUDY)/dac_noise/%.rst)
	@mkdir -p doc/tuning
	echo ".. generated by make tuning (tclsh studies/dac_noise.tcl CORNER KFILE); do not edit" > $@.partial
	for table in $^; do echo >> $@.partial; cat $$table >> $@.partial; done
	mv $@.partial $@

doc/tuning/%.rst: $(STUDY)/tuning/done studies/tuning.tcl studies/dac_noise.tcl studies/rst.tcl benches/tune_post.tcl signoff/crossings.toml doc/tuning/compliance.txt
	@mkdir -p doc/tuning
	tclsh studies/tuning.tcl $* $(STUDY)/tuning > $@.partial
	mv $@.partial $@

# the tank spiral candidates at tt, each at several emitter MIMs; about
# 50 CPU minutes, so not in CI
CANDIDATE_RUNS = $(addprefix $(STUDY)/candidates/,$(addsuffix /run.log,$(shell tclsh studies/tuning.tcl candidate_runs)))

candidates: doc/tuning/candidates.rst

$(STUDY)/candidates/%/run.log: netlist/vco_core.spice models/spiral.lib benches/tune.sp benches/tank.sp studies/tuning.tcl studies/dac_noise.tcl signoff/crossings.toml
	tclsh studies/tuning.tcl candidate $(STUDY)/candidates $*

doc/tuning/candidates.rst: $(CANDIDATE_RUNS) studies/tuning.tcl
	@mkdir -p doc/tuning
	tclsh studies/tuning.tcl candidates $(STUDY)/candidates > $@.partial
	mv $@.partial $@

# the DAC's 1 % points at each case that a study command lists
define compliance
@mkdir -p $(@D)
tclsh studies/tuning.tcl $(1) | while read corner temp vdd; do \
	tclsh studies/dac_noise.tcl compliance $$corner $$temp $$vdd || exit 1; \
done > $@.partial
mv $@.partial $@
endef

# the tune bench at the corner crossings and the rows kept from them;
# about 15 CPU minutes, so not in CI
CROSSINGS := $(shell tclsh studies/tuning.tcl crossing_names)

crossings: doc/tuning/crossings.rst

$(STUDY)/crossings/%/done: netlist/vco_core.spice models/spiral.lib benches/tune.sp benches/tune_post.tcl signoff/crossings.toml
	tclsh studies/tuning.tcl crossing $(STUDY)/crossings $*

$(STUDY)/crossings/compliance.txt: studies/dac_noise.sp studies/dac_noise.tcl netlist/tune_dac.spice lib/dac.tcl signoff/crossings.toml studies/tuning.tcl
	$(call compliance,crossing_cases)

doc/tuning/crossings.rst: $(CROSSINGS:%=$(STUDY)/crossings/%/done) $(STUDY)/crossings/compliance.txt
	@mkdir -p doc/tuning
	tclsh studies/tuning.tcl crossings $(STUDY)/crossings > $@.partial
	mv $@.partial $@

# the window study: three biases of the core at the window's cases; about
# 20 CPU minutes, so not in CI
BIAS_RUNS := $(shell tclsh studies/tuning.tcl bias_runs)

bias: doc/tuning/bias.rst

$(STUDY)/bias/%/run.log: netlist/vco_core.spice models/spiral.lib tools/tune_deck.tcl studies/tuning.tcl studies/dac_noise.tcl signoff/crossings.toml
	tclsh studies/tuning.tcl bias_run $(STUDY)/bias $*

$(STUDY)/bias/compliance.txt: studies/dac_noise.sp studies/dac_noise.tcl netlist/tune_dac.spice lib/dac.tcl signoff/crossings.toml studies/tuning.tcl
	$(call compliance,bias_cases)

doc/tuning/bias.rst: $(BIAS_RUNS:%=$(STUDY)/bias/%/run.log) $(STUDY)/bias/compliance.txt benches/tune_post.tcl
	@mkdir -p doc/tuning
	tclsh studies/tuning.tcl bias $(STUDY)/bias > $@.partial
	mv $@.partial $@

signoff: deps all
	signoff run signoff/vco.toml

unit: $(SPIRALS:%=build/gds/%.gds)
	tclsh tests/run.tcl
	"$(PYTHON_EXE)" -m pytest -q -rx tests

# the kit's LVS deck stands in for signoff's lvs where a 'tool:' row of
# the pending list holds it
check: layout
	"$(PYTHON_EXE)" checks/shield.py $(SPIRALS:%=build/gds/%.gds)
	tclsh checks/lvs_standin.tcl signoff/pending build

test: deps all unit check
	signoff run signoff/vco.toml

deps:
	tools/deps.sh

clean:
	rm -rf build
