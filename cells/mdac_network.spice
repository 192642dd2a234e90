.subckt mdac_network VIP VIN XP XN OUTP OUTN VREFP VREFN VCMI SE S S_B A A_B SP SP_B SN SN_B SZ SZ_B VDD VSS

* CAPACITORS
* 11.5 um square cap_cmim gives 198 fF of area and 2 fF of fringe. The top plate
* (PLUS) faces the OTA input because it carries the smaller parasitic.
XC1P XP B1P cap_cmim w=11.5u l=11.5u
XC2P XP B2P cap_cmim w=11.5u l=11.5u
XC1N XN B1N cap_cmim w=11.5u l=11.5u
XC2N XN B2N cap_cmim w=11.5u l=11.5u

* TOP-PLATE SWITCHES
* Short channel keeps the injected charge small; 4 um still gives about 400 ohm at
* ss_cold because the source sits at VCMI, far below mid-rail.
XTPP XP SE VCMI VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XTPN XN SE VCMI VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* INPUT SWITCHES
* One gate a capacitor, each at most 1 kohm over 0.35 to 0.85 V at ss_cold and 1.08 V.
* L = 0.3 um sits past the short-channel threshold rise, and fingers stay at 4 um
* because the models misbehave for single fingers much wider than 10 um.
XIN1P B1P S VIP VSS sg13_lv_nmos w=16u l=0.3u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
XIP1P B1P S_B VIP VDD sg13_lv_pmos w=24u l=0.3u ng=6 as=5.76p ad=4.56p ps=34.9u pd=26.3u
XIN2P B2P S VIP VSS sg13_lv_nmos w=16u l=0.3u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
XIP2P B2P S_B VIP VDD sg13_lv_pmos w=24u l=0.3u ng=6 as=5.76p ad=4.56p ps=34.9u pd=26.3u
XIN1N B1N S VIN VSS sg13_lv_nmos w=16u l=0.3u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
XIP1N B1N S_B VIN VDD sg13_lv_pmos w=24u l=0.3u ng=6 as=5.76p ad=4.56p ps=34.9u pd=26.3u
XIN2N B2N S VIN VSS sg13_lv_nmos w=16u l=0.3u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
XIP2N B2N S_B VIN VDD sg13_lv_pmos w=24u l=0.3u ng=6 as=5.76p ad=4.56p ps=34.9u pd=26.3u

* FLIP SWITCHES
* Inside the loop at mid-rail, at most 2 kohm at ss_cold
XFNP B2P A OUTP VSS sg13_lv_nmos w=8u l=0.3u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
XFPP B2P A_B OUTP VDD sg13_lv_pmos w=16u l=0.3u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
XFNN B2N A OUTN VSS sg13_lv_nmos w=8u l=0.3u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
XFPN B2N A_B OUTN VDD sg13_lv_pmos w=16u l=0.3u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u

* REFERENCE SWITCHES
* VREFP is passed by PMOS and VREFN by NMOS, each with at least 0.7 V of gate drive
XRPP B1P SP_B VREFP VDD sg13_lv_pmos w=8u l=0.3u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
XRNP B1P SN VREFN VSS sg13_lv_nmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRPN B1N SN_B VREFP VDD sg13_lv_pmos w=8u l=0.3u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
XRNN B1N SP VREFN VSS sg13_lv_nmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ZERO SHORT
XZN B1P SZ B1N VSS sg13_lv_nmos w=8u l=0.3u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
XZP B1P SZ_B B1N VDD sg13_lv_pmos w=16u l=0.3u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u

* OUTPUT RESET
* Shorting the outputs while sampling clears the previous residue from the next stage
XON OUTP S OUTN VSS sg13_lv_nmos w=8u l=0.3u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
XOP OUTP S_B OUTN VDD sg13_lv_pmos w=16u l=0.3u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u

.ends mdac_network
