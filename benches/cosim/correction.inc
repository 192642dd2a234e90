.subckt correction_cosim CLKD RST_N D1H D1L D2H D2L D3H D3L D4H D4L T0 T1 T2
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DVALID

* Every bridge and the co-simulation take 10 ps delays, because the XSPICE default of 1 ns
* would move the outputs against the analog clock.

* INPUT BRIDGES
ainputs [CLKD RST_N D1H D1L D2H D2L D3H D3L D4H D4L T0 T1 T2]
+ [clkd_d rst_n_d d1h_d d1l_d d2h_d d2l_d d3h_d d3l_d d4h_d d4l_d t0_d t1_d t2_d] correction_in
.model correction_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p

* RTL IN ICARUS
* ngspice lowers the case of the sim_args path. Keep the path on the .model line, where signoff
* finds it and links the file into the run folder.
acore [clkd_d rst_n_d d1h_d d1l_d d2h_d d2l_d d3h_d d3l_d d4h_d d4l_d t0_d t1_d t2_d]
+ [dout0_d dout1_d dout2_d dout3_d dout4_d dout5_d dvalid_d] correction_rtl
.model correction_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/eldra_correction_cosim.vvp"] delay=10p

* OUTPUT BRIDGES
aoutputs [dout0_d dout1_d dout2_d dout3_d dout4_d dout5_d dvalid_d]
+ [DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DVALID] correction_out
.model correction_out dac_bridge out_low=0 out_high={vddd} t_rise=50p t_fall=50p

.ends correction_cosim
