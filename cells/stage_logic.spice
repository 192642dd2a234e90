.subckt stage_logic H HB L LB RDYH RDYL SEI SI SI_B AI AI_B SE CK S S_B A A_B SP SP_B SN SN_B SZ SZ_B VDD VSS

* LOCAL PHASE BUFFERS
* Early and late phases go through equal buffer depths, so the skew set in the clock
* generator reaches the switches unchanged. The comparator clock is taken from the
* buffered early phase, so the comparators fire only after the top plates are open.
XBSE SE SEI VDD VSS sg13g2_buf_2
XBCK CK SE VDD VSS sg13g2_inv_4
XBS S SI VDD VSS sg13g2_buf_8
XBSB S_B SI_B VDD VSS sg13g2_buf_8
XBA A AI VDD VSS sg13g2_buf_4
XBAB A_B AI_B VDD VSS sg13g2_buf_4

* DECODER
* A reference switch closes only in the amplify phase and once both comparators have
* decided, so C1 never sees the previous sample's decision. A bubble (H without L)
* selects +Vref, as the correction logic decodes it.
XEN EN AI RDYH RDYL VDD VSS sg13g2_and3_1
XDP SP_B EN H VDD VSS sg13g2_nand2_1
XDZ SZ_B EN L HB VDD VSS sg13g2_nand3_1
XDN SN_B EN LB HB VDD VSS sg13g2_nand3_1

* SWITCH DRIVERS
XSP SP SP_B VDD VSS sg13g2_inv_2
XSZ SZ SZ_B VDD VSS sg13g2_inv_2
XSN SN SN_B VDD VSS sg13g2_inv_2

.ends stage_logic
