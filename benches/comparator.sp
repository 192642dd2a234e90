Comparator offset and decision time

.param vd1=0 vd2=0
.param vcm=0.6 vtap=0.6 vplate=0.3
.csparam vhalf={vdd/2}

* SUPPLY
vsup vdd 0 {vdd}

* SIGNAL INPUTS
* The second cycle's differential input is set in the reset phase, 10 ns after CLK falls.
vinp inp_src 0 pwl(0 {vcm+vd1/2} 30n {vcm+vd1/2} 30.2n {vcm+vd2/2})
vinn inn_src 0 pwl(0 {vcm-vd1/2} 30n {vcm-vd1/2} 30.2n {vcm-vd2/2})
rinp inp_src inp 50
rinn inn_src inn 50
vplt plate_src 0 {vplate}
rplt plate_src plate 50
xcinp inp plate cap_cmim w=16.33u l=16.33u
xcinn inn plate cap_cmim w=16.33u l=16.33u

* THRESHOLD TAPS
vtp tapp_src 0 {vtap}
vtn tapn_src 0 {vtap}
rtp tapp_src tapp 50
rtn tapn_src tapn 50
xrrefp tapp refp 0 rppd w=0.5u l=23u
xrrefn tapn refn 0 rppd w=0.5u l=23u
xcrefp refp 0 cap_cmim w=25.8u l=25.8u
xcrefn refn 0 cap_cmim w=25.8u l=25.8u

* CLOCK
vck ck_src 0 pulse(0 {vdd} 1n 200p 200p 19.8n 40n)
rck ck_src ck_in 50
xckbuf clk ck_in vdd 0 sg13g2_buf_4

* DEVICE UNDER TEST
xdut inp inn refp refn clk q qb rdy vdd 0 comparator

* The operating point can leave the SR latch balanced at mid-rail, which no clocked
* cycle does and which biased the threshold by 2 mV, so every run starts with Q low.
.ic v(q)=0 v(qb)={vdd}

* NEXT-STAGE GATE LOADS
xlq1 lq1 q vdd vdd 0 sg13g2_nand2_1
xlq2 lq2 q vdd vdd vdd vdd 0 sg13g2_and4_1
xlqb lqb qb vdd vdd 0 sg13g2_nand2_1
xlr1 lr1 rdy vdd vdd vdd vdd 0 sg13g2_and4_1
xlr2 lr2 rdy vdd vdd 0 sg13g2_nand2_1

.control
set num_threads=1
save v(clk) v(q) v(qb) v(rdy)

* OFFSET SEARCH
* Every trial starts from the operating point, so each one sees the same held state
* and none carries the decision of the one before. Q above QB after the first
* evaluation means the input lies above the threshold. A trial ends 2.7 ns after CLK
* rises, more than twice the slowest decision at 1 mV of the drawn comparator (0.79 ns
* at ss_cold).
* The search ends in the cell of 200 mV/1024 that a bisection of +-100 mV finds in ten
* trials, and tries only points of that bisection. After the trial at zero it steps out
* from 3.125 mV, doubling, until the threshold is bracketed, and then halves. An offset
* within 12.5 mV takes 6 to 9 trials, and the search never takes more than 14.
set lo = -100e-3
set hi = 100e-3
while $hi - $lo > 0.3e-3
  if $lo >= 0 & $hi > 99e-3 & $lo < 49e-3
    let mid = 2 * $lo
    if $lo < 1e-6
      let mid = 3.125e-3
    end
  else
    if $hi <= 0 & $lo < -99e-3 & $hi > -49e-3
      let mid = 2 * $hi
      if $hi > -1e-6
        let mid = -3.125e-3
      end
    else
      let mid = ($lo + $hi) / 2
    end
  end
  set mid = "$&mid"
  alterparam vd1 = $mid
  alterparam vd2 = $mid
  reset
  tran 10p 4n
  let last = length(v(q)) - 1
  let sign = v(q)[last] - v(qb)[last]
  if sign > 0
    set hi = $mid
  else
    set lo = $mid
  end
  destroy all
end
let offset = ($lo + $hi) / 2
if abs(offset) > 99e-3
  echo "Error: the threshold lies outside the +-100 mV search range"
end
set offset = "$&offset"

* DECISION TIME
* Q starts low, cycle 1 flips it with 1 mV above the threshold and cycle 2 flips it
* back with 1 mV below. RDY must rise after both Q and QB have switched.
let up = $offset + 1e-3
let down = $offset - 1e-3
set up = "$&up"
set down = "$&down"
alterparam vd1 = $up
alterparam vd2 = $down
reset
tran 10p 44n
meas tran q_start find v(q) at=0.5n
meas tran clk_up when v(clk)=$&vhalf rise=1
meas tran q_up when v(q)=$&vhalf rise=1
meas tran qb_up when v(qb)=$&vhalf fall=1
meas tran rdy_up when v(rdy)=$&vhalf rise=1
meas tran clk_down when v(clk)=$&vhalf rise=1 from=40n
meas tran q_down when v(q)=$&vhalf fall=1 from=40n
meas tran qb_down when v(qb)=$&vhalf rise=1 from=40n
meas tran rdy_down when v(rdy)=$&vhalf rise=1 from=40n
if q_start > vhalf
  echo "Error: Q did not start low"
end
if rdy_up < q_up | rdy_up < qb_up | rdy_down < q_down | rdy_down < qb_down
  echo "Error: RDY rose before Q and QB held the new decision"
end
let decision = rdy_up - clk_up
if rdy_down - clk_down > decision
  let decision = rdy_down - clk_down
end
let decision_ns = decision * 1e9
let offset_mv = $offset * 1e3

echo "offset_mv = $&offset_mv"
echo "decision_ns = $&decision_ns"
.endc

.end
