# Polagil build and checks

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

# xschemrc builds its symbol path from PDK, which may name another kit here
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/polagil.toml
BENCH ?= channel
CORNER ?= tt
OPGUESS_JOBS ?= 4

CELLS := $(patsubst cells/%.sch,%,$(wildcard cells/*.sch))
NETLISTS := $(CELLS:%=build/cells/%.spice)

.PHONY: netlists opguess sim signoff test check channel unit
.DELETE_ON_ERROR:

# A netlist counts as empty when it holds no device line
DEVICE_LINE := '^[[:space:]]*[^[:space:]*.+]'

netlists: $(NETLISTS)
	@for cell in $(CELLS); do grep -qs $(DEVICE_LINE) build/cells/$$cell.spice \
		|| { echo "netlist of $$cell is missing or empty" >&2; exit 1; }; done

# xschem exits 10 on an open pin and on other findings it does not print, yet still
# writes the netlist, so a non-zero exit is only reported. Parallel runs may log
# create_tmpdir errors (the download folder is named from the clock) with no harm.
build/cells/%.spice: cells/%.sch $(wildcard cells/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -q -x -n -s --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $< \
		>$(@D)/$*.log 2>&1 || echo "warning: xschem exited $$? on $<; look for an open pin" >&2
	@grep -qs $(DEVICE_LINE) $@ || { cat $(@D)/$*.log; echo "xschem wrote no netlist for $<" >&2; exit 1; }

# Operating-point guesses (.nodeset) for every corner and setting, from DC supply sweeps
opguess: build/opguess/polagil.inc

build/opguess/polagil.inc: $(NETLISTS) $(wildcard spice/*.sp) scripts/opguess.tcl signoff/polagil.limits.toml
	tclsh scripts/opguess.tcl -jobs $(OPGUESS_JOBS) -out $@

sim: netlists opguess
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

channel: netlists opguess
	signoff sim $(CONFIG) channel --corner tt

signoff: netlists opguess
	tclsh scripts/signoff_all.tcl

test:
	tclsh tests/all.tcl

check: netlists test signoff

# unit conveyor and node-loading figures at the three corners (doc/unit.md)
unit: netlists
	for corner in tt slow_cold fast_hot; do \
		signoff sim $(CONFIG) unit --corner $$corner --out build/unit/unit_$$corner; \
		signoff sim $(CONFIG) loading --corner $$corner --out build/unit/loading_$$corner; \
	done
