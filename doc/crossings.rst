Crossing runs
=============

Each block's shortest bench was run at the crossings of process, supply and
temperature that the operating ranges allow, and with the passives set against the transistors.
``make crossings`` (scripts/crossings.py) made this page, and ``python3 scripts/crossings.py BENCH``
reruns one bench and keeps the others' last results; the figures are printed as the benches
print them, and a cell reads "failed" where the run failed. The pair, the mirror array and the copiers
are simulated from their extracted layouts (capacitance only), the other blocks from their schematics.
The whole circuit at the crossings of 1.62 V is ``make crossings-whole``, whose codes the README gives.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Condition
   * - ss_cold_low
     - ss, -40 C, 1.62 V
   * - ff_hot_low
     - ff, 125 C, 1.62 V
   * - ss_hot_low
     - ss, 125 C, 1.62 V
   * - ff_cold_high
     - ff, -40 C, 1.98 V
   * - ff_hot_high_passives_high
     - ff, 125 C, 1.98 V, res and cap high
   * - ss_cold_low_passives_low
     - ss, -40 C, 1.62 V, res and cap low

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Bench (block)
     - ss_cold_low
     - ff_hot_low
     - ss_hot_low
     - ff_cold_high
     - ff_hot_high_passives_high
     - ss_cold_low_passives_low
   * - loops (front end)
     - ptat_pm_deg 70.15, ctat_pm_deg 69.31
     - ptat_pm_deg 71.88, ctat_pm_deg 67.56
     - ptat_pm_deg 73.74, ctat_pm_deg 69.75
     - ptat_pm_deg 68.7, ctat_pm_deg 60.64
     - ptat_pm_deg 79, ctat_pm_deg 73.88
     - ptat_pm_deg 59.96, ctat_pm_deg 58.02
   * - mirror_dc (mirror array)
     - iref_ua 9.371
     - iref_ua 9.691
     - iref_ua 9.622
     - iref_ua 9.42
     - iref_ua 9.7
     - iref_ua 9.371
   * - copier_loop (copier)
     - pm_deg 58.78
     - pm_deg 52.72
     - pm_deg 51.02
     - pm_deg 62.6
     - pm_deg 54.93
     - pm_deg 55.49
   * - decision (replica and comparators)
     - decision_errors 0
     - decision_errors 0
     - decision_errors 0
     - decision_errors 0
     - decision_errors 0
     - decision_errors 0
   * - comparator (comparator)
     - offset_na 4.792
     - offset_na 200.3
     - offset_na 150.4
     - offset_na 250.3
     - offset_na 600.2
     - offset_na 4.792
