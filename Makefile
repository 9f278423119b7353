export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

CELLS := nmos_finger pmos_finger mirror_cc_demo pair_id_demo
LIB := lib/place.tcl lib/leaf.tcl lib/tile.tcl lib/build.tcl

GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=netlist/%.spice)

.PHONY: all layout netlists signoff test unit deps clean
.DELETE_ON_ERROR:

all: layout netlists

layout: $(GDS)

netlists: $(NETLISTS)

build/gds/%.gds: cells/%.tcl $(LIB)
	@mkdir -p build/gds build/mag build/log
	CELL=$* BUILD=build magic -dnull -noconsole -rcfile $(MAGICRC) lib/build.tcl \
		> build/log/$*.magic.log 2>&1 < /dev/null \
		|| { tail -n 20 build/log/$*.magic.log; exit 1; }

netlist/%.spice: xschem/%.sch tools/netlist.sh
	tools/netlist.sh $*

signoff: deps all
	signoff run signoff/vco.toml

unit:
	tclsh tests/run.tcl

test: deps all unit
	signoff run signoff/vco.toml

deps:
	tools/deps.sh

clean:
	rm -rf build
