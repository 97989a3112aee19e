# Jarnic build: netlists, main job and checks
KIT ?= sky130A
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/$(KIT)/libs.tech/xschem/xschemrc
BUILD := build
SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,$(BUILD)/%.spice,$(SCHEMATICS))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VENV := $(BUILD)/venv
PYTHON := $(VENV)/bin/python3
# post scripts of the benches run python3 from PATH, so the venv goes first
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all netlists kit sim check test signoff diagnostics clean

all: netlists $(VENV)/.done

$(VENV)/.done: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet numpy scipy scikit-rf spicelib matplotlib pytest
	touch $@

kit:
	@test -d "$(PDK_ROOT)/$(KIT)" || { echo "error: kit '$(KIT)' not found under $(PDK_ROOT); Jarnic is built on sky130A" >&2; exit 2; }
	@test -f "$(XSCHEMRC)" || { echo "error: kit '$(KIT)' has no xschemrc at $(XSCHEMRC)" >&2; exit 2; }

netlists: kit $(NETLISTS) $(BUILD)/jarnic_ctrl.spice

# xschem wants a writable HOME with a .xschem folder, so it gets one of its own
$(BUILD)/%.spice: cells/%.sch cells/%.sym | kit
	@mkdir -p $(BUILD)/home/.xschem
	HOME=$(abspath $(BUILD)/home) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(BUILD) -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "error: $@ has no .subckt $*" >&2; rm -f $@; exit 1; }

sim: netlists extracted $(VENV)/.done
	signoff sim signoff/jarnic.toml chain --corner tt

test: $(VENV)/.done
	$(PYTHON) -m pytest -q tests

signoff: netlists extracted $(VENV)/.done
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

check: netlists test signoff

# device figures of the schematic (margins, gm, gamma, the noise formula), outside CI; doc/diagnostics.md
CORNERS := tt ss_cold ss_hot ff_cold ff_hot ss_hot_rlow
diagnostics: netlists $(VENV)/.done
	@mkdir -p $(BUILD)/diagnostics
	@for corner in $(CORNERS); do \
	  signoff sim signoff/jarnic.toml diag --schematic --corner $$corner --samples 0 \
	    --out $(BUILD)/diagnostics/$$corner | grep '^diag' | tee $(BUILD)/diagnostics/$$corner.txt || exit 1; \
	done
	signoff sim signoff/jarnic.toml diag --schematic --corner tt --samples 20 \
	  --out $(BUILD)/diagnostics/mismatch | grep '^diag' | tee $(BUILD)/diagnostics/mismatch.txt

clean:
	rm -rf $(BUILD)

# jarnic_core drawn by layout/jarnic_core.tcl; the GDS is built, never committed
MAGICRC := $(PDK_ROOT)/$(KIT)/libs.tech/magic/$(KIT).magicrc
.PHONY: layout
layout: netlists
	@mkdir -p $(BUILD)/layout
	rm -f $(BUILD)/layout/jarnic_core.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/jarnic_core.tcl > $(BUILD)/layout/magic.log 2>&1 </dev/null
	@test -f $(BUILD)/layout/jarnic_core.gds || { tail -20 $(BUILD)/layout/magic.log >&2; exit 1; }
	GDS=$(BUILD)/layout/jarnic_core.gds PNG=doc/layout_jarnic_core.png klayout -zz -r layout/render.py

# The whole IP simulates the extracted core with its parallel fingers merged: the same devices,
# nets and capacitors as Magic's netlist, in a tenth of the instances (doc/layout.md)
.PHONY: extracted
extracted: layout $(VENV)/.done
	signoff extract signoff/jarnic_core.toml jarnic_core
	$(PYTHON) -m jarnic.fingers $(BUILD)/extracted/jarnic_core.spice $(BUILD)/extracted/jarnic_core.merged.spice
	$(PYTHON) -m jarnic.wiring $(BUILD)/extracted/jarnic_core.spice RFIN G2 RFOUT X G3

