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
corner. Whole-filter figures come from the schematic. The biquad's Q0 comes
from its extracted layout, and the counter's flow figures from its routed
layout. Rows that are not met are listed with their reasons in
signoff/pending.

.. results: begin

The tables are written by ``make results`` from a sign-off run.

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
gives 199.75 and one count is 0.5% of fc. The code is chosen at 27 C and
1.2 V as follows:

1. Hold en high and apply a 16 MHz clk_ref.
2. Set trim[4:0], raise test, wait for done and read count. Drop test.
3. The count rises by about 3 for each code, so a binary search over the
   five bits finds the code whose count is nearest 200. Keep that code.

The oscillation runs slightly below fc, because the integrators compress at
its amplitude. In the biquad alone this pull is -0.14 to -0.27% at the four
corners (osc_pull row). The target count is not yet corrected for it, so the
trimmed fc lands high by about that much.

6 Noise
=======

The integrated output noise and the dynamic range are not estimated yet.
They will be given as a .noise estimate, because ngspice has no periodic
noise analysis and its devices are silent in transient.

7 Power and area
================

The supply power at tt, 1.2 V and 27 C is the power row of section 4. Only
the biquad is drawn so far (doc/biquad_layout.png). Its area is given in the
run named in section 4.

8 Curves
========

The trimmed response at the four corners, from the ac bench of the run named
in section 4 on the schematic, is shown below.

.. image:: response_corners.png

The drawn biquad is shown below.

.. image:: biquad_layout.png
