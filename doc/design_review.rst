Design review findings
======================

The plan of ELDRA was first reviewed before any circuit existed, by reviewers who
worked concrete cases through it by hand. The table keeps each finding with the
failing case it was shown on, its severity, the fix taken into the design, and the
bench or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With 100 fF capacitors and the input pair needed for 1 mV offset, the
       feedback factor is 0.35, not 0.45. At 130 MHz GBW the loop settles to
       7 mV instead of 2 mV in 15 ns, so the residue misses at both ss corners.
     - blocking
     - C1 = C2 = 200 fF a side, beta of 0.35 budgeted, GBW of at least 190 MHz
       at both ss corners, second pole above 150 MHz into 0.65 pF.
     - ``ota_loop`` prints beta and the loop unity-gain frequency at every
       corner; ``residue`` runs at ss_cold and ss_hot with +-0.5 V inputs.
   * - R2
     - The OTA offset (about 3.6 mV sigma at the output with 100 fF) breaks the
       ten-sample residue row once the dynamic errors are added.
     - blocking
     - 200 fF capacitors, a PMOS pair of about 20 um2 a device, NMOS loads with
       L of 1 um or more. Offset storage or larger capacitors are the levers
       left if the row still misses.
     - ``residue_mismatch`` (ten fixed-seed samples at tt), which also prints
       the error at the input nearest zero (``residue.zero_error_mv``).
   * - R3
     - A ladder of eight 500 ohm segments drops 13.5 mV of the 0.5 V reference
       across the 50 ohm sources at ff_cold.
     - serious
     - Eight 30 um rppd segments, 56.8 kohm in all at bcs, each tap decoupled by
       1 pF, 20 pF across the references.
     - ``residue`` and ``converter`` print the on-chip VREFP - VREFN
       (``vref_v``) at every corner, ff_cold included.
   * - R4
     - A late comparator decision lets the reference switches apply the
       previous sample's K, because the NAND latch still holds it.
     - serious
     - Each reference switch closes only on the amplify phase and both
       comparators' ready outputs. The comparator clock is the inverted local
       early phase, so it fires after the top plates open. The converter bench
       uses the 1.0 ns minimum non-overlap.
     - ``comparator`` prints the decision time at 1 mV overdrive at every
       corner; ``residue`` holds inputs at +-124 and +-126 mV at both ss
       corners.
   * - R5
     - A single-pole stage model cannot follow the ringing of the transistor
       stage within 3 mV, and a read at the fall of P2 includes kickback.
     - serious
     - The model's linear phase is the closed-loop response with the unity-gain
       frequency and damping of the loop bench at the same corner, after
       slewing, and a slow tail fitted on a 40 ns run of its own; every residue
       is read at the fall of the next stage's early phase, in the model and in
       the transistor benches.
     - ``model_agreement`` at every corner, on the 34 inputs of the residue
       table (+-0.5 V and both sides of +-125 mV included): 0.57 to 1.76 mV
       in the CI run of d50e01c.
   * - R6
     - The SNDR allowance was worked at full scale and the jitter term was
       wrong by a factor of four.
     - serious
     - Allowance worked at -0.5 dBFS: stage errors 3.0, tracking 1.5, noise 0.4
       and jitter 0.26 mV rms.
     - ``sndr`` on the model at every corner (36.87 dB at worst), and the
       ideal-stage model run in ``tests/test_model.py`` (37.4 dB within 0.3 dB).
   * - R7
     - The switched-capacitor CMFB has no DC path, so the operating point
       leaves its control node anywhere and the first codes after reset are
       wrong.
     - serious
     - RST_N, through RSTA, presets each CMFB control node and shorts the OTA
       outputs to VCMO. The converter bench releases reset at 0.2 us and judges
       conversions from 0.6 us, ten periods after the release (R15).
     - ``converter`` prints the stage-1 and stage-4 output common modes
       (``cm1_v``, ``cm4_v``) and its first conversions at every corner,
       ss_cold included.
   * - R8
     - The converter run's CPU time was budgeted only at its cheap end.
     - serious
     - The plan had the converter start from the operating point and finish
       within 30 minutes. The operating point fails at ss_cold, so the bench
       powers up from zero. With the co-simulation's tolerance restored and KLU
       (R22) and the shorter reset (R15) a run takes at most 19.4 minutes
       beside the other benches. Back at the default ``xtrtol`` of 7 (R22) a run took 30.4 minutes of CPU time at ss_hot in CI, and the others over 31, so the bench limit is 75 minutes. The planted faults aim at short benches.
     - The bench-time table in the design notes; the clean-clone CI run of
       d50e01c took 36 minutes in all with the model bench and its fault.
   * - R9
     - At 40 MS/s the amplification window leaves 2.2 time constants.
     - minor
     - A 40 MS/s mode. FAST raises each OTA's bias to the larger of the
       constant-gm current and a Vgs/R current, 1.34 to 2.06 times the 25 MS/s
       current, most at ss_cold. The 25 MS/s bias is unchanged with FAST low.
     - ``residue40`` with FAST high at both ends of the non-overlap range, the
       ``ota_gain_fast``, ``ota_pm_fast`` and ``cmfb_pm_fast`` rows on
       ``ota_loop40``, ``startup`` with FAST high (one ``signoff sim`` run, not
       in CI), the stretch row ``sndr_fast`` on the model in the mode, and the
       ``converter40`` ramp at tt that ``make check`` prints.
   * - R10
     - Minimum-length transmission gates measure tens of kilohms at mid-rail at
       ss_cold and 1.08 V, which puts a pole on the loop's unity gain.
     - blocking
     - Switch lengths of 0.3 um, past the short-channel threshold rise, and
       widths from a Ron sweep: input gates of at most 1 kohm, flip, short and
       reset gates of at most 2 kohm over 0.35 to 0.85 V.
     - ``switch_ron`` (printed at every corner) and ``ota_loop`` at ss_cold
       with the real flip switch. The input gates' peak at mid-rail delays the
       sampled input by a level-dependent 243 to 471 ps at ss_cold, which the
       model takes from a small-signal table of the extracted core (``sndr``
       and ``sfdr`` on the model), and ``make sine`` measures on transistors.

