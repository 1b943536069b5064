=======================
denflf model records
=======================

The records below run on the behavioural model of denflf, too long or too
many for CI. The model repeats the filter's topology with one Verilog-A
transconductor (tanh-limited Gm, output conductance and one excess-phase
pole) for every OTA. Its parameters at each corner come from the model
bench, which builds them from the block benches at that corner and trims the
model at 27 C and 1.2 V. The records that drive the filter with a large
signal take the tanh limit from the integrator bench's Gm at 100 mV, where
the model bench keeps a default that only its AC run tolerates. Every
figure below is the model's, and none is a sign-off figure.

Each section is written by design/model_records.py between its markers by
the make target named in the section, and a failed run is written as such.

1 Mismatch at tt
================

.. montecarlo: begin

Written by design/model_records.py from `make records-montecarlo` at commit 00a24c7 on the model, with parameters from the model bench at commit 9104757 (signoff sim at each corner, design notes 1.29). Every figure is the model's. ngspice took 1.8 s of CPU time.

Every sample is held at the tt code of the model bench (16) and is not retrimmed, because mismatch moves fc by far less than a trim step. The 100 samples are drawn with seed 1. The spreads are given in the table below.

.. list-table::
   :header-rows: 1

   * - element
     - sigma (%)
     - source
   * - Gm of each integrator (6)
     - 0.123
     - measured f0 spread of the ac bench's mismatch samples at tt, 0.087% sigma of a biquad's f0, less the capacitors
   * - floating node capacitance (6)
     - 0.00726
     - kit's cap_cmim mismatch for eight 48.7 um squares
   * - Gm of each damping OTA (3)
     - 0.445
     - integrator's over the root of k = 0.076
   * - Gm of g_in
     - 0.398
     - integrator's over the root of its k
   * - Gm of g_f2
     - 0.382
     - integrator's over the root of its k
   * - Gm of g_f3
     - 0.646
     - integrator's over the root of its k
   * - Gm of g_c2
     - 0.322
     - integrator's over the root of its k
   * - Gm of g_c3
     - 0.337
     - integrator's over the root of its k
   * - Gm of g_s1
     - 0.462
     - integrator's over the root of its k
   * - Gm of g_s2
     - 0.482
     - integrator's over the root of its k
   * - Gm of g_s3
     - 0.179
     - integrator's over the root of its k
   * - Gm of g_0
     - 0.19
     - integrator's over the root of its k

The figures of the samples are given in the table below.

.. list-table::
   :header-rows: 1

   * - figure
     - no mismatch
     - mean
     - sigma
     - lowest
     - highest
     - limit
   * - ripple (dB)
     - 0.5173
     - 0.5297
     - 0.209
     - 0.2307
     - 1.116
     - at most 1
   * - fc error (%)
     - -0.4541
     - -0.4584
     - 0.0617
     - -0.5976
     - -0.343
     - -3 to 3
   * - fc (MHz)
     - 1.988
     - 1.988
     - 0.00123
     - 1.986
     - 1.991
     - 
   * - attenuation at 0.6 MHz (dB)
     - 46.13
     - 46.14
     - 0.119
     - 45.91
     - 46.49
     - at least 30
   * - f0 spread of the biquads (%)
     - 0.03173
     - 0.1676
     - 0.0936
     - 0.009308
     - 0.5327
     - 

99 of 100 samples meet both the ripple and the fc limits (yield 99%). 99 meet the ripple limit and 100 the fc limit.

.. montecarlo: end

2 THD and tone gain against input level
=======================================

.. thd: begin

