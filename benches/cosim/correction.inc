.subckt correction_cosim CLKD RST_N D1H D1L D2H D2L D3H D3L D4H D4L T0 T1 T2
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DVALID

* DOUT0 to DOUT5 and DVALID are event nodes with no bridge back to analog. A dac_bridge would
* put two breakpoints on every output edge, and nothing analog reads these outputs. Benches
* record them with eprvcd.

* INPUT BRIDGES
* 10 ps, because the XSPICE default of 1 ns would move CLKD against the comparator outputs.
ainputs [CLKD RST_N D1H D1L D2H D2L D3H D3L D4H D4L T0 T1 T2]
+ [clkd_d rst_n_d d1h_d d1l_d d2h_d d2l_d d3h_d d3l_d d4h_d d4l_d t0_d t1_d t2_d] correction_in
.model correction_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p

* RTL IN ICARUS
* ngspice lowers the case of the sim_args path. Keep the path on the .model line, where signoff
* finds it and links the file into the run folder.
* The 4 ns output delay must exceed one analog step (1 ns at most) plus one Icarus tick (1 ns).
* With a shorter delay d_cosim cuts back the analog step on every output change, so that the
* output lands on time.
acore [clkd_d rst_n_d d1h_d d1l_d d2h_d d2l_d d3h_d d3l_d d4h_d d4l_d t0_d t1_d t2_d]
+ [DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DVALID] correction_rtl
.model correction_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/eldra_correction_cosim.vvp"] delay=4n

.ends correction_cosim
