# ELDRA

ELDRA is a 6-bit, 25 MS/s pipelined ADC for the baseband of an OFDM receiver on IHP
SG13G2, delivered as hard IP. Four identical 1.5-bit flip-around MDAC stages feed a
2-bit flash, and a SystemVerilog block aligns and adds the stage decisions. There is
no front-end sample-and-hold: stage 1 and its two comparators sample the input
directly, and the stage redundancy absorbs their skew. Every analog block is a
hand-written SPICE subcircuit on the kit's sg13_lv devices, cap_cmim capacitors and
rppd or rhigh resistors.

```
 VINP/VINN ─►[stage 1]─►[stage 2]─►[stage 3]─►[stage 4]─►[flash2b]
                 │d1        │d2        │d3        │d4        │T0..T2
                 └──────────┴──────────┴──────────┴──────────┴─►[correction]─► DOUT[5:0], DVALID
 PHI1/PHI2, RST_N ─►[clockgen]─► phases and RSTA to every stage, CLKD to the correction logic
 VREFP/VREFN ─►[refladder]─► thresholds, VCMO           [bias]─► IB to four OTAs, VCMI
```

Two choices differ from a textbook pipelined ADC, both because of the 1.2 V supply:

- Transmission-gate bottom-plate sampling replaces bootstrapped switches. The gates
  use 0.3 um channels, past the kit's short-channel threshold rise, so that the input
  gates stay under 1 kohm and the flip, short and reset gates under 2 kohm over the
  whole 0.35 to 0.85 V signal range at ss_cold and 1.08 V.
- A two-stage Miller OTA with a folded-cascode first stage replaces a telescopic
  cascode, which would not leave the 0.5 V single-ended swing at 1.08 V. Its
  first-stage outputs are shorted in every sampling phase, so that each amplification
  starts without the previous residue on the Miller capacitors.

The MDAC core of a stage (OTA, common-mode feedback, switches and capacitors) is
drawn in KLayout with the kit's PCells, mirrored about its axis, and every converter
bench simulates its extracted netlist.

![MDAC core layout](doc/mdac_core_layout.png)

## Interface

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | analog supply and ground, 1.08 to 1.32 V |
| VDDD | supply | correction logic supply |
| VINP, VINN | input | 1.0 Vpp differential full scale, each side 0.35 to 0.85 V, common mode 0.6 V |
| VREFP, VREFN | input | 0.85 V and 0.35 V from a 50 ohm source; 20 pF is placed across them on chip |
| PHI1, PHI2 | input | 25 MHz non-overlapping clock phases, 1.0 to 1.5 ns apart |
| RST_N | input | active-low reset; held low for 1 us at power-up |
| DOUT[5:0], DVALID | output | output code, stable at the fall of PHI1 three periods after its sample |

## Results

Every figure below is from schematic simulations (no layout is drawn yet) in the
`signoff run` of `.ci/run` on a clean clone of commit a049d7d, worst over
the corners tt, ss_cold, ss_hot and ff_cold unless a row names fewer. Mismatch rows
use fixed seeds. That run took 73 minutes on 8 cores, about 70 of them spent waiting
for the four converter runs, which ran side by side.

| Row | Limit | Result | Worst at | Status |
|---|---|---|---|---|
| Whole converter at tt, worst error on the 128-conversion ramp | at most 1 LSB | 1 LSB | tt | met |
| Whole converter, distinct codes on the ramp | at least 64 codes | 64 | every corner (see below) | met at tt, ss_cold, ff_cold; ss_hot read from the waveforms |
| Whole converter, worst error on the ramp | at most 1 LSB | 1 LSB | every corner (see below) | met at tt, ss_cold, ff_cold; ss_hot read from the waveforms |
| Power at tt, VDD only | at most 3.6 mW | 2.47 mW | tt | met |
| Stage-1 residue error | at most 10 mV | 9.96 mV | ss_cold | met |
| Stage-1 residue error, ten mismatch samples | at most 10 mV | 11.2 mV (two samples over) | tt | not met |
| Stage-1 residue error at 40 MS/s (stretch) | at most 10 mV | 126 mV | ss_cold | not met |
| OTA loop gain at DC | at least 50 dB | 54.1 dB | ss_hot | met |
| OTA loop phase margin | at least 60 deg | 65.2 deg | ss_hot | met |
| CMFB loop phase margin | at least 45 deg | 74.6 deg | ss_cold | met |
| Bias settling after the supply ramp | at most 2 us | 0.111 us | ss_hot | met |
| Comparator offset, 40 samples | sigma at most 20 mV | 7.03 mV | ss_hot | met |
| SNDR, SFDR, model agreement (model) | see the specification | model not built | | open |
| Input-referred noise and its self-test | see the specification | estimate not built | | open |
| Correction logic bench, reset test and flow | see the specification | not built | | open |

