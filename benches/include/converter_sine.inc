* SINE
* A coherent sine of bin cycles (a .param of the including deck) in the record of
* conversions periods from tstart on, at -0.5 dBFS of the 1 V differential full scale.
* Any odd bin takes every sample at a phase of its own.
.param conversions=128 amplitude=0.47202 vcm=0.6
.param fin={bin/(conversions*period)}
.csparam record_start={tstart}
.csparam record_end={tstart + conversions*period}

* INPUT
VIP inps 0 sin({vcm} {amplitude/2} {fin})
RIP inps vinp 50
VIN inns 0 sin({vcm} {-amplitude/2} {fin})
RIN inns vinn 50
