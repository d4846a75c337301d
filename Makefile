SHELL := bash
.SHELLFLAGS := -eo pipefail -c
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CORNER ?= typical
BENCH ?= load
MODE ?= clamp

TABLES := $(wildcard cells/tables/*.json)

.PHONY: all netlist layout rtl ctrl plot schematics sim test cellsim crossings curves clean

all: netlist layout rtl ctrl

netlist: $(NETLISTS)

# xschem wants a user folder, and parallel starts need the in-memory undo
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) -N $(@F) $< >$@.log 2>&1
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no .subckt $* (see $@.log)"; rm -f $@; exit 1; }

# cp_ctrl for ngspice's d_cosim
rtl: build/rtl/cp_ctrl.vvp

build/rtl/cp_ctrl.vvp: cells/cp_ctrl_cosim.sv rtl/cp_ctrl.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s cp_ctrl_cosim -o $@ $^

# cp_ctrl as built: the stock flow's layout, its pins drawn on their metal so that the
# extraction finds them, and its gates typed out as the schematic that the layout is matched to
ctrl: build/ctrl/cp_ctrl.gds build/ctrl/cp_ctrl.spice

CTRL_RESULTS := build/ctrl/flow/results/sky130hd/cp_ctrl/base

$(CTRL_RESULTS)/6_final.gds: rtl/cp_ctrl.sv flow/config.mk flow/cp_ctrl.sdc flow/run.sh
	@mkdir -p build/ctrl
	SIGNOFF_DIR=$(abspath build/ctrl/flow) bash flow/run.sh >build/ctrl/flow.log 2>&1 \
	  || { tail -n 20 build/ctrl/flow.log; exit 1; }
	@test -f $@

$(CTRL_RESULTS)/6_final.v: $(CTRL_RESULTS)/6_final.gds

build/ctrl/cp_ctrl.gds: $(CTRL_RESULTS)/6_final.gds scripts/ctrlpins.py
	$(PYTHON_EXE) scripts/ctrlpins.py $< $@

build/ctrl/cp_ctrl.spice: $(CTRL_RESULTS)/6_final.v scripts/ctrlnet.py
	python3 scripts/ctrlnet.py $< $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice $@

layout: build/layout/cp_core.gds

build/layout/cp_core.gds: layout/cp_core.tcl
	@mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  $(abspath $<) >magic.log 2>&1 </dev/null
	@! grep -q 'problems\? occurred' $(@D)/magic.log || { echo "magic reported problems (see $(@D)/magic.log)"; rm -f $@; exit 1; }

# the committed plot of the drawn core, with the kit's layer colours; KLayout's module is in $(PYTHON_EXE)
PYTHON_EXE ?= python3
plot: build/layout/cp_core.gds
	$(PYTHON_EXE) scripts/layout_png.py $< doc/cp_core_layout.png

# retype the schematics that come from device tables
schematics:
	for table in $(TABLES); do scripts/typesch.py $$table cells/$$(basename $$table .json).sch; done

sim: netlist layout rtl ctrl
	signoff sim signoff/cenboost.toml $(BENCH) --corner $(CORNER) --samples 0 -D mode=$(MODE)

cellsim: netlist
	scripts/cellsim $(BENCH) $(CORNER)

# outside CI: every leaf testbench and the whole circuit at the crossings of the ranges
crossings: netlist layout rtl ctrl
	scripts/crossings.py run

# outside CI: the datasheet's curves of the whole circuit, tabled and plotted into doc/
curves: netlist layout rtl ctrl
	scripts/curves.py run

# every configuration, and cenboost in both modes, at once, since each run leaves cores idle
# between its rounds
RUNS := $(filter-out signoff/cenboost.toml %.limits.toml,$(CONFIGS)) signoff/cenboost.toml:clamp signoff/cenboost.toml:regulated

test: netlist layout rtl ctrl
	python3 -m pytest -q tests
	for run in $(RUNS); do \
	  config=$${run%%:*}; mode=$${run#*:}; name=$$(basename $$config .toml); \
	  if [ "$$mode" = "$$run" ]; then \
	    signoff run $$config >build/$$name.signoff.log 2>&1 & \
	  else \
	    signoff run $$config -D mode=$$mode >build/$$name-$$mode.signoff.log 2>&1 & \
	  fi; \
	done; wait
	for run in $(RUNS); do \
	  config=$${run%%:*}; mode=$${run#*:}; name=$$(basename $$config .toml); \
	  log=build/$$name$$([ "$$mode" = "$$run" ] || echo -$$mode).signoff.log; \
	  echo "== signoff run $$config$$([ "$$mode" = "$$run" ] || echo " -D mode=$$mode")"; \
	  cat $$log; \
	done
	for run in $(RUNS); do \
	  config=$${run%%:*}; mode=$${run#*:}; name=$$(basename $$config .toml); \
	  log=build/$$name$$([ "$$mode" = "$$run" ] || echo -$$mode).signoff.log; \
	  tail -n 1 $$log | grep -q '^SIGNOFF \(PASS\|OPEN\) ' || { echo "$$log ends with neither SIGNOFF PASS nor OPEN"; exit 1; }; \
	done

clean:
	rm -rf build
