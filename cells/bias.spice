.subckt bias IB1 IB2 IB3 IB4 VCMI FAST VDD VSS

* BETA MULTIPLIER
* Long devices keep the mirrors accurate; MN2 is four MN1 in parallel, so the loop
* settles at gm1 = 1/R (K = 4) and the current tracks the rppd sheet resistance.
XMN1 VBN VBN VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN2 VBP VBN SR VSS sg13_lv_nmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
XMP1 VBN VBP VDD VDD sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
XMP2 VBP VBP VDD VDD sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
XRS SR VSS VSS rppd w=1u l=40u

* START-UP
* The weak pull-up lifts SU while VBN is dead, and MS1 then draws current through the
* PMOS mirror; once VBN rises MS3 pulls SU to ground and MS1 turns off.
XMS2 SU VSS VDD VDD sg13_lv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS3 SU VBN VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS1 VBP SU VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* OTA BIAS OUTPUTS
* Each sinks 10 uA from the diode-connected PMOS of one OTA
XMO1 IB1 VBN VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMO2 IB2 VBN VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMO3 IB3 VBN VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMO4 IB4 VBN VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* 40 MS/S MODE
* FAST raises each output to the larger of the constant-gm current and a current set by
* one NMOS Vgs across rppd. From ss_cold to ff_hot the Vgs/R current rises by a third
* and the constant-gm current doubles, so the stages gain most where they are slowest
* and least where the OTA's cascodes have the least headroom. A flat doubling met the
* 40 MS/s residue at ss_cold but cost 18 dB of loop gain at ff_hot.
XMPS VS2 VBP VDD VDD sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u ; the constant-gm current
XMD1 VS2 VS2 VS1 VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMD2 VS1 VS1 NS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSS NS FAST VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMFO VDB VS2 SF VSS sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; follower, its source one Vgs up
XRF SF NR VSS rppd w=1u l=104u ; 27 kohm, about 16 uA at tt; ff_hot sets the upper bound by its loop gain
XSR NR FAST VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPD VDB VDB VDD VDD sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; low Vsg leaves the follower its Vds at ss_cold
XMPM NM VDB VDD VDD sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* The constant-gm current is taken from the Vgs/R current, and only the excess reaches
* the diode that the outputs mirror.
XMNS NM VBN VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNB NM NM VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMF1 NF1 NM VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMF2 NF2 NM VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMF3 NF3 NM VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMF4 NF4 NM VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSF1 IB1 FAST NF1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSF2 IB2 FAST NF2 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSF3 IB3 FAST NF3 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSF4 IB4 FAST NF4 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* OTA INPUT COMMON MODE
* A mirrored 10 uA into rppd sets VCMI near 0.3 V; the capacitor absorbs the top-plate
* charge of four stages.
XMP3 VCMI VBP VDD VDD sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
XRC VCMI VSS VSS rppd w=1u l=120u
XCC VCMI VSS cap_cmim w=36u l=36u

.ends bias
