Design review findings
======================

The plan of ELDRA was reviewed once, before any circuit existed, by reviewers who
worked concrete cases through it by hand. The table keeps each finding with the
failing case it was shown on, its severity, the fix taken into the design, and the
bench or run that now covers it. A finding whose covering bench is not built yet
says so, and its rows stand in ``signoff/pending``.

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
       early phase, so it fires after the top plates open. Every bench uses
       the 1.0 ns non-overlap.
     - ``comparator`` prints the decision time at 1 mV overdrive at every
       corner; ``residue`` holds inputs at +-124 and +-126 mV at both ss
       corners.
   * - R5
     - A single-pole stage model cannot follow the ringing of the transistor
       stage within 3 mV, and a read at the fall of P2 includes kickback.
     - serious
     - The model's linear phase is the closed-loop response with the measured
       unity-gain frequency and damping; every residue is read at the fall of
       the next stage's early phase (the transistor benches do so already).
     - ``model`` at ss_hot and ss_cold. Not built yet.
   * - R6
     - The SNDR allowance was worked at full scale and the jitter term was
       wrong by a factor of four.
     - serious
     - Allowance worked at -0.5 dBFS: stage errors 3.0, tracking 1.5, noise 0.4
       and jitter 0.26 mV rms.
     - ``sndr`` on the model at every corner, and the ideal-stage model run.
       Not built yet.
   * - R7
     - The switched-capacitor CMFB has no DC path, so the operating point
       leaves its control node anywhere and the first codes after reset are
       wrong.
     - serious
     - RST_N, through RSTA, presets each CMFB control node and shorts the OTA
       outputs to VCMO. The converter bench holds reset for 1 us and converts
       after ten settling periods.
     - ``converter`` prints the stage-1 and stage-4 output common modes
       (``cm1_v``, ``cm4_v``) and its first conversions at every corner,
       ss_cold included.
   * - R8
     - The converter run's CPU time was budgeted only at its cheap end.
     - serious
     - The plan had the converter start from the operating point and finish
       within 30 minutes. The operating point fails at ss_cold, so the bench
       powers up from zero, and a run takes about 70 minutes beside the other
       benches (1 ns print step already taken). The bench limit is 105 minutes,
       so this budget is not met. The planted fault aims at a short bench.
     - Per-run times in ``build/signoff/eldra/report.json``; the clean-clone
       CI run took 73 minutes in all.
   * - R9
     - At 40 MS/s the amplification window leaves 2.2 time constants.
     - minor
     - None inside the 25 MS/s bias. The stretch row stays printed.
     - ``residue40``, printed at every corner.
   * - R10
     - Minimum-length transmission gates measure tens of kilohms at mid-rail at
       ss_cold and 1.08 V, which puts a pole on the loop's unity gain.
     - blocking
     - Switch lengths of 0.3 um, past the short-channel threshold rise, and
       widths from a Ron sweep: input gates of at most 1 kohm, flip, short and
       reset gates of at most 2 kohm over 0.35 to 0.85 V.
     - ``switch_ron`` (printed at every corner) and ``ota_loop`` at ss_cold
       with the real flip switch.
