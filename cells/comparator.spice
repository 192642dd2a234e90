.subckt comparator INP INN REFP REFN CLK Q QB RDY VDD VSS

* STRONGARM
* The input pair and the NMOS latch use L = 0.25 um because at ss_cold the threshold
* falls from 0.54 V at 0.13 um to 0.42 V there, while their gates sit near 0.6 V.
* Longer devices lowered it further (0.35 V at 0.5 um) but added more capacitance than
* current, and decided later.
XTAIL tail CLK VSS VSS sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.1u pd=11.5u ; full gate drive, so minimum length; 7 um was 23 ps slower at ss_cold
XINP drainp INP tail VSS sg13_lv_nmos w=10u l=0.25u ng=4 as=2.65p ad=1.9p ps=17.1u pd=11.5u ; 2.5 um2 a device: 5 mV of offset from the four; 1.5 um2 was 55 ps slower at ss_cold
XREFN drainp REFN tail VSS sg13_lv_nmos w=10u l=0.25u ng=4 as=2.65p ad=1.9p ps=17.1u pd=11.5u ; equal to XINP so the threshold is exact
XINN drainn INN tail VSS sg13_lv_nmos w=10u l=0.25u ng=4 as=2.65p ad=1.9p ps=17.1u pd=11.5u ; as XINP
XREFP drainn REFP tail VSS sg13_lv_nmos w=10u l=0.25u ng=4 as=2.65p ad=1.9p ps=17.1u pd=11.5u ; as XREFN
XLATNP outp outn drainp VSS sg13_lv_nmos w=4u l=0.25u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; 3 um was 15 ps slower, 5 um no faster
XLATNN outn outp drainn VSS sg13_lv_nmos w=4u l=0.25u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; as XLATNP
XLATPP outp outn VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; longer PMOS gained less threshold than it added capacitance
XLATPN outn outp VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; as XLATPP
XRSTOP outp CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small, the reset phase lasts 19 ns
XRSTON outn CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as XRSTOP
XRSTDP drainp CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; full precharge removes the previous decision
XRSTDN drainn CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as XRSTDP

* KICKBACK CANCELLATION
* When the tail falls, each input device draws a channel charge that grows with its gate
* voltage. A 1 pF ladder tap stepped down by 12 mV at every decision, more on the higher
* tap, which pulled the thresholds towards zero. A device of the same kind on each input,
* with source and drain on CLK, gives back a charge in the same proportion at the same edge.
XCANCELINP CLK INP CLK VSS sg13_lv_nmos w=5u l=0.25u ng=2 as=1.7p ad=0.95p ps=11.4u pd=5.76u ; half of XINP nulls the threshold shift from 12 kohm taps
XCANCELREFN CLK REFN CLK VSS sg13_lv_nmos w=5u l=0.25u ng=2 as=1.7p ad=0.95p ps=11.4u pd=5.76u ; as XCANCELINP
XCANCELINN CLK INN CLK VSS sg13_lv_nmos w=5u l=0.25u ng=2 as=1.7p ad=0.95p ps=11.4u pd=5.76u ; as XCANCELINP
XCANCELREFP CLK REFP CLK VSS sg13_lv_nmos w=5u l=0.25u ng=2 as=1.7p ad=0.95p ps=11.4u pd=5.76u ; as XCANCELINP

* NAND SR LATCH
* The StrongARM outputs drive the grounded NMOS of each NAND, whose gate load does not
* depend on the held state. The set PMOS still loads outp more while Q is high, which
* moved the threshold by 1 to 1.5 mV towards the other side of the last decision, so a
* PMOS capacitor tied to the opposite output gives each side the same load in both states.
XSETQ Q outp VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u ; strong, so Q rises before outp has fallen far
XHOLDQ Q QB VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds the state only
XSTACKQ1 Q QB stackq VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; drives two gate loads outside
XSTACKQ2 stackq outp VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; as XSTACKQ1
XSETQB QB outn VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u ; as XSETQ
XHOLDQB QB Q VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as XHOLDQ
XSTACKQB1 QB Q stackqb VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; as XSTACKQ1
XSTACKQB2 stackqb outn VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; as XSTACKQ1
XBALANCEQ QB outp QB VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; a third of XSETQ, tuned to null the state shift
XBALANCEQB Q outn Q VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as XBALANCEQ

* READY
* RDY = (!outp & !QB) | (!outn & !Q). It rises only once the latch holds the side that
* the StrongARM chose, and stays low while the losing output dips in common mode.
XREADYP1 readyp outp VDD VDD sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u ; series pull-up sized for two gate loads
XREADYP2 RDY QB readyp VDD sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u ; as XREADYP1
XREADYN1 readyn outn VDD VDD sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u ; as XREADYP1
XREADYN2 RDY Q readyn VDD sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u ; as XREADYP1
XCLEARP1 RDY outp clear VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; pull-down only resets RDY, so small
XCLEARP2 RDY QB clear VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as XCLEARP1
XCLEARN1 clear outn VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as XCLEARP1
XCLEARN2 clear Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as XCLEARP1

.ends
