# Polagil build and checks

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

CONFIG := signoff/polagil.toml
BENCH ?= channel
CORNER ?= tt
JOBS ?= 2

CELLS := $(patsubst cells/%.spice,%,$(wildcard cells/*.spice))

.PHONY: netlists sim signoff test check channel unit core noise-split kick-table core-dc level-sweep rail-inject startup-settings crossings ports layout step-bound
.DELETE_ON_ERROR:

# A netlist counts as empty when it holds no device line
DEVICE_LINE := '^[[:space:]]*[^[:space:]*.+]'

# The leaves are hand-written SPICE, so this only checks that each one holds devices.
netlists:
	@for cell in $(CELLS); do grep -qs $(DEVICE_LINE) cells/$$cell.spice \
		|| { echo "netlist of $$cell is missing or empty" >&2; exit 1; }; done

# step bound for the fine windows of the start-up and setting-change benches, for ngspice's OSDI
STEP_BOUND := build/osdi/polagil_step_bound.osdi

step-bound: $(STEP_BOUND)

$(STEP_BOUND): benches/step_bound.va
	mkdir -p build/osdi
	openvaf $< -o $@

sim: netlists $(STEP_BOUND)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

channel: netlists
	signoff sim $(CONFIG) channel --corner tt

signoff: netlists layout $(STEP_BOUND)
	tclsh scripts/signoff_all.tcl

test: $(STEP_BOUND)
	tclsh tests/all.tcl

check: netlists layout test signoff

# unit conveyor figures at the three corners (doc/unit.md)
unit: netlists
	for corner in tt slow_cold fast_hot; do \
		signoff sim $(CONFIG) unit --corner $$corner --out build/unit/unit_$$corner; \
	done

# conv_in's output and conv_out's input seen from the core, for benches/core_ports.sp
ports: netlists
	rm -rf build/runs/ports
	-signoff sim $(CONFIG) ports -j $(JOBS) --corner tt,slow_cold,fast_hot --at acode=0,1,2,3 \
		--out build/runs/ports
	tclsh scripts/runs.tcl ports

# core tuning law at the three corners, settings 1 to 3
core: netlists layout
	rm -rf build/runs/core
	-for corner in tt slow_cold fast_hot; do \
		signoff sim signoff/polagil_core.toml core --corner $$corner --out build/runs/core/$$corner; \
	done
	tclsh scripts/runs.tcl core

# Design-review runs: each writes its record into doc/runs.md. A failed run does not stop the
# target, so that the record lists it, and scripts/runs.tcl then exits non-zero.

# input noise at setting 3 by block, tt and fast_hot
noise-split: netlists
	rm -rf build/runs/noise
	-for corner in tt fast_hot; do \
		signoff sim $(CONFIG) noise_split --corner $$corner --at acode=3 --out build/runs/noise/$$corner; \
	done
	tclsh scripts/runs.tcl noise

# kick at every setting and corner: decay or growth rate and signed pole Q
kick-table: netlists
	rm -rf build/runs/kick
	-for corner in tt slow_cold fast_hot; do for setting in 0 1 2 3; do \
		signoff sim $(CONFIG) kick --corner $$corner --at acode=$$setting \
			--out build/runs/kick/$${corner}_$$setting; \
	done; done
	tclsh scripts/runs.tcl kick

# core alone at settings 1 to 3 and three corners: unit currents, DC balance of B and L, the L-to-B
# transconductance and the conductance at B, each against setting 0
core-dc: netlists
	rm -rf build/runs/core_dc
	-for corner in tt slow_cold fast_hot; do for setting in 1 2 3; do \
		signoff sim $(CONFIG) core_dc --corner $$corner --at acode=$$setting \
			--out build/runs/core_dc/$${corner}_$$setting; \
	done; done
	-tclsh scripts/runs.tcl core_dc
	tclsh scripts/runs.tcl damping build/runs/core_dc

# tone alone from -60 to -25 dBm at settings 0 and 3 (tt), and at -40 dBm at the extreme corners
level-sweep: netlists
	rm -rf build/runs/level
	-signoff sim $(CONFIG) level -j $(JOBS) --corner tt --at acode=0,3 \
		--at level_dbm=-60,-55,-50,-45,-40,-35,-30,-25 --out build/runs/level/tt
	-signoff sim $(CONFIG) level -j $(JOBS) --corner slow_cold,fast_hot --at acode=0,3 --at level_dbm=-40 \
		--out build/runs/level/corners
	tclsh scripts/runs.tcl level

# 1 mA at 1 MHz and at f0 into VCM1, VCMH and VGL in turn, settings 0 and 3, three corners
rail-inject: netlists
	rm -rf build/runs/rail
	-signoff sim $(CONFIG) rail_inject -j $(JOBS) --corner tt,slow_cold,fast_hot --at acode=0,3 \
		--out build/runs/rail
	tclsh scripts/runs.tcl rail

# startup at settings 1 and 2; STARTUP_CORNERS narrows the corners
STARTUP_CORNERS ?= tt,slow_cold,fast_hot
startup-settings: netlists $(STEP_BOUND)
	rm -rf build/runs/startup
	-signoff sim $(CONFIG) startup -j $(JOBS) --corner $(STARTUP_CORNERS) --at acode=1,2 \
		--out build/runs/startup
	tclsh scripts/runs.tcl startup

# Power-up tuning at the crossings of the supply, temperature and passives ranges, settings 0 to 3,
# and at the three corners for reference. A run is CORNER:TEMP:VDD:VDD_DIG, the enables' level going
# with the supply. Each run names its conditions and law=1, since signoff sim takes any it leaves
# out from the rows. The two crossings with the passives against the transistors are the corners
# of signoff/polagil_crossings.toml.
CROSSINGS := tt:27:3.3:1.2 slow_cold:-40:3.0:1.08 fast_hot:85:3.6:1.2 \
	fast_hot:-40:3.0:1.08 fast_hot:-40:3.6:1.2 fast_hot:85:3.0:1.08 \
	tt:-40:3.0:1.08 tt:-40:3.6:1.2 tt:85:3.0:1.08 tt:85:3.6:1.2 \
	slow_cold:85:3.0:1.08 slow_cold:85:3.6:1.2
PASSIVES_CROSSINGS := ss_bcs:-40:3.0:1.08 ff_wcs:85:3.6:1.2
CROSSING_JOBS ?= 2
CROSSING_RUN = set -- $$(echo $$1 | tr : " "); signoff sim $$0 powerup -j 4 --corner $$1 --at acode=0,1,2,3 \
	--at law=1 --at temp=$$2 --at vdd=$$3 --at vdd_dig=$$4 --out build/runs/crossings/$$1_$$2_$$3 \
	> build/runs/crossings/$$1_$$2_$$3.log 2>&1
crossings: netlists layout $(STEP_BOUND)
	rm -rf build/runs/crossings
	mkdir -p build/runs/crossings
	-{ printf '$(CONFIG) %s\n' $(CROSSINGS); printf 'signoff/polagil_crossings.toml %s\n' $(PASSIVES_CROSSINGS); } \
		| xargs -P $(CROSSING_JOBS) -L 1 sh -c '$(CROSSING_RUN)'
	tclsh scripts/runs.tcl crossings

# drawn core: kit PCells, the Magic script, and the core's schematic as one deck for LVS, less the
# estimated wire loads, which the extraction replaces
DRAWN_LEAVES := conv_int conv_int1 conv_qslice conv_fold conv_ofold slice_bias
DRAWN_SOURCES := $(foreach leaf,$(DRAWN_LEAVES),cells/polagil_$(leaf).spice) \
	spice/polagil_conv_fb.sp spice/polagil_conv_q.sp spice/polagil_core.sp
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/polagil_core.gds build/layout/polagil_core.spice build/layout/polagil_core_extracted.spice \
	build/layout/polagil_bias.gds

build/layout/kit_cells.gds: layout/kit_cells.py
	mkdir -p build/layout
	klayout -b -r layout/kit_cells.py > build/layout/kit_cells.log

build/layout/polagil_core.gds: layout/core.tcl build/layout/kit_cells.gds
	$(MAGIC) layout/core.tcl > build/layout/core.log
	test -s $@

build/layout/polagil_bias.gds: layout/core.tcl build/layout/kit_cells.gds
	CORE_CELL=polagil_bias $(MAGIC) layout/core.tcl > build/layout/bias.log
	test -s $@

build/layout/polagil_core.spice: $(DRAWN_SOURCES)
	mkdir -p build/layout
	{ echo "* polagil_core with its children, for LVS"; \
	  for file in $(DRAWN_SOURCES); do grep -v -i -e '^\.include' -e 'cparasitic' $$file; done; } > $@

# The extracted core that both configurations simulate: Magic's netlist as `signoff extract`
# writes it, with selft=0 on every npn13G2, the setting that every schematic leaf gives them.
# Magic's netlist carries only nx, so its npn would run with self-heating, unlike the schematic.
build/layout/polagil_core_extracted.spice: build/layout/polagil_core.gds build/layout/polagil_core.spice
	signoff extract signoff/polagil_core.toml polagil_core -D core_extracted=
	sed -E 's/^(X[^ ]* .* npn13g2 .*[^ ])[ ]*$$/\1 selft=0/I' build/extracted/polagil_core.spice > $@
	test "$$(grep -ci ' npn13g2 ' $@)" -gt 0
	test "$$(grep -i ' npn13g2 ' $@ | grep -vc 'selft=0')" -eq 0

