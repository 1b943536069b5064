=============================
denflf design review findings
=============================

1 Review
========

The plan was reviewed before any circuit existed, by reading and hand calculation, and a second reading of the plan and the specification added four cases (R2). The first transistor cut was then run at the four corners with eight mismatch samples and read again (LR), and the revised plan was read once more (R3). Findings on the built design's benches and documents that came later are numbered from B-01. Each finding below is kept with its failing case, its severity, the fix taken (or the reason for none) and the testbench or test that covers it. A cover that does not meet its limit yet is listed in signoff/pending.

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
     - Superseded by the Gm-R servo (LR-01): the code sets N in Gm = N /
       R_ref with exact geometric steps of r = 1.0153 from whole-finger
       mirror ratios, so the step no longer depends on the transistors.
     - benches/servo.sp (N at codes 0, 16, 31, step ratio), benches/ac.py (fc
       at codes 0, 16, 31, trim_code at every corner).
   * - DR-02
     - A fixed output resistor makes the output gain follow the trim.
     - high
     - The output load is g_0, an ota_gm on the same bias, so the gain is a
       ratio of transconductances.
     - benches/ac.py prints gain_code0_db, gain_code16_db and gain_code31_db.
   * - DR-03
     - Different degeneration in each OTA makes Q0 and K1 to K3 move with the
       code.
     - high
     - Every input pair is a scaled copy of one unit (tail fingers, pair
       width and 1/Rs), the integrators included. The rounding of the tail
       fingers is taken up in Rs, and each k is calibrated once against the
       integrator's Gm (design notes 1.12).
     - benches/ac.py prints f0 and Q0 of each biquad and the gains at codes
       0, 16 and 31.
   * - DR-04
     - Ripple is dominated by biquad-to-biquad f0 matching (0.5% in biquad 3
       gives 1.1 dB).
     - high
     - The three biquads are one cell with the same loads (test damping,
       level detector, start capacitors and a slicer input on every resonator
       node). The integrator degeneration is 192 um2 of rppd.
     - design/flf.py prints the ripple against per-biquad offsets;
       benches/ac.py f0_spread_pct; ripple_mismatch (8 seeds).
   * - DR-05
     - f0 drifts with the rppd temperature coefficient, so the centre-
       frequency budget does not close.
     - high
     - R_ref and every degeneration are head-compensated rppd segments of l =
       1.5 um, and the servo holds Gm R_ref at the code set at 27 C.
     - benches/unitgm.sp (Gm and Gm R_ref at -40, 27 and 125 C, own row
       gm_drift); fc_error at ss_hot and ss_cold.
   * - DR-06
     - A peak-based centre frequency jumps between the three passband maxima.
     - medium
     - fc is the geometric mean of the -3 dB edges everywhere (trim search,
       ac and testmode benches).
     - tests/test_measure.py (ideal response with Q0 at +5% and -5% gives
       1.9975 MHz).
   * - DR-07
     - The test amplitude and the test Q move with the code, and compression
       pulls the count.
     - high
     - Superseded by R3-1: an amplitude loop sets BP1 near 19 mV peak
       differential.
     - benches/oscillator.sp; benches/testmode.py (amp_bp1, test_q,
       count_error).
   * - DR-08
     - With g_c2 on, biquads 2 and 3 clip in test mode.
     - high
     - g_c2 is switched off with g_in, g_f2 and g_f3 while osc_en is high.
     - benches/testmode.py prints amp_v2 and amp_v3.
   * - DR-09
     - A noiseless transient never starts, and a small kick starts late.
     - high
     - Two 0.6 pF start capacitors step BP1 by about 24 mV when osc_en rises;
       biquads 2 and 3 carry the same capacitors tied to ground.
     - benches/testmode.py osc_start_us; benches/oscillator.sp.
   * - DR-10
     - Several CMFB loops share each resonator node.
     - medium
     - Each member's figure is the lower of its loop alone (the node's other
       CMFB loops held by shorting their sinks' gates in AC, so the node
       keeps its load) and its loop with every other loop closed wherever
       that one crosses unity, at the corner's trimmed code; the family
       takes the lowest member. Test mode is not simulated (design notes
       1.15).
     - benches/cmfb.py.
   * - DR-11
     - The counter's reset depends on clk_ref, and the run ends before done.
     - medium
     - Asynchronous clear of synchroniser, state, count, done and osc_en
       while en and test are not both high, synchronous release; the
       second pin rises at 14 us and the run lasts 72 us after it, 1.8 us
       past done.
     - tests/reset/run.sh (no clock edges, test dropped with the clock
       stopped); tests/counter/run.sh; benches/counter.py (the counter on
       the model's oscillation, with en dropped during the count and the
       clock stopped); tests/test_testmode.py (run length against the
       counter's cycle counts).
   * - DR-12
     - The Q budget is spent twice.
     - low
     - The integrators' net phase error (-4 to -5.6 mrad) is taken up once in
       the damping (kd), and the boosted cascodes keep its spread over the
       corners within the budget of LR-03.
     - benches/integrator.py (own row integrator_phase); benches/ac.py q0_1
       to q0_3; gain_typ.
   * - DR-13
     - A fixed lead resistor cannot cancel excess phase at every corner.
     - medium
     - No lead element is fitted. With the servo holding each device's gm,
       the integrators' lag moves by about 1.7 mrad over the corners, which
       the Q budget holds without one.
     - benches/integrator.py prints the phase error at f0 at every corner's
       trimmed code.
   * - R2-1
     - If en rises after test, the start capacitors stepped while the OTAs
       were off and the count window opens on noise.
     - high
     - The counter derives osc_en from en, test and an 80-cycle (5 us) bias-
       ready wait after both are high; osc_en drives the test switches, the
       start capacitors and the slicer clock.
     - benches/testmode.py runs both pin orders (en_first, test_first) at
       tt and test_first at the other corners.
   * - R2-2
     - Bias start-up is never tested from the enable pin.
     - high
     - The start-up acts on en as well as on the supply ramp.
     - benches/startup.py (supply ramp, then en low for 20 us and high
       again); bias_start_us is the slower.
   * - R2-3
     - The trim budget leaves out most of the count error, and the pull
       always sets fc high.
     - medium
     - Not fixed yet: the target count is not corrected for the pull, which
       needs the model. The amplitude loop cuts the pull itself to under 0.4%
       (R3-1).
     - Pending with the model and the trim search on it (count_correction).
   * - R2-4
     - The coupling and test-damping CM loops reach no sign-off figure.
     - medium
     - Each locked figure is the minimum over a named group: g_c2 and g_c3
       with the input family, every damping OTA with damping, g_0 with
       summing. The test damping is now a cross-coupled pair with no CMFB of
       its own. The figures are not given yet, because most loops taken
       alone start at -180 deg (design notes 1.18).
     - benches/cmfb.py; benches/dampcm.py (the damping OTA's loop in its
       biquad, with a planted CMFB sign slip).
   * - LR-01
     - fc moves +6.5% and -6.0% after the 27 C trim, because a constant-gm
       core in moderate inversion is constant-gm only at its ends.
     - high
     - A Gm-R servo locks a replica of three integrator units to N(code) /
       R_ref; the core only supplies I_ref.
     - benches/unitgm.sp (own row gm_drift), benches/servo.sp, fc_error at
       every corner.
   * - LR-02
     - The integrators run out of headroom at 1.08 V with VCM = VDD/3.
     - high
     - VCM comes from a replica: a wide PMOS follower on vbp and a diode at
       the pair's density. The NMOS side runs at 0.25 uA/um, the boosters
       hold the folding nodes at vref (the sinks' overdrive plus about 50
       mV), and x is about 0.5 at tt.
     - benches/integrator.py prints the headroom nodes and margins at every
       corner's trimmed code; the crossing runs.
   * - LR-03
     - Q0 reaches 18.1 at ff_cold because the damping carries a loss that
       moves with the current.
     - high
     - Gain-boosted NMOS cascodes give 54 to 69 dB, and the servo holds the
       devices' gm, so the net phase error spreads about 1.7 mrad over the
       corners.
     - Q0 of each biquad from benches/ac.py; own rows integrator_phase and
       integrator_gain; the resonator row.
   * - LR-04
     - The three f0 spread 0.56 to 1.81% under mismatch, from 1 um2
       degeneration strips.
     - high
     - The integrator degeneration is 16 segments of 8 um x 1.5 um (192 um2);
       tails are 300 um x 1 um.
     - ripple_mismatch with eight samples; f0_spread_pct for each.
   * - LR-05
     - The trim step is 1.33 to 1.7% and uneven.
     - medium
     - The servo's DAC multiplies whole-finger ratios (51/40, 35/31, 17/16,
       67/65, 66/65) for r = 1.0153.
     - benches/servo.sp (servo_n_ratio, servo_step_ratio); fc at codes 0, 16
       and 31 in benches/ac.py.
   * - LR-06
     - The test-mode bench never finishes.
     - high
     - The run was measured and cut (d_cosim delay, clock edges, trtol
       restored, KLU). A 1 TOhm shunt on every node ended five of its stops
       at the slicer's decision, but test_first at ss_hot still stops there
       (design notes 1.33, pending).
     - benches/testmode.py at every corner.
   * - LR-07
     - A dead bias passes the start-up row.
     - medium
     - The start time is taken against the designed current, the operating
       point of the bias and servo alone steered to the running state, and
       the bench fails when a settled current is more than 10% from it.
     - benches/startup.py; tests/test_measure.py (settle_time on traces that
       never start).
   * - LR-08
     - The README's figures are not those of the committed design.
     - medium
     - The results table is written by design/results.py from the run's
       report, names the run and says which figures are schematic.
     - README.md, regenerated with each release of figures.
   * - LR-09
     - The test-damping comment claims twice the Gm.
     - low
     - The test damping is a new cell; its comment states its tail ratio and
       the test Q it gives.
     - test_q in benches/testmode.py.
   * - LR-10
     - The CM loops are judged at code 16 only.
     - low
     - The cmfb bench runs the trim search and judges the loops at that code.
     - benches/cmfb.py.
   * - LR-11
     - The test oscillation runs 22% below fc because the integrators' output
       cascodes cut off on every peak.
     - high
     - The output branch carries 24 I_u a side, twice the peak signal current
       of 100 mV even at ff_cold, where the servo sets the least current; the
       test amplitude is about 19 mV.
     - benches/integrator.py (gm_100mv_ratio), benches/testmode.py,
       benches/thd.py.
   * - LR-12
     - The combined CM loops of the small OTAs are dropped untested.
     - low
     - The Middlebrook combination is in the measurement library, tested on a
       known two-loop case; its current-injection sign was wrong in the first
       cut (design notes 1.13).
     - tests/test_measure.py; benches/cmfb.py.
   * - R3-1
     - A test amplitude of 100 to 250 mV pulls the count by up to 5%.
     - high
     - An amplitude loop (level detector against a fraction of VDD,
       controlling a cross-coupled pair's tail) holds BP1 near 19 mV peak
       differential; at that level the integrators' compression pulls the
       oscillation by 0.1 to 0.4%.
     - benches/oscillator.sp (amp_bp1_mv, osc_pull_pct); benches/testmode.py;
       integrator hd3_80mv_pct.
   * - R3-2
     - No VCM exists at ss_hot at the servo's top current with x0 = 0.83.
     - high
     - x is about 0.5 at tt, the NMOS side and the tails run at 0.25 uA/um,
       and VCM follows the tails' VDSAT. The tails are at the edge of
       saturation at ss_hot.
     - benches/integrator.py margins; benches/servo.sp output margins at
       codes 0, 30 and 31.
   * - R3-3
     - The servo's offset and chord error fall outside the trim range.
     - high
     - Three repeated replica units and V_in of 55 mV at tt. The code span is
       1.60 (r = 1.0153).
     - benches/servo.sp; ripple_mismatch; the crossing runs.
   * - R3-4
     - The f0 budget leaves out the model's full row and the servo.
     - medium
     - The temperature line holds the servo's drift and is checked on its own
       (gm_drift, 0.5%).
     - benches/unitgm.sp; fc_error at every corner; model_fc once the model
       exists.
   * - R3-5
     - The ripple budget does not close with Q0 8% high and the tt baseline.
     - medium
     - The small transconductors' k are set from the family bench at tt, Q0
       sits on 15.7 at tt, and every Q0 is printed. Away from tt their Gm
       ratios move by up to 1.1%, and they lag 7.8 to 12.5 mrad at f0, over
       the 3 mrad aim (family_gm and family_lag, pending).
     - benches/family.py (Gm ratio and lag of every small transconductor);
       benches/ac.py (ripple, Q0, f0 of each biquad), ripple_mismatch, the
       resonator row.
   * - B-01
     - The servo bench's current-injection ratio had the wrong sign, so
       servo_pm overstated the margin.
     - medium
     - The sign follows the orientation of the deck's injection source.
     - tests/test_servo_loop.py (the deck's lines on a known loop);
       benches/servo.sp.
   * - B-02
     - bias_start reads as the settling of the supply current, which comes
       later.
     - low
     - The datasheet and README state the measure: the servo's bias current
       within 2% of its designed value, at code 16.
     - benches/startup.py.
