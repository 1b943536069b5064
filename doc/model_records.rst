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

Written by design/model_records.py from `make records-montecarlo` at commit cda5893 on the model, with parameters from the model bench of make mbench at commit cda5893. Every figure is the model's. ngspice took 1.3 s of CPU time.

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
     - 0.475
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
     - 0.386
     - integrator's over the root of its k
   * - Gm of g_s2
     - 0.403
     - integrator's over the root of its k
   * - Gm of g_s3
     - 0.15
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
     - 0.421
     - 0.4581
     - 0.186
     - 0.2225
     - 1.026
     - at most 1
   * - fc error (%)
     - -0.474
     - -0.4789
     - 0.0617
     - -0.6189
     - -0.3615
     - -3 to 3
   * - fc (MHz)
     - 1.988
     - 1.988
     - 0.00123
     - 1.985
     - 1.99
     - 
   * - attenuation at 0.6 MHz (dB)
     - 46.08
     - 46.11
     - 0.107
     - 45.87
     - 46.42
     - at least 30
   * - f0 spread of the biquads (%)
     - 0.08318
     - 0.1898
     - 0.104
     - 0.009114
     - 0.6356
     - 

99 of 100 samples meet both the ripple and the fc limits (yield 99%). 99 meet the ripple limit and 100 the fc limit.

.. montecarlo: end

2 THD and tone gain against input level
=======================================

.. thd: begin

Written by design/model_records.py from `make records-thd` at commit f1bf78a on the model, with parameters from the model bench of make mbench at commit cda5893 and a tanh limit from the integrator bench (signoff sim at the model's code). Every figure is the model's. ngspice took 4.8 s of CPU time.

The model's tanh limit at each corner is set so that its describing Gm at 100 mV is the integrator bench's gm_100mv_ratio at the model's code. The tone gain is taken from the source behind the 1 kOhm resistors to the output, as in the thd bench, and the 1 dB compression point is the input level where it falls 1 dB below its value at 25 mVpp. The table below compares the model at 200 mVpp with the thd bench on the schematic (clean-clone CI run of cda5893, codes 16, 29, 29 and 3).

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
     - -44.9
     - -51.2
     - +6.4
     - -0.56
     - -0.93
     - +0.37
     - 282
   * - ss_hot
     - 29
     - 0.9901
     - 499.4
     - -55.0
     - -59.0
     - +4.0
     - -0.78
     - -1.36
     - +0.58
     - 494.8
   * - ss_cold
     - 29
     - 0.9722
     - 294.1
     - -45.8
     - -48.0
     - +2.2
     - -0.80
     - -1.20
     - +0.40
     - 288.1
   * - ff_cold
     - 3
     - 0.919
     - 166
     - -36.6
     - -42.4
     - +5.8
     - -1.17
     - -1.26
     - +0.09
     - 183.2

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
     - -79.1
     - -0.12
     - -89.7
     - -0.65
     - -80.5
     - -0.35
     - -69.8
     - 0.04
   * - 50
     - -67.8
     - -0.13
     - -78.6
     - -0.65
     - -68.8
     - -0.37
     - -57.9
     - 0.04
   * - 100
     - -56.0
     - -0.19
     - -66.7
     - -0.68
     - -57.0
     - -0.44
     - -46.1
     - -0.07
   * - 150
     - -49.3
     - -0.33
     - -59.8
     - -0.72
     - -50.3
     - -0.58
     - -40.0
     - -0.48
   * - 200
     - -44.9
     - -0.56
     - -55.0
     - -0.78
     - -45.8
     - -0.80
     - -36.6
     - -1.17
   * - 250
     - -41.7
     - -0.87
     - -51.3
     - -0.87
     - -42.6
     - -1.09
     - -34.4
     - -1.95
   * - 300
     - -39.4
     - -1.24
     - -48.4
     - -0.99
     - -40.2
     - -1.43
     - 
     - 
   * - 400
     - -36.2
     - -2.05
     - -44.1
     - -1.29
     - -37.0
     - -2.16
     - 
     - 
   * - 500
     - 
     - 
     - -41.1
     - -1.67
     - 
     - 
     - 
     - 
   * - 600
     - 
     - 
     - -38.9
     - -2.08
     - 
     - 
     - 
     - 
   * - 800
     - 
     - 
     - -36.3
     - -2.33
     - 
     - 
     - 
     - 

.. thd: end

3 Full-band response
====================

.. fullband: begin

Written by design/model_records.py from `make records-fullband` at commit cda5893 on the model, with parameters from the model bench of make mbench at commit cda5893. Every figure is the model's. ngspice took 0.1 s of CPU time.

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
     - 1.988
     - -0.47
     - 0.407
     - -0.00
     - 62.3
     - 46.1
     - 46.0
     - 61.9
     - 46.0
   * - ss_hot
     - 29
     - 1.9797
     - -0.89
     - 0.693
     - -0.62
     - 61.7
     - 45.5
     - 45.4
     - 61.0
     - 45.4
   * - ss_cold
     - 29
     - 1.9818
     - -0.78
     - 0.444
     - -0.29
     - 62.0
     - 45.7
     - 45.6
     - 61.3
     - 45.6
   * - ff_cold
     - 3
     - 2.007
     - +0.47
     - 0.324
     - 0.17
     - 62.5
     - 46.3
     - 46.1
     - 62.3
     - 46.1

The responses are shown below.

.. image:: model_response_full.png

.. fullband: end

4 Test oscillation and count
============================

.. testmode: begin

Written by design/model_records.py from `make records-testmode` at commit cda5893 on the model, with parameters from the model bench of make mbench at commit cda5893 and a tanh limit from the integrator bench (signoff sim at the model's code). Every figure is the model's. ngspice took 2.4 s of CPU time.

The model runs in test mode at tt and its model bench code (16), with the Verilated counter, the counter bench's clk_ref and pins (en at 0.2 us, test at 1.02 us) and its comparator for a slicer. The expected count comes from BP1's own zero crossings in the count window, as in the counter bench. The figures are given in the table below.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - model fc, normal mode (MHz)
     - 1.988
   * - osc_en rises (us)
     - 6.125
   * - oscillation start after osc_en (us)
     - within the first period
   * - largest excursion in the first period (mV)
     - 23.8
   * - amplitude at BP1 (mV peak differential)
     - 22.8
   * - oscillation frequency (MHz)
     - 1.9833
   * - oscillation against fc (%)
     - -0.238
   * - done rises (us)
     - 71.13
   * - count
     - 199
   * - expected count
     - 198.33
   * - count error against fc (%)
     - +0.10

The oscillation at BP1 and the count are shown below.

.. image:: model_testmode.png

.. testmode: end
