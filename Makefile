RTL_BUILD = build/rtl
COSIM = $(RTL_BUILD)/eldra_correction_cosim.vvp
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: deps rtl test converter check layout extract crossings flow model plots sine

rtl: $(COSIM)

# Python packages that the post scripts and tests import
deps:
	python3 -c "import numpy, pytest" 2>/dev/null || python3 -m pip install --quiet --disable-pip-version-check numpy pytest

$(COSIM): rtl/eldra_correction.sv benches/cosim/eldra_correction_cosim.sv
	mkdir -p $(RTL_BUILD)
	iverilog -g2012 -Wall -Wno-timescale -s eldra_correction_cosim -o $@ $^

# The drawn blocks
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

layout: build/gds/mdac_core.gds build/gds/comparator.gds build/gds/stage_logic.gds build/gds/bias.gds build/gds/mdac_stage.gds

build/gds/mdac_core.gds: layout/mdac_core.py layout/drawing.py model/netlist.py cells/mdac_core.spice cells/ota.spice cells/mdac_network.spice
	klayout -zz -r layout/mdac_core.py

build/gds/comparator.gds: layout/comparator.py layout/drawing.py model/netlist.py cells/comparator.spice
	klayout -zz -r layout/comparator.py

build/gds/stage_logic.gds: layout/stage_logic.py layout/drawing.py model/netlist.py cells/stage_logic.spice
	klayout -zz -r layout/stage_logic.py

build/gds/bias.gds: layout/bias.py layout/drawing.py model/netlist.py cells/bias.spice
	klayout -zz -r layout/bias.py

build/gds/mdac_stage.gds: layout/mdac_stage.py layout/drawing.py cells/mdac_stage.spice build/gds/mdac_core.gds build/gds/comparator.gds build/gds/stage_logic.gds
	klayout -zz -r layout/mdac_stage.py

# Magic's flat netlist, then its fingers merged into one instance a device
extract: layout build/extracted/mdac_core_merged.spice build/extracted/comparator_merged.spice build/extracted/mdac_stage_merged.spice \
         build/extracted/stage_logic_merged.spice build/extracted/bias_merged.spice

build/extracted/mdac_core_merged.spice: build/gds/mdac_core.gds layout/merge_fingers.py model/netlist.py signoff/mdac_core.toml
	signoff extract -D merged= signoff/mdac_core.toml mdac_core
	python3 layout/merge_fingers.py build/extracted/mdac_core.spice -o $@

build/extracted/mdac_stage_merged.spice: build/gds/mdac_stage.gds layout/merge_fingers.py model/netlist.py signoff/mdac_stage.toml
	signoff extract -D merged= -D bias= signoff/mdac_stage.toml mdac_stage
	python3 layout/merge_fingers.py build/extracted/mdac_stage.spice -o $@

build/extracted/stage_logic_merged.spice: build/gds/stage_logic.gds layout/merge_fingers.py model/netlist.py signoff/eldra.toml
	signoff extract -D logic= -D bias= signoff/eldra.toml stage_logic
	python3 layout/merge_fingers.py build/extracted/stage_logic.spice -o $@

build/extracted/bias_merged.spice: build/gds/bias.gds layout/merge_fingers.py model/netlist.py signoff/bias.toml
	signoff extract -D merged= signoff/bias.toml bias
	python3 layout/merge_fingers.py build/extracted/bias.spice -o $@

build/extracted/comparator_merged.spice: build/gds/comparator.gds layout/merge_fingers.py model/netlist.py signoff/comparator.toml
	signoff extract -D merged= signoff/comparator.toml comparator
	python3 layout/merge_fingers.py build/extracted/comparator.spice -o $@

test: deps
	python3 -m pytest -q tests

# The whole converter at the typical corner
converter: deps rtl extract
	signoff sim signoff/eldra.toml converter --corner tt

# The correction logic through the stock OpenROAD flow; reports in build/flow
flow:
	flow/run.sh

# The real-number model at the typical corner, with its parameters extracted there
model: deps rtl extract
	signoff sim signoff/eldra.toml model --corner tt

# Datasheet plots, from one model run at tt and the drawn core (doc/plots.py writes them)
plots: deps rtl extract
	python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install --quiet --disable-pip-version-check matplotlib
	signoff sim signoff/eldra.toml model --corner tt --out build/plots
	python3 doc/plots.py build/plots/spec/model/tt --corner tt
	klayout -zz -r layout/plot.py

# Each block's shortest bench at the process and passive crossings, outside CI
CROSSINGS = ss_bcs_cold,ss_bcs_hot,ff_wcs_hot,ff_wcs_cold
crossings: deps rtl extract
	signoff sim crossings/eldra_crossings.toml ota_loop ota_loop40 startup residue residue40 --corner $(CROSSINGS) --samples 0 -j 4 --out build/crossings/blocks
	signoff sim crossings/eldra_crossings.toml comparator --corner $(CROSSINGS) --samples 2 -j 4 --out build/crossings/comparator

# Tests beside the sign-off configurations, the 40 MS/s ramp and the switch sweep, then what is still open
check: deps rtl extract
	mkdir -p build/check
	python3 -m pytest -q tests > build/check/tests.log 2>&1 & tests=$$!; \
	signoff sim signoff/eldra.toml converter40 --corner tt --out build/converter40 > build/check/converter40.log 2>&1 & fast=$$!; \
	signoff sim signoff/eldra.toml switch_ron --corner ss_cold --out build/switch_ron > build/check/switch_ron.log 2>&1 & ron=$$!; \
	pids=""; for config in $(CONFIGS); do \
	  signoff run $$config > build/check/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids $$fast $$ron $$tests; do wait $$pid || status=1; done; \
	echo "TESTS"; cat build/check/tests.log; \
	for config in $(CONFIGS); do echo "SIGN-OFF RUN OF $$config"; cat build/check/$$(basename $$config .toml).log; done; \
	echo "WHOLE CONVERTER AT 40 MS/S AND TT (printed, no row)"; cat build/check/converter40.log; \
	echo "SWITCH ON-RESISTANCE AT SS_COLD (printed, no row)"; cat build/check/switch_ron.log; \
	echo $$status > build/check/status
	@echo "OPEN ITEMS (signoff/pending)"
	@cat signoff/pending
	@echo "VERDICTS"
	@for config in $(CONFIGS); do printf '%s: ' $$config; tail -n 1 build/check/$$(basename $$config .toml).log; done
	@exit $$(cat build/check/status)

# A coherent sine through the whole converter against an ideal quantiser of the same samples,
# outside CI: make sine CORNER=tt BIN=5 (bin 63 of 128 is 12.3 MHz, bin 5 is 0.98 MHz)
CORNER ?= ss_cold
BIN ?= 63
sine: deps rtl extract
	signoff sim signoff/eldra.toml sine --corner $(CORNER) --at bin=$(BIN) --out build/sine/$(CORNER)_bin$(BIN)
