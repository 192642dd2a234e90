.subckt eldra_adc VDD VDDD VSS VINP VINN VREFP VREFN PHI1 PHI2 RST_N FAST D1H D1L D2H D2L D3H D3L D4H D4L T0 T1 T2 CLKD

* SHARED BLOCKS
XCLK PHI1 PHI2 RST_N P1E P1E_B P1 P1_B P2E P2E_B P2 P2_B RSTA CLKD VDD VSS clockgen
XBIAS IB1 IB2 IB3 IB4 VCMI FAST VDD VSS bias
XREF VREFP VREFN TH1P TH1N TH2P TH2N VCMO VSS refladder

* PIPELINE
* Odd stages sample in phase 1 and even stages in phase 2
XS1 VINP VINN R1P R1N VREFP VREFN VCMI VCMO IB1 TH1P TH1N P1E P1 P1_B P2 P2_B RSTA D1H D1L VDD VSS mdac_stage
XS2 R1P R1N R2P R2N VREFP VREFN VCMI VCMO IB2 TH1P TH1N P2E P2 P2_B P1 P1_B RSTA D2H D2L VDD VSS mdac_stage
XS3 R2P R2N R3P R3N VREFP VREFN VCMI VCMO IB3 TH1P TH1N P1E P1 P1_B P2 P2_B RSTA D3H D3L VDD VSS mdac_stage
XS4 R3P R3N R4P R4N VREFP VREFN VCMI VCMO IB4 TH1P TH1N P2E P2 P2_B P1 P1_B RSTA D4H D4L VDD VSS mdac_stage

* BACK END
* The flash decides at the fall of P1E, the end of stage 4's amplification
XFL R4P R4N TH2P TH2N VCMO P1E_B T0 T1 T2 VDD VSS flash2b
.ends eldra_adc
