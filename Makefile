export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

CELLS := nmos_finger pmos_finger mirror_cc_demo pair_id_demo npn13g2_unit hbt_pair_demo cmim_unit rppd_unit
LIB := lib/place.tcl lib/leaf.tcl lib/tile.tcl lib/passive.tcl lib/build.tcl
NPN := build/npn/npn13g2_core.gds
export PYTHON_EXE ?= /opt/eda/bin/python3

GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=netlist/%.spice)

.PHONY: all layout netlists signoff test unit deps clean
.DELETE_ON_ERROR:

all: layout netlists

layout: $(GDS)

netlists: $(NETLISTS)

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

netlist/%.spice: xschem/%.sch tools/netlist.sh
	tools/netlist.sh $*

signoff: deps all
	signoff run signoff/vco.toml

unit:
	tclsh tests/run.tcl
	"$(PYTHON_EXE)" -m pytest -q tests

test: deps all unit
	signoff run signoff/vco.toml

deps:
	tools/deps.sh

clean:
	rm -rf build
