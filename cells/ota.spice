.subckt ota INP INN OUTP OUTN VCMO IB CKS CKS_B CKA CKA_B RSTA VDD VSS

* BIAS
XMB IB IB VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit, 10 uA at Vdsat 0.18 V
XMBN VBN IB VDD VDD sg13_lv_pmos w=3.625u l=0.5u ng=1 as=1.233p ad=1.233p ps=7.93u pd=7.93u ; 9 uA, one eighth of a fold sink
XMND VBN VBN VSS VSS sg13_lv_nmos w=12u l=4u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u ; two fingers of XMSP
XMBC VCN IB VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 10 uA
XMCD VCN VCN SCN VSS sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u ; XMCP's current density
XRCD SCN VSS VSS rppd w=1u l=88u ; fold nodes at 23 kohm times the bias current
XMNL VBPL VBN VSS VSS sg13_lv_nmos w=13.24u l=4u ng=2 as=4.5p ad=2.52p ps=27.84u pd=13.9u ; 10 uA
XMPD VBPL VBPL VDD VDD sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; two fingers of XMPP
XMNP VCP VBN VSS VSS sg13_lv_nmos w=13.24u l=4u ng=2 as=4.5p ad=2.52p ps=27.84u pd=13.9u ; 10 uA
XMQD VCP VCP SCP VDD sg13_lv_pmos w=5.6u l=0.3u ng=2 as=1.9p ad=1.06p ps=11.76u pd=6.16u ; XMQP's current density
XRQD VDD SCP VSS rppd w=1u l=108u ; fold sources at 28 kohm times the bias current below VDD

* INPUT PAIR
* The tail carries the pair and the bleed. The bleed closes the first-stage common
* mode loop on a common node, so its mismatch adds no offset, and it mirrors XM2P
* (same 2 um fingers), so the first-stage output sits at the Vgs that gives the
* second stage six times the bleed current.
XMT TAIL IB VDD VDD sg13_lv_pmos w=36u l=0.5u ng=9 as=7.44p ad=7.44p ps=43.72u pd=43.72u ; 90 uA
XMBL TAIL CMG VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; about 28 uA
XM1P FP INP TAIL TAIL sg13_lv_pmos w=64u l=0.5u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u ; 32 um2 for offset, weak inversion
XM1N FN INN TAIL TAIL sg13_lv_pmos w=64u l=0.5u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u

* FOLDED CASCODE
* The pair drains into low-impedance fold nodes, so its Cgd carries no Miller
* multiplication into the loop. With the drains on the high-gain node, that Cgd held
* the loop gain near 41 dB.
XMSP FP VBN VSS VSS sg13_lv_nmos w=96u l=4u ng=16 as=21.12p ad=19.32p ps=123.04u pd=110.44u ; 72 uA, 384 um2, Vdsat low enough for ff_hot
XMSN FN VBN VSS VSS sg13_lv_nmos w=96u l=4u ng=16 as=21.12p ad=19.32p ps=123.04u pd=110.44u
XMCP D1P VCN FP VSS sg13_lv_nmos w=64u l=0.5u ng=16 as=14.08p ad=12.88p ps=82.04u pd=73.44u ; weak inversion, Vdsat near 0.12 V
XMCN D1N VCN FN VSS sg13_lv_nmos w=64u l=0.5u ng=16 as=14.08p ad=12.88p ps=82.04u pd=73.44u
XMQP D1P VCP QP VDD sg13_lv_pmos w=24u l=0.3u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
XMQN D1N VCP QN VDD sg13_lv_pmos w=24u l=0.3u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
XMPP QP VBPL VDD VDD sg13_lv_pmos w=32u l=2u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u ; 40 uA, long for offset
XMPN QN VBPL VDD VDD sg13_lv_pmos w=32u l=2u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u

* FIRST-STAGE COMMON-MODE SENSE
XRSP D1P CMG VSS rhigh w=0.5u l=300u ; 0.8 Mohm, 1.2 uS across the first stage
XRSN D1N CMG VSS rhigh w=0.5u l=300u
XCSP CMG D1P cap_cmim w=2.6u l=2.6u ; 10 fF bypass keeps the local loop single-pole
XCSN CMG D1N cap_cmim w=2.6u l=2.6u

