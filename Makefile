# Polagil build and checks

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

CONFIG := signoff/polagil.toml
BENCH ?= channel
CORNER ?= tt

CELLS := $(patsubst cells/%.spice,%,$(wildcard cells/*.spice))

.PHONY: netlists sim signoff test check channel unit
.DELETE_ON_ERROR:

# A netlist counts as empty when it holds no device line
DEVICE_LINE := '^[[:space:]]*[^[:space:]*.+]'

# The leaves are hand-written SPICE, so this only checks that each one holds devices.
netlists:
	@for cell in $(CELLS); do grep -qs $(DEVICE_LINE) cells/$$cell.spice \
		|| { echo "netlist of $$cell is missing or empty" >&2; exit 1; }; done

sim: netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

channel: netlists
	signoff sim $(CONFIG) channel --corner tt

signoff: netlists
	tclsh scripts/signoff_all.tcl

test:
	tclsh tests/all.tcl

check: netlists test signoff

# unit conveyor figures at the three corners (doc/unit.md)
unit: netlists
	for corner in tt slow_cold fast_hot; do \
		signoff sim $(CONFIG) unit --corner $$corner --out build/unit/unit_$$corner; \
	done
