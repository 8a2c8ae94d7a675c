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

.PHONY: all tables cosim layout extracted test rx_typical signoff plots layout_plot pending clean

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
