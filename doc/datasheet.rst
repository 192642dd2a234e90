ELDRA datasheet
===============

ELDRA is a 6-bit, 25 MS/s pipelined analog-to-digital converter for the baseband of
an OFDM receiver on IHP SG13G2, delivered as hard IP. It converts a 1.0 Vpp
differential input with four 1.5-bit flip-around MDAC stages and a 2-bit flash, and
a small synchronous block aligns and adds their decisions into a 6-bit code three
clock periods after the sample. There is no front-end sample-and-hold: stage 1 and
its comparators sample the input directly, and the redundancy of the 1.5-bit stages
absorbs their skew and the comparator offsets. The whole converter uses sg13_lv
devices, cap_cmim capacitors and rppd resistors only, and draws 3.3 mW at typical. A static pin,
FAST, selects a 40 MS/s mode that draws 4.7 mW at typical.

::

   VINP/VINN ─►[stage 1]─►[stage 2]─►[stage 3]─►[stage 4]─►[flash2b]
                   │d1        │d2        │d3        │d4        │T0..T2
                   └──────────┴──────────┴──────────┴──────────┴─►[correction]─► DOUT[5:0], DVALID
   PHI1/PHI2, RST_N ─►[clockgen]─► phases and RSTA to every stage, CLKD to the correction logic
   VREFP/VREFN ─►[refladder]─► thresholds, VCMO   FAST ─►[bias]─► IB to four OTAs, VCMI

Each stage samples its input on C1 and C2 (200 fF each a side), decides with two
comparators at +-Vref/4, and then flips C2 around a two-stage Miller OTA while C1
switches to -Vref, 0 or +Vref. Its residue is 2 Vin - K Vref, and the code is
16 d1 + 8 d2 + 4 d3 + 2 d4 + f with d = H + L of each stage and f the flash's count.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - analog supply and ground
   * - VDDD
     - supply
     - correction logic supply, same range as VDD
   * - VINP, VINN
     - input
     - differential input, 1.0 Vpp full scale, each side 0.35 to 0.85 V
   * - VREFP, VREFN
     - input
     - 0.85 V and 0.35 V; 20 pF is placed across them on chip
   * - PHI1, PHI2
     - input
     - non-overlapping clock phases at 25 MHz, or 40 MHz with FAST high
   * - RST_N
     - input
     - active-low reset of the correction logic and OTA preset
   * - FAST
     - input
     - static logic level, low for 25 MS/s and high for the 40 MS/s mode
   * - DOUT[5:0]
     - output
     - output code, offset binary, 0 at -0.5 V and 63 at +0.5 V
   * - DVALID
     - output
     - high once the pipeline holds samples captured after reset

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Supply VDD, VDDD
     - 1.08 to 1.32 V, 1.2 V nominal
   * - Temperature
     - -20 to 85 C
   * - Input common mode
     - 0.6 V
   * - Reference
     - VREFP - VREFN = 0.5 V, each supplied through 50 ohm or less; the ladder
       draws under 10 uA
   * - Clock
     - PHI1 and PHI2 at 25 MHz, or 40 MHz with FAST high, 200 ps edges, 1.0 to 1.5 ns between one phase's
       fall and the other's rise (50% points 1.2 to 1.7 ns apart)
   * - Reset
     - RST_N low for at least 1 us at power-up; conversions are valid ten periods
       after it rises, once the common-mode feedback has settled

The converter bench runs at 1.0 ns and the residue bench at both ends of the range.
Below 1.0 ns the comparator and decoder timing has not been checked, and a wider gap
shortens the amplification (3 ns gave a 16.9 mV residue error at ss_cold in the
schematic).

Timing
------

Stage 1 samples at the fall of its early phase, 0.23 ns (ff_cold) to 0.51 ns (ss_cold)
after the fall of PHI1.
The comparators of stages 1 and 3 and the flash decide at that edge, those of stages
2 and 4 at the fall of PHI2. CLKD is a buffered PHI1; the correction logic captures
odd stages and the flash on its rising edge and even stages on its falling edge.
DOUT changes on the rising edge of CLKD three periods after the sample was taken and
holds for a whole period, so it is read at the fall of PHI1.

DVALID rises with the first code whose stage-1 decision was captured after RST_N
rose. When RST_N rises in the half period between a fall of PHI1 and the next rise
of CLKD, that first code belongs to a sample taken just before the release, while
the OTAs were still preset. The CMFB needs ten periods after the release in any
case, so the receiver should discard the first ten codes after DVALID rises.

Two changes from a textbook stage
---------------------------------

