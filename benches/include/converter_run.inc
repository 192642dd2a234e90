* CONVERTER
XADC vdd vddd 0 vinp vinn vrefp vrefn phi1 phi2 rst_n fast d1h d1l d2h d2l d3h d3l d4h d4l t0 t1 t2 clkd eldra_adc

* CORRECTION LOGIC
* The RTL runs in Icarus; 5 fF a line stands in for the wiring and input pins of the
* synthesised logic. DOUT0 to DOUT5 and DVALID are event nodes, written to a VCD file below.
XCOR clkd rst_n d1h d1l d2h d2l d3h d3l d4h d4l t0 t1 t2 dout0 dout1 dout2 dout3 dout4 dout5 dvalid correction_cosim
XW1 d1h 0 cparasitic c=5f
XW2 d1l 0 cparasitic c=5f
XW3 d2h 0 cparasitic c=5f
XW4 d2l 0 cparasitic c=5f
XW5 d3h 0 cparasitic c=5f
XW6 d3l 0 cparasitic c=5f
XW7 d4h 0 cparasitic c=5f
XW8 d4l 0 cparasitic c=5f
XW9 t0 0 cparasitic c=5f
XW10 t1 0 cparasitic c=5f
XW11 t2 0 cparasitic c=5f
XW12 clkd 0 cparasitic c=5f

* POWER-UP
* The run starts from zero with the supplies applied, not from an operating point. At
* ss_cold the operating-point search failed in gmin stepping, source stepping and the
* transient operating point (the reference nodes went to NaN), while the power-up
* converged.
.tran 1n {tstart + (conversions + 4)*period} uic
.options klu
.control
set num_threads=1

* TIME STEP
* With any XSPICE device in the circuit ngspice lowers trtol from 7 to 1 for every device.
* That nearly doubled the CPU time, and at tt the run stopped at 63 ns with a time step
* too small at vrefp. xtrtol sets it back to the default of 7. Twice that saved a quarter of
* the CPU time with the same codes, until the run at ss_hot with the drawn stage logic and
* bias stopped at 2.48 us with a time step too small: its last steps of 45 to 75 ps
* crossed the comparators' regeneration in one step each.
set xtrtol=7

save vinp vinn xadc.xs1.se clkd vdd vdd#branch vrefp vrefn xadc.r1p xadc.r1n xadc.r4p xadc.r4n
run

* WAVEFORMS FOR THE CODE CHECK
let p1e = v(xadc.xs1.se)
let ivdd = -i(VDD)
set wr_singlescale
set wr_vecnames
wrdata converter_wave.txt vinp vinn p1e clkd ivdd vdd
eprvcd xcor.clkd_d dout0 dout1 dout2 dout3 dout4 dout5 dvalid > converter_dout.vcd

* REFERENCE AND COMMON MODES OVER THE RECORD
let vrefd = v(vrefp) - v(vrefn)
let cm1v = (v(xadc.r1p) + v(xadc.r1n))/2
let cm4v = (v(xadc.r4p) + v(xadc.r4n))/2
meas tran vref avg vrefd from=$&record_start to=$&record_end
meas tran cm1 avg cm1v from=$&record_start to=$&record_end
meas tran cm4 avg cm4v from=$&record_start to=$&record_end
echo "vref_v = $&vref"
echo "cm1_v = $&cm1"
echo "cm4_v = $&cm4"
.endc
