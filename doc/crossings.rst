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

All figures come from one ``make crossings`` run on commit 2d71405 with the
extracted MDAC core and the schematics of the other blocks. The comparator ran two
fixed-seed mismatch samples (the sign-off tool runs no fewer), so its offset column
gives both samples and no sigma.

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
     - 58.4
     - 55.0
     - 56.7
     - 61.2
   * - OTA loop phase margin (deg)
     - at least 60
     - 69.6
     - 62.5
     - 72.0
     - 82.8
   * - CMFB loop phase margin (deg)
     - at least 45
     - 47.1
     - 57.0
     - 73.7
     - 67.3
   * - Bias settling after the supply ramp (us)
     - at most 2
     - 0.051
     - 0.055
     - 0.087
     - 0.067
   * - Residue error, 1.0 ns non-overlap (mV)
     - at most 10
     - 2.68
     - 2.15
     - 1.99
     - 3.99
   * - Residue error, 1.5 ns non-overlap (mV)
     - at most 10
     - 2.68
     - 2.19
     - 1.99
     - 4.77
   * - Comparator offset, two samples (mV)
     - sigma at most 20
     - -7.3, -2.8
     - -9.3, 0.1
     - -11.6, 3.0
     - -6.9, -3.6
   * - Comparator decision at 1 mV overdrive (ns)
     - none (plan: 0.5)
     - 0.77
     - 0.70
     - 0.42
     - 0.28

Every block works at every crossing and every row holds. The CMFB margin at
ss_bcs_cold (47.1 deg) is the closest to its limit, against 53.1 deg at ss_cold with
wcs passives; the cause of the difference was not looked into. The comparator
decision time misses the plan's 0.5 ns at the slow crossings as it does at the slow
corners, which the ready gating absorbs.
