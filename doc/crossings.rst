Crossings
=========

The blocks are run once, outside CI, at the crossings that the specification's
ranges allow, on top of the three corners of the sign-off. Each row below is
held to the limit of the row it stands for. The core is the extracted layout
and every other block is its schematic. A cell that shows *no value* is a run
that stopped or did not print the figure, and it counts as a failure.

.. list-table:: Crossings
   :header-rows: 1

   * - Crossing
     - Process
     - VDD
     - Temperature
     - Resistors and capacitors
   * - ss_cold_3v6
     - ss
     - 3.6 V
     - 0 C
     - wcs
   * - ff_hot_3v0
     - ff
     - 3.0 V
     - 85 C
     - bcs
   * - ss_cold_passive_bcs
     - ss
     - 3.0 V
     - 0 C
     - bcs
   * - ff_hot_passive_wcs
     - ff
     - 3.6 V
     - 85 C
     - wcs

.. list-table:: Results
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold_3v6
     - ff_hot_3v0
     - ss_cold_passive_bcs
     - ff_hot_passive_wcs
   * - pm_low
     - at least 55 deg
     - 88.52
     - 83.52
     - 83.02
     - 88.22
   * - pm_mid
     - at least 55 deg
     - 83.94
     - 71.53
     - 69.99
     - 84.85
   * - pm_high
     - at least 55 deg
     - 92.47
     - 89.63
     - 87.43
     - 93.26
   * - ugb
     - at least 20 MHz
     - 26.7
     - 34.42
     - 32.78
     - 27.98
   * - startup
     - at most 1 us
     - 0.2643
     - 0.2244
     - 0.2442
     - 0.2751
   * - bias_start
     - at most 1 us
     - 0.3952
     - 0.3328
     - 0.33
     - 0.4039
   * - core_tracking
     - at most 2 mV
     - 0.02502
     - 0.02079
     - 0.03044
     - 0.01672
   * - bias_vok_enable
     - at most 3.5 us
     - 0.8364
     - 0.8506
     - 1.185
     - 0.8582
   * - core_slew_rise
     - at least 10 V/us
     - 20.99
     - 25.78
     - 25.03
     - 21.43
   * - core_slew_fall
     - at least 10 V/us
     - 13.54
     - 17.1
     - 16.42
     - 14.1
   * - trim_dnl
     - at most 0.25 LSB
     - 0.01445
     - 0.01344
     - 0.01208
     - 0.02057
   * - comparator_decisions
     - at most 0
     - 0
     - 0
     - 0
     - 0
   * - feedback_gate_pole_ss
     - at least 221 MHz
     - 526.8
     - not run
     - 425.9
     - not run
   * - feedback_gate_pole_ff
     - at least 369 MHz
     - not run
     - 552.1
     - not run
     - 735.3
   * - level_up_y_rise
     - at most 100 ns
     - 1.036
     - 0.4388
     - 0.9675
     - 0.4449
   * - level_up_y_fall
     - at most 100 ns
     - 3.372
     - 2.986
     - 3.643
     - 2.552
   * - level_up_yb_fall
     - at most 100 ns
     - 2.668
     - 2.583
     - 2.93
     - 2.216
   * - level_up_yb_rise
     - at most 100 ns
     - 1.609
     - 0.6029
     - 1.523
     - 0.6131
   * - level_down_rise
     - at most 100 ns
     - 0.4058
     - 0.1147
     - 0.4671
     - 0.05888
   * - level_down_fall
     - at most 100 ns
     - 1.214
     - 0.6832
     - 1.205
     - 0.7002

The table was written by ``doc/crossings_table.py`` from the run of ``make crossings`` (``signoff run crossings/crossings.toml``), verdict PASS, with 0 failing cells. Every file that the run read equals its version in commit 7581ad6.
