* ELDRA bias start-up from a supply ramp

VDD vdd 0 pwl(0 0 1u {vdd})
XB ib1 ib2 ib3 ib4 vcmi fast vdd 0 bias

* MODE
* FAST follows the supply when fast is 1
.param fast=0
VFS fasts 0 pwl(0 0 1u {fast*vdd})
RFS fasts fast 50

* OTA BIAS DIODES
Vm1 ib1d ib1 0
XP1 ib1d ib1d vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XP2 ib2 ib2 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XP3 ib3 ib3 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XP4 ib4 ib4 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XW1 ib1 0 cparasitic c=100f

.tran 2n 8u
.control
set num_threads=1
save i(Vm1) v(vcmi)
run

* SETTLED BIAS
let ib = i(Vm1)
let n = length(ib)
let ifinal = ib[n-1]
let vfinal = v(vcmi)[n-1]
* LAST EXCURSION
* Both the bias current and VCMI must sit within 1 % of their final values. A bias that
* ends below 3 uA never started, so it counts as unsettled over the whole run.
let bad = (abs(ib - ifinal) gt 0.01*ifinal) + (abs(v(vcmi) - vfinal) gt 0.01*vfinal)
let tbad = time*(bad gt 0)
let tlast = vecmax(tbad)
if ifinal < 3u
  echo "note: the bias did not start, IB1 = $&ifinal A"
  let tlast = time[n-1]
end
let tsettle = (tlast - 1e-6)*1e6
if tsettle < 0
  let tsettle = 0
end
let ibua = ifinal*1e6
echo "time_us = $&tsettle"
echo "ib_ua = $&ibua"
echo "vcmi_v = $&vfinal"
.endc
.end
