.subckt mdac_stage VIP VIN OUTP OUTN VREFP VREFN VCMI VCMO IB TH1P TH1N SEI SI SI_B AI AI_B RSTA H L VDD VSS

* SUB-RANGING COMPARATORS
* H fires above +Vref/4 and L above -Vref/4
XCH VIP VIN TH1P TH1N CK H HB RDYH VDD VSS comparator
XCL VIP VIN TH1N TH1P CK L LB RDYL VDD VSS comparator

XLOG H HB L LB RDYH RDYL SEI SI SI_B AI AI_B SE CK S S_B A A_B SP SP_B SN SN_B SZ SZ_B VDD VSS stage_logic
XCORE VIP VIN OUTP OUTN VREFP VREFN VCMI VCMO IB SE S S_B A A_B SP SP_B SN SN_B SZ SZ_B RSTA VDD VSS mdac_core
.ends mdac_stage
