RTL_BUILD = build/rtl
COSIM = $(RTL_BUILD)/eldra_correction_cosim.vvp
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: rtl test converter check layout extract

rtl: $(COSIM)

$(COSIM): rtl/eldra_correction.sv benches/cosim/eldra_correction_cosim.sv
	mkdir -p $(RTL_BUILD)
	iverilog -g2012 -Wall -Wno-timescale -s eldra_correction_cosim -o $@ $^

# The drawn MDAC core
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

layout: build/gds/mdac_core.gds

build/gds/mdac_core.gds: layout/mdac_core.py cells/mdac_core.spice cells/ota.spice cells/mdac_network.spice
	klayout -zz -r layout/mdac_core.py

# Magic's flat netlist, then its fingers merged into one instance a device
extract: build/extracted/mdac_core_merged.spice

build/extracted/mdac_core_merged.spice: build/gds/mdac_core.gds layout/merge_fingers.py signoff/mdac_core.toml
	signoff extract -D merged= signoff/mdac_core.toml mdac_core
	python3 layout/merge_fingers.py build/extracted/mdac_core.spice -o $@

test:
	python3 -m pytest -q tests

# The whole converter at the typical corner
converter: rtl
	signoff sim signoff/eldra.toml converter --corner tt

# Tests, then every sign-off configuration, then what is still open
check: rtl extract
	python3 -m pytest -q tests
	for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@echo "SWITCH ON-RESISTANCE AT SS_COLD (printed, no row)"
	signoff sim signoff/eldra.toml switch_ron --corner ss_cold
	@echo "OPEN ITEMS (signoff/pending)"
	@cat signoff/pending
