export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

SPIRALS := spiral_oct spiral_oct_2t spiral_1t_350p spiral_1t_450p spiral_1t_550p
CELLS := nmos_finger pmos_finger mirror_cc_demo pair_id_demo npn13g2_unit hbt_pair_demo cmim_unit rppd_unit $(SPIRALS)
LIB := lib/place.tcl lib/leaf.tcl lib/tile.tcl lib/passive.tcl lib/spiral.tcl lib/build.tcl
NPN := build/npn/npn13g2_core.gds
export PYTHON_EXE ?= /opt/eda/bin/python3

GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=netlist/%.spice)
EXTRACTED := $(SPIRALS:%=build/extracted/%.spice)
ITF := $(PDK_ROOT)/$(PDK)/libs.tech/parasitics/itf/sg13g2_typ.itf

.PHONY: all layout netlists extracted models studies check signoff test unit deps clean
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

doc/spiral/%.rst: studies/spiral.tcl studies/thesis.itf lib/spiral.tcl lib/stack.tcl lib/current.tcl lib/greenhouse.tcl $(ITF)
	@mkdir -p doc/spiral
	tclsh studies/spiral.tcl $* > $@.partial
	mv $@.partial $@

netlist/%.spice: xschem/%.sch xschem/spiral.sym tools/netlist.sh
	tools/netlist.sh $*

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
