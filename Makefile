PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/spice/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

CORNER ?= tt
VDD ?=
TEMP ?=

.PHONY: all netlist cosim test check cal mod

all: netlist cosim

netlist: $(NETLISTS)

cosim: build/cosim/cal_ctrl_cosim.so

test:
	tclsh tests/all.tcl

# signoff exits 0 on OPEN, where every failure is pending
check: all test
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# the corner is checked before anything is built or simulated; a designer's run lifts the
# time-out that keeps the cal bench inside CI's budget
cal mod:
	@options=$$(tclsh scripts/corner.tcl $(CORNER) $(VDD) $(TEMP)) || exit 2; \
	$(MAKE) --no-print-directory all && mkdir -p build/run && \
	sed 's/^minutes = [0-9]*$$/minutes = 90/' signoff/cresmo.toml > build/run/cresmo.toml && \
	signoff sim build/run/cresmo.toml $@ $$options --out build/run/$@

# xschem needs its own folder under HOME, and undo in memory so parallel runs do not collide
build/spice/%.spice: cells/%.sch
	@mkdir -p build/spice $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --preinit 'set top_is_subckt 1' \
	  --tcl 'set undo_type memory' -o build/spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $<" >&2; exit 1; }

# calibration logic for d_cosim; vlnggen names the library after the wrapper and builds in place
build/cosim/cal_ctrl_cosim.so: rtl/cal_ctrl_cosim.v rtl/cal_ctrl.sv
	@mkdir -p build/cosim
	rm -rf build/cosim/cal_ctrl_cosim_obj_dir build/cosim/cal_ctrl_cosim.so
	cd build/cosim && ngspice -- vlnggen --top-module cal_ctrl_cosim -Wall \
	  ../../rtl/cal_ctrl_cosim.v ../../rtl/cal_ctrl.sv
	@test -s $@ || { echo "vlnggen wrote no library for $<" >&2; exit 1; }
