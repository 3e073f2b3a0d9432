# Pufcyc build: the sequencer as a shared library for ngspice's d_cosim (Verilator, vlnggen).
# `make` builds build/cosim/pufcyc_seq.so, which the converter benches load.
BUILD   := build/cosim
RTL     := rtl/pufcyc_seq.sv rtl/pufcyc_seq_cosim.sv
VLNGGEN ?= $(firstword $(wildcard /usr/local/share/ngspice/scripts/vlnggen /usr/share/ngspice/scripts/vlnggen))

all: $(BUILD)/pufcyc_seq.so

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

.PHONY: all lint clean