- **Transmission-gate bottom-plate sampling instead of bootstrapped switches.** At
  1.08 V a bootstrap circuit would need a charge pump on every input switch. The
  gates use 0.3 um channels, past this kit's short-channel threshold rise, so that
  the input gates stay under 1 kohm (989 ohm worst at ss_cold) and the flip, short
  and reset gates under 2 kohm over the whole 0.35 to 0.85 V range. Their residual
  signal dependence is in the model's tracking term.
- **A two-stage Miller OTA instead of a telescopic cascode.** A cascode output would
  not leave the 0.5 V single-ended swing at 1.08 V. The first stage is a PMOS
  folded cascode and the second a class-A NMOS stage with a nulling resistor. The
  first-stage outputs are shorted in every sampling phase, so that each
  amplification starts without the previous residue on the Miller capacitors.

Results
-------

Every figure below is from the sign-off run of the clean-clone CI run of commit
a85350d, at the five locked corners: tt (1.2 V, 27 C); ss_cold (1.08 V, -20 C) and
ss_hot (1.08 V, 85 C) with wcs passives; ff_hot (1.08 V, 85 C) and ff_cold (1.32 V, -20 C) with bcs passives. The
source column says whether a figure comes from transistors with the extracted MDAC
core and comparators (the rest schematic), from the schematic alone, from the real-number model, or
from an estimate.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_cold
     - Source
   * - Worst output error on a 128-conversion ramp (LSB)
     - at most 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - extracted core and comparators
   * - Distinct codes on the ramp
     - at least 64
     - 64
     - 64
     - 64
     - 64
     - 64
     - extracted core and comparators
   * - Power on VDD, reference excluded (mW)
     - at most 3.6 at tt
     - 3.29
     - 2.04
     - 2.47
     - 3.38
     - 4.40
     - extracted core and comparators
   * - Stage-1 residue error, 1.5 ns non-overlap (mV)
     - at most 10
     - 0.86
     - 4.27
     - 0.93
     - 0.95
     - 0.73
     - extracted core and comparators, stage wiring not extracted
   * - OTA loop gain at DC (dB)
     - at least 50
     - 59.0
     - 60.6
     - 57.4
     - 54.7
     - 59.4
     - extracted core and comparators
   * - OTA loop phase margin (deg)
     - at least 60
     - 77.6
     - 81.0
     - 74.0
     - 67.3
     - 78.8
     - extracted core and comparators
   * - Comparator offset sigma, 40 samples (mV)
     - at most 20
     - 5.40
     - 5.17
     - 5.79
     - 7.10
     - 5.31
     - extracted comparator
   * - SNDR, 12.384 MHz at -0.5 dBFS (dB)
     - at least 34.5
     - 37.17
     - 36.29
     - 37.01
     - 37.14
     - 37.15
     - model
   * - SFDR, same record (dB)
     - at least 45 (stretch)
     - 52.0
     - 45.5
     - 51.6
     - 51.6
     - 52.0
     - model
   * - DNL, code density (LSB)
     - 
     - 0.09
     - 0.19
     - 0.07
     - 0.10
     - 0.12
     - model
   * - INL, code density (LSB)
     - 
     - 0.11
     - 0.16
     - 0.13
     - 0.24
     - 0.11
     - model
   * - Model against transistors, stage-1 residue (mV)
     - at most 3
     - 1.02
     - 1.75
     - 0.79
     - 0.65
     - 1.18
     - model and extracted core
   * - Input-referred noise (uV rms)
     - at most 1000
     - 415
     - 359
     - 401
     - 455
     - 430
     - estimate from .noise

With the stage extracted whole, as eldra_adc places it, the stage-1 residue error is
2.60 to 3.53 mV at the five corners (``residue_stage_drawn``, CI run of commit
6b459d5), because the SP and SN drive lines couple to the opposite top plate and add
an error proportional to K.

A 6-bit quantiser alone gives 37.4 dB at -0.5 dBFS by the textbook formula and
37.18 dB on this 4096-point coherent record, which the model with ideal stages
reproduces. The model therefore loses at most 0.89 dB (ss_cold) to stage errors,
tracking, comparator offsets and noise, and SNDR has 1.8 dB of margin. Most of the loss
at ss_cold is the input gates' level-dependent tracking delay, which the model takes
from a small-signal run of the extracted core; its SFDR there is 45.5 dB.

The noise is an estimate. ngspice has no periodic noise analysis and its devices are
silent in transient, so the noise bench takes ``.noise`` densities of the sampling
switches and of both OTA stages, each phase in its own network, and solves a
state-space model of each phase for the charge held at its end. In the CI run of
commit ff362c0, with the earlier floor plan of the core, at tt the stage-1
sampling phase gives 181 uV, above its kT/C of 143 uV because of the top plate's
parasitic capacitance, the stage-1 amplification 321 uV (the OTA's first stage
295 uV of it), stage 2 referred to the input 172 uV, and stages 3 and 4 96 uV. The
same code returns kT/C within 1.4% on a single switched RC.