* SECOND STAGE
XM2P OUTP D1P VSS VSS sg13_lv_nmos w=12u l=0.5u ng=6 as=2.72p ad=2.04p ps=17.36u pd=13.06u ; six times XMBL
XM2N OUTN D1N VSS VSS sg13_lv_nmos w=12u l=0.5u ng=6 as=2.72p ad=2.04p ps=17.36u pd=13.06u
XM3P OUTP VC VDD VDD sg13_lv_pmos w=72u l=0.5u ng=18 as=15.12p ad=13.92p ps=89.56u pd=80.96u ; eighteen units, Vdsat 0.19 V
XM3N OUTN VC VDD VDD sg13_lv_pmos w=72u l=0.5u ng=18 as=15.12p ad=13.92p ps=89.56u pd=80.96u

* MILLER COMPENSATION
* Rz of about 5 kohm puts a left-half-plane zero just above the loop crossover
XRZP D1P ZP VSS rppd w=2u l=40u
XRZN D1N ZN VSS rppd w=2u l=40u
XCCP ZP OUTP cap_cmim w=14.5u l=14.5u ; 0.32 pF, loop crossover 62 MHz at ss_cold, phase margin 68 deg at ff_hot
XCCN ZN OUTN cap_cmim w=14.5u l=14.5u

* SWITCHED-CAPACITOR CMFB
* Equal sense and refresh capacitors move half of the common-mode error a period,
* so the outputs settle within ten periods of the reset release.
XCMP VC OUTP cap_cmim w=6.3u l=6.3u ; 60 fF
XCMN VC OUTN cap_cmim w=6.3u l=6.3u
XCRP RTP RBP cap_cmim w=6.3u l=6.3u
XCRN RTN RBN cap_cmim w=6.3u l=6.3u
XSAPN RBP CKA OUTP VSS sg13_lv_nmos w=0.5u l=0.15u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSAPP RBP CKA_B OUTP VDD sg13_lv_pmos w=1u l=0.15u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSANN RBN CKA OUTN VSS sg13_lv_nmos w=0.5u l=0.15u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSANP RBN CKA_B OUTN VDD sg13_lv_pmos w=1u l=0.15u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSCPN RTP CKA VC VSS sg13_lv_nmos w=0.5u l=0.15u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSCPP RTP CKA_B VC VDD sg13_lv_pmos w=1u l=0.15u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSCNN RTN CKA VC VSS sg13_lv_nmos w=0.5u l=0.15u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSCNP RTN CKA_B VC VDD sg13_lv_pmos w=1u l=0.15u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSMPN RBP CKS VCMO VSS sg13_lv_nmos w=0.5u l=0.15u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSMPP RBP CKS_B VCMO VDD sg13_lv_pmos w=1u l=0.15u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSMNN RBN CKS VCMO VSS sg13_lv_nmos w=0.5u l=0.15u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSMNP RBN CKS_B VCMO VDD sg13_lv_pmos w=1u l=0.15u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSBPN RTP CKS IB VSS sg13_lv_nmos w=0.5u l=0.15u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSBPP RTP CKS_B IB VDD sg13_lv_pmos w=1u l=0.15u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSBNN RTN CKS IB VSS sg13_lv_nmos w=0.5u l=0.15u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSBNP RTN CKS_B IB VDD sg13_lv_pmos w=1u l=0.15u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* FIRST-STAGE CLEAR
* The first-stage outputs are shorted in every sampling phase, with the outputs shorted
* by the network, so that each amplification starts with no differential charge on the
* Miller capacitors. Without it the stage remembered a third of its previous residue.
XCLN D1P CKS D1N VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; near 0.5 V only the NMOS conducts
XCLP D1P CKS_B D1N VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* RESET
* The first-stage outputs are also shorted. With the outputs clamped while the
* network amplifies, the first stage would otherwise rail and push its current
* imbalance into the VCMO tap.
XIR RSTA_B RSTA VDD VSS sg13g2_inv_1
XRCN VC RSTA IB VSS sg13_lv_nmos w=0.5u l=0.15u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRCP VC RSTA_B IB VDD sg13_lv_pmos w=1u l=0.15u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRDN D1P RSTA D1N VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; near 0.5 V only the NMOS conducts
XRDP D1P RSTA_B D1N VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XROPN OUTP RSTA VCMO VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XROPP OUTP RSTA_B VCMO VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRONN OUTN RSTA VCMO VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRONP OUTN RSTA_B VCMO VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends ota
