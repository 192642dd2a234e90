* ELDRA stage-1 residue at 40 MS/s, loaded by stage 2

.include $ROOT/cells/mdac_core.spice
.include $ROOT/cells/mdac_stage.spice

.param period=25n nonoverlap=1.5n fast=1
.include $ROOT/benches/include/sources.inc

* INPUTS
* 34 held levels, one a conversion from tstart on, alternating in sign so that each
* stage starts far from its last residue. They include +-0.5 V and both sides of
* +-125 mV and +-250 mV. Each level changes at the rise of PHI2, while stage 1 holds.
.include $ROOT/benches/include/residue_inputs.inc

* STAGE 1 AND ITS LOADS
XCLK phi1 phi2 rst_n p1e p1e_b p1 p1_b p2e p2e_b p2 p2_b rsta clkd vdd 0 clockgen
XBIAS ib1 ib2 ib3 ib4 vcmi fast vdd 0 bias
XREF vrefp vrefn th1p th1n th2p th2n vcmo 0 refladder
XS1 vinp vinn r1p r1n vrefp vrefn vcmi vcmo ib1 th1p th1n p1e p1 p1_b p2 p2_b rsta d1h d1l vdd 0 mdac_stage
XS2 r1p r1n r2p r2n vrefp vrefn vcmi vcmo ib2 th1p th1n p2e p2 p2_b p1 p1_b rsta d2h d2l vdd 0 mdac_stage
* Stage 3's sampling capacitors stand in as stage 2's load
XL2P r2p 0 cap_cmim w=16.3u l=16.3u
XL2N r2n 0 cap_cmim w=16.3u l=16.3u
XIB3 ib3 0 cap_cmim w=5u l=5u
XIB4 ib4 0 cap_cmim w=5u l=5u
XD1 q1 d1h vdd 0 sg13g2_buf_1
XD2 q2 d1l vdd 0 sg13g2_buf_1

* POWER-UP
* As in the converter bench, the run starts from zero with the supplies applied,
* because the operating-point search fails at ss_cold.
.tran 1n {tstart + 35*period} uic
.options klu
.control
set num_threads=1
save vinp vinn xs1.se xs2.se r1p r1n d1h d1l vdd vrefp vrefn
run

set wr_singlescale
set wr_vecnames
let sample = v(xs1.se)
let read = v(xs2.se)
wrdata residue_wave.txt vinp vinn sample read r1p r1n d1h d1l vdd vrefp vrefn
.endc
.end