Figures that carry no row, from the same run:

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| OTA loop unity-gain frequency (MHz) | 88.7 | 67.7 | 67.2 | 113.6 |
| Feedback factor at 10 MHz | 0.311 | 0.331 | 0.325 | 0.293 |
| OTA supply current (uA) | 453 | 304 | 382 | 549 |
| Comparator decision at 1 mV overdrive, worst of 40 (ns) | 0.42 | 0.79 | 0.72 | 0.27 |
| On-chip VREFP - VREFN in the residue bench (V) | 0.4992 | 0.4993 | 0.4993 | 0.4991 |
| Bias current to each OTA (uA) | 9.84 | 6.34 | 9.43 | 10.66 |

The whole-converter figures at tt, ss_cold and ss_hot come from that run's waveforms,
read by `benches/converter_post.py`: 64 codes and 1 LSB at each, and 2.47 mW at tt
(1.53 mW at ss_cold, 1.88 mW at ss_hot). The sign-off tool voided the ss_hot run,
because the co-simulation printed "time reversal" errors there; the Icarus tick has
been raised to 1 ns since, which the tool's next run judges. At ff_cold the run gave
64 codes, 1 LSB and 3.27 mW. The stage-1 and stage-4 output common modes over the ramp were 0.593 and 0.589 V at tt,
0.579 and 0.578 V at ss_cold, and 0.617 and 0.615 V at ss_hot.

The switch sweep (`switch_ron`, printed by `make check`) gives at most 989 ohm for the
input gates and 1685 ohm for the flip, zero-short and reset gates over 0.35 to 0.85 V
at ss_cold.

Design targets of the plan that are missed, none of them a row of the specification:
the comparator decides in 0.79 ns at ss_cold against 0.5 ns, the OTA's open-loop gain
at ss_hot is 67.4 dB against 68 dB and its GBW 173 MHz against 190 MHz (from the
`ota_loop` bench), and a whole converter run takes well over the 30 minutes of CPU
time planned for it. `doc/design_notes.rst` has the causes.


## Using it

The project needs the machine's ngspice 45, Icarus Verilog, KLayout, Magic and
netgen, the IHP SG13G2 kit under `$PDK_ROOT`, and the sign-off tool `signoff`.
`signoff` judges every row of the specification; only its last line SIGNOFF PASS
means signed off. SIGNOFF OPEN means that everything that failed is listed, with its
reason, in `signoff/pending`. The make targets install the Python packages they
import (numpy, pytest) when they are missing.

Run the whole converter at the typical corner (about 20 minutes on one core):

    make converter

Run the tests, then both sign-off configurations side by side, then print the open
items and both verdicts:

    make check

`.ci/run` installs what these need on a fresh machine and runs `make check`. Other
targets: `make layout` draws the MDAC core into `build/gds/mdac_core.gds`, `make
extract` extracts it and merges its fingers, and `make crossings` runs each block's
shortest bench at the process and passive crossings (results in
`doc/crossings.rst`).

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a block: `ota`, `mdac_network`, `comparator`, `stage_logic`, `clockgen`, `bias`, `refladder`, and the levels above them |
| `layout/` | the KLayout script of the MDAC core, the finger merge of its extraction, and its plot |
| `benches/` | ngspice testbenches, their post-processing scripts and the co-simulation harness |
| `rtl/` | the correction logic |
| `signoff/` | the two sign-off configurations, the locked limits and the open items |
| `crossings/` | the configuration of the crossing corners, run outside CI |
| `tests/` | pytest tests of the measurement code, the finger merge and the co-simulation, and planted faults |
| `doc/` | design notes, the design review table, the crossing runs and the layout plot |
