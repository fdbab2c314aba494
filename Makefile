PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MIM_CELLS := sculpt_mim_array_smallest sculpt_mim_array sculpt_mim_array_largest
CHAIN_CELLS := sculpt_inverter_chain_smallest sculpt_inverter_chain sculpt_inverter_chain_largest
CELLS := sculpt_switch_pair_smallest sculpt_switch_pair sculpt_switch_pair_largest $(MIM_CELLS) $(CHAIN_CELLS) sculpt_stage
SOURCES := $(wildcard sculpt/*.py sculpt/*/*.py)
CONFIGS := signoff/gallery.toml signoff/pump5.toml

GDS := $(CELLS:%=build/gds/%.gds)
# schematic only, no layout yet
SCHEMATICS := sculpt_ring_osc sculpt_drivers sculpt_output_stage
NETLISTS := $(CELLS:%=build/netlist/%.spice) $(SCHEMATICS:%=build/netlist/%.spice)

.PHONY: all gds netlists unit check-rings check-capm signoff test clean

all: gds netlists

gds: $(GDS)

netlists: $(NETLISTS)

build/gds/%.gds: $(SOURCES)
	$(PYTHON) -m sculpt.cells $* $@

# xschem exits 1 with no netlist where $HOME/.xschem is missing, and may cut
# a netlist short when many start at once without an in-memory undo buffer.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) -N $(@F) $<
	@grep -q '^\.ends' $@ || { echo "xschem wrote no complete netlist for $*"; rm -f $@; exit 1; }

unit:
	$(PYTHON) -m unittest discover -s tests -t . -v

# The guard-ring check refuses a cell with no transistor and no deep n-well,
# so the MIM arrays are left to check-capm.
RING_GDS := $(filter-out $(MIM_CELLS:%=build/gds/%.gds),$(GDS))

check-rings: gds
	$(PYTHON) -m sculpt.checks.guard_rings $(RING_GDS)

check-capm: gds
	$(PYTHON) -m sculpt.checks.capm $(GDS)

# Every configuration is run even when an earlier one fails.
signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: all unit check-rings check-capm signoff

clean:
	rm -rf build
