Correction logic through d_cosim with driven decisions

.param vddd=1.2
.include $ROOT/benches/cosim/correction.inc

* CLOCK AND RESET
* CLKD falls at 40.1 ns + k 40 ns, which is also the sampling instant of stage 1.
vclkd clkd 0 pulse(0 {vddd} 20n 0.2n 0.2n 19.8n 40n)
vrst_n rst_n 0 pwl(0 0 90n 0 90.2n {vddd})

* DECISIONS
* Samples 0 to 5 are taken at 80.1 ns + n 40 ns with codes 0 32 63 25 37 21, and every
* decision before and after them is all ones. Stage k moves 1 ns after t_s + (k - 1) 20 ns,
* the flash 1 ns after t_s + 80 ns. Sample 3 has bubbles in stages 2 and 4.
vd1h d1h 0 pwl(0 {vddd} 81.1n {vddd} 81.3n 0 161.1n 0 161.3n {vddd} 201.1n {vddd} 201.3n 0 241.1n 0 241.3n {vddd} 281.1n {vddd} 281.3n 0 321.1n 0 321.3n {vddd})
vd1l d1l 0 pwl(0 {vddd} 81.1n {vddd} 81.3n 0 121.1n 0 121.3n {vddd} 201.1n {vddd} 201.3n 0 241.1n 0 241.3n {vddd} 281.1n {vddd} 281.3n 0 321.1n 0 321.3n {vddd})
vd2h d2h 0 pwl(0 {vddd} 101.1n {vddd} 101.3n 0 181.1n 0 181.3n {vddd} 261.1n {vddd} 261.3n 0 301.1n 0 301.3n {vddd})
vd2l d2l 0 pwl(0 {vddd} 101.1n {vddd} 101.3n 0 141.1n 0 141.3n {vddd} 221.1n {vddd} 221.3n 0 301.1n 0 301.3n {vddd})
vd3h d3h 0 pwl(0 {vddd} 121.1n {vddd} 121.3n 0 201.1n 0 201.3n {vddd} 241.1n {vddd} 241.3n 0 361.1n 0 361.3n {vddd})
vd3l d3l 0 pwl(0 {vddd} 121.1n {vddd} 121.3n 0 161.1n 0 161.3n {vddd} 321.1n {vddd} 321.3n 0 361.1n 0 361.3n {vddd})
vd4h d4h 0 pwl(0 {vddd} 141.1n {vddd} 141.3n 0 221.1n 0 221.3n {vddd} 301.1n {vddd} 301.3n 0 341.1n 0 341.3n {vddd})
vd4l d4l 0 pwl(0 {vddd} 141.1n {vddd} 141.3n 0 181.1n 0 181.3n {vddd} 261.1n {vddd} 261.3n 0 341.1n 0 341.3n {vddd})
vt0 t0 0 pwl(0 {vddd} 161.1n {vddd} 161.3n 0 201.1n 0 201.3n {vddd} 281.1n {vddd} 281.3n 0 321.1n 0 321.3n {vddd} 361.1n {vddd} 361.3n 0 401.1n 0 401.3n {vddd})
vt1 t1 0 pwl(0 {vddd} 161.1n {vddd} 161.3n 0 201.1n 0 201.3n {vddd} 281.1n {vddd} 281.3n 0 361.1n 0 361.3n {vddd})
vt2 t2 0 pwl(0 {vddd} 161.1n {vddd} 161.3n 0 241.1n 0 241.3n {vddd} 321.1n {vddd} 321.3n 0 401.1n 0 401.3n {vddd})

* CORRECTION LOGIC
xcorrection clkd rst_n d1h d1l d2h d2l d3h d3l d4h d4l t0 t1 t2
+ dout0 dout1 dout2 dout3 dout4 dout5 dvalid correction_cosim

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n 440n
wrdata cosim_wave.txt clkd rst_n
eprvcd xcorrection.clkd_d dout0 dout1 dout2 dout3 dout4 dout5 dvalid > cosim_out.vcd
.endc

.end
