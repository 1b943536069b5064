=======================================
denflf_bandpass gm-C channel filter
=======================================

1 Description
=============

denflf_bandpass is a sixth-order elliptic gm-C bandpass filter on IHP SG13G2
for the low-IF channel of a short-range receiver. It passes a 0.2 MHz channel
centred at 1.9975 MHz and attenuates 0.6 MHz by at least 30 dB from -40 to
125 C and from 1.08 to 1.32 V. Three identical two-integrator biquads
(Q0 = 15.7) form a follow-the-leader feedback (FLF) filter. Every
transconductor is a scaled copy of one degenerated PMOS-input folded-cascode
unit, and a Gm-R servo holds the unit's Gm at N(code)/R_ref on rppd, so f0
follows 1/RC. A 5-bit code trims f0 once at 27 C in geometric steps of 1.53%.

In test mode the input and feedback paths are opened, the first biquad
oscillates near f0 with its amplitude held by a level loop, and a StrongARM
slicer clocked at 16 MHz feeds an edge counter. The tester reads the count
and sets the trim code from it. Only sg13_lv devices are used.

The block diagram below shows the signal path and the test path.

.. code-block:: text

    inp/inn --1k-- g_in --> [biquad 1] --V1-- g_c2 --> [biquad 2] --V2-- g_c3 --> [biquad 3] --V3
                                 ^  ^                                  |                       |
                                 |  +----------------- g_f2 <----------+                       |
                                 +-------------------- g_f3 <----------------------------------+
    V1, V2, V3 --> g_s1, g_s2, g_s3 --> outp/outn, load g_0 and 2 pF
    V1 --> slicer (clk_ref) --> test_counter --> count[15:0], done;  osc_en --> test switches
    bias (constant-gm core, I_ref, en) --> servo (replica, code DAC, trim[4:0]) --> every transconductor, VCM

2 Pins
======

The pins of the IP are listed in the table below. osc_en and the slicer
output run between the analog macro and the counter and are not pins.

.. list-table::
   :header-rows: 1
   :widths: 14 8 60

   * - pin
     - type
     - function
   * - inp, inn
     - input
     - differential signal from the mixer through 1 kOhm a side, common
       mode 0.40 V +-0.05 V
   * - outp, outn
     - output
     - filtered differential signal, for a 2 pF differential load
   * - en
     - input
     - enable; low powers the bias, servo and every transconductor down
   * - test
     - input
     - test-mode select; with en high, starts the oscillation and the count
   * - trim[4:0]
     - input
     - centre-frequency code, 0 to 31, static in use
   * - clk_ref
     - input
     - 16 MHz reference clock of the slicer and counter, needed in test
       mode only
   * - count[15:0]
     - output
     - slicer edges counted over 800 clk_ref cycles
   * - done
     - output
     - high once count is final; cleared when en or test falls
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V

3 Operating conditions
======================

The IP is specified over the conditions in the table below. The corners that
the sign-off runs combine process, supply, temperature and passives as
given in section 4.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20

   * - parameter
     - min
     - max
   * - supply (V)
     - 1.08
     - 1.32
   * - temperature (C)
     - -40
     - 125
   * - source resistance a side (kOhm)
     - 1
     - 1
   * - input common mode (V)
     - 0.35
     - 0.45
   * - input level, 2.0 MHz (mVpp differential)
     -
     - 200
   * - load (pF differential)
     -
     - 2

4 Electrical characteristics
============================

The corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 125 C, wcs passives),
ss_cold (1.08 V, -40 C, wcs passives) and ff_cold (1.32 V, -40 C, bcs
passives). Each bench that needs a trimmed filter runs its own trim search at
27 C and 1.2 V with the corner's process and passives, then measures at the
corner. The search predicts the count of each code on the behavioural model
and keeps the code whose count is nearest the tester's target (section 5.2). Whole-filter figures come from the schematic. The biquad's Q0 comes
from its extracted layout, and the counter's flow figures from its routed
layout. Rows that are not met are listed with their reasons in
signoff/pending.

