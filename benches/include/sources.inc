* SUPPLIES AND REFERENCES
VDD vdd 0 {vdd}
VDDD vddd 0 {vddd}
VRP srcp 0 0.85
RRP srcp vrefp 50
VRN srcn 0 0.35
RRN srcn vrefn 50

* CLOCKS
* 200 ps edges and a gap of nonoverlap between one phase's fall and the other's rise,
* at the rate and gap set by the including deck
.param gap={nonoverlap}
.param phase={period/2 - gap - 0.4n}
VPH1 ph1s 0 pulse(0 {vdd} 0.5n 0.2n 0.2n {phase} {period})
RPH1 ph1s phi1 50
VPH2 ph2s 0 pulse(0 {vdd} {period/2 + 0.5n} 0.2n 0.2n {phase} {period})
RPH2 ph2s phi2 50

* RESET
* RST_N is held low for the first microsecond
VRST rsts 0 pwl(0 0 1u 0 1.0002u {vdd})
RRST rsts rst_n 50
