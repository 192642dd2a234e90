* RAMP
* 128 conversions from -0.51 V to +0.51 V differential, from tstart on, slightly past
* full scale so that both end codes are reached
.param conversions=128 tramp0={tstart} tramp1={tstart + conversions*period} vfs=0.51 vcm=0.6
.csparam record_start={tramp0}
.csparam record_end={tramp1}

* INPUT
VIP inps 0 pwl(0 {vcm-vfs/2} {tramp0} {vcm-vfs/2} {tramp1} {vcm+vfs/2})
RIP inps vinp 50
VIN inns 0 pwl(0 {vcm+vfs/2} {tramp0} {vcm+vfs/2} {tramp1} {vcm-vfs/2})
RIN inns vinn 50