bias_start is the time from the end of the supply ramp (its 90% point, 1 us
ramp) or from en, whichever start is slower, until the bias current that the
servo sets is within 2% of its designed value, at code 16. The whole supply
current settles later, after the filter's common-mode loops, and the start
is slower at the higher codes that the ss corners trim to.

.. results: begin

The tables below are written by design/results.py from the clean-clone CI run of commit 08cd5ec (`CI=true bash .ci/run`). The worst margin is the room left inside the limit at the corner nearest to it, negative where the row is missed.

The rows of denflf (verdict OPEN) are these.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - worst margin
     - from
     - status
   * - ripple
     - at most 1 dB
     - 0.3608
     - 0.682
     - 0.4322
     - 0.3135
     - 0.318 (ss_hot)
     - schematic
     - met
   * - atten_0p6
     - at least 30 dB
     - 45.95
     - 45.54
     - 45.59
     - 46.17
     - 15.54 (ss_hot)
     - schematic
     - met
   * - fc_error
     - -3 to 3 %
     - -0.5977
     - -0.5065
     - -0.4887
     - 0.5266
     - 2.402 (tt)
     - schematic
     - met
   * - gain_typ
     - -1 to 1 dB
     - -0.2842
     -
     -
     -
     - 0.7158 (tt)
     - schematic
     - met
   * - ripple_mismatch
     - at most 1 dB
     -
     -
     -
     -
     -
     -
     - no value, pending
   * - ripple_stretch
     - at most 0.2 dB
     - 0.3608
     -
     -
     -
     - -0.1608 (tt)
     - schematic
     - missed (stretch)
   * - atten_stretch
     - at least 40 dB
     - 45.95
     - 45.54
     - 45.59
     - 46.17
     - 5.54 (ss_hot)
     - schematic
     - met (stretch)
   * - thd
     - at most -32 dB
     - -51.24
     - -58.96
     - -48.03
     - -42.39
     - 10.39 (ff_cold)
     - schematic
     - met
   * - tone_gain
     - -2 to 2 dB
     - -0.9303
     - -1.36
     - -1.2
     - -1.256
     - 0.6401 (ss_hot)
     - schematic
     - met
   * - cmfb_integrator
     - at least 55 deg
     -
     -
     -
     -
     -
     -
     - no value, pending
   * - cmfb_damping
     - at least 55 deg
     -
     -
     -
     -
     -
     -
     - no value, pending
   * - cmfb_input
     - at least 55 deg
     -
     -
     -
     -
     -
     -
     - no value, pending
   * - cmfb_feedback
     - at least 55 deg
     -
     -
     -
     -
     -
     -
     - no value, pending
   * - cmfb_summing
     - at least 55 deg
     -
     -
     -
     -
     -
     -
     - no value, pending
   * - bias_start
     - at most 5 us
     - 2.333
     - 3.232
     - 3.625
     - 3.688
     - 1.312 (ff_cold)
     - schematic
     - met
   * - osc_start
     - at most 20 us
     -
     -
     -
     -
     -
     -
     - no value, pending
   * - count_error
     - -2 to 2 %
     -
     -
     -
     -
     -
     -
     - no value, pending
   * - power
     - at most 7 mW
     - 6.523
     -
     -
     -
     - 0.4769 (tt)
     - schematic
     - met
   * - model_fc
     - -1 to 1 %
     - 0.1245
     - -0.3749
     - -0.2962
     - -0.05034
     - 0.6251 (ss_hot)
     - schematic
     - met
   * - counter_bench
     - at most 0
     - 0
     -
     -
     -
     - 0 (tt)
     - RTL
     - met
   * - counter_reset
     - at most 0
     - 0
     -
     -
     -
     - 0 (tt)
     - RTL
     - met
   * - flow_route
     - at most 0
     - 0
     -
     -
     -
     - 0 (tt)
     - RTL
     - met
   * - flow_setup_slow
     - at least 0 ns
     - 48.77
     -
     -
     -
     - 48.77 (tt)
     - RTL
     - met
   * - flow_hold_slow
     - at least 0 ns
     - 0.3818
     -
     -
     -
     - 0.3818 (tt)
     - RTL
     - met
   * - flow_setup_fast
     - at least 0 ns
     - 49.34
     -
     -
     -
     - 49.34 (tt)
     - RTL
     - met
   * - flow_hold_fast
     - at least 0 ns
     - 0.1318
     -
     -
     -
     - 0.1318 (tt)
     - RTL
     - met
   * - integrator_phase
     - -6.25 to -3.25 mrad
     - -5.306
     - -4.27
     - -4.39
     - -5.575
     - 0.6749 (ff_cold)
     - schematic
     - met
   * - integrator_gain
     - at least 60 dB
     - 63.26
     - 54.11
     - 62.47
     - 68.87
     - -5.89 (ss_hot)
     - schematic
     - missed, pending
   * - servo_pm
     - at least 55 deg
     - 58.37
     - 59.89
     - 64.39
     - 58.68
     - 3.366 (tt)
     - schematic
     - met
   * - gm_drift
     - at most 0.5 %
     - 0.5687
     - 0.711
     - 0.711
     - 0.4791
     - -0.211 (ss_hot)
     - schematic
     - missed, pending
   * - dampcm_margin
     - at least 10 dB
     - 39.93
     - 40.29
     - 43.34
     - 39.65
     - 29.65 (ff_cold)
     - schematic
     - met
   * - dampcm_sign
     - -90 to 90 deg
     - -7.577e-05
     - -7.688e-05
     - -0.0001008
     - -8.854e-05
     - 90 (ss_cold)
     - schematic
     - met
   * - dampcm_gain
     - at most -6 dB
     - -17.96
     - -16.23
     - -16.66
     - -18.21
     - 10.23 (ss_hot)
     - schematic
     - met
   * - osc_pull
     - -0.5 to 0.5 %
     - -0.1814
     - -0.1242
     - -0.2341
     - -0.2668
     - 0.2332 (ff_cold)
     - schematic
     - met
   * - family_gm
     - at most 0.5 %
     - 1.017
     - 1.354
     - 1.916
     - 1.2
     - -1.416 (ss_cold)
     - schematic
     - missed, pending
   * - family_lag
     - at most 3 mrad
     - 10.09
     - 11.5
     - 12.53
     - 8.973
     - -9.528 (ss_cold)
     - schematic
     - missed, pending
   * - model_q0_max
     - at most 16.49
     - 15.96
     - 15.26
     - 15.61
     - 15.95
     - 0.5275 (tt)
     - schematic
     - met
   * - model_q0_min
     - at least 14.44
     - 15.83
     - 14.99
     - 15.51
     - 15.89
     - 0.5473 (ss_hot)
     - schematic
     - met

