.subckt flash2b INP INN TH2P TH2N VCMO CLK T0 T1 T2 VDD VSS

* COMPARATORS
* T0 trips at -250 mV, T1 at 0 and T2 at +250 mV of INP - INN.
XLOW INP INN TH2N TH2P CLK T0 lowb lowready VDD VSS comparator
XMID INP INN VCMO VCMO CLK T1 midb midready VDD VSS comparator
XHIGH INP INN TH2P TH2N CLK T2 highb highready VDD VSS comparator

* UNUSED OUTPUT LOADS
* One gate input on each QB and RDY, as a stage's decoder would load them.
XLOADLOWB lowbload lowb VDD VSS sg13g2_inv_1
XLOADLOWR lowreadyload lowready VDD VSS sg13g2_inv_1
XLOADMIDB midbload midb VDD VSS sg13g2_inv_1
XLOADMIDR midreadyload midready VDD VSS sg13g2_inv_1
XLOADHIGHB highbload highb VDD VSS sg13g2_inv_1
XLOADHIGHR highreadyload highready VDD VSS sg13g2_inv_1
.ends
