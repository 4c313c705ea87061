PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/spice/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LAYOUTS := build/layout/comparator.gds build/layout/ladder.gds
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

CORNER ?= tt
VDD ?=
TEMP ?=

.PHONY: all help clean netlist cosim test check cal mod model mc plots crossed layout-draw extract layout

all: netlist cosim layout-draw extract

help:
	@echo 'make all                          netlists, the logic for d_cosim, the drawn quantizer and its extraction'
	@echo 'make test                         tests of the measurement code'
	@echo 'make check                        all, test, signoff run on every configuration, the pending list'
	@echo 'make cal [CORNER=c] [VDD=v] [TEMP=t] [SEED=n]'
	@echo '                                  calibration of the extracted quantizer, two mismatch samples'
	@echo 'make mod [CORNER=c] [VDD=v] [TEMP=t]'
	@echo '                                  the whole modulator on transistors at DC inputs'
	@echo 'make model [CORNER=c] [VDD=v] [TEMP=t] [AMP=dBFS]'
	@echo '                                  block runs, then the model at AMP (default -6)'
	@echo 'make mc [SEEDS=n] [MC_JOBS=n]     calibration and model over n mismatch samples, recorded in doc/mc'
	@echo 'make layout                       draw the quantizer, sign it off and run make cal'
	@echo 'make plots                        the datasheet plots in doc/plots'
	@echo 'make crossed [BENCH=name]         one bench at every crossed corner'
	@echo 'make clean                        remove build/ and the spec/ folders signoff sim leaves'
	@echo 'CORNER is tt, ss, ff or a locked corner name; VDD and TEMP lie within the locked corners'

clean:
	rm -rf build spec

netlist: $(NETLISTS)

cosim: build/cosim/cal_ctrl_cosim.so

layout-draw: $(LAYOUTS)

extract: build/extracted/comparator.merged.spice

# the designer's run draws, signs off the quantizer and then runs the calibration bench
layout: layout-draw
	signoff run signoff/quantizer.toml
	$(MAKE) cal

test:
	tclsh tests/all.tcl
	python3 -m unittest discover -s tests -p 'test_*.py'

# signoff exits 0 on OPEN, where every failure is pending. The configurations run side by side, each
# into its own log, because the quantizer's checks would otherwise wait for the whole modulator's.
check: all test
	@status=0; pids=""; mkdir -p build; \
	for config in $(CONFIGS); do \
	  signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/$$(basename $$config .toml).signoff.log; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# a target's arguments are checked while make reads this file, so a bad value stops make before
# any build, and make -n prints the recipes without running a simulation
SEED ?=
AMP ?= -6
SEEDS ?= 200
MC_JOBS ?= 8
goals := $(or $(MAKECMDGOALS),all)

ifneq ($(filter cal mod model,$(goals)),)
corner_options := $(shell tclsh scripts/corner.tcl corner=$(CORNER) vdd=$(VDD) temp=$(TEMP) || echo refused)
ifneq ($(filter refused,$(corner_options)),)
$(error corner arguments refused: CORNER=$(CORNER) VDD=$(VDD) TEMP=$(TEMP))
endif
endif

ifneq ($(filter model,$(goals)),)
ifneq ($(shell tclsh scripts/check_argument.tcl amplitude '$(AMP)' >/dev/null || echo refused),)
$(error AMP=$(AMP) refused)
endif
endif

ifneq ($(filter mc,$(goals)),)
ifneq ($(shell tclsh scripts/check_argument.tcl samples '$(SEEDS)' >/dev/null || echo refused),)
$(error SEEDS=$(SEEDS) refused)
endif
ifneq ($(shell tclsh scripts/check_argument.tcl jobs '$(MC_JOBS)' >/dev/null || echo refused),)
$(error MC_JOBS=$(MC_JOBS) refused)
endif
endif

# make cal runs mismatch samples 1 and 2, the fewest signoff sim takes (SEED picks another draw),
# with the sweep before trim
cal: all
	@mkdir -p build/run
	cat signoff/cresmo.toml benches/cal_before.toml > build/run/cresmo.toml
	signoff sim build/run/cresmo.toml cal cal_before $(corner_options) --samples 2 \
	  $(if $(SEED),--seed $(SEED)) -j 2 --out build/run/cal

mod: all
	signoff sim signoff/cresmo.toml mod $(corner_options) --out build/run/mod

# the model bench at one corner without mismatch, then the model again at AMP from that run's parameters
model: all
	signoff sim signoff/cresmo.toml model $(corner_options) --samples 0 -j 1 --out build/run/model
	tclsh scripts/model_amplitude.tcl build/run/model $(AMP) --png build/run/model/spectrum.png

# calibration and the model over SEEDS mismatch samples at every corner, recorded in doc/mc
mc: all
	@mkdir -p build/run
	cat signoff/cresmo.toml benches/cal_before.toml > build/run/cresmo.toml
	@status=0; \
	signoff sim build/run/cresmo.toml cal cal_before --samples $(SEEDS) -j $(MC_JOBS) --out build/run/mc_cal || status=1; \
	signoff sim signoff/cresmo.toml model --samples $(SEEDS) -j $(MC_JOBS) --out build/run/mc_model || status=1; \
	python3 scripts/mc_report.py build/run/mc_cal build/run/mc_model doc/mc --samples $(SEEDS) || status=1; \
	exit $$status

# the datasheet's trim transfer at tt and first-integrator step at ss_hot
plots: all
	@mkdir -p build/run doc/plots
	cat signoff/cresmo.toml benches/trim_transfer.toml > build/run/plots_trim.toml
	signoff sim build/run/plots_trim.toml trim_transfer --corner tt --samples 0 -j 1 --out build/run/plots_trim
	python3 scripts/plot_datasheet.py trim build/run/plots_trim --png doc/plots/trim_transfer.png --table doc/plots/trim_transfer.txt
	signoff sim signoff/cresmo.toml int1 --corner ss_hot --samples 0 -j 1 --out build/run/plots_int1
	python3 scripts/plot_datasheet.py int1 build/run/plots_int1 --step 5 --png doc/plots/int1_step.png

# each bench once at every crossed corner, one ngspice run at a time
CROSSED := ff_hot_low,ss_cold_high,ff_cold_low,ss_cold_rc_low,ff_hot_rc_high
BENCH ?= trim

crossed: all
	@mkdir -p build/run
	{ cat benches/crossed.toml; sed -e '/^include = /d' -e '/^\[\[fault\]\]/,/^$$/d' signoff/cresmo.toml; } \
	  > build/run/crossed.toml
	signoff sim build/run/crossed.toml $(BENCH) --corner $(CROSSED) --samples 0 -j 1 \
	  --out build/run/crossed_$(BENCH)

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

# the benches simulate Magic's extraction of the comparator with its parallel trim capacitors
# and dummies merged into one instance each, which halves the cost of a quantizer run
build/extracted/comparator.merged.spice: build/layout/comparator.gds build/spice/comparator.spice \
  scripts/merge_parallel.tcl lib/cresmo/netlist.tcl
	signoff extract signoff/quantizer.toml comparator
	tclsh scripts/merge_parallel.tcl build/extracted/comparator.spice $@

# magic reads its script from the command line and stdin is closed, so a script that stops
# early ends the run instead of waiting at the prompt
build/layout/%.gds: layout/%.tcl layout/lib.tcl layout/rows.tcl
	@mkdir -p build/layout
	rm -f $@
	$(MAGIC) $< </dev/null >build/layout/$*.log 2>&1
	@test -s $@ || { echo "magic wrote no layout for $*, see build/layout/$*.log" >&2; exit 1; }
