* ELDRA whole converter on a full-scale ramp

.include $ROOT/cells/mdac_core.spice
.include $ROOT/cells/mdac_stage.spice
.include $ROOT/cells/flash2b.spice
.include $ROOT/cells/eldra_adc.spice
.include $ROOT/benches/cosim/correction.inc

.param period=40n nonoverlap=1n fast=0
.include $ROOT/benches/include/sources.inc
.include $ROOT/benches/include/converter_ramp.inc
.include $ROOT/benches/include/converter_run.inc
.end
