ELDRA OTA loop gain in the amplify configuration, loaded by the next stage

* SUPPLIES AND REFERENCES
* The OTA has its own supply source so that its current can be read alone
VDD vdd 0 {vdd}
VDDO vddo 0 {vdd}
VRP srcp 0 0.85
RRP srcp vrefp 50
VRN srcn 0 0.35
RRN srcn vrefn 50
XREF vrefp vrefn th1p th1n th2p th2n vcmo 0 refladder
XBIAS ib1 vdd vdd vdd vcmi vdd 0 bias

* STATIC PHASE LEVELS
VHI hisrc 0 {vdd}
RHI hisrc hi 50
VLO losrc 0 0
RLO losrc lo 50
VCI cisrc 0 0.6
RCIP cisrc vinp 50
RCIN cisrc vinn 50

* STAGE IN AMPLIFY, K = 0
XNET vinp vinn xp xn outp outn vrefp vrefn vcmi lo lo hi hi lo lo hi lo hi hi lo vdd 0 mdac_network
XOTA inp inn outp outn vcmo ib1 lo hi hi lo lo vddo 0 ota

* DIFFERENTIAL PROBE
* Series sources and shunt currents between the top plates and the OTA inputs
VPP inn xp dc 0 ac 0
VPN inp xn dc 0 ac 0 180
IPP 0 inn dc 0 ac 0
IPN 0 inp dc 0 ac 0 180

* NEXT STAGE IN SAMPLING
XNEXT outp outn nxp nxn nop non vrefp vrefn vcmi hi hi lo lo hi lo hi lo hi lo hi vdd 0 mdac_network
RNOP nop vcmo 10k
RNON non vcmo 10k
* The next stage's two comparators, in reset while it samples
XKH outp outn th1p th1n lo kh khb khr vdd 0 comparator
XKL outp outn th1n th1p lo kl klb klr vdd 0 comparator

* OPERATING POINT
* The loops are closed only through capacitors, so their DC states come through
* inductors that open above a few hertz. The top plates are servoed to VCMI with the
* output difference fed back, and the CMFB node is held where its capacitors would
* leave it after the RSTA preset.
EXP xpset 0 vol='v(vcmi) + 0.5*(v(outp) - v(outn))'
EXN xnset 0 vol='v(vcmi) - 0.5*(v(outp) - v(outn))'
LXP xpset xp 1e9
LXN xnset xn 1e9
ECM vcset 0 vol='0.5*(v(outp) + v(outn)) - v(vcmo) + v(ib1)'
LCM vcset xota.vc 1e9

* COMMON-MODE PROBE
* The CMFB loop closes inside the OTA, so it is cut where the sense and refresh
* capacitors meet the control node. A current of 1/55m across the 55 mohm series
* resistor of each cap_cmim equals a 1 V source in series with that capacitor.
ICSP xota.xcmp.1 xota.vc dc 0 ac 0
ICSN xota.xcmn.1 xota.vc dc 0 ac 0
ICRP xota.xcrp.1 xota.rtp dc 0 ac 0
ICRN xota.xcrn.1 xota.rtn dc 0 ac 0
ICM 0 xota.vc dc 0 ac 0

.control
set num_threads=1
save all

* OPERATING POINT CHECK
* A failed operating point falls back to a transient one that leaves the inductors
* unsettled, so their two ends are compared.
op
let servo = abs(v(xpset) - v(xp)) + abs(v(xnset) - v(xn)) + abs(v(vcset) - v(xota.vc))
let out_cm = 0.5*(v(outp) + v(outn))
let out_dm = v(outp) - v(outn)
if servo > 1e-3
  echo "Error: operating point not settled, servo error $&servo V"
  quit 1
end
if abs(out_cm - v(vcmo)) > 0.1
  echo "Error: output common mode $&out_cm V is far from VCMO"
  quit 1
end
* With the differential servo the output difference equals the input offset
let offset_mv = out_dm*1000
set out_cm_v = "$&out_cm"
set offset_mv = "$&offset_mv"

* DIFFERENTIAL VOLTAGE INJECTION
alter vpp acmag=0.5
alter vpn acmag=0.5
ac dec 20 100 10g
let tv = -(v(xp) - v(xn))/(v(inn) - v(inp))
let ota = (v(outp) - v(outn))/(v(inp) - v(inn))
set dvplot = $curplot
alter vpp acmag=0
alter vpn acmag=0

* DIFFERENTIAL CURRENT INJECTION
alter ipp acmag=0.5
alter ipn acmag=0.5
ac dec 20 100 10g
let ia = i(vpp) - i(vpn)
let ti = ia/(1 - ia)
alter ipp acmag=0
alter ipn acmag=0
let tv = {$dvplot}.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let adb = db({$dvplot}.ota)
let tmag = mag(t)
let amag = mag({$dvplot}.ota)