Review of the first transistor cut
----------------------------------

The landed schematic of the first cut was then run one bench at one corner at a
time, with input tables and clock sources changed in scratch copies, and the revised
plan was read again by one reviewer. Two of the cases below (S1, S2) were also
raised from the plan alone, before any simulation, and are the same faults as R12
and R13.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - At ff, 85 C and 1.08 V the OTA loop gain fell to 36.5 dB and the residue
       error rose to 19.3 mV. The fold cascodes sat in triode (34 mV across
       them), because the first-stage output falls with the second stage's
       threshold while the fold nodes rise with the bias current.
     - blocking
     - Corner ff_hot locked. The fold levels now come from replica devices at
       the cascodes' current density standing on rppd resistors, so the fold
       nodes sit at the bias current times 23 kohm and follow the sinks'
       saturation voltage. Sinks and cascodes are twice as wide, and the second
       stage carries six times the bleed.
     - Every row at ff_hot; ``ota_loop`` at five corners.
   * - R12
     - The stage remembered its previous residue: 9.8 mV after a 1 V step at
       ss_cold, under 0.3 mV without it. The output reset cleared the outputs
       but not the first-stage outputs and the Miller capacitors.
     - blocking
     - A transmission gate shorts the first-stage outputs in every sampling
       phase, beside the output short of the network. The residue table
       precedes every measured input by the input whose residue is the
       opposite full scale.
     - ``residue`` and ``residue_mismatch``; ``model_agreement``, whose model
       starts each amplification from the share of the last residue that the
       transistor stage leaves at the end of sampling.
   * - R13
     - The clock interface had no maximum non-overlap. At 3 ns the ss_cold
       residue error was 16.9 mV.
     - serious
     - Non-overlap specified as 1.0 to 1.5 ns. Every deck takes it from the
       parameter ``nonoverlap``; the residue row is judged at both ends and the
       mismatch row at 1.5 ns.
     - ``residue`` at 1.0 and 1.5 ns at every corner.
   * - R14
     - Two nanoseconds less of amplification cost 7 mV at ss_cold, a tail
       slower than the loop.
     - serious
     - The tail was the memory of R12 and slewing from the previous state. With
       the first-stage clear the 1.5 ns end costs about 0.9 mV at ss_cold
       with the extracted core (4.23 against 3.26 mV in the CI run of
       d50e01c).
       A larger Miller capacitor (0.39 pF) made the tail slew-limited again and
       was not taken.
     - ``residue`` at 1.5 ns.
   * - R15
     - CI time is set by the converter bench, and a fifth corner, the drawn
       core and its configuration add to it.
     - serious
     - Every configuration runs side by side; KLU in the transient decks; the
       co-simulation's cost removed (R22). The benches release RST_N at 0.2 us
       and judge from 0.6 us, after the ss_cold residues were shown equal
       within 5 uV to those judged from 1.4 us. CI is timed on a clean clone at
       the end of every change.
     - The measured CI time (40.3 and 48.8 minutes in the clean-clone runs of a85350d
       and 5051e2b) and the bench-time table in the design notes.
   * - R16
     - The ten-sample residue row missed at 11.2 mV, 4.4 mV of which was
       deterministic.
     - serious
     - The deterministic errors were removed first (R12). The row now also runs
       at ss_cold, where it holds with the present draws (it missed at
       10.45 mV with the unmerged extraction of the drawn bias, whose draws
       differ; design notes, "Stage residue"). Four resizings of the
       pair, fold sinks and PMOS sources, each predicted 0.46 to 0.74 mV of
       input offset against 0.81 mV, cost loop gain or phase margin in the
       40 MS/s mode at ff_hot and were not kept (design notes, "Stage residue").
     - ``residue_mismatch`` at tt and ss_cold.
   * - R17
     - A fault on a converter row cannot finish inside CI.
     - blocking
     - No fault aims at a converter row. The bias start-up fault stays on
       ``startup``, the three layout faults (core, comparator and the assembled
       stage) are caught by LVS, the bias-mirror fault aims at ``sndr`` on the
       model bench, and the logic fault at the logic bench. The two bias faults
       rebuild the drawn bias from the patched schematic, because the bias is
       simulated extracted.
     - The faults check of every configuration and the measured CI time.
   * - R18
     - Magic extracts one device a finger, which would make the converter 1.74
       times as many instances.
     - blocking
     - ``layout/merge_fingers.py`` merges parallel fingers of equal length
       into one instance with summed widths and junction areas, and the
       ``extracted`` keys of the drawn core, comparator, bias and stage logic,
       and of the whole drawn stage in ``signoff/mdac_stage.toml``, point at
       those netlists.
     - ``tests/test_merge_fingers.py``; the timed extracted converter run.
   * - R19
     - The other benches must fit on the cores that the converter runs leave.
     - serious
     - KLU in the transient decks, the merged extraction and the shorter reset
       (R15). The model bench's three transistor runs (a long-period run, a
       40 ns run and the residue table) run side by side, so a corner takes at most
       4.7 minutes of wall time in the CI run. The bench-time table in the design notes
       is read from the run folders and ``report.json``.
     - The bench-time table.
   * - R20
     - Input offset storage needs the OTA inputs at VCMO, which leaves the
       PMOS tail no headroom at 1.08 V.
     - serious
     - Not used. An auxiliary pair that held the first-stage outputs of every
       sampling phase, in place of the first-stage clear, was tried on the
       schematic and left 46 to 48 mV of the previous residue at ss_cold,
       because the clear and the store need two parts of the sampling phase.
     - ``residue_mismatch``; the ``residue`` runs of that attempt in the design
       notes.
   * - R21
     - A layout fault that rewires a net removes the names the loop break
       looks for, and a small capacitor error moves the margin by under a
       degree.
     - minor
     - XP, XN and the CMFB node VC are labelled in the top cell. The planted
       layout fault draws a flip switch to the other output, which LVS
       catches. The assembled stage has its own layout fault: the low
       comparator's threshold columns land on the other threshold tracks,
       which LVS catches as TH1P and TH1N each lacking a gate.
     - The faults checks of ``signoff/mdac_core.toml`` and
       ``signoff/mdac_stage.toml``.
   * - R22
     - The co-simulated correction logic doubled the converter's CPU time.
     - serious
     - The cost was ngspice lowering ``trtol`` to 1 for the whole circuit once
       an XSPICE device is present. ``set xtrtol`` restores it to 7 in the
       converter decks (14 gave the same 128 codes with a quarter less CPU
       time, but lost the ss_hot run once the bias and stage logic were drawn), the
       correction outputs stay event nodes read from a VCD, and the
       co-simulation delay is 4 ns. The logic now adds 1.8% to the analog run.
     - A timed pair of short converter runs at tt (296.3 s against 291.1 s of
       CPU), in the design notes.
   * - R23
     - Result tables gave the residue of blocks extracted apart; the drawn
       stage's SP and SN lines couple to the opposite top plates, an error
       proportional to K.
     - minor
     - Tables name their netlist; the drawn stage's figure follows.
     - ``residue_stage_drawn``.
   * - S1
     - No bench made the amplifier swing from one full-scale residue to the
       opposite one, so slow slewing passed every row (R12 from the plan).
     - blocking
     - As R12.
     - ``residue``.
   * - S2
     - With no maximum non-overlap, a platform that supplies 5 ns leaves too
       little amplification time (R13 from the plan).
     - serious
     - As R13.
     - ``residue`` at 1.0 and 1.5 ns.
