.subckt mdac_core VIP VIN OUTP OUTN VREFP VREFN VCMI VCMO IB SE S S_B A A_B SP SP_B SN SN_B SZ SZ_B RSTA VDD VSS
* XP takes its feedback from OUTP, so it drives the inverting input
XNET VIP VIN XP XN OUTP OUTN VREFP VREFN VCMI SE S S_B A A_B SP SP_B SN SN_B SZ SZ_B VDD VSS mdac_network
XOTA XN XP OUTP OUTN VCMO IB S S_B A A_B RSTA VDD VSS ota
.ends mdac_core