# One-point calibration of the test mode at tt, -35 dBm, 27 C, outside CI. It writes
# benches/calibration.sp, which is committed. COMMIT names the tree that was run.
COMMIT ?= $(shell git log -1 --format=%h 2>/dev/null)
JOBS ?= 2
CALIBRATE_SIM := signoff sim signoff/jarnic.toml testmode --corner tt --samples 0 --at temp=27 --at pin_dbm=-35
BUDGET_SIM := signoff sim signoff/jarnic.toml testmode --corner tt,ss_cold,ff_hot --samples 0 --at temp=27 --at pin_dbm=-40,-30
.PHONY: calibrate testmode-budget
calibrate: netlists extracted $(VENV)/.done
	@test -n "$(COMMIT)" || { echo "error: no commit to record: run in a clone or give COMMIT=" >&2; exit 2; }
	$(CALIBRATE_SIM) -j 1 --out $(BUILD)/calibrate
	$(PYTHON) -m jarnic.calibrate $(BUILD)/calibrate benches/calibration.sp --pin-dbm -35 \
	  --command "$(CALIBRATE_SIM)" --commit $(COMMIT)

# Error terms of the test mode at each corner and level (doc/testmode_budget.md), outside CI.
# tee drops the exit status of signoff sim on purpose, because a missed row still belongs in the
# budget. The table fails on any run that printed no terms.
testmode-budget: netlists extracted $(VENV)/.done
	$(BUDGET_SIM) -j $(JOBS) --out $(BUILD)/testmode_budget | tee $(BUILD)/testmode_budget.txt
	$(PYTHON) -m jarnic.testmode $(BUILD)/testmode_budget --nominal | tee $(BUILD)/testmode_budget_nominal.md
	$(PYTHON) -m jarnic.testmode $(BUILD)/testmode_budget | tee $(BUILD)/testmode_budget.md

# The testmode bench in fixed-seed mismatch samples at tt, both levels, outside CI, because one
# run takes about eight minutes (doc/testmode_budget.md). tee keeps the runs that miss the row.
MISMATCH_SAMPLES ?= 20
MISMATCH_SIM := signoff sim signoff/jarnic.toml testmode --corner tt --samples $(MISMATCH_SAMPLES) --at temp=27 --at pin_dbm=-40,-30
.PHONY: testmode-mismatch
testmode-mismatch: netlists extracted $(VENV)/.done
	$(MISMATCH_SIM) -j $(JOBS) --out $(BUILD)/testmode_mismatch | tee $(BUILD)/testmode_mismatch.txt
	$(PYTHON) -m jarnic.testmode $(BUILD)/testmode_mismatch --samples | tee $(BUILD)/testmode_mismatch.md

# Datasheet table and curves from the run folder of a whole signoff run (doc/datasheet.md).
# RUN names that run in the datasheet, for example "the CI run of abc1234".
DATASHEET_RUN ?= $(BUILD)/signoff/jarnic
.PHONY: datasheet
datasheet: $(VENV)/.done
	@test -n "$(RUN)" || { echo "error: give RUN=\"the CI run of COMMIT\" to name the run in the datasheet" >&2; exit 2; }
	$(PYTHON) -m jarnic.datasheet $(DATASHEET_RUN) --name "$(RUN)"

# The core's ac, noise and both servo benches and each block's unit bench at the crossings of the
# specification's ranges, outside CI (doc/crossings.md). Every run goes ahead, and the target
# fails if any of them gave no figures.
# signoff sim exits 1 when a row is missed, which is a figure for the record, not a failed run.
CROSSINGS := crossings/jarnic_crossings.toml
CROSSING_BENCHES := ac noise servo servo_rfout
CROSSING_JOBS ?= 2
.PHONY: crossings
crossings: netlists extracted $(VENV)/.done
	@failed=0; \
	for corner in $$($(PYTHON) crossings/units.py $(CROSSINGS) --list); do \
	  for bench in $(CROSSING_BENCHES); do \
	    mkdir -p $(BUILD)/crossings/$$bench; \
	    log=$(BUILD)/crossings/$$bench/$$corner.txt; \
	    signoff sim $(CROSSINGS) $$bench --corner $$corner --samples 0 -j $(CROSSING_JOBS) --out $(BUILD)/crossings/$$bench/$$corner > $$log 2>&1; \
	    status=$$?; \
	    if grep "^$$bench $$corner: " $$log && { [ $$status -eq 0 ] || grep -q '^row .*, missed' $$log; }; then \
	      grep '^row ' $$log; \
	    else echo "FAILED $$bench $$corner (exit $$status, $$log)" >&2; failed=$$((failed + 1)); fi; \
	  done; \
	done; \
	$(PYTHON) crossings/units.py $(CROSSINGS) --jobs $(CROSSING_JOBS) --out $(BUILD)/crossings/unit || failed=$$((failed + 1)); \
	test $$failed -eq 0

