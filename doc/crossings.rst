Crossing runs
=============

The locked corners pair slow transistors with worst-case passives and fast
transistors with best-case ones. We also ran each block's shortest bench once at the
crossings that the specification's ranges allow, with the passives against the
transistors, at both ends of the temperature range and at the supply that is worst
for headroom. These runs are outside CI and are repeated by ``make crossings``
(configuration ``crossings/eldra_crossings.toml``).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Passives
     - Supply
     - Temperature
   * - ss_bcs_cold
     - ss
     - bcs
     - 1.08 V
     - -20 C
   * - ss_bcs_hot
     - ss
     - bcs
     - 1.08 V
     - 85 C
   * - ff_wcs_hot
     - ff
     - wcs
     - 1.08 V
     - 85 C
   * - ff_wcs_cold
     - ff
     - wcs
     - 1.32 V
     - -20 C

Results
-------

All figures come from one ``make crossings`` run on commit d3330c8, with the drawn
MDAC core and the drawn comparator extracted (capacitance, fingers merged) and the
schematics of the stage logic, clock generator, bias and ladder, as in CI. The 40 MS/s
lines have FAST high. The comparator ran two fixed-seed mismatch samples (the
sign-off tool runs no fewer), so its offset line gives both samples and no sigma.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_bcs_cold
     - ss_bcs_hot
     - ff_wcs_hot
     - ff_wcs_cold
   * - OTA loop gain (dB)
     - at least 50
     - 58.5
     - 55.0
     - 56.7
     - 61.3
   * - OTA loop phase margin (deg)
     - at least 60
     - 72.2
     - 65.4
     - 75.1
     - 86.5
   * - CMFB loop phase margin (deg)
     - at least 45
     - 75.2
     - 76.5
     - 93.5
     - 96.2
   * - OTA loop gain, FAST high (dB)
     - at least 50
     - 58.2
     - 54.0
     - 52.7
     - 61.1
   * - OTA loop phase margin, FAST high (deg)
     - at least 60
     - 63.1
     - 61.1
     - 69.1
     - 61.2
   * - CMFB loop phase margin, FAST high (deg)
     - at least 45
     - 69.3
     - 47.2
     - 93.5
     - 96.9
   * - Bias settling after the supply ramp (us)
     - at most 2
     - 0.061
     - 0.065
     - 0.099
     - 0.077
   * - Residue error, 1.0 ns non-overlap (mV)
     - at most 10
     - 0.89
     - 0.87
     - 1.19
     - 3.20
   * - Residue error, 1.5 ns non-overlap (mV)
     - at most 10
     - 0.88
     - 0.87
     - 1.43
     - 4.10
   * - Residue error at 40 MS/s, 1.0 ns non-overlap (mV)
     - at most 10, stretch
     - 1.83
     - 2.20
     - 9.73
     - 10.02
   * - Residue error at 40 MS/s, 1.5 ns non-overlap (mV)
     - at most 10, stretch
     - 1.59
     - 2.40
     - 13.62
     - 11.69
   * - Comparator offset, two samples (mV)
     - sigma at most 20
     - 4.2, -4.4
     - 1.7, -5.0
     - -4.4, -6.2
     - 2.4, -5.4
   * - Comparator decision at 1 mV overdrive, worse of two (ns)
     - none (plan: 0.5)
     - 0.78
     - 0.72
     - 0.43
     - 0.28

At 25 MS/s every figure lies within the specification's limits at every crossing. The
residue is smaller at the slow crossings than at ss_cold (0.9 mV against 4.2 mV at
1.5 ns), because the bcs passives raise the constant-gm bias current (8.16 uA at
ss_bcs_cold against 6.34 uA at ss_cold), and largest at ff_wcs_cold (4.10 mV), where
the wcs passives lower it.

The 40 MS/s mode misses its stretch goal of 10 mV at both fast crossings (up to
13.6 mV at ff_wcs_hot and 11.7 mV at ff_wcs_cold, 1.5 ns). The wcs passives lower the
mode's current there to 13.96 and 14.32 uA, against 17.86 and 17.93 uA at ff_hot and
ff_cold (``startup`` with FAST high, ``signoff sim ... startup --at fast=1`` at the four
corners, outside CI). The mode's CMFB
margin at ss_bcs_hot (47.2 deg) is the closest to its limit of any loop. No row of the
specification covers the crossings or the mode's residue.
