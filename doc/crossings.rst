=======================
denflf crossing runs
=======================

1 Runs
======

Written by design/crossings.py (make crossings) on 2026-12-26 00:38 UTC at commit 82c92b8, from `signoff sim design/crossings.toml` on the schematic. The crossings are listed below. The integrator and resonator benches are forced to codes 0 and 31; the servo bench covers codes 0, 16 and 31 itself and the oscillator bench runs at code 16.

- x_ff_hot_low: ff, 1.08 V, 125 C, bcs passives
- x_ss_bcs: ss, 1.08 V, -40 C, bcs passives
- x_ff_wcs: ff, 1.32 V, -40 C, wcs passives

2 Results
=========

The table below gives the integrator bench at each crossing.

.. list-table::
   :header-rows: 1

   * - crossing
     - code
     - dc_gain_db
     - phase_error_mrad
     - tail_margin_mv
     - sink_margin_mv
     - ncas_margin_mv
     - gm_100mv_ratio
   * - x_ff_hot_low
     - 0
     - 58.45
     - -6.849
     - 12.15
     - 65.21
     - 164
     - 0.9718
   * - x_ff_hot_low
     - 31
     - 51.51
     - -1.401
     - -6.445
     - 68.45
     - 87.63
     - 0.9928
   * - x_ss_bcs
     - 0
     - 65.9
     - -6.294
     - 10.03
     - 30.18
     - 302.1
     - 0.907
   * - x_ss_bcs
     - 31
     - 60.57
     - -3.172
     - 3.709
     - 31.56
     - 256.7
     - 0.9803
   * - x_ff_wcs
     - 0
     - 70.66
     - -6.614
     - 47.47
     - 41.55
     - 585
     - 0.8901
   * - x_ff_wcs
     - 31
     - 63.74
     - -3.824
     - 32.05
     - 42.22
     - 545.1
     - 0.9784

The table below gives the resonator bench at each crossing.

.. list-table::
   :header-rows: 1

   * - crossing
     - code
     - f0_mhz
     - q0
   * - x_ff_hot_low
     - 0
     - 1.949
     - 16.54
   * - x_ff_hot_low
     - 31
     - 2.958
     - 15.86
   * - x_ss_bcs
     - 0
     - 1.865
     - 15.88
   * - x_ss_bcs
     - 31
     - 2.952
     - 15.91
   * - x_ff_wcs
     - 0
     - 1.34
     - 15.24
   * - x_ff_wcs
     - 31
     - 2.103
     - 15.64

The table below gives the servo bench at each crossing.

.. list-table::
   :header-rows: 1

   * - crossing
     - code
     - servo_pm_deg
     - servo_margin_lo_mv
     - servo_margin_hi_mv
     - servo_n_ratio
   * - x_ff_hot_low
     - own
     - 55.96
     - 389
     - 490.2
     - 1.568
   * - x_ss_bcs
     - own
     - 59.08
     - 420.5
     - 553.6
     - 1.588
   * - x_ff_wcs
     - own
     - 64
     - 322.8
     - 903.8
     - 1.598

The table below gives the oscillator bench at each crossing.

.. list-table::
   :header-rows: 1

   * - crossing
     - code
     - amp_bp1_mv
     - osc_start_us
     - osc_pull_pct
   * - x_ff_hot_low
     - own
     - 22.59
     - 5.241
     - -0.1388
   * - x_ss_bcs
     - own
     - 17.05
     - 3.113
     - -0.2464
   * - x_ff_wcs
     - own
     - 18.64
     - 0.001443
     - -0.2608

3 Failures
==========

Every run printed its figures.
