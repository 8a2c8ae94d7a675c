# ---------------------------------------------------------------------------
# Makefile  Build, benches and sign-off of ratwake
# ---------------------------------------------------------------------------

PYTHON  ?= python3
BUILD   := build
CONFIG  := signoff/ratwake.toml
RTL     := rtl/ratwake_logic_cosim.sv rtl/ratwake_logic.sv
COSIM   := $(BUILD)/cosim/ratwake_logic.so
TABLES  := $(BUILD)/gmid/gmid_T27.csv
LAYOUT  := $(BUILD)/layout/ladder.gds
MERGED  := $(BUILD)/extracted/ladder_merged.spice

.PHONY: all tables cosim layout extracted test rx_typical signoff crossings plots layout_plot pending clean

all: tables cosim layout extracted

# ---------------------------------------------------------------------------
# Build
# ---------------------------------------------------------------------------

tables: $(TABLES)

$(TABLES): sizing/gmid.py
	$(PYTHON) sizing/gmid.py 27

cosim: $(COSIM)

# vlnggen names its library after a .v source, so the .sv build lands in
# a bare '.so' that is renamed here.
$(COSIM): $(RTL)
	rm -rf $(BUILD)/cosim && mkdir -p $(BUILD)/cosim
	cp $(RTL) $(BUILD)/cosim/
	cd $(BUILD)/cosim && ngspice vlnggen -- --top-module ratwake_logic_cosim \
	    $(notdir $(RTL)) > vlnggen.log 2>&1
	test -f $(BUILD)/cosim/.so || { cat $(BUILD)/cosim/vlnggen.log; exit 1; }
	mv $(BUILD)/cosim/.so $@

layout: $(LAYOUT)

$(LAYOUT): layout/ladder.py
	$(PYTHON) layout/ladder.py $@

extracted: $(MERGED)

# Magic's netlist of the drawn core, with parallel fingers merged for the
# macro's transients.
$(MERGED): $(LAYOUT) spice/ladder.spice layout/fingers.py
	signoff extract signoff/ladder.toml ladder
	$(PYTHON) layout/fingers.py $(BUILD)/extracted/ladder.spice $@

# ---------------------------------------------------------------------------
# Tests and benches
# ---------------------------------------------------------------------------

test: all
	$(PYTHON) -m pytest -q tests

rx_typical: all
	signoff sim $(CONFIG) rx_typical --corner tt

signoff: all
	signoff run $(CONFIG)

# Each block's shortest bench at the corner crossings, once and outside CI,
# for the nominal part. A bench that fails there still leaves its log, and
# the logs are read into the design notes.
CROSSINGS := ss_cold_high_supply ff_hot_low_supply ss_low_passives ff_high_passives
SHORTEST  := ptat_start rin bba_loop threshold threshold_loop trim

crossings: all
	mkdir -p $(BUILD)/crossings
	for corner in $(CROSSINGS); do \
	    for bench in $(SHORTEST); do \
	        signoff sim crossings/crossings.toml $$bench --corner $$corner --samples 0 \
	            > $(BUILD)/crossings/$$bench.$$corner.log 2>&1; \
	    done; \
	    for rate in 0 1; do \
	        signoff sim crossings/crossings.toml cdr --corner $$corner --samples 0 --at rate=$$rate \
	            > $(BUILD)/crossings/cdr_rate$$rate.$$corner.log 2>&1; \
	    done; \
	done
	grep -h -E "^(row |[a-z_]+ [a-z_0-9]+[ :])" $(BUILD)/crossings/*.log

# Datasheet figures from the last sign-off run; needs matplotlib.
plots:
	$(PYTHON) doc/plots.py $(BUILD)/signoff/ratwake/spec

# Layout picture for the datasheet; needs the klayout module.
layout_plot: $(LAYOUT)
	$(PYTHON) layout/plot.py $(LAYOUT) doc/figures/ladder.png

pending:
	@cat signoff/pending

clean:
	rm -rf $(BUILD) spec
