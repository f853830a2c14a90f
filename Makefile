CELLS := hrlp16t replica_cell replica_timer predecoder row_driver precharge write_driver sense_amp
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := spice/athrix.sp spice/athrix_split.sp spice/athrix_column.sp spice/row_decoder.sp
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all cells ctrl netlists nodeset layout layout-plot test check demo signoff cell-study crossings clean

all: cells ctrl netlists nodeset layout

cells: $(CELLS:%=build/cells/%.spice)

# xschem needs its own folder in HOME, and undo in memory when many start together
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/cells $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

ctrl: build/ctrl/athrix_ctrl.spice

build/ctrl/athrix_ctrl.json: rtl/athrix_ctrl.sv scripts/synth_ctrl.tcl
	@mkdir -p build/ctrl
	yosys -q -l build/ctrl/synth.log -c scripts/synth_ctrl.tcl

build/ctrl/athrix_ctrl.v: build/ctrl/athrix_ctrl.json

build/ctrl/athrix_ctrl.spice: build/ctrl/athrix_ctrl.json scripts/netlist_to_spice.py
	python3 scripts/netlist_to_spice.py $< $@

layout: build/layout/athrix_column.gds

# magic would load a stale .mag of the same name and paint over it
build/layout/athrix_column.gds: layout/athrix_column.tcl
	@mkdir -p build/layout
	rm -f build/layout/*.mag $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/athrix_column.tcl </dev/null >magic.log 2>&1 || { cat magic.log; exit 1; }
	@grep -E '^(tile|column|spacing)' build/layout/magic.log
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

layout-plot: doc/plots/column_layout.png

doc/plots/column_layout.png: build/layout/athrix_column.gds scripts/plot_layout.py
	klayout -zz -r scripts/plot_layout.py -rd gds=$< -rd png=$@

netlists: $(NETLISTS)

$(NETLISTS) &: scripts/gen_netlists.py
	python3 scripts/gen_netlists.py spice

nodeset: build/nodeset/athrix.spice

build/nodeset/athrix.spice: $(CELLS:%=build/cells/%.spice) build/ctrl/athrix_ctrl.spice $(NETLISTS) spice/replica_column.sp scripts/gen_nodeset.py scripts/gen_benches.py
	python3 scripts/gen_nodeset.py build/nodeset

test:
	python3 -m pytest -q tests

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: all
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

check: all test signoff

demo: all
	signoff sim signoff/athrix.toml read --corner tt

# one cell alone: hold level, write, strikes at the low Q, the high QB and S0 with S1, hold current
cell-study: cells
	for corner in tt ss_cold ff_hot; do signoff sim signoff/athrix.toml cell --corner $$corner; done
	signoff sim signoff/athrix.toml cell --corner ss_cold --at vdd=0.9

# shortest benches at the crossings of the ranges, outside CI, logs in build/crossings;
# each entry is corner:vdd:temp:speeds, given with --at so that no row moves it back to its own supply
CROSSINGS := ss_cold_high:1.32:-40:0,1 ff_hot_low:0.9:125:0 ff_wcs:1.08:27:0,1 ss_bcs:1.08:27:0,1 sf_hot_low:0.9:125:0 fs_cold_low:0.9:-40:0
# a crossing that misses a row or fails a run is listed, the others still run, and the target then fails
crossings: all
	@mkdir -p build/crossings
	missed=; for entry in $(CROSSINGS); do \
	  set -- $$(echo $$entry | tr ':' ' '); \
	  signoff sim crossings/athrix_crossings.toml cell --corner $$1 -j 4 --at vdd=$$2 --at temp=$$3 \
	    --out build/crossings/$$1_cell > build/crossings/$$1_cell.log 2>&1 || missed="$$missed $$1_cell"; \
	  signoff sim crossings/athrix_crossings.toml pattern read --corner $$1 -j 4 --samples 0 \
	    --at vdd=$$2 --at temp=$$3 --at speed=$$4 --out build/crossings/$$1 > build/crossings/$$1.log 2>&1 || missed="$$missed $$1"; \
	done; \
	test -z "$$missed" || { echo "crossings with a missed row or a failed run:$$missed"; exit 1; }

clean:
	rm -rf build