Written by design/model_records.py from `make records-thd` at commit 00a24c7 on the model, with parameters from the model bench at commit 9104757 (signoff sim at each corner, design notes 1.29) and a tanh limit from the integrator bench (signoff sim at the model's code). Every figure is the model's. ngspice took 5.0 s of CPU time.

The model's tanh limit at each corner is set so that its describing Gm at 100 mV is the integrator bench's gm_100mv_ratio at the model's code. The tone gain is taken from the source behind the 1 kOhm resistors to the output, as in the thd bench, and the 1 dB compression point is the input level where it falls 1 dB below its value at 25 mVpp. The table below compares the model at 200 mVpp with the thd bench on the schematic (clean-clone CI run of a45d9f8, codes 16, 28, 28 and 3).

.. list-table::
   :header-rows: 1

   * - corner
     - code
     - Gm ratio at 100 mV
     - tanh limit (mV)
     - THD, model (dB)
     - THD, schematic (dB)
     - model less schematic (dB)
     - tone gain, model (dB)
     - tone gain, schematic (dB)
     - model less schematic (dB)
     - 1 dB compression (mVpp)
   * - tt
     - 16
     - 0.971
     - 287.7
     - -48.4
     - -47.8
     - -0.6
     - -1.08
     - -1.28
     - +0.20
     - 200.3
   * - ss_hot
     - 29
     - 0.9901
     - 499.4
     - -58.4
     - -57.6
     - -0.8
     - -0.91
     - -1.47
     - +0.56
     - 350
   * - ss_cold
     - 29
     - 0.9722
     - 294.1
     - -49.8
     - -46.2
     - -3.5
     - -1.29
     - -1.54
     - +0.24
     - 205.4
   * - ff_cold
     - 3
     - 0.919
     - 166
     - -39.1
     - -39.5
     - +0.3
     - -2.03
     - -2.33
     - +0.31
     - 125.2

The sweep of the model is given in the table below, THD and tone gain in dB at each input level.

.. list-table::
   :header-rows: 1

   * - level (mVpp)
     - THD tt
     - gain tt
     - THD ss_hot
     - gain ss_hot
     - THD ss_cold
     - gain ss_cold
     - THD ff_cold
     - gain ff_cold
   * - 25
     - -80.9
     - -0.09
     - -91.4
     - -0.63
     - -83.1
     - -0.35
     - -72.0
     - 0.08
   * - 50
     - -70.2
     - -0.11
     - -81.5
     - -0.64
     - -71.9
     - -0.39
     - -60.0
     - 0.07
   * - 100
     - -58.8
     - -0.26
     - -69.9
     - -0.69
     - -60.3
     - -0.54
     - -48.7
     - -0.35
   * - 150
     - -52.5
     - -0.59
     - -63.1
     - -0.77
     - -53.9
     - -0.85
     - -43.7
     - -1.37
   * - 200
     - -48.4
     - -1.08
     - -58.4
     - -0.91
     - -49.8
     - -1.29
     - -39.1
     - -2.03
   * - 250
     - -45.5
     - -1.64
     - -54.9
     - -1.10
     - -46.9
     - -1.80
     - 
     - 
   * - 300
     - 
     - 
     - -52.2
     - -1.33
     - -42.9
     - -1.80
     - 
     - 
   * - 400
     - 
     - 
     - -48.3
     - -1.88
     - -36.6
     - -4.13
     - 
     - 
   * - 500
     - 
     - 
     - -44.7
     - -2.21
     - 
     - 
     - 
     - 

.. thd: end

3 Full-band response
====================

.. fullband: begin

Written by design/model_records.py from `make records-fullband` at commit 00a24c7 on the model, with parameters from the model bench at commit 9104757 (signoff sim at each corner, design notes 1.29). Every figure is the model's. ngspice took 0.1 s of CPU time.

Each corner runs at its model bench code, from 0.1 to 20 MHz. Attenuation is the passband peak less the gain at the frequency. The figures are given in the table below.

.. list-table::
   :header-rows: 1

   * - corner
     - code
     - fc (MHz)
     - fc error (%)
     - ripple (dB)
     - peak gain (dB)
     - attenuation at 0.1 MHz (dB)
     - attenuation at 0.6 MHz (dB)
     - attenuation at 6 MHz (dB)
     - attenuation at 20 MHz (dB)
     - least attenuation, 6 to 20 MHz (dB)
   * - tt
     - 16
     - 1.9884
     - -0.45
     - 0.505
     - 0.07
     - 62.4
     - 46.1
     - 46.1
     - 62.0
     - 46.1
   * - ss_hot
     - 29
     - 1.9801
     - -0.87
     - 0.75
     - -0.61
     - 61.7
     - 45.5
     - 45.4
     - 60.8
     - 45.4
   * - ss_cold
     - 29
     - 1.9822
     - -0.77
     - 0.526
     - -0.27
     - 62.0
     - 45.8
     - 45.6
     - 61.1
     - 45.6
   * - ff_cold
     - 3
     - 2.0075
     - +0.50
     - 0.426
     - 0.29
     - 62.6
     - 46.4
     - 46.2
     - 62.6
     - 46.2

The responses are shown below.

.. image:: model_response_full.png

.. fullband: end

4 Test oscillation and count
============================

.. testmode: begin

Written by design/model_records.py from `make records-testmode` at commit 00a24c7 on the model, with parameters from the model bench at commit 9104757 (signoff sim at each corner, design notes 1.29) and a tanh limit from the integrator bench (signoff sim at the model's code). Every figure is the model's. ngspice took 2.5 s of CPU time.

The model runs in test mode at tt and its model bench code (16), with the Verilated counter, the counter bench's clk_ref and pins (en at 0.2 us, test at 1.02 us) and its comparator for a slicer. The expected count comes from BP1's own zero crossings in the count window, as in the counter bench. The figures are given in the table below.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - model fc, normal mode (MHz)
     - 1.9884
   * - osc_en rises (us)
     - 6.125
   * - oscillation start after osc_en (us)
     - within the first period
   * - largest excursion in the first period (mV)
     - 23.8
   * - amplitude at BP1 (mV peak differential)
     - 22.7
   * - oscillation frequency (MHz)
     - 1.983
   * - oscillation against fc (%)
     - -0.271
   * - done rises (us)
     - 71.13
   * - count
     - 199
   * - expected count
     - 198.30
   * - count error against fc (%)
     - +0.08

The oscillation at BP1 and the count are shown below.

.. image:: model_testmode.png

.. testmode: end
