.subckt refladder VREFP VREFN TH1P TH1N TH2P TH2N VCMO VSS

* LADDER
* Eight 30 um x 1 um rppd segments, 7.9 kohm each at typical and 7.1 kohm at bcs, keep
* the ladder above 50 kohm at every corner so that it draws under 10 uA through the
* reference sources.
XR1 VREFN T1 VSS rppd w=1u l=30u
XR2 T1 TH2N VSS rppd w=1u l=30u
XR3 TH2N TH1N VSS rppd w=1u l=30u
XR4 TH1N VCMO VSS rppd w=1u l=30u
XR5 VCMO TH1P VSS rppd w=1u l=30u
XR6 TH1P TH2P VSS rppd w=1u l=30u
XR7 TH2P T7 VSS rppd w=1u l=30u
XR8 T7 VREFP VSS rppd w=1u l=30u

* TAP DECOUPLING
* 1 pF a tap holds the threshold while eight comparators kick it
XD1 T1 VSS cap_cmim w=26u l=26u
XD2 TH2N VSS cap_cmim w=26u l=26u
XD3 TH1N VSS cap_cmim w=26u l=26u
XD4 VCMO VSS cap_cmim w=26u l=26u
XD5 TH1P VSS cap_cmim w=26u l=26u
XD6 TH2P VSS cap_cmim w=26u l=26u
XD7 T7 VSS cap_cmim w=26u l=26u

* REFERENCE RESERVOIR
* 20 pF across the references supplies the C1 switching charge (up to 0.2 pC a phase)
XF1 VREFP VREFN cap_cmim w=57.7u l=57.7u
XF2 VREFP VREFN cap_cmim w=57.7u l=57.7u
XF3 VREFP VREFN cap_cmim w=57.7u l=57.7u
XF4 VREFP VREFN cap_cmim w=57.7u l=57.7u

* WIRE LOADS
XWP VREFP VSS cparasitic c=50f
XWN VREFN VSS cparasitic c=50f
.ends refladder