The power at tt is 3.29 mW on VDD. One MDAC core draws 635 uA in the loop bench, so
the four OTAs take about 3.0 mW, and the comparators, stage logic, clock generator and
bias the rest. The correction
logic on VDDD is 102 cells with 21 registers and is not simulated for power.

The plots below are written by ``make plots``: ``doc/plots.py`` draws the first three
from a model run at tt, and ``layout/plot.py`` draws the layout.

.. image:: residue_transfer.png

Stage-1 residue at tt, transistors with the extracted core and the model, on the
34 inputs of the residue table, each after the opposite full-scale residue.

.. image:: model_spectrum.png

.. image:: model_linearity.png

.. image:: mdac_core_layout.png

The drawn MDAC core (OTA, common-mode feedback, switches and capacitors), 37,024 um2
with 1,008 fF of extracted wiring, mirrored about its vertical axis.

.. image:: comparator_layout.png

The drawn StrongARM comparator, 1,173 um2 with 86 fF of extracted wiring, its input
quad on one centroid and its latch and output gates drawn as CMOS columns either side
of the same axis.

40 MS/s mode
------------

With FAST high the bias raises each OTA's current to the larger of its constant-gm
current and a current set by one NMOS Vgs across an rppd resistor: 2.06 times the
25 MS/s current at ss_cold, 1.62 times at tt, 1.50 times at ss_hot, 1.34 times at
ff_hot and 1.68 times at ff_cold. The constant-gm current is lowest where the stage
settles slowest, and the Vgs/R current moves less over the corners, so the larger of
the two speeds up the slow corners without taking the OTA's cascodes out of
saturation at ff_hot. Nothing else changes: FAST only gates the new current paths,
so with FAST low every 25 MS/s figure above stands. FAST is a static level, to be
set before RST_N rises; a change of mode during conversion has not been simulated.
The clock runs at 40 MHz with the same 1.0 to 1.5 ns non-overlap.

The figures are from the same CI run. The converter ramp ran once at tt, and the
bias currents come from one ``signoff sim`` run of the start-up bench with FAST high
outside CI. The residue row at 40 MS/s is a stretch row of the specification, and
the three loop rows are the specification's loop limits held in this mode by the
project's own rows.

.. list-table::
   :header-rows: 1

   * - Figure, FAST high
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_cold
     - Source
   * - Worst output error on a 128-conversion ramp at 40 MS/s (LSB)
     - 
     - 1
     - 
     - 
     - 
     - 
     - extracted core and comparators
   * - Distinct codes on that ramp
     - 
     - 64
     - 
     - 
     - 
     - 
     - extracted core and comparators
   * - Power on VDD at 40 MS/s, reference excluded (mW)
     - 
     - 4.63
     - 
     - 
     - 
     - 
     - extracted core and comparators
   * - Stage-1 residue error at 40 MS/s, 1.0 ns non-overlap (mV)
     - at most 10 (stretch)
     - 2.67
     - 5.97
     - 7.02
     - 2.28
     - 2.51
     - extracted core and comparators, stage wiring not extracted
   * - Stage-1 residue error at 40 MS/s, 1.5 ns non-overlap (mV)
     - at most 10 (stretch)
     - 2.90
     - 8.01
     - 9.67
     - 3.59
     - 3.31
     - extracted core and comparators, stage wiring not extracted
   * - OTA loop gain at DC (dB)
     - at least 50
     - 59.0
     - 60.6
     - 56.7
     - 50.7
     - 59.3
     - extracted core
   * - OTA loop phase margin (deg)
     - at least 60
     - 67.2
     - 66.2
     - 67.8
     - 62.8
     - 64.4
     - extracted core
   * - CMFB loop phase margin (deg)
     - at least 45
     - 87.3
     - 79.2
     - 75.1
     - 81.7
     - 87.3
     - extracted core
   * - OTA loop unity-gain frequency (MHz)
     - 
     - 139.0
     - 134.1
     - 94.4
     - 108.8
     - 186.0
     - extracted core
   * - Bias current to each OTA (uA)
     - 
     - 15.92
     - 13.05
     - 14.16
     - 17.86
     - 17.93
     - schematic
   * - SNDR, 19.81 MHz at -0.5 dBFS (dB)
     - at least 34.5 (stretch)
     - 36.95
     - 35.25
     - 36.32
     - 36.94
     - 36.82
     - model
   * - SFDR, same record (dB)
     - 
     - 51.5
     - 40.1
     - 43.6
     - 51.0
     - 51.2
     - model
   * - DNL / INL, code density (LSB)
     - 
     - 0.19 / 0.15
     - 0.26 / 0.23
     - 0.33 / 0.30
     - 0.23 / 0.25
     - 0.22 / 0.16
     - model
   * - Model against transistors, stage-1 residue at 40 MS/s (mV)
     - 
     - 1.54
     - 2.51
     - 4.87
     - 3.08
     - 2.09
     - model and extracted core
   * - Input-referred noise (uV rms)
     - 
     - 441
     - 395
     - 412
     - 460
     - 465
     - estimate from .noise

