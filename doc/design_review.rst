=============================
denflf design review findings
=============================

1 Review
========

The plan was reviewed before any circuit existed, by reading and hand
calculation, and a second reading of the plan and the specification added
four cases. Each finding below is kept with its failing case, its severity,
the fix taken (or the reason for none) and the testbench or test that covers
it. The state column says whether the cover runs today; a cover that does not
run yet is listed in signoff/pending.

2 Findings
==========

The table below holds one row for each finding.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 34 23

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - DR-01
     - A bias-current trim barely moves a degenerated Gm (Gm follows I to the
       power m/(1+x)), so a linear DAC cannot reach the wcs corners in steps
       of 1.5%.
     - high
     - The DAC is a product of five switched mirror ratios, so I_u(code) is
       geometric (r = 1.0435 a step, 3.57 over the range at tt). x was
       lowered to 0.83 for leverage. Measured Gm follows I^0.39, so a
       current step of 4.35% moves Gm by about 1.7%, which is over the 1.5%
       aim; the step ratio itself still varies with the code at ss_cold.
     - benches/bias.sp (I_u at codes 0, 16, 31, step ratios), benches/ac.py
       (fc at codes 0, 16, 31 and trim_code at every corner).
   * - DR-02
     - A fixed output resistor makes the output gain follow the trim.
     - high
     - The output load is g_0, an ota_gm on the same bias, so the gain is a
       ratio of transconductances.
     - benches/ac.py prints gain_code0_db, gain_code16_db and gain_code31_db.
   * - DR-03
     - Different degeneration in each OTA makes Q0 and K1 to K3 move with
       the code.
     - high
     - Every input pair is the k-scaled copy of one unit (width, current and
       1/Rs all times k), including the integrators (k = 1).
     - benches/ac.py prints f0 and Q0 of each biquad and the gains at codes 0,
       16 and 31.
   * - DR-04
     - Ripple is dominated by biquad-to-biquad f0 matching (0.5% in biquad 3
       gives 1.1 dB).
     - high
     - The three biquads are one cell with the same loads (test damping,
       start capacitors and a slicer input on every resonator node). The
       mismatch sizing of the integrator tails is not done yet.
     - design/flf.py prints the ripple against per-biquad offsets;
       benches/ac.py prints f0_spread_pct; ripple_mismatch (8 seeds).
   * - DR-05
     - f0 drifts with the rppd temperature coefficient, so the centre
       frequency budget does not close.
     - high
     - The bias core resistor is built of head-compensated 1.5 um rppd
       segments. The degeneration resistors are plain rppd strips; they set
       only part of Gm (x/(1+x)), so their coefficient moves f0 by under
       0.2% over temperature.
     - benches/ac.py fc_error_pct at ss_hot, ss_cold and ff_cold. The
       Gm R bench at -40, 27 and 125 C is not built yet (pending).
   * - DR-06
     - A peak-based centre frequency jumps between the three passband
       maxima.
     - medium
     - fc is the geometric mean of the -3 dB edges everywhere (trim search,
       ac and testmode benches).
     - tests/test_measure.py (ideal response with Q0 at +5% and -5% gives
       1.9975 MHz).
   * - DR-07
     - The test amplitude and the test Q move with the code, and compression
       pulls the count.
     - high
     - The test damping is the undegenerated ota_fc core of k = 1/15.7 (2 gd),
       so its small-signal Gm tracks the degenerated damping.
     - benches/testmode.py prints amp_bp1, test_q and count_error for both
       pin orders at every corner.
   * - DR-08
     - With g_c2 on, biquads 2 and 3 clip in test mode.
     - high
     - g_c2 is switched off with g_in, g_f2 and g_f3 while osc_en is high.
     - benches/testmode.py prints amp_v2 and amp_v3.
   * - DR-09
     - A noiseless transient never starts, and a small kick starts late.
     - high
     - Two 0.6 pF start capacitors step BP1 by about 24 mV when osc_en
       rises; biquads 2 and 3 carry the same capacitors tied to ground.
     - benches/testmode.py osc_start_us.
   * - DR-10
     - Several CMFB loops share each resonator node.
     - medium
     - Each figure is the lower of the loop alone (the node's other drivers
       off) and the loop with every other loop closed, in both modes.
     - benches/cmfb.py.
   * - DR-11
     - The counter's reset depends on clk_ref, and the run ends before done.
     - medium
     - Asynchronous clear of synchroniser, state, count, done and osc_en while
       en and test are not both high, synchronous release; test rises at
       6 us and the run lasts 80 us (done at about 76 us).
     - tests/reset/run.sh (no clock edges, test dropped with the clock
       stopped); tests/counter/run.sh.
   * - DR-12
     - The Q budget is spent twice.
     - low
     - The integrators' DC gain is only about 47 dB (NMOS cascodes at 0.2 V),
       so their losses are not negligible. Their net effect is taken up in
       the damping (k = 0.0661 for a net 1/15.7), and Q0 moves by about +1%
       and -5% over the whole trim current range.
     - benches/ac.py q0_1 to q0_3 at every corner; gain_typ.
   * - DR-13
     - A fixed lead resistor cannot cancel excess phase at every corner.
     - medium
     - No lead element is fitted. A triode in series with 30 pF would need
       about 15 Ohm, and input-to-output capacitors were tried and only move
       the lag to the previous integrator of the loop. The net phase error is
       taken up in the damping, as in DR-12.
     - benches/integrator.sp prints the DC gain and the phase error at f0 at
       codes 0, 16 and 31.
   * - R2-1
     - If en rises after test, the start capacitors stepped while the OTAs
       were off and the count window opens on noise.
     - high
     - The counter derives osc_en from en, test and an 80-cycle (5 us)
       bias-ready wait after both are high; osc_en drives the test switches,
       the start capacitors and the slicer clock.
     - benches/testmode.py runs both pin orders (en_first, test_first) and
       takes the worse figure.
   * - R2-2
     - Bias start-up is never tested from the enable pin.
     - high
     - The start-up pulls the core out of its dead state while the core
       current is low, with no capacitor, so it acts on en as well as on the
       supply ramp.
     - benches/startup.sp (supply ramp, then en low for 20 us and high
       again); bias_start_us is the slower.
   * - R2-3
     - The trim budget leaves out most of the count error, and the pull
       always sets fc high.
     - medium
     - Not fixed yet. The trim search still bisects the transistor-level fc
       (no count correction), because the model that would predict the
       count does not exist.
     - Pending with the model and the trim search on it.
   * - R2-4
     - The coupling and test-damping CM loops reach no sign-off figure.
     - medium
     - Each locked figure is the minimum over a named group: g_c2 and g_c3
       with the input family, test damping with damping, g_0 with summing,
       over both modes.
     - benches/cmfb.py.