The rows of denflf_biquad (verdict PASS) are these.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - worst margin
     - from
     - status
   * - q0
     - 14.44 to 16.49
     - 16.03
     - 15.25
     - 15.43
     - 16.1
     - 0.3924 (ff_cold)
     - extracted layout
     - met

.. results: end

5 Test mode and trim
====================

5.1 Sequence
------------

Once en and test are both high, the counter releases its clear on the second
clk_ref edge. It waits 80 cycles (5 us) for the bias, then asserts osc_en,
which opens the input and feedback paths, reverses the damping of biquad 1
and steps its start capacitors. After a further 240 cycles (15 us) it counts
both edges of the slicer over 800 cycles (50 us) and asserts done, about
70 us after the later of the two pins. Dropping en or test clears the
counter at once, with or without clk_ref.

5.2 Tester procedure
--------------------

The count is twice the oscillation frequency times 50 us, so 1.9975 MHz
gives 199.75 and one count is 0.5% of fc. The oscillation runs slightly
below the f0 of biquad 1, because the integrators and the test damping
compress at its amplitude. The model puts this pull at -0.145% at code 16
and -0.143 and -0.147% at codes 0 and 31 (counter bench on the model at its
design values, commit 490e737, design notes 1.28), so the target count is
199.75 lowered by 0.145%, which is 199.46. The code is chosen at 27 C and
1.2 V as follows:

1. Hold en high and apply a 16 MHz clk_ref.
2. Set trim[4:0], raise test, wait for done and read count. Drop test.
3. The count rises by about 3 for each code, so a binary search over the
   five bits finds the code whose count is nearest 199.46. Keep that code.