let dc_gain = -1000
let ota_gain = -1000
let tmag1k = -1
let amag1k = -1
let tmag10m = -1
let amag10m = -1
let ugf = -1
let gbw = -1
let ph_ugf = 1000
meas ac dc_gain find tdb at=1k
meas ac ota_gain find adb at=1k
meas ac tmag1k find tmag at=1k
meas ac amag1k find amag at=1k
meas ac tmag10m find tmag at=10meg
meas ac amag10m find amag at=10meg
meas ac ugf when tdb=0 fall=1
meas ac gbw when adb=0 fall=1
meas ac ph_ugf find tph when tdb=0 fall=1
if dc_gain < -999 or ota_gain < -999 or tmag1k < 0 or amag1k < 0 or tmag10m < 0 or amag10m < 0 or ugf < 0 or gbw < 0 or ph_ugf > 999
  echo "Error: a differential loop measure did not run"
  quit 1
end
let pm = 180 + ph_ugf
* The feedback factor is read at 10 MHz, where it is the capacitive ratio. At 1 kHz
* the fold nodes still carry signal, so the pair's Cgd adds Miller load and lowers it.
let beta = tmag10m/amag10m
let beta_dc = tmag1k/amag1k
let ugf_mhz = ugf/1e6
let gbw_mhz = gbw/1e6
set dc_gain_db = "$&dc_gain"
set pm_deg = "$&pm"
set ugf_mhz = "$&ugf_mhz"
set beta = "$&beta"
set beta_dc = "$&beta_dc"
set gbw_mhz = "$&gbw_mhz"
set ota_gain_db = "$&ota_gain"

* COMMON-MODE VOLTAGE INJECTION
alter icsp acmag=18.1818
alter icsn acmag=18.1818
alter icrp acmag=18.1818
alter icrn acmag=18.1818
ac dec 20 100 10g
let tvc = -v(xota.xcmp.1)/v(xota.vc)
set cvplot = $curplot
alter icsp acmag=0
alter icsn acmag=0
alter icrp acmag=0
alter icrn acmag=0

* COMMON-MODE CURRENT INJECTION
alter icm acmag=1
ac dec 20 100 10g
let iac = (v(xota.vc) - v(xota.xcmp.1) + v(xota.vc) - v(xota.xcmn.1) + v(xota.rtp) - v(xota.xcrp.1) + v(xota.rtn) - v(xota.xcrn.1))/0.055
let tic = iac/(1 - iac)
alter icm acmag=0
let tvc = {$cvplot}.tvc
let tc = (tvc*tic - 1)/(tvc + tic + 2)
let tcdb = db(tc)
let tcph = 180/pi*cph(tc)

let cm_gain = -1000
let cm_ugf = -1
let cm_ph = 1000
meas ac cm_gain find tcdb at=1k
meas ac cm_ugf when tcdb=0 fall=1
meas ac cm_ph find tcph when tcdb=0 fall=1
if cm_gain < -999 or cm_ugf < 0 or cm_ph > 999
  echo "Error: a common-mode loop measure did not run"
  quit 1
end
let cm_pm = 180 + cm_ph
let cm_ugf_mhz = cm_ugf/1e6
set cm_pm_deg = "$&cm_pm"
set cm_gain_db = "$&cm_gain"
set cm_ugf_mhz = "$&cm_ugf_mhz"

* SUPPLY CURRENT
* The servo inductors are cut to 1 H first, because 1e9 H stalls the first time
* steps. 1 H still leaves the servo far slower than this 200 ns run.
alter lxp 1
alter lxn 1
alter lcm 1
tran 0.1n 200n
let idd = 1
meas tran idd avg i(vddo) from=100n to=200n
if idd >= 0
  echo "Error: supply current measure did not run"
  quit 1
end
let idd_ua = -idd*1e6

echo "dc_gain_db = $dc_gain_db"
echo "pm_deg = $pm_deg"
echo "ugf_mhz = $ugf_mhz"
echo "beta = $beta"
echo "beta_dc = $beta_dc"
echo "gbw_mhz = $gbw_mhz"
echo "ota_gain_db = $ota_gain_db"
echo "cm_pm_deg = $cm_pm_deg"
echo "cm_gain_db = $cm_gain_db"
echo "cm_ugf_mhz = $cm_ugf_mhz"
echo "idd_ua = $&idd_ua"
echo "out_cm_v = $out_cm_v"
echo "offset_mv = $offset_mv"
.endc
.end
