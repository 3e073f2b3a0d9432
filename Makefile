# Pufcyc build: the sequencer as a shared library for ngspice's d_cosim (Verilator, vlnggen).
# `make` builds build/cosim/pufcyc_seq.so, which the converter benches load.
# `make example [VIN=0.35]` converts one input at the typical corner and prints the code.
# `make test` runs the tests that CI runs: pytest, then the whole sign-off run.
# `make layout` runs the Magic Tcl scripts of layout/ and writes build/gds/NAME.gds.
# `make cc_sweep`, `make crossings`, `make mismatch_dc`, `make offset_mc`, `make model_records`: longer
# runs outside CI, recorded in doc/.
# `make datasheet RUN=... RUN_NAME=...`: the datasheet's curves and results table from a run.
BUILD   := build/cosim
VENV    := build/venv
VIN     ?= 0.35
RUNENV  := PATH=$(CURDIR)/$(VENV)/bin:$$PATH
RTL     := rtl/pufcyc_seq.sv rtl/pufcyc_seq_cosim.sv
VLNGGEN ?= $(firstword $(wildcard /usr/local/share/ngspice/scripts/vlnggen /usr/share/ngspice/scripts/vlnggen))

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
GDS     := $(patsubst layout/%.tcl,build/gds/%.gds,$(wildcard layout/pufcyc_*.tcl))
# each drawn block's own configuration (drc, lvs, pex, its row), run before the converter's
BLOCK_CFGS := $(patsubst layout/%.tcl,%,$(wildcard layout/pufcyc_*.tcl))

all: $(BUILD)/pufcyc_seq.so

# Each script runs in its own folder under build/gds and writes $$GDS_OUT.
layout: $(GDS)

# the layout scripts draw with the procedures of layout/common.tcl
$(GDS): layout/common.tcl
# pufcyc_cmpp.tcl draws with the procedures of pufcyc_cmpn.tcl
build/gds/pufcyc_cmpp.gds: layout/pufcyc_cmpn.tcl
# the rppd blocks get EXTBlock from layout/extblock.py
build/gds/pufcyc_bias.gds build/gds/pufcyc_ladder.gds build/gds/pufcyc_clkgen.gds: layout/extblock.py

build/gds/%.gds: layout/%.tcl
	rm -rf build/gds/$* && mkdir -p build/gds/$*
	cd build/gds/$* && GDS_OUT=$(CURDIR)/$@ magic -dnull -noconsole -rcfile $(MAGICRC) \
	    $(CURDIR)/$< > magic.log 2>&1 < /dev/null || { cat build/gds/$*/magic.log; exit 1; }
	@test -s $@ || { cat build/gds/$*/magic.log; echo "$< wrote no GDS"; exit 1; }

$(VENV)/.ok: requirements.txt scripts/setup.sh
	bash scripts/setup.sh

setup: $(VENV)/.ok

example: setup all layout
	$(RUNENV) signoff sim signoff/pufcyc.toml convert --corner tt --at vin=$(VIN)
	@cat build/signoff/pufcyc.sim.convert/spec/convert/*/post.log

# Each sign-off run's verdict must be SIGNOFF OPEN or PASS; signoff/pending lists what is open.
# The drawn blocks' configurations (drc, lvs, pex and their own rows) run side by side with the
# converter's, whose log shows as it runs; theirs are printed when all have ended.
test: setup all layout
	$(RUNENV) python -m pytest -q tests
	@echo "== signoff/pending (rows not met yet, and parts not built) =="
	@cat signoff/pending
	@for cfg in $(BLOCK_CFGS); do \
	  $(RUNENV) signoff run signoff/$$cfg.toml > build/signoff_$$cfg.log 2>&1 & \
	done; \
	$(RUNENV) signoff run signoff/pufcyc.toml 2>&1 | tee build/signoff_pufcyc.log; \
	wait; \
	for cfg in pufcyc $(BLOCK_CFGS); do \
	  [ $$cfg = pufcyc ] || cat build/signoff_$$cfg.log; \
	  tail -n 1 build/signoff_$$cfg.log | grep -Eq '^SIGNOFF (OPEN|PASS)' || \
	    { echo "$$cfg: verdict is not SIGNOFF OPEN or PASS"; fail=1; }; \
	done; \
	echo "== time of each bench run (R9) =="; \
	$(RUNENV) python scripts/bench_times.py build/signoff/pufcyc $(addprefix build/signoff/,$(BLOCK_CFGS)) || fail=1; \
	exit $${fail:-0}

cc_sweep: setup layout
	$(RUNENV) python scripts/cc_sweep.py -j 2

crossings: setup all layout
	$(RUNENV) python scripts/crossings.py -j 2

mismatch_dc: setup all layout
	$(RUNENV) python scripts/mismatch_dc.py -n 4 -j 2

offset_mc: setup all layout
	$(RUNENV) python scripts/offset_mc.py -n 30 -j 3

model_records: setup all layout
	$(RUNENV) python scripts/model_records.py -j 2

# Datasheet curves and results table from a sign-off run folder (default: the last `make test`).
RUN      ?= build/signoff/pufcyc
RUN_NAME ?= the sign-off run in $(RUN)
datasheet: setup
	$(RUNENV) python scripts/datasheet_plots.py $(RUN) --label "$(RUN_NAME)"
	$(RUNENV) python scripts/results_table.py $(RUN) "$(RUN_NAME)"

# vlnggen names its output after the first argument that ends in .v; the sources are .sv, so its
# library has no stem (it writes '.so'), renamed here. It runs in its own folder (it refuses one
# holding inputs.h).
$(BUILD)/pufcyc_seq.so: $(RTL)
	@test -n "$(VLNGGEN)" || { echo "vlnggen not found (ngspice's scripts folder)"; exit 1; }
	rm -rf $(BUILD) && mkdir -p $(BUILD)
	cd $(BUILD) && ngspice -b $(VLNGGEN) -- --top-module pufcyc_seq_cosim \
	    $(addprefix $(CURDIR)/,$(RTL)) > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@lib=$$(ls -A $(BUILD) | grep '\.so$$' | head -n 1); \
	  test -n "$$lib" || { cat $(BUILD)/vlnggen.log; echo "vlnggen made no library"; exit 1; }; \
	  mv "$(BUILD)/$$lib" $@

lint:
	verilator --lint-only -Wall --top-module pufcyc_seq_cosim $(RTL)

clean:
	rm -rf $(BUILD)

.PHONY: all setup example test lint clean layout cc_sweep crossings mismatch_dc offset_mc datasheet model_records
