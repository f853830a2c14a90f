CELLS := hrlp16t replica_cell replica_timer predecoder row_driver precharge write_driver sense_amp
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := spice/athrix.sp spice/athrix_split.sp spice/athrix_column.sp spice/row_decoder.sp

.PHONY: all cells ctrl netlists test check demo signoff cell-study clean

all: cells ctrl netlists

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

netlists: $(NETLISTS)

$(NETLISTS) &: scripts/gen_netlists.py
	python3 scripts/gen_netlists.py spice

test:
	python3 -m pytest -q tests

signoff: all
	signoff run signoff/athrix.toml

check: all test signoff

demo: all
	signoff sim signoff/athrix.toml read --corner tt

# one cell alone: hold level, strikes at the low Q and the high QB, hold current
cell-study: cells
	for corner in tt ss_cold ff_hot; do signoff sim signoff/athrix.toml cell --corner $$corner; done
	signoff sim signoff/athrix.toml cell --corner ss_cold --at vdd=0.9

clean:
	rm -rf build
