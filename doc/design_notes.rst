Design notes
============

Each entry records a failure met while building ELDRA, its cause and the fix. Figures
name the run that gave them and say whether they come from the schematic, the
extracted core or the model.

Kit and simulator
-----------------

- **Wide single-finger devices.** A 36 um PMOS switch drawn as one finger measured
  29 kohm at 0.65 V (ss_cold), against 0.75 kohm for the same width in four fingers.
  The kit's models leave their fitted range for single fingers much wider than
  10 um. Every device wider than 4 um is split with ``ng``.
- **Figures named with the bench.** A deck that printed ``startup.time_us = ...``
  gave no figure, because the sign-off tool reads ``name = number`` and adds the
  bench name itself. Every deck and post script prints bare names.
- **Dead bias reported as a crash.** The first start-up bench quit when the bias did
  not start, which a planted fault cannot be caught by. The bench now reports a bias
  that never starts as unsettled over the whole run (7 us).
- **Maximum time step.** ngspice takes the print step as its largest internal step,
  so ``.tran 0.1n`` held the converter at 750 accepted points a period. The
  converter and residue decks use a 1 ns print step; the step is then set by the
  edges themselves.

Clocking and stage logic
------------------------

- **Late phase too close to the early one.** The delay gate alone gave 0.25 ns at tt
  between the early and late phases. A 15 fF cap_cmim on its output brings the gap
  to 0.30 ns at tt, 0.48 ns at ss_cold and 0.20 ns at ff_cold (scratch clock deck
  of clockgen and stage_logic).
- **Comparators firing before the top plates opened.** With the comparator clock
  buffered from the clock generator's inverted early phase, it rose 30 ps before the
  local early phase fell at tt. The comparator clock is now the inverted local early
  phase, one gate after it.

OTA
---

- **Miller-multiplied pair capacitance.** A plain two-stage OTA with the pair's
  drains on the high-gain node held the loop gain to 40.5 dB at tt with 62 dB of
  OTA gain, because the pair's gate-drain capacitance (26 fF) was multiplied onto the
  summing node. The first stage was changed to a folded cascode, whose fold nodes
  are low impedance.
- **NMOS-cascoded loads.** Less than 50 mV of headroom at ss_hot put the loads in
  triode (48 dB). Abandoned for the folded cascode.
- **First-stage common mode by a trim device.** The second-stage current moved by
  0.9 to 2.1 times across corners. It is now set by an NMOS bleed from the tail
  node, matched to the second-stage NMOS.
- **Phase margin at ss_hot.** 57.9 deg with a 0.8 kohm nulling resistor; 5.2 kohm
  and a retuned Cc give 65.7 deg (``ota_loop`` at ss_hot).
- **Reset with the clocks running.** With the outputs clamped to VCMO while the
  network amplified, the first stage railed and the second-stage imbalance pulled
  the VCMO tap and the output common mode to 0.16 V. RSTA now also shorts the
  first-stage outputs, and the CMFB sense and refresh capacitors are equal. At
  ss_cold VCMO still sags by about 60 mV during reset, and the output common mode
  settles about seven periods after release.
- **Memory of the previous residue.** The output reset cleared the OTA outputs in the
  sampling phase, but the first-stage outputs and the Miller capacitors kept their
  charge, so each amplification started from the previous residue. A transmission
  gate now shorts the first-stage outputs in every sampling phase. With only that
  change the ``residue`` bench (schematic, every measured input preceded by the
  opposite full-scale residue) went from 9.96 to 0.96 mV at ss_cold and from 4.4 to
  0.29 mV at tt.
- **Cascodes in triode at ff_hot.** An operating-point table of the OTA in
  ``ota_loop`` showed the NMOS fold cascodes with 34 mV across them at ff_hot and
  30 mV short of saturation at ss_hot. The first-stage output sits at the second
  stage's gate voltage, which falls at hot and fast corners (0.36 V at ff_hot), while
  the fold nodes rose to 0.33 V, set by a strongly inverted 1.1/6 um diode whose
  voltage grew with the bias current. The fold levels now come from replica devices
  at the cascodes' current density standing on rppd resistors (23 kohm below, 28 kohm
  above), so each fold node sits at the bias current times a resistance and follows
  the saturation voltage of the constant-gm mirrors. The sinks and their mirror
  references are twice as wide. Loop gain at ff_hot went from 36.5 to 53.5 dB, and
  every OTA device keeps at least 24 mV beyond its saturation voltage at all five
  corners.
- **Phase margin after the headroom fix.** A second stage narrowed to lift the
  first-stage output lost gm, and the margin fell to 54 deg at ff_hot. A Miller
  capacitor of 0.39 pF restored it but made the stage slew-limited: 13.2 mV at
  ss_cold, with the error in proportion to the output. The second stage now carries
  six times the bleed current through a 12 um device, its loads are eighteen units,
  and Cc is 0.32 pF. Margins are 68 to 82 deg on the schematic.
- **Loop-gain bench.** 1e9 H loop-break inductors caused "timestep too small" in the
  transient that follows the AC runs at ff_cold; the bench lowers them to 1 H first.
  A floating node had made the operating point fall back to a transient one, which
  the bench's servo check now catches.

Stage residue
-------------

- **Schematic before drawing.** The plan asked for at most 7 mV on the schematic
  at every corner and both non-overlaps before the core was drawn, to leave room for
  extraction. With the repaired OTA and the estimated wire loads still in place, the
  ``residue`` bench (one ``signoff sim`` of the five corners) gave, at 1.0 and 1.5 ns:
  tt 0.77 and 1.00 mV, ss_cold 3.17 and 4.41 mV, ss_hot 0.97 and 1.26 mV, ff_hot 0.79
  and 0.79 mV, ff_cold 0.84 and 0.89 mV. The extracted core gives 1.41 to 4.53 mV
  (README).

- **Residue with mismatch, attempt 2: met.** With the first-stage clear the
  deterministic error at tt fell from 4.4 to 1.0 mV, and the ten fixed-seed samples at
  tt and 1.5 ns (schematic) range from 1.1 to 5.7 mV. Neither a larger pair nor larger
  capacitors were needed. The same ten seeds at ss_cold, which no row asks for, reach
  9.1 mV.
- **Residue with mismatch, unmet (attempt 1 of 3).** In the clean-clone CI run the
  worst of ten fixed-seed samples at tt is 11.2 mV (sample 4), with sample 6 at
  10.7 mV and the rest from 4.3 to 9.4 mV, against 10 mV; without mismatch the
  stage reaches 4.4 mV at tt and 9.96 mV at ss_cold. The spread follows the OTA's
  input offset (0.81 mV sigma from 30 ``ota_loop`` samples), which the stage's
  1/beta of about 3 carries to the output. The first cut uses a 32 um2 input pair and
  192 um2 fold sinks. The levers left are offset storage in the OTA or larger C1 and
  C2; neither has been tried yet.

- **Residue with mismatch at ss_cold.** The locked ``residue_mismatch`` row now runs
  its ten seeds at ss_cold as well. On the netlist before the 40 MS/s mode (commit
  c2c6e6c with the new limits, ``signoff sim ... residue --corner ss_cold``) the tenth
  seed gave 10.73 mV there, with the zero-input errors of the ten seeds spread by
  2.64 mV sigma.
  The mode adds devices to the bias, which sits ahead of the stages in every deck, so
  every later device takes other mismatch draws from the same seeds. With the mode in
  place the ten seeds give 2.95 to 8.42 mV at ss_cold (``signoff sim ... residue
  --corner ss_cold``, extracted core), with a zero-input sigma of 2.08 mV. That is
  another sample of the same spread, not a lower offset, so the stage's offset
  remains the weak point of this row.
