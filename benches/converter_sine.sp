* ELDRA whole converter on a coherent sine

.include $ROOT/cells/mdac_core.spice
.include $ROOT/cells/mdac_stage.spice
.include $ROOT/cells/flash2b.spice
.include $ROOT/cells/eldra_adc.spice
.include $ROOT/benches/cosim/correction.inc

.param period=40n nonoverlap=1n fast=0
* Bin 63 of 128 is 12.3 MHz at 25 MS/s; --at bin=5 gives 0.98 MHz
.param bin=63
.include $ROOT/benches/include/sources.inc
.include $ROOT/benches/include/converter_sine.inc
.include $ROOT/benches/include/converter_run.inc

* STAGE 1 PROBES
* The residue as stage 2 samples it, the decisions and the reference switches, for the
* error of each sample
.save phi2 xadc.r1p xadc.r1n xadc.xs2.se d1h d1l xadc.xs1.sp xadc.xs1.sn xadc.xs1.sz xadc.xs1.s
.control
let r1 = v(xadc.r1p) - v(xadc.r1n)
let p2e = v(xadc.xs2.se)
let ref_p = v(xadc.xs1.sp)
let ref_n = v(xadc.xs1.sn)
let ref_z = v(xadc.xs1.sz)
let track = v(xadc.xs1.s)
wrdata converter_probe.txt phi2 r1 p2e d1h d1l ref_p ref_n ref_z track
.endc
.end