On the transistors the pull of biquad 1 alone is -0.14 to -0.27% at the four
corners (osc_pull row), so up to about 0.13% of it is left after the
correction. The testbenches of section 4 choose their code in the same way,
on the count that the model predicts for each code.

6 Noise
=======

The output noise is a .noise estimate of the whole trimmed filter on the
schematic, at each corner and that corner's own trim code. ngspice has no
periodic noise analysis. In normal mode the slicer and counter stand idle,
so the filter is a continuous-time circuit and a small-signal noise analysis
covers it. The noise is referred to the differential source behind the two
1 kOhm resistors, whose own noise (5.8 nV/rtHz differential at 27 C) is
included. The channel is 0.2 MHz wide and centred on the fc that the same
analysis measures. The dynamic range compares the rms output of a 200 mVpp
differential 2.0 MHz tone, from the small-signal gain at 2.0 MHz, with the
integrated channel noise. The tone_gain row of section 4 is measured on the
transient tone at that level and is lower than the small-signal gain in the
table, so a dynamic range taken from the transient output is lower by the
difference.

.. noise: begin

The table below is written by design/noise_table.py from `make noise` at commit cda5893 (signoff sim of the noise bench, one corner at a time), on the schematic. Every figure is a .noise estimate.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - trim code
     - 16
     - 29
     - 29
     - 3
   * - centre frequency fc (MHz)
     - 1.986
     - 1.987
     - 1.988
     - 2.008
   * - gain at 2.0 MHz from the source (dB)
     - -0.3598
     - -1.201
     - -0.7002
     - 0.006114
   * - output noise density at fc (nV/rtHz)
     - 707.8
     - 800.3
     - 621.9
     - 609.6
   * - output noise, fc +-0.1 MHz (uV rms)
     - 316.8
     - 356.5
     - 277.8
     - 272.9
   * - output noise, 0.3 to 6 MHz (uV rms)
     - 447.7
     - 506.3
     - 395.9
     - 387.6
   * - input-referred noise, fc +-0.1 MHz (uV rms)
     - 331.7
     - 415.2
     - 303.7
     - 273.9
   * - 200 mVpp 2.0 MHz tone at the output (mV rms)
     - 67.84
     - 61.58
     - 65.23
     - 70.76
   * - dynamic range, tone against channel noise (dB)
     - 46.61
     - 44.75
     - 47.41
     - 48.28

.. noise: end

The output noise density at tt from the same run is shown below, with the
channel shaded.

.. image:: noise_tt.png

7 Power and area
================

The supply power at tt, 1.2 V and 27 C is the power row of section 4. Only
the biquad is drawn so far. ``make layout`` draws it in 513 um by 401 um
(0.206 mm2), so the three biquads alone take about 0.62 mm2 before the
bias, servo, transconductors outside the biquads, slicer and counter are
placed.

8 Curves
========

The trimmed response at the four corners, from the ac bench of the run named
in section 4 on the schematic, is shown below.

.. image:: response_corners.png

The test oscillation at BP1 and the count at tt and code 16 are shown below,
from the en_first run of the testmode bench in the clean-clone CI run of
commit cda5893 on the schematic (``make curves``). osc_en rises 5 us after
the later pin, the count starts 15 us later and done rises after 800 cycles
of clk_ref with a count of 197.

.. image:: testmode_tt.png

The response of the behavioural model from 0.1 to 20 MHz at the four
corners, each at its model bench code, is shown below. It comes from
``make records-fullband`` at commit cda5893 on the model (denflf model
records, section 3).

.. image:: model_response_full.png

THD and the gain of the 2.0 MHz tone against the differential input level
are shown below for the model at the four corners, from ``make records-thd``
at commit f1bf78a on the model with the integrator's measured compression
(denflf model records, section 2). The crosses are the thd bench at
200 mVpp on the schematic, from the clean-clone CI run of commit cda5893.

.. image:: model_thd.png

The test oscillation at BP1 and the count of the Verilated test_counter are
shown below for the model at tt and code 16, from ``make records-testmode``
at commit cda5893 on the model (denflf model records, section 4). osc_en
rises at the dotted line and done at the dashed one.

.. image:: model_testmode.png

The drawn biquad is shown below.

.. image:: biquad_layout.png
