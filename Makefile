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
RECEIVER_SV := model/model_pkg.sv model/frontend_model.sv model/bba_model.sv \
               model/comparator_model.sv model/cdr_model.sv rtl/ratwake_logic.sv \
               model/ratwake_model.sv
MODEL   := $(BUILD)/model/model_bench
LOGIC   := $(BUILD)/logic/logic_bench
# The model never reads errno, and without it sqrt and log compile inline,
# which takes a fifth off the model's time with the same results. The
# compiler's -O3 keeps every floating-point result, where -ffast-math would not.
VERILATE := verilator --cc --exe --build -O3 -CFLAGS "-O3 -fno-math-errno" \
            -Wno-fatal -Wno-lint -Wno-style --prefix Vbench

.PHONY: all tables cosim model logic layout extracted test rx_typical signoff flow logic_reset sensitivity false_wakes crossings plots layout_plot pending clean typical_parameters

all: tables cosim model logic layout extracted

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

model: $(MODEL)
logic: $(LOGIC)

# Both benches step at a fixed rate from one C++ driver, so Verilator builds
# them without timing support.
$(MODEL): $(RECEIVER_SV) model/model_bench.sv model/main.cpp
	rm -rf $(BUILD)/model/obj && mkdir -p $(BUILD)/model
	$(VERILATE) --top-module model_bench -Mdir $(BUILD)/model/obj -o ../model_bench \
	    $(RECEIVER_SV) model/model_bench.sv model/main.cpp > $(BUILD)/model/verilator.log 2>&1 \
	    || { cat $(BUILD)/model/verilator.log; exit 1; }

$(LOGIC): $(RECEIVER_SV) verif/logic_bench.sv model/main.cpp
	rm -rf $(BUILD)/logic/obj && mkdir -p $(BUILD)/logic
	$(VERILATE) --top-module logic_bench -Mdir $(BUILD)/logic/obj -o ../logic_bench \
	    $(RECEIVER_SV) verif/logic_bench.sv model/main.cpp > $(BUILD)/logic/verilator.log 2>&1 \
	    || { cat $(BUILD)/logic/verilator.log; exit 1; }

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

# The logic through the stock OpenROAD flow, and its Icarus reset test.
flow:
	$(PYTHON) flow/run.py

logic_reset:
	$(PYTHON) benches/logic_reset.py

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

# Model records outside CI, kept in doc/records with the run that made
# them, failures too.
RECORDS := records/records.toml

sensitivity: all
	mkdir -p $(BUILD)/records
	signoff sim $(RECORDS) sensitivity_curve --corner tt,ss,ff --samples 0 \
	    --out $(BUILD)/records/sensitivity > $(BUILD)/records/sensitivity.log 2>&1
	$(PYTHON) records/collect.py $(BUILD)/records/sensitivity sensitivity_curve \
	    doc/records/sensitivity.csv "make sensitivity"

false_wakes: all
	mkdir -p $(BUILD)/records
	signoff sim $(RECORDS) false_wake_record --corner tt,ss,ff --samples 0 \
	    --out $(BUILD)/records/false_wakes > $(BUILD)/records/false_wakes.log 2>&1
	$(PYTHON) records/collect.py $(BUILD)/records/false_wakes false_wake_record \
	    doc/records/false_wakes.csv "make false_wakes"

# The logic bench's parameter file, taken from the model bench's typical run
# of the last sign-off, with a heading naming that run.
typical_parameters:
	{ echo "# Generated by make typical_parameters from the model bench's tt run"; \
	  echo "# of signoff run signoff/ratwake.toml (benches/model.py), at $$(git describe --always --dirty)."; \
	  cat $(BUILD)/signoff/ratwake/spec/model/tt/model/parameters.txt; } > model/typical_parameters.txt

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
