# Polagil build and checks

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

CONFIG := signoff/polagil.toml
BENCH ?= channel
CORNER ?= tt

CELLS := $(patsubst cells/%.spice,%,$(wildcard cells/*.spice))

.PHONY: netlists sim signoff test check channel unit layout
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

check: netlists layout test signoff

# unit conveyor figures at the three corners (doc/unit.md)
unit: netlists
	for corner in tt slow_cold fast_hot; do \
		signoff sim $(CONFIG) unit --corner $$corner --out build/unit/unit_$$corner; \
	done

# drawn core: kit PCells, the Magic script, and the core's schematic as one deck for LVS
CORE_LEAVES := conv_int conv_int1 conv_qslice conv_fold conv_ofold slice_bias
CORE_SOURCES := $(foreach leaf,$(CORE_LEAVES),cells/polagil_$(leaf).spice) \
	spice/polagil_conv_fb.sp spice/polagil_conv_q.sp spice/polagil_core.sp
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/polagil_core.gds build/layout/polagil_core.spice

build/layout/kit_cells.gds: layout/kit_cells.py
	mkdir -p build/layout
	klayout -b -r layout/kit_cells.py > build/layout/kit_cells.log

build/layout/polagil_core.gds: layout/core.tcl build/layout/kit_cells.gds
	$(MAGIC) layout/core.tcl > build/layout/core.log
	test -s $@

build/layout/polagil_core.spice: $(CORE_SOURCES)
	mkdir -p build/layout
	{ echo "* polagil_core with its children, for LVS"; \
	  for file in $(CORE_SOURCES); do grep -v -i '^\.include' $$file; done; } > $@