The model in this mode takes every parameter from runs of stage 1 with FAST high, its
settling from a run at 25 ns, and converts a coherent 4096-point record at 40 MS/s.
The mode's SNDR stays 2 dB above the 25 MS/s limit, but its settling fit at ss_hot
leaves 4.35 mV, which is where the model and the transistors differ most.

The model
---------

Each stage of the model solves charge conservation on its top plates for the settled
output, with the OTA's third-order DC fit, its finite gain, the top plate's
capacitance Cx and the C1/C2 ratio, and adds an offset and a gain term for charge
injection. It then applies slewing, the closed-loop response of the OTA's loop
(natural frequency and damping from its crossover and phase margin), and a slow
tail, over the window from the closing of the reference switch to the fall of the
next stage's early phase. The sampled input lags by a delay that depends on its
level, the comparators decide with seeded offsets, and stage 1 adds seeded samples of
the noise estimate. Every parameter comes from simulations of the extracted core at
the corner being judged: a DC sweep and the loop bench for the OTA, a small-signal
run of stage 1 in its sampling phase for the tracking delay at 21 input levels, a
long-period run of stage 1 for the delays, slew rate and injection
terms, and a 40 ns run on inputs of its own for the start state and the tail. The
residue table itself is run only to compare. The 4096-point record takes 1.86 to
1.99 s of CPU in Icarus, 6,400 to 6,900 times less than the transistor stage would
take (scaled from the residue table's run by conversions).

Comparator offsets in the model are drawn at the specification's 20 mV sigma, more
than twice the comparator bench's worst measured sigma (8.36 mV at ff_hot), because
the model bench cannot rerun the comparator's 40 mismatch samples. C1/C2 mismatch
is drawn from the kit's cap_cmim area mismatch. Clock jitter is not modelled.

Correction logic
----------------

The correction logic was checked in Icarus against the model over 1487 codes, with
random inputs beyond full scale, 288 over-range inputs (which give 0 and 63), 211
bubbles forced on one stage or the flash, and two resets in the middle of the run.
No code differed from the one built from the decision nets, and no output bit was
unknown after reset. Through the stock OpenROAD flow on sg13g2_stdcell, with CLKD at
40 ns, a 5% derate and the slow and fast Liberty corners, the block routes with no
violation, with 13.83 ns of setup slack (slow corner) and 0.12 ns of hold slack
(fast corner).

Known limits
------------

- The 40 MS/s mode is tight at two corners: its residue at ss_hot has 0.33 mV to
  spare and its loop gain at ff_hot 0.66 dB. At the fast crossings with wcs passives
  its residue reaches 13.6 mV (crossing runs, outside CI). The model agrees with the
  transistors in that mode within 4.87 mV at ss_hot, against the 3 mV asked of the 25 MS/s model,
  and its SFDR at ss_cold and ss_hot is under 45 dB. No row holds either figure in
  the mode.
- The model's agreement with the transistors is closest to its limit at ss_cold
  (1.75 of 3 mV). The transistor residues scatter by about 2 mV with the history of
  the inputs, which no linear start state or tail term in the model follows.
- A few design targets of the plan, none of them a row, are missed: the drawn
  comparator decides in up to 0.79 ns at ss_cold (extracted, 40 samples) against
  0.5 ns, which its schematic misses too (0.73 ns), and the OTA's open-loop gain at
  ff_hot is 67.4 dB against 68 dB.
- Near Nyquist at ss_cold the input gates' on-resistance, which peaks at the common
  mode, delays the sampled input by 243 to 471 ps with the level. On 128 transistor
  conversions at 12.3 MHz this costs 1.2 to 1.5 dB of SNDR against an ideal quantiser
  of the same samples, and 0.7 dB at 1 MHz, where the model accounts for only 0.1 to
  0.2 dB (``make sine``, design notes, "Tracking near Nyquist").
- The clock generator and the ladder are simulated from their schematics with
  estimated wire loads. The MDAC core, the comparator, the bias and the stage logic
  are drawn and simulated extracted, and one stage is assembled from them. The drawn
  stage's own row (``residue_stage_drawn`` of ``signoff/mdac_stage.toml``) stays open
  until the clock generator and the ladder that drive its bench are drawn; with those
  two as schematics it gives 2.60 to 3.53 mV (worst at ff_hot, 1.5 ns), mostly an
  error proportional to K from the SP and SN lines' coupling to the opposite top
  plates, against 10 mV.
