.subckt clockgen PHI1 PHI2 RST_N P1E P1E_B P1 P1_B P2E P2E_B P2 P2_B RSTA CLKD VDD VSS

* PHASE 1
XI1 P1I PHI1 VDD VSS sg13g2_buf_2
XE1 P1E P1I VDD VSS sg13g2_buf_4
XE1B P1E_B P1I VDD VSS sg13g2_inv_4
* The delay gate and its 15 fF trim make the late phase open about 0.3 ns (tt) to
* 0.5 ns (ss_cold) after the early one, so the top plates are isolated before the
* bottom-plate switches release the input.
XD1 P1D P1I VDD VSS sg13g2_dlygate4sd1_1
XT1 P1D VSS cap_cmim w=3.1u l=3.1u
XL1 P1 P1D VDD VSS sg13g2_buf_4
XL1B P1_B P1D VDD VSS sg13g2_inv_4

* PHASE 2
XI2 P2I PHI2 VDD VSS sg13g2_buf_2
XE2 P2E P2I VDD VSS sg13g2_buf_4
XE2B P2E_B P2I VDD VSS sg13g2_inv_4
XD2 P2D P2I VDD VSS sg13g2_dlygate4sd1_1
XT2 P2D VSS cap_cmim w=3.1u l=3.1u
XL2 P2 P2D VDD VSS sg13g2_buf_4
XL2B P2_B P2D VDD VSS sg13g2_inv_4

* RESET AND LOGIC CLOCK
XR1 RSTI RST_N VDD VSS sg13g2_inv_1
XR2 RSTA RSTI VDD VSS sg13g2_buf_4
XC1 CLKD P1I VDD VSS sg13g2_buf_2

* WIRE LOADS
XW1 P1E VSS cparasitic c=40f
XW2 P1E_B VSS cparasitic c=40f
XW3 P1 VSS cparasitic c=40f
XW4 P1_B VSS cparasitic c=40f
XW5 P2E VSS cparasitic c=40f
XW6 P2E_B VSS cparasitic c=40f
XW7 P2 VSS cparasitic c=40f
XW8 P2_B VSS cparasitic c=40f
XW9 RSTA VSS cparasitic c=40f
XW10 CLKD VSS cparasitic c=20f
.ends clockgen