# The model's intercept, and the transistors' beside it, at the cold crossings, where the
# overdrive of M3 is least (doc/crossings.md), outside CI
COLD_CROSSINGS := ss_cold_1v98 ss_cold_rlow ff_cold_rhigh ff_cold_rhigh_1v62 sf_cold fs_cold
.PHONY: crossing-iip3
crossing-iip3: netlists extracted $(VENV)/.done
	@failed=0; \
	for corner in $(COLD_CROSSINGS); do \
	  mkdir -p $(BUILD)/crossings/model; \
	  log=$(BUILD)/crossings/model/$$corner.txt; \
	  signoff sim $(CROSSINGS) model --corner $$corner --samples 0 --out $(BUILD)/crossings/model/$$corner > $$log 2>&1; \
	  status=$$?; \
	  if grep "^model $$corner: " $$log | grep -o 'iip3_dbm=[^,]*, iip3_err_db=[^,]*' && { [ $$status -eq 0 ] || grep -q '^row .*, missed' $$log; }; then \
	    grep '^row ' $$log; \
	  else echo "FAILED model $$corner (exit $$status, $$log)" >&2; failed=$$((failed + 1)); fi; \
	done; \
	test $$failed -eq 0

# jarnic_ctrl: Yosys maps rtl/jarnic_ctrl.sv to kit cells at typical, and rtl/verilog_to_spice.py
# types the gate-level Verilog out as the subcircuit that every bench simulates
CTRL_LIBERTY := $(PDK_ROOT)/$(KIT)/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CTRL_PORTS := PD TSEL1 TSEL0 EN ENB DET_EN DET_ENB S_DET S_DETB S_DUM S_DUMB S_VREP S_VREPB
$(BUILD)/jarnic_ctrl.v: rtl/jarnic_ctrl.sv rtl/synth.tcl | kit
	@mkdir -p $(BUILD)
	rm -f $@
	TMPDIR=/tmp TERM=xterm LIBERTY=$(CTRL_LIBERTY) OUTPUT=$@.partial \
	  yosys -q -l $(BUILD)/jarnic_ctrl.yosys.log -c rtl/synth.tcl
	mv $@.partial $@

$(BUILD)/jarnic_ctrl.spice: $(BUILD)/jarnic_ctrl.v rtl/verilog_to_spice.py
	python3 rtl/verilog_to_spice.py $< $@ --ports "$(CTRL_PORTS)" --source rtl/jarnic_ctrl.sv \
	  --kit-spice $(PDK_ROOT)/$(KIT)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

# The package rows at 0.25, 0.5 and 1 nH a rail, at tt and ss_hot, outside CI (doc/package.md).
# signoff sim exits 1 when a row is missed, which is a figure for the record: every bench runs, and
# the table marks the misses and fails only on a run that printed no figures.
PACKAGE_BENCHES := ac_package noise_package sparam_package chain_package
PACKAGE_SIM := --corner tt,ss_hot --at lbond=0.25n,0.5n,1n --samples 0
.PHONY: package-sweep
package-sweep: netlists extracted $(VENV)/.done
	@mkdir -p $(BUILD)/package_sweep
	@for bench in $(PACKAGE_BENCHES); do \
	  signoff sim signoff/jarnic.toml $$bench $(PACKAGE_SIM) -j $(JOBS) --out $(BUILD)/package_sweep/$$bench \
	    > $(BUILD)/package_sweep/$$bench.txt 2>&1; \
	  grep -E "^($$bench|row) " $(BUILD)/package_sweep/$$bench.txt; \
	done; true
	$(PYTHON) -m jarnic.package_sweep $(BUILD)/package_sweep signoff/jarnic.toml > $(BUILD)/package_sweep.md
	@cat $(BUILD)/package_sweep.md
