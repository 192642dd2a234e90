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
 VREFP/VREFN ─►[refladder]─► thresholds, VCMO   FAST ─►[bias]─► IB to four OTAs, VCMI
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

A static pin, FAST, selects a 40 MS/s mode by the bias alone. Each OTA's bias current
becomes the larger of the constant-gm current and a current set by one NMOS Vgs across
an rppd resistor. That raises it 2.06 times at ss_cold, where the stage settles
slowest, and 1.34 times at ff_hot, where the OTA's cascodes have the least headroom.
With FAST low the bias and every 25 MS/s figure are those of the constant-gm reference
alone.

The MDAC core of a stage (OTA, common-mode feedback, switches and capacitors) and the
StrongARM comparator are drawn in KLayout with the kit's PCells, each mirrored about
its axis, and every converter, residue and model run simulates their extracted
netlists: four cores and eleven comparators in the whole converter. The bias and the
stage logic (the kit's standard cells placed as instances in one row) are drawn too and
simulated extracted. Each extraction is simulated with its parallel fingers merged into
one instance a device. One stage is assembled from the drawn core, its two comparators
and its logic by `layout/mdac_stage.py`, with straight Metal4 columns and Metal3
tracks placed by the script, the low comparator mirroring the high one about the
core's axis, and every port on the bottom edge. `signoff/mdac_stage.toml` extracts it
whole and runs the residue bench on two drawn stages.

| Stage | Bias |
|---|---|
| ![Stage layout](doc/mdac_stage_layout.png) | ![Bias layout](doc/bias_layout.png) |

| MDAC core | Comparator |
|---|---|
| ![MDAC core layout](doc/mdac_core_layout.png) | ![Comparator layout](doc/comparator_layout.png) |

## Interface

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | analog supply and ground, 1.08 to 1.32 V |
| VDDD | supply | correction logic supply |
| VINP, VINN | input | 1.0 Vpp differential full scale, each side 0.35 to 0.85 V, common mode 0.6 V |
| VREFP, VREFN | input | 0.85 V and 0.35 V from a 50 ohm source; 20 pF is placed across them on chip |
| PHI1, PHI2 | input | 25 MHz (40 MHz with FAST high) non-overlapping clock phases, 1.0 to 1.5 ns apart |
| RST_N | input | active-low reset; held low for 1 us at power-up |
| FAST | input | static logic level: low for 25 MS/s, high for the 40 MS/s mode |
| DOUT[5:0], DVALID | output | output code, stable at the fall of PHI1 three periods after its sample |

## Results

Every figure below comes from the `signoff run` of `.ci/run` on a clean clone of
commit a85350d, with an empty HOME, at the five locked corners (tt; ss_cold and
ss_hot at 1.08 V with wcs passives; ff_hot at 1.08 V and 85 C and ff_cold at 1.32 V
and -20 C, both with bcs passives). Every transistor bench simulates the extracted
MDAC core and the extracted comparators (capacitance extracted, fingers merged) and
the schematics of the stage logic, clock generator, bias and ladder. The benches
release RST_N at 0.2 us, shorter than the interface's 1 us, and judge conversions
from 0.6 us on. The model takes its parameters from runs of the same netlists at the
corner it is judged at, and the noise figures are estimates from `.noise`. Mismatch
rows use fixed seeds. That CI run took 40.3 minutes on 8 cores (a second one, of commit
5051e2b with the same values, 48.8 minutes on a slower day of the machine) and ended SIGNOFF PASS
for `signoff/eldra.toml` (all 24 binding rows and the stretch rows sfdr, residue40
and sndr_fast met), `signoff/mdac_core.toml` and `signoff/comparator.toml`. Three
rows hold the OTA loop in the 40 MS/s mode. The specification has no such rows, so
they are the project's own, in `signoff/eldra.toml`.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | ff_cold | Status |
|---|---|---|---|---|---|---|---|
| Whole converter at tt, worst error on the 128-conversion ramp | at most 1 LSB | 1 | | | | | met |
| Whole converter, distinct codes on the ramp | at least 64 | 64 | 64 | 64 | 64 | 64 | met |
| Whole converter, worst error on the ramp (LSB) | at most 1 | 1 | 1 | 1 | 1 | 1 | met |
| Power at tt, VDD only (mW) | at most 3.6 | 3.29 | | | | | met |
| Stage-1 residue error at 1.0 ns non-overlap, blocks extracted apart (mV) | at most 10 | 0.66 | 3.18 | 0.69 | 0.94 | 0.67 | met |
| Stage-1 residue error at 1.5 ns non-overlap, blocks extracted apart (mV) | at most 10 | 0.86 | 4.27 | 0.93 | 0.95 | 0.73 | met |
| Stage-1 residue error, worst of ten mismatch samples at 1.5 ns (mV) | at most 10 | 4.08 | 6.96 | | | | met |
| Stage-1 residue error at 40 MS/s with FAST high, 1.0 ns non-overlap, blocks extracted apart, stretch (mV) | at most 10 | 2.67 | 5.97 | 7.02 | 2.28 | 2.51 | met |
| Stage-1 residue error at 40 MS/s with FAST high, 1.5 ns non-overlap, blocks extracted apart, stretch (mV) | at most 10 | 2.90 | 8.01 | 9.67 | 3.59 | 3.31 | met |
| OTA loop gain at DC (dB) | at least 50 | 59.0 | 60.6 | 57.4 | 54.7 | 59.4 | met |
| OTA loop phase margin (deg) | at least 60 | 77.6 | 81.0 | 74.0 | 67.3 | 78.8 | met |
| CMFB loop phase margin (deg) | at least 45 | 90.5 | 80.8 | 87.7 | 86.1 | 88.2 | met |
| OTA loop gain at DC, FAST high (dB) | at least 50 | 59.0 | 60.6 | 56.7 | 50.7 | 59.3 | met |
| OTA loop phase margin, FAST high (deg) | at least 60 | 67.2 | 66.2 | 67.8 | 62.8 | 64.4 | met |
| CMFB loop phase margin, FAST high (deg) | at least 45 | 87.3 | 79.2 | 75.1 | 81.7 | 87.3 | met |
| Drawn core, OTA loop phase margin (deg) | at least 60 | 77.6 | 81.0 | 74.0 | 67.3 | 78.8 | met |
| Bias settling after the supply ramp (us) | at most 2 | 0.069 | 0.117 | 0.123 | 0.049 | 0.033 | met |
| Comparator offset, 40 samples, sigma (mV, extracted) | at most 20 | 5.40 | 5.17 | 5.79 | 7.10 | 5.31 | met |
| Drawn comparator alone, 40 samples, sigma (mV, extracted) | at most 20 | 5.11 | | | | | met |
| SNDR at 12.384 MHz, -0.5 dBFS (dB, model) | at least 34.5 | 37.17 | 36.29 | 37.01 | 37.14 | 37.15 | met |
| SFDR, same record, stretch (dB, model) | at least 45 | 52.0 | 45.5 | 51.6 | 51.6 | 52.0 | met |
| Model against transistors, stage-1 residue (mV) | at most 3 | 1.02 | 1.75 | 0.79 | 0.65 | 1.18 | met |
| SNDR at 40 MS/s and 19.81 MHz, -0.5 dBFS, stretch (dB, model) | at least 34.5 | 36.95 | 35.25 | 36.32 | 36.94 | 36.82 | met |
| Input-referred noise (uV rms, estimate from .noise) | at most 1000 | 415 | 359 | 401 | 455 | 430 | met |
| Noise estimator on a switched RC, error from kT/C (%) | at most 5 | 1.36 | | | | | met |
| Correction logic bench, codes in error / codes checked | 0 / at least 1000 | 0 / 1487 | | | | | met |
| Correction logic reset test, unknown output bits | 0 | 0 | | | | | met |
| Correction logic flow: route violations, setup and hold slack (ns) | 0, at least 0, at least 0 | 0, 13.83, 0.12 | | | | | met |

With the stage extracted whole, as eldra_adc places it, the stage-1 residue error is
2.60 to 3.53 mV at the five corners (`residue_stage_drawn`, CI run of commit 6b459d5),
because the SP and SN drive lines couple to the opposite top plate and add an error
proportional to K.

The drawn comparator's own row is judged at tt alone, as its locked limits give it.
The two comparator offset rows draw their samples with different seeds.

Figures that carry no row, from the same run:

| Figure | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| Converter power on VDD (mW) | 3.29 | 2.04 | 2.47 | 3.38 | 4.40 |
| OTA loop unity-gain frequency (MHz) | 82.9 | 60.6 | 64.5 | 88.6 | 103.9 |
| Feedback factor at 10 MHz | 0.319 | 0.338 | 0.334 | 0.300 | 0.301 |
| OTA open-loop gain (dB) | 70.6 | 71.4 | 68.4 | 67.4 | 71.7 |
| OTA GBW (MHz) | 245 | 199 | 182 | 239 | 319 |
| Core supply current in the loop bench (uA) | 635 | 432 | 525 | 728 | 778 |
| Comparator decision at 1 mV overdrive, worst of 40 (ns, extracted) | 0.44 | 0.79 | 0.72 | 0.42 | 0.29 |
| On-chip VREFP - VREFN over the ramp (V) | 0.4990 | 0.4991 | 0.4990 | 0.4989 | 0.4989 |
| Stage-1 output common mode over the ramp (V) | 0.585 | 0.567 | 0.609 | 0.622 | 0.568 |
| Bias current to each OTA (uA) | 9.84 | 6.34 | 9.43 | 13.34 | 10.66 |
| Model DNL / INL, code density of a 2048-sample ramp (LSB) | 0.09 / 0.11 | 0.19 / 0.16 | 0.07 / 0.13 | 0.10 / 0.24 | 0.12 / 0.11 |
| Stage OTA fit: open-loop gain (dB) / damping / slew rate (V/us) | 70.7 / 1.05 / 223 | 71.4 / 1.24 / 180 | 68.5 / 0.91 / 181 | 67.5 / 0.74 / 223 | 71.7 / 1.11 / 391 |
| Model's 4096-point record, CPU (s) / ratio to transistors | 1.95 / 6,038 | 1.92 / 6,361 | 1.98 / 5,706 | 1.98 / 5,656 | 1.97 / 6,314 |

Figures of the 40 MS/s mode that carry no row, from the same run. The bias current
alone comes from a `signoff sim` run of `startup` with FAST high, outside CI. The
`converter40` ramp has no row; `make check` runs it at tt beside the sign-off runs and
prints it.

| Figure, FAST high, 40 MS/s | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| Converter power on VDD (mW) | 4.63 | | | | |
| Whole converter ramp: distinct codes / worst error (LSB) | 64 / 1 | | | | |
| Bias current to each OTA (uA) | 15.92 | 13.05 | 14.16 | 17.86 | 17.93 |
| OTA loop unity-gain frequency (MHz) | 139.0 | 134.1 | 94.4 | 108.8 | 186.0 |
| Feedback factor at 10 MHz | 0.308 | 0.322 | 0.325 | 0.292 | 0.289 |
| OTA open-loop gain (dB) | 71.4 | 72.4 | 68.2 | 64.3 | 72.5 |
| Core supply current in the loop bench (uA) | 873 | 692 | 673 | 875 | 1089 |
| Model SFDR at 19.81 MHz (dB) | 51.5 | 40.1 | 43.6 | 51.0 | 51.2 |
| Model DNL / INL (LSB) | 0.19 / 0.15 | 0.26 / 0.23 | 0.33 / 0.30 | 0.23 / 0.25 | 0.22 / 0.16 |
| Model against transistors, stage-1 residue at 40 MS/s (mV) | 1.54 | 2.51 | 4.87 | 3.08 | 2.09 |
| Input-referred noise (uV rms, estimate) | 441 | 395 | 412 | 460 | 465 |
| Stage OTA fit: open-loop gain (dB) / damping / slew rate (V/us) | 71.4 / 0.74 / 328 | 72.4 / 0.72 / 357 | 68.3 / 0.75 / 252 | 64.2 / 0.66 / 265 | 72.5 / 0.68 / 450 |

The mode is tight at two corners. The 40 MS/s residue at ss_hot has 0.33 mV to spare
and the loop gain at ff_hot 0.66 dB, and more current for one costs the other (design
notes, "40 MS/s mode"). The model in the mode agrees with the transistors within
4.87 mV at ss_hot, more than the 3 mV that the specification asks of the 25 MS/s
model. Its settling and tail terms fit the 25 ns run of stage 1 at ss_hot only to
4.37 mV (`settle_fit_mv`, against 0.70 mV at 25 MS/s), and that fit sets the
difference.
Its SFDR at ss_cold and ss_hot is under the 45 dB of the 25 MS/s stretch row. No row
holds either figure in the mode.

The drawn core is 37,024 um2 with 1,008 fF of extracted wiring capacitance (85,492
um2 and 1,364 fF before its floor plan was compacted), and the drawn comparator is
1,173 um2 with 86 fF. Both pass DRC with no error and LVS in the same run. The five
planted faults were caught: the bias start-up pull-down on the wrong node
(`startup`), the OTA bias mirrors drawn at half width (`sndr` on the model), a C2
flip switch drawn to the other output (LVS), a comparator latch gate drawn to its
own drain (LVS) and the correction logic holding stage 2 one period too few
(`logic_errors`).

The drawn bias is 6,073.7 um2 with 268.6 fF of extracted wiring, the stage logic
418.45 um2 with 68.87 fF, and the assembled stage 217.75 by 219.24 um (47,738 um2)
with 1,596.9 fF for the whole stage, about 348 fF of it between the blocks. All three
pass DRC and LVS (`signoff/bias.toml`, `signoff/mdac_stage.toml`, in the clean-clone CI
run of commit 6b459d5, from which the figures of this paragraph come). The bias starts up
in 0.069, 0.119, 0.123, 0.049 and 0.033 us at tt, ss_cold, ss_hot, ff_hot and ff_cold
(`bias_startup_drawn`, extracted). The stage's own planted fault, the low comparator's
threshold columns landed on the other threshold tracks, is caught by LVS. The stage's
residue row with two stages extracted whole (`residue_stage_drawn`, after the first
table) stays open until the clock generator and ladder that feed it are drawn. The
switch sweep (`switch_ron`, printed by `make check`) gives at most 989 ohm for the
input gates and 1685 ohm for the flip, zero-short and reset
gates over 0.35 to 0.85 V at ss_cold. The crossing runs, with passives against
transistors and the drawn core and comparator, are in `doc/crossings.rst`. At 25 MS/s
every figure there is within its limit; the 40 MS/s residue reaches 13.6 mV at
ff_wcs_hot, over the mode's stretch goal.

Design targets of the plan that are missed, none of them a row of the specification:
the drawn comparator decides in up to 0.79 ns at ss_cold against 0.5 ns, as its
schematic with its wire-load estimates does (extracted, worst of 40 samples of
`signoff sim signoff/comparator.toml comparator --corner ss_cold`), the OTA's
open-loop gain at ff_hot is 67.4 dB against 68 dB, its GBW at ss_hot is 182 MHz
against 190 MHz, and the loop's unity gain at ss_cold is 61 MHz against 67 MHz. The residue error, which these
targets were set for, stays under half its limit. `doc/design_notes.rst` has the
causes.

## Using it

The project needs the machine's ngspice 45, Icarus Verilog, KLayout, Magic and
netgen, the IHP SG13G2 kit under `$PDK_ROOT`, and the sign-off tool `signoff`.
`signoff` judges every row of the specification; only its last line SIGNOFF PASS
means signed off. SIGNOFF OPEN means that everything that failed is listed, with its
reason, in `signoff/pending`. The make targets install the Python packages they
import (numpy, pytest) when they are missing.

Run the whole converter at the typical corner (about 17 minutes on one core):

    make converter

The same ramp at 40 MS/s with FAST high is `signoff sim signoff/eldra.toml converter40
--corner tt`, and the model in that mode `signoff sim signoff/eldra.toml model40
--corner tt`.

Run the model at the typical corner, with its parameters extracted there (about 3
minutes, its three transistor runs side by side on three cores):

    make model

Run a coherent 128-point sine through the whole converter and compare its SNDR with an
ideal quantiser of the same samples (ss_cold and bin 63, 12.3 MHz, unless given; about
22 minutes on one core at ss_cold), outside CI:

    make sine CORNER=tt BIN=5

Run the tests, the three sign-off configurations, the 40 MS/s ramp at tt and the switch
sweep side by side, then print the open items and the verdicts:

    make check

`.ci/run` installs what these need on a fresh machine and runs `make check`. Other
targets: `make layout` draws the MDAC core, the comparator, the bias, the stage logic
and the stage into `build/gds/`, `make extract` extracts the core, the comparator, the
bias, the stage logic and the stage and merges their fingers, `make flow` takes the correction logic
through the OpenROAD flow into `build/flow`, `make plots` remakes the datasheet's
plots from a model run at tt (it installs matplotlib when missing), and `make
crossings` runs each block's shortest bench at the process and passive crossings
(results in `doc/crossings.rst`). The datasheet is `doc/datasheet.rst`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a block: `ota`, `mdac_network`, `comparator`, `stage_logic`, `clockgen`, `bias`, `refladder`, and the levels above them |
| `layout/` | the KLayout scripts of the MDAC core, the comparator, the bias, the stage logic and the stage on shared drawing routines, the finger merge of their extractions, and their plots |
| `benches/` | ngspice testbenches, their post-processing scripts, the command benches of the model, noise estimate, logic and flow, and the co-simulation harness |
| `model/` | the real-number SystemVerilog model of the stage and converter, its testbenches, the parameter extraction, the noise estimator and the FFT and code-density measures |
| `rtl/` | the correction logic |
| `flow/` | the OpenROAD flow script, configuration and constraints of the correction logic |
| `signoff/` | the sign-off configurations of the converter, the drawn core, comparator, bias and stage, the locked limits and the open items |
| `crossings/` | the configuration of the crossing corners, run outside CI |
| `tests/` | pytest tests of the measurement code, the finger merge and the co-simulation, and planted faults |
| `doc/` | the datasheet and its plots (written by `doc/plots.py` and `layout/plot.py`), design notes, the design review table and the crossing runs |
