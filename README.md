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
  cascode, which would not leave the 0.5 V single-ended swing at 1.08 V.

## Interface

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | analog supply and ground, 1.08 to 1.32 V |
| VDDD | supply | correction logic supply |
| VINP, VINN | input | 1.0 Vpp differential full scale, each side 0.35 to 0.85 V, common mode 0.6 V |
| VREFP, VREFN | input | 0.85 V and 0.35 V from a 50 ohm source; 20 pF is placed across them on chip |
| PHI1, PHI2 | input | 25 MHz non-overlapping clock phases, at least 1.0 ns apart |
| RST_N | input | active-low reset; held low for 1 us at power-up |
| DOUT[5:0], DVALID | output | output code, stable at the fall of PHI1 three periods after its sample |

## Results

RESULTS_TABLE

## Using it

The project needs the machine's ngspice 45, Icarus Verilog, the IHP SG13G2 kit under
`$PDK_ROOT` and the sign-off tool `signoff`. `signoff` judges every row of the
specification; only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means
that everything that failed is listed, with its reason, in `signoff/pending`.

Run the whole converter at the typical corner (about an hour on one core):

    make converter

Run the tests, then every sign-off configuration, then print the open items:

    make check

`.ci/run` installs what these need on a fresh machine and runs `make check`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a block: `ota`, `mdac_network`, `comparator`, `stage_logic`, `clockgen`, `bias`, `refladder`, and the levels above them |
| `benches/` | ngspice testbenches, their post-processing scripts and the co-simulation harness |
| `rtl/` | the correction logic |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `tests/` | pytest tests of the measurement code and the co-simulation, and planted faults |
| `doc/` | design notes and the design review table |