- **Where the stage's offset comes from.** A 1 mV gate step on each OTA device in the
  operating point of the ``ota_loop`` deck at ss_cold (schematic, unity feedback at DC)
  gives each device's share of the input offset. Weighted with the kit's threshold
  mismatch (2.2 mV um for PMOS, 3.9 mV um for NMOS, over the root of the area), each
  side carries 0.39 mV from the input pair, 0.37 mV from the fold sink (1.85 times the
  pair's weight, the ratio of their gm), 0.18 mV from the PMOS source of the fold and
  under 0.07 mV from each length mismatch. Both sides give 0.81 mV, against 0.94 mV
  from 40 mismatch samples of ``ota_loop`` (``signoff sim ... ota_loop --corner
  ss_cold --samples 40``, schematic core). The pair's gate is about 160 fF of the
  193 fF on each summing node, so the stage's 1/beta of about 3 carries the offset to
  the output, and a larger pair raises the 1/beta nearly as much as it lowers the
  offset.
- **Offset by sizing, four attempts, none kept.** Each was run as ``ota_loop`` and
  ``ota_loop40`` at the five corners on the schematic core. The baseline there is
  49.0 dB of loop gain at ff_hot in the 40 MS/s mode and a phase margin of 64.2 deg
  or more.

  .. list-table::
     :header-rows: 1

     * - Change
       - Input offset, predicted
       - What failed
     * - Pair twice as wide, fold sinks and PMOS sources twice as long
       - 0.46 mV
       - beta 0.27 against 0.34 at ss_cold, loop gain 43.4 dB at ff_hot (40 MS/s)
     * - Fold sinks and PMOS sources four times the area at the same W/L
       - 0.60 mV
       - phase margin 58.4 deg at ss_hot, loop gain 44.0 dB at ff_hot (40 MS/s)
     * - Fold sinks and PMOS sources twice as long
       - 0.63 mV
       - loop gain 46.0 dB and phase margin 59.0 deg at ff_hot (40 MS/s)
     * - Fold sinks and PMOS sources 2.25 times the area at the same W/L
       - 0.65 mV
       - loop gain 46.3 dB and phase margin 59.1 deg at ff_hot (40 MS/s)

  A longer sink needs more voltage than the fold node's 23 kohm times the bias
  current leaves it, and a larger one loads the fold node, so both cost the loop gain
  and phase margin that the 40 MS/s mode holds with 0.7 dB to spare. A pair of 128 by
  0.25 um (the same area, more gm) predicts 0.74 mV, too little to redraw the core for.
- **Offset storage, attempt 5, not kept.** An auxiliary PMOS pair (32/0.5 um, 10 uA a
  side) fed the fold nodes, and its gates followed the first-stage outputs through
  8 um NMOS switches in every sampling phase and held them through amplification.
  The first-stage clear had to go, because it shorts the very nodes the auxiliary
  loop senses, and the PMOS sources of the fold gave up the auxiliary current so that
  the bleed and the second stage kept theirs. With its gates at the first-stage outputs
  (about 0.53 V at ss_cold) the pair leaves its tail about 0.17 V, so the tail is a
  plain 20 uA mirror of IB. On the schematic core at ss_cold the
  ``residue`` bench gave a zero-input error of 46 to 48 mV at both non-overlaps. A
  probe of the first-stage outputs showed why: the output short of the sampling phase
  leaves the second stage a gain near one, which doubles the Miller capacitance on
  the first-stage outputs, and the auxiliary loop clears them with a time constant of
  about 8 ns against a 17 ns sampling phase. After a residue of 470 mV the first-stage
  outputs still differ by 27 mV when the gates are held. Clearing to 0.1 mV would take
  about five times the
  auxiliary gm. The loop gain also fell by 1.4 to 2.4 dB (``ota_loop``, with the held
  gates taking the first-stage outputs at DC), from the auxiliary drains on the fold
  nodes. A clear of the first-stage outputs and of the outputs in the
  non-overlap gaps, ahead of the auxiliary loop, is the next thing to try.
- **Larger capacitors, not tried.** Capacitors of 300 fF would cut the 1/beta by only
  11% and load the previous stage half as much again.
- **Where the row stood.** ``residue_mismatch`` held at ss_cold with the draws before
  the bias was drawn (8.42 mV worst of ten, extracted core), but its margin came from
  the draws, not from a lower offset.
- **Residue with mismatch after the bias was drawn.** The extracted bias has other
  devices than its schematic (XMN2 as eight fingers, dummies), so every later device
  takes other mismatch draws from the same seeds. In the clean-clone CI run of commit
  a157b7f, with Magic's extraction of the bias and stage logic, the ten seeds at
  ss_cold gave 4.47 to 10.45 mV at 1.5 ns, seed 4 the worst with a zero-input error
  of -3.77 mV, against 10 mV (``signoff sim signoff/eldra.toml residue --corner
  ss_cold`` gave the same). With their fingers merged, as every configuration now
  simulates them, the draws change again, and the same run gives 5.19 to 8.65 mV, with
  a zero-input sigma of 2.53 mV. Without mismatch the stage gives 4.48 mV there
  (4.26 mV unmerged, 4.23 mV before the bias was drawn). The row holds again, but only
  by the draws: the offset has had five recorded attempts (the four sizings and the
  offset storage above), and the clear ahead of an auxiliary loop is the attempt left.

40 MS/s mode
------------

The 25 MS/s bias leaves stage 1 at 40 MS/s with 13.8 mV at tt and 46.0 mV at ss_cold
(``residue40``, CI run of commit d50e01c, extracted core). The mode pin FAST raises
the OTA bias only. The figures in this section come from ``signoff sim`` runs of
``residue40`` and ``ota_loop40`` on the extracted core and comparators, with the rest
schematic, unless a run is named as schematic. ``residue40`` runs at 1.5 ns unless
both ends are given.

- **Attempt 1, every OTA current doubled by the bias.** A second mirror leg on each
  bias output, switched by FAST, doubled the OTA current at every corner. ss_cold met
  the residue (5.4 and 5.7 mV at 1.0 and 1.5 ns), and so did tt (4.7 and 4.0 mV) and
  ff_cold (4.6 and 5.7 mV), but ss_hot gave 15.9 mV and ff_hot 25.3 mV with large
  zero-input errors. ``ota_loop40`` showed why: the loop gain fell to 36.2 dB at
  ff_hot, and already at 1.5 times its operating point had the fold node at 0.38 V
  and the first-stage output at 0.47 V, so the NMOS cascodes were in triode. The fold level is the bias current times the 23 kohm
  replica resistor, so it doubles with the current. The phase margin fell to 54 deg at
  ff_hot and 58.6 deg at ff_cold, because the pair's gm rose twice as fast as the
  second stage's. Ratios of 1.4 to 1.7 did not help: ff_hot kept 50 dB of loop gain
  only up to 1.4 times (50.3 dB), and ss_cold missed at 1.6 times (12.2 mV).
- **Attempt 2, the cascode references held in the OTA.** With the two replica legs of
  the fold levels split so that FAST switched part of each off, the fold nodes kept
  their 25 MS/s levels at 1.8 times the current. On the schematic the loop gain at
  ff_hot came back only to 49.9 to 50.9 dB, because the gain of both stages falls with
  their current, and ss_cold got worse (17.4 mV) because its fold sinks and PMOS loads
  lost their saturation margin at the higher current (0.20 V across the PMOS loads at
  ss_cold). This would also have changed the
  drawn core, so it was dropped.
- **Attempt 3, the larger of two currents: met.** The constant-gm bias gives 6.3 uA at
  ss_cold and 13.3 uA at ff_hot, the opposite of what the settling needs. In FAST each
  output now carries the larger of that current and a Vgs/R current, one NMOS Vgs
  across an rppd resistor, which rises only from 13.1 to 17.9 uA over the same
  corners (``startup`` with FAST high). The OTA current rises 2.06 times at ss_cold,
  1.62 times at tt, 1.50 times at ss_hot, 1.68 times at ff_cold and 1.34 times at
  ff_hot, and the drawn core is unchanged. With 100 squares of rppd the residue was
  met everywhere (9.31 mV at ss_hot) but the loop gain at ff_hot was 49.7 dB; with
  104 squares the loop gain is 50.7 dB at ff_hot and 56.7 dB or more elsewhere, the
  phase margin 62.8 deg or more, and the residue at most 9.65 mV (ss_hot, 1.5 ns).
- **What bounds the mode.** ff_hot and ss_hot differ only in process and in the
  passives, and the rppd corners move the Vgs/R current the same way as the
  constant-gm current, so the ratio between the two corners cannot be set freely.
  Diodes and followers of 0.3, 0.5 and 0.13 um instead of 2 um widened the spread of
  the Vgs/R current between ss_hot and ff_hot from 1.26 to 1.27, 1.30 and 1.34 times,
  so they were not kept.
  More current at ss_hot costs loop gain at ff_hot, and the mode has 0.35 mV of
  residue and 0.66 dB of loop gain to spare at those two corners.
- **Buffer on FAST.** A kit buffer (sg13g2_buf_1) on the FAST input of the bias
  voided every ``ota_loop40`` run with "unknown subckt": the loop, DC and noise decks
  include the standard-cell library only when the core's own netlist needs it. FAST
  now drives the gates of its NMOS switches directly.
- **Mode switch.** FAST only gates the new current paths: with FAST low no current
  flows in the Vgs/R branch and the extra output legs are open, so the 25 MS/s mode
  keeps its bias. The start-up bench with FAST high settles in at most 0.109 us
  (ss_hot), and in 0.123 us with FAST low.

Comparator
----------

- **Kit NAND in the set-reset latch.** Its gate load depended on the held state, so a
  decision at 1 mV overdrive repeated the previous one. The StrongARM outputs now
  drive the grounded NMOS of a custom NAND latch.
- **Slow regeneration at ss_cold.** Minimum-length latch devices sit near threshold at
  1.08 V and -20 C (regeneration time constant about 110 ps). A Vt(L) sweep gave
  0.42 V at L = 0.25 um for NMOS at ss_cold against 0.54 V at 0.13 um, so the input
  and NMOS latch devices use 0.25 um. The PMOS latch stays at 0.13 um, because longer
  PMOS added more capacitance than their lower threshold was worth.
- **Memory through the drains.** Without the drain precharge the previous decision
  leaked into the next one by more than 1 mV, so the full precharge stays.
- **State-dependent load.** The set PMOS loaded the StrongARM outputs differently in
  the two held states and moved the threshold by 0.7 to 1.5 mV towards the opposite
  of the last decision. Balancing capacitors (1 um PMOS) leave +-0.3 mV.
- **Latch at mid-rail after the operating point.** It biased the ff_cold offset by
  1.9 mV. The bench starts every run with Q low by ``.ic``, because ``.nodeset`` did
  not hold.
- **Kickback onto the reference taps.** Each decision stepped a 1 pF tap by 12 mV,
  and eight comparators share a tap pair. Cross-coupled cancellation devices on each
  input bring the step to about 5 mV and the threshold shift to under 0.1 mV.
- **Decision time at the ss corners, unmet.** At 1 mV overdrive the decision takes
  0.78 ns at ss_cold and 0.70 ns at ss_hot (``comparator`` bench, 40 samples), against
  the 0.5 ns budget of the plan. The latch alone regenerates with about 60 ps; the
  set-reset latch and the ready gate add about 200 ps. Output buffers, an equaliser
  in place of the precharge, and other device sizes were tried and were slower. Ready
  gating keeps the late decision out of C1, so the cost is amplification time.

Layout of the MDAC core
-----------------------

- **Silent script failure.** KLayout's ``-r`` exits with 0 on ``SystemExit``, so a
  failed drawing left the previous GDS in place. The script raises its own exception,
  which exits with 1.
- **DRC.** The ntap1 PCell draws nBuLay, which failed NBL.a beside the buried layer
  that the deck derives from a narrow well, so the well ties are drawn by hand. Via
  pads under the minimum area (M1.d, M4.d) were enlarged, odd finger widths put via
  centres off the 5 nm grid until they were snapped, the two centred pins of a
  straight rppd shorted through their Metal2 drops until these were offset, ties at
  the row ends alone failed the latch-up rules (a tie is now placed at least every
  10 um), and spine pitches of 0.7 to 1.0 um failed where the axis crossing lands on
  spine vias, so the pitch is 0.6 um.
- **Bent resistor length.** The bent rhigh of the first-stage sense came out at
  303.5 um in LVS against 300 um. Each bend adds 2w + 0.18 um to the length that LVS
  compares but about 1.08(w - 0.04) + 0.18 um in the model, so the bends are limited
  and the leg length sits between the two.
- **Wiring capacitance and phase margin.** With the spines at the far edge the
  wiring reached 3.4 pF and the loop margin fell to 43.8 deg at tt. A spine corridor
  on the mirror axis, Metal2 drain and source straps, and spines alternating on
  Metal4 and Metal5 brought the wiring to 1.3 pF, most of the saving on D1P and D1N.
- **First-stage common-mode loop.** 74 fF of wiring on CMG against the 10 fF bypass
  capacitors made that loop peak near 3 MHz and the CMFB phase read above zero. The
  bleed device, the sense resistors and the bypass capacitors now sit at the axis.
  The loop bench also takes a phase that reads above zero back by one turn, so a
  wrapped reading cannot pass a margin row.
- **Asymmetric coupling onto the summing nodes.** The first drawn core gave 17.7 mV
  of residue error at ss_cold and 1.5 ns (4.4 mV on the schematic), 11.5 mV of it an
  offset. SE coupled 2.8 fF into XP and 0.9 fF into XN, and S 1.0 fF against
  0.1 fF, so the end of sampling left about 2 fC more on one top plate. The right
  half of every row is now the mirror image of the left, mirrored nets run on
  mirrored tracks, and the summing nodes run over a VSS shield between the plates of
  C1 and C2. The extracted core then gave 4.53 mV and a 0.05 mV offset.
- **Wiring on one capacitor only.** A symmetric core still gave 6.6 mV, because
  XP's wiring to B2P (up to 4.6 fF against 1.4 fF to B1P) added to C2 alone, a 1.6%
  ratio error. The XP spine now lies between the B1P and B2P spines.
- **Converter with the asymmetric core.** Before the mirroring, the whole converter
  at ss_cold read 63 codes and a 2 LSB error, with the output about one LSB high
  over most of the ramp (the four stages' offsets in the same direction). With the
  mirrored core the same corner gives 64 codes and 1 LSB.

Drawn comparator
----------------

- **Metal1 area at the smallest devices.** The first DRC run of the drawn comparator
  found 20 M1.d errors at the drain and source vias of the 0.3 um reset and clear
  devices, where the strip and the via pad together stay under 0.09 um2. The drawing
  routine now lengthens that pad on fingers under 0.45 um when asked, which only the
  comparator does, so the extracted core is unchanged.
- **Wiring on the latch nodes.** The first floor plan put the twisted pairs above the
  clock and the single nets, with the first track 1.5 um above the devices. Its
  extraction gave 34.3 fF of wiring on outp, 10.9 fF of it to outn, and the
  ``comparator`` bench (nominal, extracted) decided in 0.70 ns at tt and 1.26 ns at
  ss_cold, against 0.41 and 0.78 ns on the schematic with its wire-load estimates.
  Most of it was in the Metal2 drops of each device's drain and gate, which run side
  by side up to their tracks. The latch and drain nodes now take the tracks nearest
  the devices, the vias sit at the top of the strips, and the first track is 0.8 um
  above the devices. The extracted comparator then carries 20.7 fF on outp (4.2 fF to
  outn) and 159 fF of wiring in all, and decides in 0.67 ns at tt and 1.20 ns at
  ss_cold (same bench, nominal).
- **Results of the drawn comparator.** Its offset sigma over 40 samples is 6.43 mV at
  tt in the sign-off run of its own configuration, whose row is judged at tt alone.
  Runs of the same samples at the other corners (``signoff sim``, extracted) gave
  6.18 mV at ss_cold, 6.76 mV at ss_hot, 8.33 mV at ff_hot and 6.31 mV at ff_cold, and
  a worst decision of 1.26 ns at ss_cold. Without mismatch the offset at tt moved from
  -0.68 mV on the schematic to -2.25 mV extracted (``comparator`` bench, nominal), well
  inside the redundancy. The ``residue`` bench at tt gives 1.47 mV with the extracted
  comparator (nominal, extracted core and comparator).
- **Decision time and wiring at ss_cold.** On commit e3d3ee3 the extracted comparator
  decided in 1.171 to 1.240 ns at ss_cold over its 40 samples (``signoff sim
  signoff/comparator.toml comparator --corner ss_cold -j 2``), against 0.73 ns without
  mismatch on the schematic, whose devices carry the kit's pre-layout overlap and
  fringe terms. Without mismatch and extracted (the same command with ``--samples 0``,
  and ``--schematic`` for the schematic), Q rose 0.78 ns after CLK (0.56 ns on the
  schematic), QB fell 0.19 ns later (0.09 ns) and RDY rose 0.23 ns after that
  (0.08 ns), so the set-reset latch and the ready gate lost about as much as the
  StrongARM latch. Its outp carried 20.7 fF of wiring, Q 20.1 fF (6.9 fF of it to QB)
  and RDY 19.4 fF, out of 159 fF in all.
- **How much wiring 0.8 ns allows.** Hand runs of the deck that signoff wrote, at
  ss_cold without mismatch, with every wiring capacitor of the extracted netlist
  scaled by 0.5, 0.35, 0.25 and 0 gave 0.89, 0.80, 0.75 and 0.58 ns against 1.20 ns
  (signoff itself refuses a netlist with less than half of Magic's wiring). Removing
  the capacitors of one group of nets at a time saved 0.28 ns on outp and outn,
  0.23 ns on Q and QB, 0.13 ns on RDY, 0.07 ns on the drains and tail and 0.03 ns on
  CLK. A worst decision of 0.8 ns therefore needs about a quarter of that wiring.
- **Floor plans tried.** Layouts were compared at ss_cold without mismatch. Small
  differences were measured in hand runs with the offset search taken to 16 steps,
  because the bench's 10 steps leave the overdrive anywhere between 0.9 and 1.1 mV,
  which moved the decision by up to 10 ps from one layout to the next. The first floor
  plan gave 1.205 ns. Moving the set-reset and ready devices next to the latch gave
  1.21 to 1.22 ns in four orders, and no gain in four more on the compacted floor
  plan, because each order shortened one of outp, Q and RDY and lengthened another.
  Devices 0.5 um apart in place of 0.8 um narrowed the block from 64.06 to 58.48 um
  and left 1.20 ns. The PMOS row facing the latch NMOS row across one shared channel
  gave 1.31 ns, because the 13 tracks of that channel made the drops of both rows
  longer than the spines they replaced. A single track between the two tracks of each
  twisted pair gave 1.22 ns, because RDY, between Q and QB, took the coupling that
  they lost. What helped was shorter drops and spines, for 101 ps in all:

  * row and channel margins of 0.15 and 0.1 um in place of 0.5 and 0.3 um, with the
    devices 0.5 um apart: 54 ps (at 0.1 and 0.1 um the shortest rail drops fail M2.d)
  * one RDY spine, on the side of the clear devices, in place of two: 13 ps
  * Q and QB on the tracks next to outp and outn, below the drains: 9 ps
  * tracks that clear each other packed onto one height: 4 ps
  * a pitch of 1.0 um with the first track 0.6 um above the rail: 20 ps

- **Result of the compacted floor plan.** The block is now 58.48 by 30.90 um
  (1,807 um2) against 64.06 by 32.85 um (2,104 um2), with 143 fF of wiring in place
  of 159 fF (19.4 fF on outp, 16.9 fF on Q and 12.5 fF on RDY). The table gives the
  worst decision and the offset sigma of the 40 samples at each corner (``signoff sim
  signoff/comparator.toml comparator --corner CORNER -j 2``, extracted), on commits
  e3d3ee3 and a92838e and for the CMOS columns with their buses spread (below). Each
  extraction lists the devices in another order, so the same seeds give each device
  other mismatch values, and the sigma moves between layouts for that reason alone.
- **Decision time of the compacted floor plan.** The 0.8 ns aim was out of reach of
  that floor plan's wiring. Even half of the wiring would leave 0.89 ns without
  mismatch, and the compacted floor plan kept 90% of it, because most of it lay in the
  drops and spines between the devices and their tracks, which every terminal needed. Larger devices do not
  close the gap either. In the extracted netlist of commit e3d3ee3, with widths scaled
  and no wiring added for them, twice the set and stack devices gave 1.11 ns, twice
  the ready PMOS 1.15 ns, both with twice the balancing devices and 1.5 times the
  latch 0.97 ns, and the same with twice the latch and the tail 0.87 ns. The sizes
  were therefore kept, and the latch was redrawn as CMOS pairs with shared gates.

- **Latch and output logic as CMOS columns.** The latch, the set-reset latch and the
  ready gate are now drawn above the input row as columns, each an NMOS under an
  upside-down PMOS of the same gate, joined by one poly bridge across a 1.6 um gap,
  with their drains joined on Metal1 in that gap. The two latch columns stand either
  side of the axis, so the cross-coupling is one Metal3 bus per node 3 um long. Nets
  that leave a column ride six Metal3 buses over the gap, and the drain, clock and
  VSS connections drop on Metal2 into the input row's channel, at the x of a terminal
  of the same net so that no drop there is crossed. The device sizes are unchanged
  and the halved and dummy latch devices are gone. The block is 58.48 by 20.06 um
  (1,173 um2) and carries 86.9 fF of wiring, with 6.9 fF on outp, 6.6 fF on Q,
  7.0 fF on QB, 5.2 fF on RDY and 4.0 fF on clear. Hand runs at ss_cold without
  mismatch, with the offset search at 16 steps, gave 0.876 ns for a first draw with
  the buses 0.45 to 0.5 um apart and 0.795 ns with them 0.5 to 1.0 um apart, against
  1.104 ns for the compacted floor plan. Over the 40
  samples (``signoff sim signoff/comparator.toml comparator --corner CORNER -j 2``,
  extracted) it decides in 0.778 to 0.815 ns at ss_cold with an offset sigma of
  5.06 mV, and in 0.434 to 0.448 ns at tt with 5.12 mV. The worst at ss_cold is still
  15 ps above 0.8 ns. The largest coupling left is 2.1 fF between the QB and RDY
  buses.
- **Buses spread, RDY over the VDD rail.** At a decision QB falls while RDY rises, and
  Q rises while outp falls, so the coupling between each of those pairs counts about
  twice. RDY now rides over the VDD rail, 2.15 um above QB in place of 0.8 um, QB
  stands 0.95 um above outn in place of 0.75 um, and clear 1.5 um below Q in place
  of 1.0 um. The outline, the device sizes and the other buses are unchanged. The
  coupling from QB to RDY went from 2.12 to 0.88 fF, from Q to clear from 1.33 to
  0.80 fF and from outn to QB from 1.13 to 0.89 fF, and the block carries 85.9 fF of
  wiring. Hand runs at ss_cold without mismatch (16 steps) gave 0.769 ns against
  0.795 ns. Clear 2.0 um below Q and QB 1.25 um above outn gave 0.768 ns, no further
  gain. Q cannot move away from outp, which keeps 1.16 fF to it: 0.1 um lower its
  Metal2 drop comes within 0.21 um of its neighbour (M2.b), and 0.35 um lower it
  shorts Q to VSS. Over the 40 samples the block decides in 0.755 to 0.791 ns at
  ss_cold, which meets the 0.8 ns aim. The table gives every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst decision, e3d3ee3 (ns)
     - Worst decision, a92838e (ns)
     - Worst decision, buses spread (ns)
     - Offset sigma, e3d3ee3 (mV)
     - Offset sigma, a92838e (mV)
     - Offset sigma, buses spread (mV)
   * - tt
     - 0.673
     - 0.614
     - 0.431
     - 6.43
     - 5.60
     - 5.11
   * - ss_cold
     - 1.240
     - 1.126
     - 0.791
     - 6.18
     - 5.67
     - 5.07
   * - ss_hot
     - 1.141
     - 1.039
     - 0.728
     - 6.76
     - 5.78
     - 5.27
   * - ff_hot
     - 0.648
     - 0.599
     - 0.419
     - 8.33
     - 6.54
     - 6.34
   * - ff_cold
     - 0.432
     - 0.399
     - 0.281
     - 6.31
     - 5.64
     - 5.12

Core floor plan, compacted
--------------------------

The core is now drawn in facing pairs of rows that share one channel, with the
resistors laid along their rows, the NMOS ties joined on VSS rails and tracks sharing
a level where they clear each other. It went from 85,492 to 37,024 um2 and from 1,364
to 1,008 fF of wiring, and the phase margin of ``core_pm`` at ff_hot from 64.3 to
67.3 deg (``signoff run signoff/mdac_core.toml`` on commit 04ce856 and on this floor
plan, extracted layout).

- **Wiring floor.** The area reached its aim and the wiring did not. Magic counts the
  gate of every transistor and the body of every resistor as wiring, so the devices
  alone, with every wire stripped from a copy of the GDS, extract at 480 fF, and VBN
  keeps 133 fF to VSS under the fold sinks. A lone 100 um Metal3 wire extracts at
  6.5 fF, and one in a bus of 1 um pitch at 6.0 fF (10.6 fF at 0.6 um), so the wiring
  follows its length, and about 8 mm of wire outside VSS remains. Band order and row
  order, both tried on the extraction, gave a few percent each.
- **Summing node beside OUTP.** With the top-plate switches in the network row, the
  drops of the flip and reset switches crossed the XP track and put 0.59 fF between XP
  and OUTP, which adds to C2 alone. The residue error at ss_cold and 1.5 ns rose from
  4.53 to 5.76 mV (``signoff sim signoff/eldra.toml residue --samples 0``, extracted
  core). The switches now sit beside the capacitors, XP never leaves the channel of
  the input pair, and the same run gives 4.13 mV.
- **Corridor switches of facing rows.** Their drops met (M2.b), and the shorter half of
  a row left its corridor switches 21 um from a tie (LU.b). The switches of the upper
  row now stand further out, and the last tie of each half stands at the corridor's
  edge. The network's PMOS split switches were later moved beside the other switches,
  which narrowed the corridor from 31.6 to 24.4 um.

Converter run time
------------------

- **CPU time of the converter bench.** The whole converter holds about a thousand
  PSP devices, and ngspice spends about 12 us a device on each Newton iteration. With
  a 0.1 ns print step a 200 ns stretch took 232 s; a 1 ns print step cut the accepted
  points by 40 %. Looser tolerances (``reltol`` of 3e-3, trapezoidal integration)
  gained under 20 % and were not taken. The 16-conversion timing run at tt, with the
  0.1 ns print step and sharing the machine with other runs, had not finished after
  35 minutes of CPU time and was stopped, so the estimate came from the 200 ns
  profile instead. A whole converter run takes more than 40 minutes of CPU time at
  ss_cold (a run stopped at its 45-minute limit), well past the 30 minutes that the
  plan allows it. The bench limit is 105 minutes so that the rows are judged at all;
  the run time itself stays a miss of the plan's CPU budget.

- **Converter run time, now.** With ``xtrtol`` restored and KLU, a whole converter
  run with the extracted core took 19 minutes at ff_hot and 22 minutes at ss_cold,
  each on one core beside other runs, so the bench limit is 45 minutes.

- **Truncation tolerance of the converter.** These profiles are hand runs of the deck
  that ``signoff sim signoff/eldra.toml converter --corner tt`` wrote (extracted core),
  stopped early and ended with ``rusage``. On the first 1.5 us a run spent 90 % of its
  CPU time loading the PSP devices and took about 220 time points a period: about 35
  at the 1 ns maximum step between edges and the rest at 10 to 40 ps within 2 ns of
  each clock edge. A quarter of the points were rejected, all by truncation error,
  because a larger ``itl4`` gave exactly the same points. On the first 1 us, options
  that keep the tolerances changed little: ``maxord=3`` and ``itl4=40`` gave the same
  28976 iterations, a 2 ns maximum step saved 2.3 % and ``abstol=1e-10`` 1.7 % of them.
  ``xtrtol=14`` cut the iterations by 24 % (22069) and the CPU time by 29 %, so the
  bench now runs at twice the default. In whole runs (``signoff sim signoff/eldra.toml
  converter --corner tt`` and ``--corner ss_cold``, extracted core, one core each beside
  other runs) the 128 codes were the same, ``max_error_lsb`` stayed 1, and the power
  moved from 3.3125 to 3.3120 mW at tt and from 2.0587 to 2.0583 mW at ss_cold. The
  CPU time at ss_cold fell from 21 to 16 minutes, and at tt to 15 minutes. The 40 MS/s
  ramp shares the setting. With ``signoff sim signoff/eldra.toml converter40 --corner
  tt`` its 128 codes were the same, the power moved from 4.6568 to 4.6561 mW, and the
  CPU time fell from 20.1 to 15.3 minutes.
- **What sets the time step.** In a 50 ns window from 1.2 us at tt, with every node
  saved, we took on each step under 40 ps the node with the largest second difference
  of its voltage against its tolerance. It lay in the kit cells of the clock generator
  on 59 of the 182 such steps and in the stage logic's kit cells on 58, against 45 in
  the MDAC cores and their switch controls, 9 at the bench's sources, 8 in the flash
  and 3 in the stage comparators. The fast edges of the kit cells set the step, and the
  bench has no setting that slows them without changing the circuit.

Bench times
-----------

Read from two clean-clone CI runs on 8 cores with every configuration side by side:
commit ff362c0 (before) and commit d50e01c (after the shorter reset, the shorter
comparator bench, the model bench's side-by-side runs, the drawn comparator and the
compacted core). The check times come from each configuration's ``report.json``; the
runs and their minutes come from the start and end times of the run folders under
``build/signoff/NAME/spec``, so they are wall-clock minutes of one run each, not CPU
time, and a model run's minutes cover its three transistor runs at once.

.. list-table::
   :header-rows: 1

   * - Bench or check
     - Runs
     - Minutes, all runs, before
     - Longest run, before
     - Runs, after
     - Minutes, all runs, after
     - Longest run, after
   * - ``converter``
     - 5
     - 109.2
     - 23.1
     - 5
     - 91.5
     - 19.4
   * - ``residue`` (two non-overlaps at five corners, ten mismatch samples)
     - 20
     - 75.6
     - 4.8
     - 20
     - 55.7
     - 3.8
   * - ``residue40``
     - 5
     - 19.0
     - 4.0
     - 5
     - 14.8
     - 3.2
   * - ``model`` (three transistor runs, side by side after, the noise estimate and the model a corner)
     - 5
     - 32.2
     - 6.8
     - 5
     - 22.5
     - 4.7
   * - ``comparator`` of ``signoff/eldra.toml`` (40 samples at five corners)
     - 200
     - 37.2
     - 0.2
     - 200
     - 29.7
     - 0.3
   * - ``comparator`` of ``signoff/comparator.toml`` (40 samples at tt)
     - 
     - 
     - 
     - 40
     - 16.4
     - 0.8
   * - ``noise``
     - 5
     - 1.8
     - 0.4
     - 5
     - 5.5
     - 1.2
   * - ``flow``
     - 1
     - 0.8
     - 0.8
     - 1
     - 1.7
     - 1.7
   * - ``ota_loop``, ``startup``, ``noise_check``, ``logic``
     - 12
     - 0.7
     - 0.1
     - 12
     - 0.7
     - 0.1
   * - spec check of ``signoff/eldra.toml`` (report.json)
     - 
     - 36.7
     - 
     - 
     - 28.8
     - 
   * - faults of ``signoff/eldra.toml`` (report.json), the bias-mirror fault rerunning ``model`` at five corners
     - 
     - 19.1
     - 
     - 
     - 6.7
     - 
   * - every check of ``signoff/mdac_core.toml`` / ``signoff/comparator.toml`` (report.json)
     - 
     - 0.7 / none
     - 
     - 
     - 1.1 / 2.7
     - 
   * - whole CI run, clean clone
     - 
     - 56
     - 
     - 
     - 36
     - 

- **What set the time.** The converter and residue runs started first and ended
  after 19 minutes; the comparator samples and the model runs started only then, so
  the spec check waited on them. The faults check took 6.7 minutes against 19.1,
  most of it the bias-mirror fault's five model runs. The noise and flow runs took
  longer than before, because they ran beside the model bench's three ngspice runs a
  corner.

- **Co-simulation cost.** With any XSPICE device in the circuit, ngspice lowers the
  transient truncation tolerance ``trtol`` from 7 to 1 for the whole circuit, and an
  ``.options trtol`` line does not undo it. That, not the event traffic, doubled the
  converter's CPU time (636 s against 346 s on the first 1.8 us at tt). With the
  resized OTA the converter deck even stopped at 63 ns with "timestep too small", and
  the analog deck alone failed the same way at ``trtol=1``. ``set xtrtol=7`` before
  ``run`` restores the tolerance. The correction outputs are now left as event nodes,
  written with ``eprvcd`` and read from the VCD, and the co-simulation delay is 4 ns,
  so that Icarus never forces an analog step back. On the first 1.8 us at tt the
  logic now adds 1.8% (296.3 s against 291.1 s of CPU, KLU, side by side).
- **KLU.** ``.options klu`` in the transient decks cut CPU time by 11.7% on the whole
  converter run at tt (1111.9 s against 1259.7 s), 8.8% on ``residue`` and 5.3% on
  ``residue40``, with the same figures. It is kept out of the global options, because
  it breaks ``.noise``.
- **Operating point at ss_cold.** The converter and residue benches failed their
  operating point at ss_cold: gmin stepping, source stepping and the transient
  operating point all failed, with the reference nodes at NaN, and a longer
  pseudo-transient (``optran``) failed the same way. The switched-capacitor nodes
  have no DC path while both phases are low. Both benches now power up from zero
  (``uic``), which converged at ss_cold.
- **Power-up before the judged conversions.** Every transistor bench held RST_N low
  for 1 us and judged conversions from 1.4 us on, which was half of each residue run
  and more than half of the model bench's three stage runs. RST_N now rises at 0.2 us,
  past the bias start-up (0.11 us at worst in ``startup``), and the benches judge from
  0.6 us, ten periods after the release. At ss_cold (``signoff sim signoff/eldra.toml
  residue --corner ss_cold --samples 0``, extracted core) the 34 residue errors of
  both timings differ by at most 0.7 uV at a 1.0 ns non-overlap and 4.9 uV at 1.5 ns,
  so the CMFB has settled by 0.6 us. A run took 2.4 to 2.5 minutes against 3.5 to 3.6
  minutes, side by side on one machine. The interface still asks for 1 us of reset;
  the benches test the shorter, harder case.
- **Print step.** A coarser print step does not shorten the residue run: with
  ``.tran 2n`` and ``.tran 5n`` the ss_cold run at 1.5 ns took 164 s and 170 s of CPU
  against about 150 s with ``.tran 1n``, because the clock edges and the settling set
  the time step, not the print step. The print step stays at 1 ns.
- **Comparator bench.** The decision-time run covered three clock cycles, the first
  only to set Q low, which the initial condition already does. It now flips Q up in
  the first cycle and back in the second (44 ns in place of 84 ns). A run at tt took
  9.6 s of CPU against 12.8 s, with the same offset (-0.684 mV). Search trials of
  3 ns in place of 4 ns saved another 1.4 s and gave the same offsets on four ss_cold
  samples, but were not kept: the drawn comparator decides in up to 1.26 ns at
  ss_cold, which leaves too little room for a trial near the threshold. The decision time at tt reads 0.422 ns against 0.414 ns, because the
  upward flip now starts from the operating point, not from a decision; the downward
  flip is unchanged.
- **Model bench.** The three stage runs of the model bench (long period, settling,
  residue table) are independent and now run side by side, one ngspice thread each,
  while the OTA, loop, switch and noise runs go on in the bench itself. Each run's
  CPU time is read from its own process, so the time ratio is unchanged. At tt the
  bench took 2.4 minutes of wall time (302 s of CPU) against about 6 minutes, with
  the same figures. This matters most for the planted bias-mirror fault, which reruns
  the bench at five corners on a share of the cores after every other check.

The clean-clone CI run of commit eaf57b2, with the 40 MS/s mode, took 62 minutes:
55.1 minutes of spec check and 6.9 of faults for ``signoff/eldra.toml``. Its runs,
read the same way (wall minutes of all runs, longest run):

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes, all runs
     - Longest run
   * - ``converter``
     - 5
     - 107.5
     - 22.8
   * - ``converter40``
     - 1
     - 18.7
     - 18.7
   * - ``residue`` (ten samples each at tt and ss_cold)
     - 30
     - 97.1
     - 3.8
   * - ``residue40`` (two non-overlaps)
     - 10
     - 31.8
     - 3.5
   * - ``comparator``
     - 200
     - 30.0
     - 0.3
   * - ``model`` / ``model40``
     - 5 / 5
     - 27.8 / 20.7
     - 5.8 / 4.8
   * - ``noise``
     - 5
     - 6.3
     - 1.4
   * - ``ota_loop`` / ``ota_loop40``, ``startup``, ``flow``, ``logic``
     - 22
     - 3.1
     - 1.6

The converter at 40 MS/s was then a stretch row, and a row's runs are queued behind
the locked rows', so it started 36 minutes into the run and ended the spec check at
55 minutes. ``make check`` now starts it at once beside the sign-off runs, with no row,
and the clean-clone CI run of commit e39ed8f took 48 minutes (39.8 minutes of spec
check and 7.6 of faults for ``signoff/eldra.toml``), with every row's values as before.

- **Comparator offset search.** The ten bisection trials of +-100 mV spent most of
  their work far from the threshold, because the offsets lie within a few millivolts.
  The search now tries zero, then 3.125, 6.25, 12.5, 25 and 50 mV on the threshold's side
  until one lands past it, and halves the bracket from there. It tries only points of
  the old bisection and stops at the same cell of 0.195 mV, so the offset is the same
  whenever the decision is monotonic in the input. With ``signoff sim
  signoff/eldra.toml comparator --corner tt,ss_cold --samples 12 -j 1`` (extracted
  comparator) all 24 offsets and decision times were identical to the old search's,
  for offsets from -13.96 to 4.20 mV. The 24 runs took 171 trials against 240, and
  230 s against 277 s of wall time on one core beside other runs.
- **Truncation tolerance of the residue bench.** ``.options trtol=14`` in
  ``benches/residue.sp`` was tried and not kept. With ``signoff sim signoff/eldra.toml
  residue --corner tt,ss_cold --samples 0`` the residue errors moved by up to 133 uV
  at tt and 97 uV at ss_cold, more than the 50 uV we allow, and the four runs took 134
  to 182 s of CPU against 157 to 176 s, which is no clear gain.
- **Run order.** signoff queues a configuration's runs in the order of its rows, the
  locked rows first, and ``minutes`` is a time-out only, so the order of the
  ``[[bench]]`` entries and their ``minutes`` keys in ``signoff/eldra.toml`` do not
  change the packing. The locked order already starts the five converter runs first,
  and ``make check`` starts the 40 MS/s ramp at once. The 40 MS/s model runs, whose rows
  are this configuration's own, come last and end the spec check.
- **Estimate of the CI time.** We counted the spec check with every run queued as
  signoff queues it, 8 workers for each configuration, and every thread sharing the 8
  cores (a model run as two threads for its 5 minutes of CPU). With the CPU minutes a
  run before (21 for the converter at tt, 22 at the other corners, 19 for the 40 MS/s
  ramp, 9 s for a comparator run) the count gives 40.1 minutes for 344 core-minutes,
  against the 39.8 minutes measured at commit e39ed8f. With the faster converter and
  comparator runs (15.5, 16.5 and 15.3 minutes, 7.5 s) it gives 35.3 minutes for 305
  core-minutes. With the faults' 7.6 minutes the whole CI run would take about 44
  minutes, still above 40.
- **Faults check.** signoff gives each of the three faults an equal share of the cores,
  two here, so the bias-mirror fault runs its five model runs in three waves after the
  spec check, and the longest of each model run's three transistor runs, the residue
  table, sets each wave.
- **Residue table in two halves, not kept.** Splitting the model bench's residue table
  into two runs side by side, the second starting one level early so that each judged
  level follows the same level, gave the same SNDR and SFDR at tt and ss_cold but moved
  the table's transistor residues. The last level of the first half read 57 uV (tt) and
  99 uV (ss_cold) off, because the input no longer stepped to the next level while it
  was amplified, and the first levels of the second half read up to 66 uV off at
  ss_cold, because they came 0.64 us after the power-up instead of 1.3 us.
  ``model_agreement`` moved from 1.746 to 1.753 mV at ss_cold (``signoff sim
  signoff/eldra.toml model --corner tt,ss_cold``, each way).
- **Residue judged from 0.4 us, not kept.** With the levels and the judged window moved
  0.2 us earlier (``signoff sim ... residue --at tstart=0.4u``, 1.5 ns), the worst error
  at tt moved by 0.5 uV but at ss_cold by 62 uV, because the power-up has not settled
  there five periods after the reset release.
- **Coarser comparator time steps, not kept.** Trials at a 50 ps and the decision run at
  a 20 ps print step took 40 s in place of 72 s for 16 samples at tt and ss_cold
  (``signoff sim signoff/eldra.toml comparator --samples 8``, the earlier layout), but
  moved two offsets by one and two cells of the search and the worst decision at
  ss_cold from 1.227 to 1.276 ns.

The clean-clone CI runs of commits a85350d and 5051e2b (which only starts the tests
and the switch sweep beside the sign-off runs) took 40.3 and 48.8 minutes, with
identical values in ``values.csv``. Their spec checks took 33.0 and 41.9 minutes and
their faults 6.9 and 6.7 minutes. The CPU column is the ngspice and Icarus time of
each bench's processes, sampled every 3 s, so runs of a few seconds are undercounted;
the wall columns come from the run folders. The same runs took about a quarter more
CPU in the second CI run, on the same machine with none of our other runs beside it, so the
machine's own speed moved the CI time by 8 minutes.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU minutes, a85350d / 5051e2b
     - Wall minutes, all runs
     - Longest run
   * - ``converter``
     - 5
     - 60.0 / 72.3
     - 74.0 / 87.1
     - 15.7 / 18.3
   * - ``residue`` (ten samples each at tt and ss_cold)
     - 30
     - 68.1 / 88.7
     - 76.1 / 97.6
     - 3.4 / 3.7
   * - ``residue40``
     - 10
     - 24.0 / 33.9
     - 24.4 / 34.2
     - 2.8 / 3.9
   * - ``model``
     - 5
     - 25.1 / 32.6
     - 27.1 / 35.6
     - 5.7 / 7.6
   * - ``model40``
     - 5
     - 26.3 / 33.7
     - 18.8 / 24.3
     - 4.3 / 5.8
   * - ``comparator`` of ``signoff/eldra.toml``
     - 200
     - 18.2 / 24.4
     - 23.2 / 30.0
     - 0.3 / 0.3
   * - ``comparator`` of ``signoff/comparator.toml``
     - 40
     - 4.7 / 4.6
     - 11.9 / 12.0
     - 0.5 / 0.6
   * - ``converter40`` (``make check``)
     - 1
     - 12.4 / 15.1
     - 15.4 / 18.2
     - 15.4 / 18.2
   * - ``model`` of the bias-mirror fault
     - 5
     - 22.2 / 20.7
     - 11.2 / 9.5
     - 2.5 / 2.3
   * - ``noise``
     - 5
     - 0.6 / 0.8
     - 6.0 / 7.4
     - 1.5 / 1.9
   * - ``flow``, ``ota_loop``, ``ota_loop40``, ``startup``, ``logic``, ``core_loop``
     - 22
     - 1.2 / 1.6
     - 4.5 / 5.2
     - 1.5 / 1.8

Tracking near Nyquist
---------------------

The model bench gave 36.77 dB at ss_cold on its 4096-point record near 12.4 MHz, yet
the whole converter on transistors lost more against an ideal quantiser near Nyquist
than at low frequency. We added a sine bench (``sine`` in ``signoff/eldra.toml``, no
row, ``make sine CORNER=... BIN=...``). It runs 128 conversions of a coherent
-0.5 dBFS sine through the whole converter with the extracted core and comparator, at
bin 63 (12.3 MHz) or bin 5 (0.98 MHz), and compares the codes with an ideal 6-bit
quantiser of the differential input at the pins at each fall of stage 1's early phase.
It also fits stage 1's residue, read where stage 2 samples it, with a gain, one
reference step for each decision and one delay, and prints the rms of what is left.
A sine loses nothing to those terms, so that figure is the error that moves with the
signal. The runs below are ``signoff sim signoff/eldra.toml sine --corner C --at bin=B``
(extracted core and comparator, nominal).

.. list-table::
   :header-rows: 1

   * - Corner, bin
     - SNDR (dB)
     - Ideal quantiser (dB)
     - Loss (dB)
     - Loss, aligned (dB)
     - Stage-1 residue error (mV rms)
     - Delay (ps)
   * - ss_cold, 63
     - 35.89
     - 37.14
     - 1.25
     - 1.46
     - 3.69
     - 474
   * - ss_cold, 5
     - 36.68
     - 37.37
     - 0.70
     - 0.67
     - 0.53
     - 456
   * - tt, 63
     - 37.23
     - 37.25
     - 0.01
     - 0.11
     - 1.13
     - 276
   * - tt, 5
     - 37.14
     - 37.28
     - 0.14
     - 0.20
     - 0.73
     - 177

On 128 points an ideal quantiser's SNDR moves between 37.00 and 37.48 dB with the
phase of the samples, and stage 1 samples in effect 0.2 to 0.5 ns before the early
phase falls. The aligned loss therefore takes the quantiser at the instants shifted by
the fitted delay. Even so a single short run carries about 0.2 dB of scatter, as tt
shows with a larger loss at 1 MHz than near Nyquist. These runs took the converter's
truncation tolerance at 7. At the ramp's 14 (``make sine``, ss_cold, bin 63, the
earlier comparator layout) the same record gives 35.89 dB against an ideal 37.07 dB, an
aligned loss of 1.46 dB, 3.64 mV of residue error and a delay of 480 ps.

- **Cause.** The input transmission gates of stage 1. At ss_cold and 1.08 V both
  devices sit near threshold at the 0.6 V common mode, so the on-resistance peaks
  there (989 ohm) and falls to 166 and 367 ohm at 0.35 and 0.85 V (``switch_ron`` at
  ss_cold). It charges the sampling capacitor together with about 90 fF of switch
  junctions and wiring at the bottom plate. The sampled charge therefore lags the input by 471 ps at zero and
  243 ps at +-0.5 V differential at ss_cold, against a spread of 9 ps at tt. The
  delay times the slope (up to 36 mV/ns at 12.3 MHz) is an error that is even in the
  level and grows with frequency, mostly a third harmonic. These delays come from a
  small-signal run of the extracted core in its sampling phase (the model bench's
  tracking deck, ``signoff sim signoff/eldra.toml model --corner ss_cold``, printed as
  ``track_spread_ps``).
- **Evidence.** Subtracting that delay table times the slope from the 12.3 MHz errors
  at ss_cold takes them from 3.69 to 1.03 mV rms, and a free scale on the table fits
  0.94 (per-sample errors of the bin 63 run above against the ss_cold table). Referred
  to the input, 1.85 mV rms added to 4.51 mV of quantisation costs 0.7 dB, which is
  the part of the loss that grows with frequency.
- **Ruled out.** The last reference switch closes at most 1.56 ns after PHI2 at
  ss_cold, at 12.3 MHz and at 1 MHz alike (``amplify_start_max_ns``), so the
  comparators' decision time does not eat into the 17.7 ns window, and the residue
  errors do not follow it. A comparator that decides on a slightly earlier input only
  picks another reference step, which the fit holds and the next stages absorb. The
  reference reads 0.49906 V in both ss_cold runs. Stages 2 to 4 were not examined
  further, because stage 1's tracking error alone accounts for the frequency-dependent
  loss.
- **Model.** The model took the on-resistance of one side at 11 DC levels, fitted a
  parabola, which misses the peak at the common mode, and multiplied it by the
  capacitor alone (220 fF) and 100 ohm of source. That gave 194 ps at zero and 60 ps
  at +-0.5 V, about half the spread. The model bench now runs the small-signal deck at
  21 differential levels, and the stage model takes the delay at the sampled level
  from that table. At ss_cold SNDR went from 36.77 to 36.29 dB and SFDR from 50.65 to
  45.53 dB, with ``model_agreement`` at 1.74 mV before and after. At tt SNDR went
  from 37.19 to 37.17 dB and SFDR from 52.08 to 52.00 dB, with ``model_agreement``
  at 1.02 mV. The other corners read 37.02, 37.14 and 37.15 dB of SNDR and 51.6,
  51.6 and 52.0 dB of SFDR at ss_hot, ff_hot and ff_cold, whose tables spread by 99,
  18 and 7 ps, with the agreement as in the datasheet. In the 40 MS/s mode at ss_cold
  (``model40``) SNDR fell from 36.37 to 35.23 dB and SFDR from 43.8 to 40.1 dB near
  19.8 MHz, against the stretch row's 34.5 dB.
- **Model against transistors.** The model bench also runs the sine bench's own two
  records on its nominal parameters, which have no mismatch or noise, as the
  transistor runs have none. Aligned losses at bins 63 and 5, model before, model
  after and transistors: 0.44 and 0.04, 0.73 and 0.15, 1.46 and 0.67 dB at ss_cold,
  0.06 and 0.05, 0.00 and 0.04, 0.11 and 0.20 dB at tt (``short_aligned_loss_bin63_db``
  and ``short_aligned_loss_bin5_db`` of the model bench, the old model's figures from
  its own parameters at that corner on the same records). The growth with frequency at
  ss_cold is now 0.57 dB in the model against 0.79 dB on the transistors (0.40 dB
  before). The 0.67 dB at 1 MHz is not stage 1's, whose error there is 0.28 mV rms
  referred to the input against its ideal transfer, and is still open.
- **Circuit.** The SFDR row is now met by 0.5 dB at ss_cold. Doubling the four input
  devices of each side (NMOS to w=32u ng=8, PMOS to w=48u ng=12 in the MDAC network)
  halves the resistance and adds junction capacitance, and takes the spread at
  ss_cold to 134 ps (the tracking deck on a copy of the extracted core with those
  devices widened). The ss_cold model with that table gives 36.67 dB SNDR and 49.4 dB
  SFDR on its 4096-point record, and with a flat 471 ps, close to what a
  bootstrapped switch would give, 36.94 and 51.3 dB. The change would load the late phase's buffers
  twice as much, and the drawn core must follow it, so it was not made here.

Model and its extraction
------------------------

Figures here are from ``signoff sim signoff/eldra.toml model`` at one corner, with
the extracted core, unless another run is named.

- **Inputs as sampled.** The first model read its inputs as the source levels and
  agreed with the transistors within 2.16 mV at tt. The transistor stage samples
  0.17% to 0.22% more than the source level (500.87 mV for a 500 mV level at tt),
  which doubles into the residue. The model is now given the differential input
  measured at the stage's pins at its sampling instant, on the extraction runs and on
  the residue table alike.
- **Settling slower than the loop.** The two poles taken from the loop bench's
  crossover and margin (159 MHz and a damping of 0.93 at tt) decay with a 1.1 ns time
  constant, but the transistor stage was still 187 mV from its final value 5 ns after
  PHI2 rose, in a run at a 120 ns period. A tail fitted to that long-period run did
  not carry over to 40 ns either, and the model missed the ss_cold table by 3.83 mV. The tail is now fitted
  on a 40 ns run of its own, on 16 levels that are not on the residue table, with
  the slew rate taken as the largest slope of the long-period run.
- **Overfitted start state.** With the start state also fitted on the 40 ns run, the
  fit at ff_hot chose 80% of the last residue at the end of its range, matched its
  own run within 0.95 mV, and missed the residue table by 5.04 mV. The start state is
  now measured: the share of the last residue left on the output 1 ns before PHI2
  rises, which is 0.02% to 0.8% because the output is shorted while sampling.
- **Read edge.** The output moves by about 0.25% of the residue while the next
  stage's top-plate switch opens, before its gate reaches half the supply. Model and
  transistors both read at that half-supply point, and the injection terms, fitted on
  the long-period run's reads, carry the move.
- **First conversion off the clock.** The long-period run first started its inputs
  at 1.4 us, which is no multiple of 120 ns, so the first sample already saw the
  second level. Each run now starts its levels at the first period boundary after
  1.4 us.
- **Decisions at the thresholds.** At ff_hot and ff_cold the transistor comparators
  decide +1 and -1 at +-124 mV, where the model's comparators, which have no offset
  in the residue comparison, decide 0. The model now holds the transistors'
  decisions on the residue table and prints how many differ (2 of 34 at those two
  corners).
- **Missing codes stopped the bench.** Under the planted bias fault the ramp left
  code 1 empty, and the code-density measure, which then required ten samples in
  every code, stopped the bench, so the fault would have counted as a crash. It now
  requires ten samples a code on average, and an empty code is a DNL of -1.
- **Textbook SNDR.** An ideal 6-bit quantiser gives 37.18 dB on the 4096-point record
  at bin 2029 and -0.5 dBFS, 0.2 dB under 6.02 N + 1.76 - 0.5. The model with ideal
  stages gives the same, and the test of the FFT holds 37.4 dB within 0.3 dB.
- **Simulator tolerance.** A scratch copy of the ss_cold residue table at
  ``reltol=1e-4`` (the sign-off runs use the default 1e-3) moved the sampled input by
  0.6 mV and one decision at -126 mV, and gave a worst residue error of 4.38 mV
  against 4.53 mV. The scatter of about 2 mV between the residues of similar inputs
  stayed, so it is not a tolerance effect. Both the residue row and the model's own
  transistor runs keep the default tolerance.
- **Script name.** The model bench's script was first ``benches/model.py``, which
  Python imported in place of the ``model`` package. It is ``benches/model_bench.py``.

Noise estimate
--------------

- **kT/C reference.** The switched-RC check compares with kT/C of the whole sampling
  node, 225.8 fF at tt, because the switch's overlap and junctions add 25 fF to the
  cap_cmim. Against the cap_cmim alone it would read 5.2%. The estimator gives
  136.4 uV against 135.5 uV.
- **Above the budget.** The plan's budget was 0.3 mV rms; the estimate is 0.36 to
  0.46 mV. The stage-1 sampling phase holds kT(C1 + C2 + Cx), 1.26 times kT/C in rms,
  because the top plate carries about 118 fF of pair gates, switch and wiring. In
  amplification the input pair carries only a third of the first stage's noise
  current; the fold sinks and the PMOS sources carry about as much each. The limit
  of 1 mV still has more than 2:1 margin.

Correction logic and measurement code
-------------------------------------

- **DVALID after a release.** The logic bench found that DVALID rises with a sample
  that stage 1 took while RST_N was still low whenever RST_N rises between a fall of
  PHI1 and the next rise of CLKD, about half of each period. The bench takes the
  first code captured after the release as valid and prints the case
  (``valid_before_release``). The RTL is unchanged, because the CMFB needs ten
  periods after the release anyway; the datasheet tells the receiver to discard the
  first ten codes.

- **Time reversal in the co-simulation.** The first whole-converter runs printed
  "Error: time reversal in Icarus Shim VPI" about twelve times, always about 0.96 ns
  into a period, where ngspice had rejected an analog step after Icarus had advanced
  (steps back of 5 to 8 ps). The sign-off tool voids a run with any error line, so
  the converter rows were not judged even though the run itself was sound (at ss_hot
  the post script read 64 codes and 1 LSB from it). The Icarus tick was raised from
  1 ps to 1 ns, the shim's threshold for reporting a step back; the logic has no
  delays, and the decisions settle 20 ns ahead of their capture edges.

- **Test expectation.** The co-simulation test first expected code 22 for digits
  (0, 2, 0, 2) and one flash bit, which is 21. The expectation was wrong, not the RTL.
- **Edge the tests could not see.** The synthetic DOUT first changed 1 ns after the
  clock edge, so a script that read at the rising edge would still have passed. The
  change was moved to 3 ns after the edge.
- **Spurious fall in a test wave.** Removing one sampling fall from a synthetic wave
  left a slow extra fall that the script counted. The held-high stretch was extended
  to the next rising edge.

Drawn stage logic
-----------------

- **Short port stubs.** The first drawing failed M4.d (Metal4 area at least
  0.144 um²) on two port stubs, RDYL and S_B, whose tracks lay on the level next to
  the cell's edge. A 0.3 um stub from there to the edge covers only 0.13 um². Every
  stub is now at least 0.5 um long and runs on past its via where the track is that
  close to the edge.
- **Via spots on the kit pins.** A via1 pad is placed on the largest LEF rectangle of
  a pin that holds it. On sg13g2_nand3_1 that puts the Y via in line with the drop
  from A, and on sg13g2_and3_1 it puts the A via within 0.16 um of the drop from B,
  under the Metal2 spacing. Both are given their x by hand (0.92 and 0.6 um in the
  cell).
- **EN on a row-long track.** With the switch decoders at the ends of the row and the
  buffers between them, EN from the sg13g2_and3_1 carried 9.7 fF of extracted wiring.
  The decoders now stand in the middle and the large buffers at the ends, mirrored on
  the right so that S and S_B see wires of about one length, and EN carries 7.4 fF.
  Note that the kit cells tie the substrate and the well under their own rails, so the
  row has no tap cells.

Drawn bias
----------

- **Narrow-width shift in the beta multiplier.** The first drawn bias halved XMN1 and
  the output mirrors into 2 um fingers for the common-centroid row, while XMN2 kept
  its four fingers of 4 um. The extracted startup bench then gave 10.9 uA and
  VCMI = 0.318 V at tt against 9.8 uA and 0.284 V on the schematic (7.5 uA against
  6.3 uA at ss_cold). A schematic run with only XMN1 split into two 2 um devices gave
  the same shift, so the ratio K = 4 no longer held between fingers of different
  width. XMN2 is now drawn as eight fingers of 2 um and XMNS as two halves beside
  XMN1, and the extracted bias gives 9.78 uA and 0.283 V at tt, within 1 % of the
  schematic at all five corners.
- **Resistor legs.** The folding routine limits XRF and XRC to two legs, because each
  bend adds about 1 um more to the length that LVS compares than to the length that
  the kit model sees. Their legs are 51 and 59 um long, so the resistors stand in a
  column beside the rows rather than in a band of their own. The dummies are an
  unfolded copy of XRS at one side and a copy of XRC at the other, with both ends on
  VSS, and LVS drops them as shorted devices.

Drawn stage
-----------

The stage places the drawn core on top, the two comparators and the stage logic in
one row under it, and brings every port to the bottom edge on Metal4. The low
comparator is the mirror image of the high one, and the logic stands on the axis, so
the comparator inputs, the threshold lines, the comparator clock and the switch drives
are mirror images about the core's axis. Columns leave the core on Metal4 where no
other Metal4 or MIM lies between a port's Metal3 track and the core's bottom edge, and
Metal3 tracks under the core carry each net to the logic, the comparators or the gap
beside the logic through which the stage ports pass the row.

- **Core tracks too short for a column.** SP and SN end on tracks of 1.3 um between
  two drops, and SP_B and SN_B on tracks whose free spots lie within 0.4 um of the
  core's own Via3. The stage lengthens those four tracks on their own height, up to
  4 um and clear of every other Metal3, to the first spot with a free column.
- **First DRC of the stage.** Tracks of a net whose column and pin share an x came out
  shorter than the Metal3 area rule (M3.d); they are now at least 0.8 um long. The
  supply straps ended under the outer cuts of their 2 um columns (V3.c1), and a 2 um
  column came within 0.21 um of a core Metal4 line, under the 0.24 um that a wide line
  needs (M4.e). Three Via3 cuts fell on the core's own cuts and merged into oversized
  ones (V3.a, V3.b), so a column now also keeps 0.41 um from any cut of the core.
- **Stage wiring against the leaves alone.** The residue bench with two stages
  extracted whole (``signoff run signoff/mdac_stage.toml``, nominal, clock generator
  and ladder as schematics) gives 2.60 to 3.53 mV over five corners and both
  non-overlaps, against 0.76 to 4.26 mV with the leaves extracted apart and no wiring
  between them (``signoff sim signoff/eldra.toml residue --samples 0``). Most of the
  difference is an error proportional to K, which the correction does not absorb: in
  the stage's extraction (``make extract``) the SP drive line couples 0.378 fF to the
  N top plate and 0.055 fF to the P plate, and SN the mirror image, so the 1.2 V edge
  of the reference switch that closes puts about 0.45 fC on the opposite plate, about
  2.3 mV at the output over the 200 fF feedback capacitor. At ss_cold the drawn stage
  reads 2.81 mV against 4.26 mV. The stage-level wiring is about 348 fF
  (1,597 fF for the whole stage less the blocks' own).

Drawn blocks in the converter runs
----------------------------------

- **Time step too small at ss_hot.** With the drawn bias and stage logic in every deck,
  the clean-clone CI run of commit a157b7f lost its ``converter`` run at ss_hot: ngspice
  stopped at 2.48028 us with "Timestep too small", and ``ramp_codes`` and
  ``ramp_error`` had no value there. A hand run of the same deck with every node saved
  from 2.46 us stopped at the same time. Its last accepted steps were 45 to 75 ps
  long, and in the last one the drains of three stage comparators and the enable
  lines of the stage logic moved by 0.44 to 0.49 V: at ``xtrtol=14`` a
  regeneration was crossed in one step, and after it ngspice found no step it
  would accept. The same deck at ``xtrtol=7``, the simulator's default,
  ran to the end (26.4 minutes of wall time beside three other runs, against 21.4
  minutes for the run at 14 with the schematic bias), and so did the deck at 14 with
  either the bias or the stage logic as a schematic. The converter decks now run at
  7. With the merged netlists below, ``signoff sim signoff/eldra.toml converter`` at
  the five corners and ``converter40`` at tt all ran to the end with 64 codes and at
  most 1 LSB of error; the power at tt is 3.271 mW (4.604 mW at 40 MS/s). Each run
  took 29 to 33 minutes of wall time, nine runs side by side on the 8 cores. In the
  clean-clone CI run of commit 6b459d5, with every configuration side by side, the
  converter run at ss_hot ended after 43.9 minutes of wall time (30.4 of CPU), and the
  other four, and the 40 MS/s ramp, reached the bench limit of 45 minutes after 31.2
  to 31.5 minutes of CPU and were stopped. The limit of the three whole-converter
  benches is now 75 minutes.
- **Fingers of the stage logic and the bias merged.** Magic's extraction of the stage
  logic has 116 MOS fingers against 52 devices, and the bias 63 against 31. The first
  1.8 us of the ss_hot converter deck took 433 s of user time with those netlists,
  357 s with the stage logic as a schematic and 306 s with both extractions merged by
  ``layout/merge_fingers.py`` (three runs side by side, one thread each). Every
  configuration now simulates the merged netlists (``make extract``), as it does for
  the core and the comparator.
- **Bias faults and the merged netlist.** Once the benches simulate the merged bias,
  a fault that only redraws ``bias.gds`` from the patched schematic would leave the
  merged netlist of the unpatched bias in the copy. Both bias faults now build
  ``build/extracted/bias_merged.spice``, which redraws and extracts the bias first; in a
  hand copy with the half-width mirror patch applied, that target rewrote the merged
  netlist.
