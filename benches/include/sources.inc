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

* MODE
* FAST is a static logic level: 1 selects the 40 MS/s bias
VFAST fasts 0 {fast*vdd}
RFAST fasts fast 50

* RESET
* RST_N is held low for 0.2 us, past the bias start-up (0.12 us at worst from a supply
* ramp), which is shorter than the interface's 1 us and so the harder case. A bench judges
* conversions from tstart on, ten periods of 40 ns after the release, once the CMFB has
* settled.
.param trelease=0.2u tstart=0.6u
VRST rsts 0 pwl(0 0 {trelease} 0 {trelease + 0.2n} {vdd})
RRST rsts rst_n 50
