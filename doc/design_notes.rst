=======================
denflf design notes
=======================

1 Failures met while building
=============================

Each note gives the failure as it was seen, its cause and the fix. All runs
were made on the schematic at tt unless a note says otherwise. Notes 1.1 to
1.7 belong to the first cut; notes 1.8 onward to its revision around the
Gm-R servo. Runs named "scratch" were made outside the benches, on the
integrator or the whole filter with an ideal unit current in place of the
servo, while the servo was being designed; they are not repeatable from the
repository and are quoted only to explain a choice.

1.1 Wide single fingers
-----------------------

A folded-cascode tail of w = 200 um drawn as one finger carried 0.13 uA instead
of 100 uA. The PSP model card gives wrong currents above about 10 um a finger
(a 20 um finger carried 7.2 uA where two 10 um fingers carried 9.8 uA). Every
device wider than 5 um is now split into fingers of at most 5 um (the ng
parameter).

1.2 VCM at 0.45 V
-----------------

At ss_cold and 1.08 V an sg13_lv_pmos input pair at the unit's current density
needs about 0.53 V of ``|VGS|`` and 0.12 V across its tail, so the input common
mode cannot exceed about 0.41 V. VCM was moved to VDD/3 (0.40 V at 1.2 V),
from a divider of three rppd resistors in the bias cell.

1.3 DC gain of the folded cascode
---------------------------------

The first integrator reached only 40 dB of DC gain. The NMOS folding sinks and
cascodes sit at 0.15 to 0.25 V, where an sg13_lv_nmos reaches an intrinsic
gain of only 13 to 25. Sinks of l = 2 um and cascodes of l = 1 um raised it to
about 47 dB. A regulated cascode (a weak-inversion amplifier on each NMOS
cascode gate) gave 72 dB but made the whole filter's operating point fail in
gmin and source stepping, and the transient from power-up oscillated at about
9 MHz with 1 V swings, so it was taken out. The remaining loss is taken up in
the damping transconductor (section 1.5).

1.4 Lead element
----------------

A triode in series with the 30 pF integrating capacitor needs about 15 Ohm per
side for 10 mrad of lead; a 20 um triode measured 320 Ohm and gave 14 degrees
of lead, which pulled Q0 down to 1.9. Capacitors from each integrator input to
its output cancelled the lag of that integrator when driven from a source, but
inside the biquad they only moved the same lag to the previous integrator, and
Q0 did not change. No lead element is fitted (section 1.5).

1.5 Damping sized for the integrators' own losses
-------------------------------------------------

With k = 1/15.7 for the damping, Q0 came out 16.3 (excess phase outweighing the
47 dB output conductance). The damping carries k = 0.0661, which gives Q0 =
15.7 near the middle code. Over the whole trim current range (2.7 to 9.6 uA)
Q0 then moves from about 15.8 to 14.4, because the output conductance grows
faster than Gm.

1.6 Cascode bias at the top codes
---------------------------------

At code 31 the passband gain fell to -8.1 dB and Q0 to 8. The vbnc line came
from a strong-inversion diode, whose voltage grew with the square root of the
current, so the folding nodes rose to 0.30 V and the NMOS cascodes entered
triode at the 0.40 V output. vbnc now comes from a self-biased pair (a cascode
unit over a narrow sink unit in triode), which holds the folding nodes at 0.15
to 0.23 V from code 0 to 31. The gain at code 31 is now -1.07 dB.

1.7 Operating point of the whole filter
---------------------------------------

With gmin stepping disabled (gminsteps=0) the operating point of the whole
filter fell back to source stepping and then to a transient operating point
that took minutes. ngspice's default order (gmin stepping first) converges in
about 6 s at tt, so the benches keep the default.

1.8 Booster gain and the folding-node lag
-----------------------------------------

The first regulated cascode of the revision (a 5-transistor PMOS-input
booster at one I_u) raised the DC gain only from 50 to 58 dB and made the
lag at f0 worse, from 3.3 to 7.2 mrad (scratch, integrator alone). Its gain
was 8, because a single stage in this process reaches a gm/gds of 10 to 25,
and its output pole sat near 1 MHz on the cascode's gate. The folding node
then looks inductive at f0, and the sinks' output conductance turns that
into phase. The booster now carries 8 I_u with self-cascoded NMOS loads, and
the sinks are 2 um long, so the integrator keeps 54 to 69 dB and -3.9 to
-5.6 mrad over the four corners (scratch).

1.9 VCM from a resistor drop
----------------------------

VCM was first VDD minus the pair's ``|VGS|`` minus I_u times 24 kOhm. At ss_hot
the servo needs 1.9 times the tt current, so the drop reached 0.28 V, VCM
fell to 0.29 V and the NMOS cascodes left saturation (DC gain 28 dB,
scratch). A wide PMOS follower on vbp now puts the replica's source one
tail VDSAT below VDD, which tracks the tails instead of the current.

1.10 Mirror ratios between finger widths
----------------------------------------

With the vbn diode drawn as one 8.3 um finger and the sinks as 5 um fingers
the fixed sinks carried 33% less than designed at ss_cold and the output
common mode ran to 0.94 V. Every mirror now uses equal finger widths, and
the vbn diode is cascoded so that it sees the sinks' VDS.

1.11 CMFB balance point
-----------------------

With the fixed sinks at 30 of the 39 I_u that the tails and output sources
should carry, the output common mode sat 40 mV under VCM at ss_hot, because
those sources deliver 5 to 10% less at their low VDS. The fixed sinks carry
27 I_u, which puts the CMFB near the middle of its range (common mode within
30 mV of VCM at the four corners, scratch).

1.12 Small transconductors against the design ratios
----------------------------------------------------

The plain-cascode transconductors came out 3 to 5% under their k times the
integrator's Gm (scratch, outputs held at VCM), mostly from the loss at
their folding nodes, with the finger rounding of their tails on top. The
ratio moved by under 0.3% over the corners, so each k in denflf.sp is
calibrated once at tt to put its Gm on the design ratio within 0.1%.

1.13 Sign of the current injection in the CMFB bench
----------------------------------------------------

The first cut combined Middlebrook's two injections with T_i = i / (1 + i),
where i is the break source's branch current; the right ratio is
-i / (1 + i). A known two-loop case (tests/cases/wrdata_cases.cir, with its
test in tests/test_measure.py) now pins the combination, which lives in the
measurement library. Every CMFB figure of the first cut was computed with
the wrong sign, so none of them is quoted any more.

1.14 Operating point by a transient alone
-----------------------------------------

With the Gm-R servo and the start-up assists in place, Newton's method from
ngspice's start values no longer converges on the whole filter, at any corner
and even from a full nodeset of a converged solution; the matrix fills with
NaN. Gmin and source stepping then fail too, after about two minutes a deck,
and the transient fallback that follows starts from the NaN state and fails
with "timestep too small" in some decks (ss_hot at code 24 and tt mismatch
sample 3 in the last CI run). The whole-filter decks now skip the first three
methods and find the operating point by a transient alone (ngspice's optran
with a 2 us supply ramp and 25 us in all), which costs about 55 s at tt and
ends within 0.3 mV of the exact operating point on the bias lines (op at tt,
schematic). It is not robust either: in the CI run of commit 81a55b3 it
stopped with "timestep too small" for tt mismatch sample 7 at code 18, a deck
that converges with a 5 us ramp and a 50 ns step. The DC sweep, start-up and
test-mode decks keep ngspice's own order, because a transient operating point
there was slow or stopped at the initial time point with the co-simulated
counter.

1.15 Common-mode loops in test mode
-----------------------------------

A transient operating point of the filter in test mode is a snapshot of the
test oscillation, so an AC sweep about it says nothing about the loops. The
CMFB bench therefore measures normal mode only. In test mode g_in, g_f2 and
g_f3 are off, which leaves the integrator and the damping OTA as the only
loops on bp1; the bench covers that case by opening the other loops' breaks
on bp1 (the "alone" cases). The other nodes see the same loops in both modes.

1.16 Test amplitude with the real bias
--------------------------------------

With the bias and servo cells in place of the ideal unit current, the
oscillator bench gave 88.8 mV at BP1, a start of 27.2 us and a pull of
-1.25% at tt, with the amplitude still growing at 30 us. The operating
point in test mode showed the level detector's preamplifier with both
outputs near 1.07 V and its followers carrying 4 nA. At k = 0.1 the rounded
fingers of ota_gm give its CMFB one diode finger against two controlled
sinks, which can sink at most 1 I_u where the outputs need 1.25 I_u, so the
CMFB railed. The rectifier then saw no amplitude, the comparator sat at its
balance current and the tail stayed at the value that only cancels the
damping, so the oscillation grew slowly until its peaks reached the
followers. The loss of range came with the shorter CMFB sinks of ota_gm
rather than with the bias itself. The preamplifier is now k = 0.2 on half
the load (segments of l = 25.45 um, as in the replica), which keeps the gain
of 10 and the replica's ratio of a quarter, and xrm is 28.8 um long to put
the amplitude back near 19 mV. The oscillator bench, run on the schematic
at each corner, gives the figures in the table below.

======== ========= ============ ============== ============ ==================
corner   f0 (MHz)  amp_bp1 (mV) osc_start (us) pull (%)     step overshoot (%)
======== ========= ============ ============== ============ ==================
tt       1.9882    18.4         2.4            -0.18        1.8
ss_hot   1.6487    18.1         6.2            -0.14        6.8
ss_cold  1.6349    16.2         8.1            -0.25        7.6
ff_cold  2.4233    19.8         1.8            -0.27        6.0
======== ========= ============ ============== ============ ==================

1.17 CMFB range of the small transconductors
--------------------------------------------

ota_gm rounded each finger count of its core on its own. Below k of about
0.15 the CMFB diode and the controlled sinks both rounded to one or two
fingers, so their ratio fell from 4.5 to 2 or 1, while the fixed sinks
rounded away from what the tails and output sources deliver. Alone, with its
outputs free, every ota_gm from k = 0.064 to 0.143 had its diode at 0.79 to
1.00 of the CMFB tail current and its output common mode 61 to 524 mV above
VCM at tt, ss_hot, ss_cold and ff_cold (code 16, schematic, scratch decks),
and g_f3 (k = 0.036) sat at 0.24 to 0.31, 33 to 73 mV below.
In place the integrators hold the resonator nodes, so the small OTAs' excess
current moved the node instead: every resonator node and the output sat 13 to
41 mV above VCM.

The CMFB devices are now sized first. The CMFB tails keep one finger at
least, the diode is an even number of fingers and the controlled sinks are
4.5 times the diode, and the fixed sinks take what the tails and output
sources deliver at their low VDS (12/13 of nominal, as at the unit) less the
controlled share at balance. Below k = 0.19 the diode and the controlled
sinks run at a quarter of the unit's density. The unit, k = 0.5 and ota_int
are unchanged. The damping OTA (k = 0.076) now has 8 fixed and 9 controlled
sink fingers against a diode of 2, where it had 9, 2 and 1.

The table below gives the diode's share of the CMFB tail current and the
output common mode against VCM (mV) of the same decks, before and after the
change. The first three rows are ota_gm alone, the last two are the nodes of
the whole filter in normal mode, whose every OTA sees the same share.

============== ============== ============== ============== ==============
case           tt             ss_hot         ss_cold        ff_cold
============== ============== ============== ============== ==============
k = 0.076      0.85 +95 to    0.80 +104 to   0.96 +114 to   0.79 +61 to
               0.48 -3        0.44 -19       0.57 +13       0.48 -3
k = 0.0936     1.00 +404 to   1.00 +358 to   1.00 +490 to   1.00 +301 to
(g_in, g_f2)   0.59 +22       0.54 +12       0.69 +35       0.58 +16
k = 0.0358     0.29 -51 to    0.28 -73 to    0.31 -33 to    0.24 -53 to
(g_f3)         0.45 -11       0.40 -31       0.55 +9        0.47 -5
BP1 in place   0.61 +27 to    0.58 +27 to    0.66 +30 to    0.58 +16 to
               0.54 +11       0.51 +4        0.60 +20       0.53 +6
out in place   0.67 +41 to    0.63 +41 to    0.71 +40 to    0.64 +29 to
               0.55 +12       0.52 +6        0.61 +20       0.53 +6
============== ============== ============== ============== ==============

The damping OTA's own CM loop cannot be measured with xia's loop held. With
xia's sink gates on a source at their operating-point voltage, bp sees
positive feedback through the two integrators' tails (bp moves lp through
xib's input pair, and lp moves bp through xia's), and the loop at xd's
break reads +19 dB at 180 degrees at tt. A hold by a large inductance or
capacitance gave -91 dB instead, because ngspice then finds the operating
point by its transient fallback, in which the hold keeps xia's gates near
0 V. The dampcm bench therefore breaks xd alone with every other loop
closed, where the loop stays under unity, and judges its gain margin and DC
loop gain.

The dampcm bench gives the figures in the table below at each corner's
trimmed code (signoff sim on the schematic). Before the change it gave
48.3 dB, -25.1 dB and +16.1 mV at tt and code 16, and the planted sign slip
(tests/faults/damping_cmfb_sign.patch) stops it at all four corners with
the loop at 180 degrees at 10 Hz.

======== ==== ================ ================== ===============
corner   code gain margin (dB) DC loop gain (dB)  CM error (mV)
======== ==== ================ ================== ===============
tt       16   39.9             -18.0              +10.6
ss_hot   28   40.2             -16.4              +17.7
ss_cold  28   43.3             -16.9              +25.4
ff_cold  2    39.7             -18.2              -2.5
======== ==== ================ ================== ===============

The extracted biquad (signoff run signoff/denflf_biquad.toml, SIGNOFF PASS)
gives Q0 = 16.03, 15.30, 15.45 and 16.08 at tt, ss_hot, ss_cold and ff_cold,
against 15.99, 15.09, 15.29 and 16.08 before. The integrator bench at tt is
unchanged (63.3 dB, -5.31 mrad), and the oscillator bench at tt gives
18.4 mV, a start of 2.2 us and a pull of -0.18%.

1.18 Holding common-mode loops for the loop alone
-------------------------------------------------

The first CMFB bench held a node's other loops by raising their break
inductors from 1 pH to 1 kH. At tt the BP integrator's loop alone then read
-24 dB at 10 kHz with a +25 dB peak near 140 kHz, and the LP integrator's
loop read -179 deg at 10 kHz. The 1 kH inductor resonates with the sinks'
gates near 5 kHz, so it is no open circuit at 10 kHz, and it also sits in
the transient that finds the operating point (ngspice's optran runs the
circuit's own transient), where a held gate cannot follow its diode within
the 25 us. Every sweep also redid that transient, 34 sweeps in all.

The bench now puts two RF ports at every break, a series port in the CMFB
line (1 Ohm) and a shunt port from the sinks' gates through 10 GOhm to
ground, and runs one SP analysis about one operating point for each group
of ports. A held loop has its sinks' gates shorted to ground in the port
data (an ideal AC short that the operating point never sees), and
Middlebrook's loop gain is formed from the same data (measure.port_hybrid
and measure.port_loop_gain, tested on tests/cases/loop_ports.cir). The
sweep starts at 10 Hz. Each held small OTA moves the BP integrator's 1/T by
0.055 at tt (0.027 for g_f3), which is its CMFB's strength against the
integrator's from the finger counts (one sense-pair finger of eight, sinks
at 2 : 1 against 18 : 4), so the hold acts as intended. ngspice stops on a
second SP analysis in one run and needs seconds a frequency point above
eight ports, so the bench runs six decks of six to eight ports. A run at tt
takes 15.4 minutes, 6.4 of them in the trim search.

With the loops held properly, the loop alone of every OTA on a resonator
node starts at -180 deg at 10 Hz and its phase rises towards -90 deg as the
gain falls, which is the mark of a right-half-plane pole in the rest of the
node: with every other CMFB on the node held, the node's common mode has a
net negative conductance. The LP integrators, which share their node with
no other loop, show the same in the circuit as built (29 dB at -180 deg at
tt), and before the ota_gm CMFB sizing of note 1.17 so did the BP
integrators of biquads 2 and 3 at ss_hot, with every other loop closed. The cause is the common-mode transconductance of the
input pairs through the output resistance of their tails, which note 1.17
also met: a rise of LP lowers the BP integrator's tail current, BP falls and
the LP integrator's tail current rises, which is positive feedback around
the two integrators and outweighs the conductance of the cascoded outputs. At ss_hot, where the tails have no VDS margin
(code 28), the integrators' loops alone fall from about 35 to 15 dB, which
fits. A
right-half-plane pole makes the classical phase margin of such a loop
meaningless without a count of those poles, so the bench prints these loops'
crossings and gives the families no figure. Cascoded or longer tails would
lower the common-mode transconductance; the rule that judges an
open-loop-unstable node (a Nyquist count, or the closed-loop poles of the
node) is still to be chosen.

The output node has no integrator. g_s3 and g_0 cross alone with 89 to
167 deg, and every combined loop there stays under unity. g_s1 and g_s2
stayed 17 to 22 dB under unity alone before the sizing, so their CMFB could
not hold the node by itself; after it they cross at tt (148 deg) but stay
2 to 4 dB under at ss_hot and ss_cold. At ff_cold (code 3, the least tail
current) only the LP integrators still start at -180 deg, and the damping,
input, feedback and summing families read 96.8, 96.9, 97.8 and 72.0 deg.

The table below gives the figures of signoff sim (bench cmfb, schematic)
before and after the ota_gm CMFB sizing of note 1.17. The BP integrators'
combined loops (biquads 1, 2 and 3) are phase margins. The loops alone of
the BP1 integrator, the LP1 integrator and the BP1 damping OTA are given as
their gain in dB at 10 Hz, where each stands at -180 deg, or as their
margin where they are negative feedback (ff_cold). g_s1 is its gain
at 10 Hz (at 0 deg) where it stays under unity alone, else its margin, and
g_s3 and g_0 are their margins alone. (a) starts at -180 deg with every
other loop closed. (b) stays under unity alone. The runs before the sizing judged their port data
with an earlier text of the bench's last step, so every run was judged
again from its saved port data with the committed bench; the run at ff_cold
before the sizing was spoiled by the merge during the run.

====== ======= ==== =================== ======== ======== ======= ======= ==============
sizing corner  code BP int. comb. (deg) BP1 int. LP1 int. damp. 1 g_s1    g_s3/g_0 (deg)
====== ======= ==== =================== ======== ======== ======= ======= ==============
before tt      16   81.2/76.3/75.6      +35.4    +29.2    +10.2   -16.6   121/132
before ss_hot  28   72.7/(a)/(a)        +15.2    +14.7    -9.7    -20.7   152/167
before ss_cold 28   (a)/(a)/(a)         +14.1    +13.7    -11.3   -22.1   161/(b)
after  tt      16   81.5/74.7/74.7      +39.8    +34.5    +21.7   148 deg 89/99
after  ss_hot  28   74.9/67.8/67.9      +18.0    +19.7    +0.3    -1.8    116/133
after  ss_cold 28   87.0/76.7/77.2      +15.6    +17.4    -2.8    -3.8    145/152
after  ff_cold 3    78.9/73.5/73.6      70 deg   +51.8    98 deg  110 deg 72/78
====== ======= ==== =================== ======== ======== ======= ======= ==============

1.19 Designed current of the start-up bench
-------------------------------------------

The start-up bench compares the settled bias current with the designed one.
It took the designed current from an operating point of the whole filter,
which Newton's method did not find within 30 minutes at tt and not at all at
ff_cold, so the row gave no value there. The designed current now comes from
the bias and the servo alone, steered to the running state by start values,
which converges in about a minute. The filter loads their lines only with
gates, so it sets the same current. The first run of that deck at tt read
5.13 uA against 5.80 uA settled in the whole filter. The probe PMOS had its
source on the bench's supply ahead of the 2 Ohm supply resistor, where the
whole filter's current drops about 10 mV that the bias and servo alone do
not, so the probe read 13% high. The probe's source is now on vdd, as the
tails' are. The bench then gives a bias start of 2.29 us at tt, 3.24 us at
ss_hot, 3.70 us at ss_cold and 3.67 us at ff_cold, with the settled current
within 0.6% of the designed one (signoff sim of the startup bench at each
corner, schematic).

1.20 Operating point on a slower supply ramp
--------------------------------------------

At tt one mismatch sample stopped at code 18 of its trim search with
"timestep too small" in the transient that finds the operating point, so
the ripple row had no value for it. The same deck converges on a supply
ramp of 5 us with 50 ns steps. Every deck whose transient operating point
fails is now run once more on that slower ramp, and the bench says so in
its output.

1.21 Test-mode run from a power-up ramp
---------------------------------------

The whole-filter test-mode run did not start at ss_cold. ngspice's own order
of methods (gmin stepping, source stepping, then its transient fallback)
ended with "timestep too small", and at tt the same order spent 83 s before
its transient fallback converged (en_first, code 16). A transient operating
point cannot replace it, because it stops at its first point with d_cosim in
the circuit. The test-mode decks therefore skip the operating point (uic)
and start from zero with every source at 0 V. The supply, the first pin, the
trim pins and the input common mode ramp up in 2 us, as at power-up, and the
second pin rises at 14 us. On the schematic at tt (en_first, code 16) the
bias lines vbp, vbn, vbpc, vbnc, vcm and vref lie within 0.14 mV of ngspice's
operating point at 14 us. At ss_cold (code 28) both orders start cleanly,
and vbpc settles last, with a time constant of 2.1 us, to within 0.7 mV of
its final value by 14 us (decks run to 11 us and 24 us, not the bench).

The cost of the run was measured at tt on the first microseconds of the
deck. The table below gives the time points and the CPU time for each case.

======================================== ================ ============ ========
case (tt, code 16)                       window           time points  CPU (s)
======================================== ================ ============ ========
clock stopped                            0 to 4 us        421          8.6
clock from 0.5 us, slicer off            0 to 4 us        2134         62
same, counter and bridges removed        0 to 4 us        2134         60
clock from 2.4 us, slicer on from 2.9 us 0 to 8 us        4977         216
======================================== ================ ============ ========

A clock edge costs about 17 time points (0.47 s) with the slicer off and 13
to 22 points (0.6 to 1.1 s) with the slicer on. Of the 24 points of one
edge with the slicer on, 5 fall in the 300 ps ramp, about 14 come while the
step grows back from about 10 ps after the ramp's corner and the slicer
decides, and 3 to 4 at the 10 ns step limit. While the counter is held
clear it adds no points. The remedies below were tried on the same windows.

* The clock starts 4 cycles before the second pin instead of at 0.5 us,
  which saves about 15 s of CPU per microsecond of clock with the slicer
  off (80 s a run).
* The power-up ramp replaces the operating point (about 35 s to 14 us
  against 83 s at tt, and it converges at ss_cold).
* Only test_first (en last, the harder start for the bias) runs away from
  tt, which halves the CPU time there. Both orders run at tt.
* A smooth clock (tanh of a sine, no breakpoints) took 55 s instead of 62 s
  with the slicer off but stopped with "timestep too small" once the slicer
  was clocked. Looser vntol and abstol saved 3%, and trapezoidal
  integration 15% on one 4 us window. None of the three is used, so no
  tolerance was loosened.

With the first two remedies the tt run still stopped with "timestep too
small" at 20.81 us in en_first, 1.2 ns after a clock edge, where the slicer
took 1.2 ns to decide on -0.43 mV at BP1. Newton failed down to the minimum
step of 1e-19 s, and the stop was exactly repeatable. It stayed with
itl4 = 50 and with the count readout bridges removed, and went away when
osc_en came from a PWL source instead of the counter's dac_bridge, or from
the counter through an unloaded dac_bridge and a controlled source. The
bench now uses the latter. The cause inside the bridge was not found.

The run is still too long for the bench's 45 minutes at tt. In the first
bench run with the power-up ramp (before the osc_en change) the trim search
and the AC sweep took 7 minutes, en_first stopped at 20.81 us as above, and
test_first was still running after 38 minutes when signoff ended the bench.
With the osc_en change in place, en_first at tt (code 16) and test_first at
ss_cold (code 28) were started by hand with the bench's deck and no time
limit. Both had passed 42 minutes of CPU without a stop when this note was
written, and neither had given a figure yet.

1.22 Start-up run at ss_hot after the CMFB sizing
-------------------------------------------------

After the CMFB sizing of 1.17 the start-up run at ss_hot stopped with
"timestep too small" on vdd 1.5 us after the supply ramp, with time steps of
at most 20 ns, and so gave no start time in the clean-clone CI run of
commit f2d9a69. The same deck passes with steps of at most 5 ns, which cost
about twice the run time. The bench now runs again on 5 ns steps only when
the 20 ns run stops, and says so. At ss_hot it then gives a bias start of
3.25 us (signoff sim of the startup bench, schematic).

1.23 Test-mode run: where the points go, and a stop at a slicer decision
------------------------------------------------------------------------

Two remedies from the list of 1.21 were tried on the bench's test_first
deck at tt (code 16), run by hand from 0 to 40 us, which holds the bias
wait, the settle time and the first 6 us of the count. The CPU times were
893 s for the deck as it stood, 903 s with the count read from the event
nodes (eprvcd) instead of 17 bridges and a controlled source, 883 s with
the counter clocked from a digital source (d_source) in step with the PWL
clock instead of a bridge on clk_ref, and 873 s with that and the
counter's delay cut to 150 ps so that its outputs land on the ramp's end.
None gains more than 2%, so none is used: the points come from the clock
edges and the slicer in the analog netlist, as 1.21 found.

With the power-up ramp and the osc_en change of 1.21, a bench run at tt
with its time limits raised by hand (signoff sim of the testmode bench)
gave the first whole count: test_first ran to 86 us in 41 minutes of CPU,
done rose, the count was 197 (-1.38% against 1.9975 MHz), the oscillation
started 5.13 us after en and settled at 18.4 mV peak differential at BP1.
en_first in the same run stopped with "timestep too small" at 29.56 us,
0.6 ns after a clock edge, while the slicer decided; the stop is exactly
repeatable from the deck (520 s of CPU to reach it). It is not the count
readout or osc_en, which do not change there: with the counter's bridge
reading a grounded node instead of the slicer, the deck ran past it, and
with the bridge behind a unity controlled source it stopped at the same
point. With the slicer output reaching the bridge through 2 kOhm and 20 fF
(40 ps, a wire and a flip-flop's input) the deck ran past it to 32 us in
597 s. The bench now reads the slicer that way, and its time limit is 65
minutes (7 for the trim search and AC, about 41 for each pin order, which
run side by side).

1.24 Slicer miscount at ss_hot
------------------------------

With the bench's time limits raised by hand (signoff sim of the testmode
bench, schematic), test_first at ss_hot ran to its end at code 28 and
counted 217 against 195 for its own oscillation: BP1 ran at 1.9532 MHz
(zero crossings from 34 to 86 us), 0.31% under the AC fc of 1.9593 MHz, so
the count error of 10.8% came from the slicer, which toggled on samples of
+9 to +21 mV near the peaks. The slicer alone at ss_hot, fed a 22.7 mV
peak differential sine at 1.953 MHz and clocked at 16 MHz, gave the right
78 edges in 20 us for an input common mode of 0.48 V and 86 at 0.52 V, and
lost edges at 0.60 V: its 3 um input pair had too little ``|VGS|`` left under
a common mode that BP1 reaches at ss_hot (0.48 V in a scratch run of
biquad 1 alone oscillating into the slicer). With the pair at 12 um in
four fingers and the tail at 16 um, the slicer alone gives 78 edges from
0.48 to 0.60 V at ss_hot and from 0.30 to 0.50 V at tt, ss_cold and
ff_cold (scratch decks of the slicer alone, one per case).

1.25 Integrator gain at ss_hot
------------------------------

The integrator bench (signoff sim of the integrator bench, schematic) gave
54.4 dB of DC gain at ss_hot and code 28, under the 60 dB of the
integrator_gain row. The tails xtp/xtn were 15 mV into triode there, but
they do not set the differential gain: with the input common mode lowered
by 60 mV in the bench's own AC deck, which left the tails 42 mV in
saturation, the gain moved by less than 0.1 dB. The loss is in the cascode
boosters. The operating point at ss_hot puts xb1p 7 mV into triode (VSD
0.208 V against a VDSAT of 0.214 V), because its VSD is about its own
``|VGS|`` less the NMOS cascode's VGS and both carry the high current of code
28. Its output conductance rose from 8.4 uS at tt to 21.5 uS, and the
booster's gain at the folding node fell from 16.8 to 10.0.

The bodies of the boosters' input pairs (xb1p, xb2p, xb1n, xb2n) were
moved from their sources to vdd, so that the body effect raises ``|VTH|`` and
xb1p keeps 44 mV of saturation margin at ss_hot. No size was changed.
The bench's figures before and after are given in the table below
(integrator bench, schematic).

========  ================  ================  ===================  ===================
corner    gain before (dB)  gain after (dB)   phase before (mrad)  phase after (mrad)
========  ================  ================  ===================  ===================
tt        63.26             64.85             -5.31                -5.41
ss_hot    54.37             57.46             -4.45                -4.96
ss_cold   62.73             64.11             -4.50                -4.60
ff_cold   69.01             70.01             -5.66                -5.70
========  ================  ================  ===================  ===================

The folding sinks' margin rose by 0.3 to 1.2 mV (62.8 mV at ss_hot,
31.3 mV at ss_cold, 42.1 mV at ff_cold). The row still misses at
ss_hot by 2.5 dB. The rest is the NMOS side's output resistance, where the
cascode's own gain at 125 C is 16 and the booster's self-cascoded loads
(xb3p over xb5p, the lower device in deep triode) limit the booster to
about 17. In a scratch run of the same deck, the loads at L = 2 um as well
gave 58.3 dB at ss_hot, and a longer booster pair gave no gain and up to
1 mrad more phase lag.

With the change, signoff sim of the ac bench at the four corners
(schematic, trimmed codes 16, 28, 28 and 3) gave a ripple of 0.48, 0.71,
0.54 and 0.45 dB at tt, ss_hot, ss_cold and ff_cold, an fc error of -0.57,
-1.93, -2.04 and +0.56%, and Q0 of biquads 2 and 3 from 15.35 to 15.96. A
signoff run of denflf_biquad with the change passed (DRC, LVS and the
extracted Q0).

The clean-clone CI run of commit 49b0d35 then lost the oscillator bench at
tt: the operating point of biquad 1 alone with the bias and servo failed in
gmin stepping, source stepping and the transient operating point, so the
row osc_pull had no value there. The change was taken back until that
bench starts from a supply ramp as the test-mode bench does, and the
integrator_gain row stays pending at 54.4 dB.

1.26 Test-mode runs with the wider slicer pair
----------------------------------------------

The testmode bench was run once at each corner away from tt with the 12 um
slicer pair (signoff sim, schematic, test_first, the bench's own time
limits). At ss_cold it finished for the first time: code 28, count 195,
done set, count error -0.36% against the AC fc of 1.957 MHz, start 5.13 us
and 19.3 mV peak at BP1. At ss_hot it stopped with "timestep too small" at
69.25 us of its 86 us, inside the count window. Its last steps logged a
singular matrix at an internal node of the rppd in the idle level detector
of biquad 2 (xb2.xt.xrf2), a node that holds no capacitance, so it is
taken as a sign of the step falling towards zero rather than its cause.

1.27 Test-mode stops at the slicer's decision
---------------------------------------------

In the clean-clone CI run of commit 49b0d35 (schematic) the test_first order
finished at three corners: count 198 with done at tt (read from its
waveform, because the bench stops on the other order), 195 at ss_cold
(-0.35%) and 200 at ff_cold (-0.43%), each starting 5.13 us after osc_en.
en_first at tt stopped with "timestep too small" at 23.688 us and
test_first at ss_hot at 51.501 us. Every stop of this kind so far lies 0.6
to 0.8 ns after a rising edge of clk_ref, while the slicer regenerates.

Three changes were tried on copies of the stopping decks. Pulling the
tails' and CMFB tails' sources of ota_gm to vss when off (four 0.5 um
NMOS each, which the biquad layout took with DRC and LVS clean) carried
the tt en_first deck past its stop to 32 us, but the ss_hot deck then
stopped earlier, at 29.313 us. On that ss_hot deck, slicer thresholds of
0.3 and 0.7 vdd at the counter's bridge, and two minimum CMOS inverters in
place of the RC between the slicer and the bridge, both stopped at exactly
29.313 us again. The bridge is therefore not the cause, and the stop lies in
the analog circuit at the latch's decision. None of the three is in the
design.

In the clean-clone CI run of commit a45d9f8, with the booster change taken
back, test_first finished at ss_cold (count 195, -0.36%, start 5.13 us) and
ff_cold (count 200, -0.42%, start 5.13 us), while both orders at tt stopped
(en_first at 30.063 us, test_first at 23.251 us) and test_first at ss_hot
stopped at 69.251 us, where the run of the same netlist outside CI had
stopped as well.


1.28 Counter bench on the model
-------------------------------

The model now has the test mode of denflf. With osc_en high the inputs of
g_in, g_f2, g_f3 and g_c2 are gated to zero by behavioural sources, which
leaves only their output conductance (gm / gain) on the resonator nodes.
The start capacitors of biquad 1 are driven by osc_en and its complement,
and those of biquads 2 and 3 are tied to ground. Biquad 1's test damping is
a tanh transconductor of 1.65 times the damping's own Gm, the middle of the
1.5 to 1.8 that ota_osc gives at zero amplitude. Its limit of 10.67 mV makes
its describing Gm balance the damping at 19 mV peak, where ota_osc's
amplitude loop settles. Biquads 2 and 3 carry the same test damping, held
off. In normal mode the model's AC response at its design values is the
same as before to every printed digit (hand comparison of the two netlists,
0.3 to 6 MHz).

The counter bench runs the model with the Verilated counter through
d_cosim, on the testmode bench's bridges and a 16 MHz clk_ref with 300 ps
edges. The slicer is a comparator on BP1 that is held low while osc_en is
low. No parameter set from the block benches exists yet, so the model runs
at its design values, with the unit Gm of each code taken as 376.52 uA/V
times 1.0153^(code - 16), the servo's geometric step.

The expected count is formed from the run's own waveform. The frequency is
read from BP1's zero crossings over the count window, which spans the 800
clk_ref intervals from the 239th to the 1039th edge after the edge that
raised osc_en, because the slicer passes two registers. Each interval adds
twice the frequency times its length. An interval longer than half a period
(the stopped clock) adds instead the parity of the crossings inside it,
since the counter sees only whether the slicer changed. A count passes
within 1 of that value. osc_en must rise at the 82nd clk_ref edge after the
second pin and done at the 1122nd, and a count must read as a whole number.

The cases and their counts are listed in the table below (signoff sim of
the counter bench on commit 490e737, model at design values). All 32
checks passed, in 24 s of ngspice CPU time.

================= ==== ================================================ ======== =====
case              code stimulus                                         expected count
================= ==== ================================================ ======== =====
code16_en_first   16   en at 0.2 us, test at 1.02 us                    201.66   202
code16_test_first 16   test at 0.2 us, en at 1.02 us                    201.66   202
code0_en_first    0    as code16_en_first                               158.17   158
code31_test_first 31   as code16_test_first                             253.24   253
en_drop           16   en low from 41.02 to 43.02 us, in the count      201.66   202
clock_stop        16   clk_ref stopped 5 us in the count, test first    202.41   202
en_low            16   test high, en held low, clk_ref running          0        0
================= ==== ================================================ ======== =====

In en_drop the count stood at 80 when en fell, and count, done and osc_en
were clear 20 ns later and stayed clear until en rose again. The sequence
then ran again from the start with the edges above. In en_low, BP1 stayed
at zero and no output moved. Every oscillation settled at 18.19 mV peak at
BP1.

The bench also prints the model's compression pull of the count, the
oscillation's frequency against biquad 1's small-signal f0 in test mode
(the zero of its susceptance in an AC run). The table below gives it for
the three codes of the same run.

==== ============== ======================= ========
code f0 (MHz)       oscillation (MHz)       pull (%)
==== ============== ======================= ========
0    1.58397        1.58170                 -0.143
16   2.01956        2.01664                 -0.145
31   2.53613        2.53240                 -0.147
==== ============== ======================= ========

The oscillator bench on the schematic gave -0.18% at tt (note 1.16). The
model's tanh is an instantaneous limiter where ota_osc's loop is slow, so
the pull that the test damping's harmonics add is the model's own estimate.
The transients run with a 2 ns step limit, at which the trapezoidal rule
lowers a 2 MHz frequency by about 0.005%.

A window that closes one cycle early (799 count cycles, the planted counter
window slip) shifts the count by only a quarter of an edge at 2 MHz, inside
the tolerance of 1. The bench catches it by done, which rises at the 1121st
edge. On a patched copy with the counter rebuilt, five cases failed on that
check and the row counter_bench was missed (signoff sim, run by hand).

1.29 Model bench and the loads on the BP pairs
----------------------------------------------

The first cut of the model put fc 0.42% above the transistors at tt and
code 16. It took its unit Gm from the unitgm bench, interpolated between
codes 0, 16 and 31, and its node capacitance from the integrator's unity
frequency at 27 C and 1.2 V, so away from tt the Gm and the unity frequency
came from different conditions. Its BP nodes also lacked every pin that the
integrator bench does not hold.

The model bench (benches/model.py) now builds every parameter at one code
and one header. The family deck gives the unit Gm as its reference
integrator's short-circuit Gm at f0, and the integrator's unity frequency
under the same header gives the node capacitance. The integrator's
small-signal deck gives the DC gain and phase error, and the family deck
each family's Gm ratio and lag. The unitgm bench is not needed. A further
deck places the damping OTA, the test damping (off), the slicer and every
input, feedback, coupling and summing pin that lands on a BP pair on a
driven copy of that pair, with the pins' other ends at a buffered vcm. It
gives each pair's extra capacitance and conductance at f0. The model's own
share of loss at those outputs is taken off the conductance, and both go
into the model biquad as a floating capacitor and conductance.

The bench trims on the model. At 27 C and 1.2 V with the corner's process
and passives the decks run at code 16, and every code that the bisection
tries scales the unit Gm by the integrator's unity frequency at that code.
The decks then run again at the corner and the chosen code, and one
transistor AC of the whole filter at that code is the reference. Model and
transistor responses are measured by the ac bench's own functions. The Q0
rows (model_q0_min and model_q0_max, 14.44 to 16.49) judge each model
biquad alone, driven by a current into its BP pair with that pair's loads.
The Q0 that the ac bench's formula gives for biquad 1 uses the synthesis
ratios of the input and feedback transconductors and departs from biquads 2
and 3 in both the model and the transistors (16.0 and 17.5 at tt, 18.7 and
25.3 at ff_cold), so it is printed but not judged.

The loads came to 162 to 207 fF and, less the model's share, 0.21 to
1.85 uS on each pair, against a cint of 25.9 to 31.9 pF and an integrator
output conductance of about 0.26 uS at tt. The results of the bench are
given in the table below (signoff sim at each corner, commit 9104757,
schematic for the transistors, model for the rest). The CPU time is that of
the whole bench on one core.

=========  ====  ============  =============  ===============  ============  ===========  ========
corner     code  model fc      transistor fc  model_fc error   ripple (dB),  model Q0 of  CPU time
                 (MHz)         (MHz)          (%)              model / tr.   biquads      (min)
=========  ====  ============  =============  ===============  ============  ===========  ========
tt         16    1.9884        1.9860         +0.12            0.52 / 0.48   15.79-15.95  3.3
ss_hot     29    1.9803        1.9878         -0.38            0.74 / 0.75   14.90-15.25  6.9
ss_cold    29    1.9822        1.9882         -0.30            0.51 / 0.48   15.45-15.61  5.8
ff_cold    3     2.0076        2.0087         -0.06            0.43 / 0.45   15.87-15.94  7.0
=========  ====  ============  =============  ===============  ============  ===========  ========

Biquads 2 and 3 by the ac bench's formula agree with the transistors within
1.1% at every corner. The transistor search of the ac bench picked code 28
at ss_hot and ss_cold (note 1.25), one below the model's, and the row
compares both at the model's code. The remaining fc error at
the ss corners is the model's f0 lying 0.3 to 0.4% low in every biquad, whose
cause is not found yet.

With the booster tails of ota_int at a quarter of their fingers (the
planted fault tests/faults/booster_tail.patch, applied by hand to a copy of
the same commit) the integrator's phase error went from -5.31 to -7.76 mrad
at tt, the model biquads' Q0 rose to 17.09 to 17.28 and model_q0_max failed,
while model_fc stayed met at +0.13%.

1.30 Trim search on the model
-----------------------------

Every bench that needs a trimmed filter now picks its code as the tester
does, from the test-mode count, predicted on the model (benches/trim.py).
At 27 C and 1.2 V with the corner's process and passives the block decks of
note 1.29 run at code 16 and give the model's parameter set. Each code that
the bisection tries scales the unit Gm by the integrator's unity frequency
at that code. The code kept is the one whose count is nearest the target.

The count of a code comes from a transient of the model in test mode.
osc_en rises at 0.2 us, and the frequency from BP1's zero crossings between
15 and 65 us after it, the counter's window, gives twice the frequency
times 50 us. The amplitude over the first and last 5 us of the window must
agree within 10%, because a dying oscillation crosses zero as well. The
other way, biquad 1's small-signal f0 in test mode times one pull figure,
was not taken. With the same figure in the target it cancels exactly, and
the search would only set that f0 on 1.9975 MHz. The transient carries the
pull that the corner's own Gm, loss and loads give, as the tester's count
does, and costs about 1.5 s of CPU a code. The model's tanh limit is still
its design value (note 1.29), so the integrators' measured compression is
not in that pull.

The target is the count of 1.9975 MHz, 199.75, lowered by the model's pull
at code 16 (-0.145%, note 1.28), which gives 199.46. The tester's procedure
in the datasheet uses the same figure. Each bench prints trim_count_model,
trim_target_count and the model's fc at 27 C at the code kept. A code given
by DENFLF_CODE still replaces the search in the benches that took one
before. The integrator and dampcm benches had their own stand-ins (the
integrator's unity frequency and the biquad's f0 on f0) and now take the
filter's code, so their configurations list ota_gm and slicer as well. The
resonator bench runs the search on the whole filter's schematic, because
its netlist under test holds the extracted biquad alone.

The ac bench with the new search is compared with the transistor search in
the table below. The new figures come from signoff sim of the ac bench at
each corner on commit e25eba2, one corner after another on one core. The
transistor search's codes and fc errors are those of the clean-clone CI
run of commit a45d9f8. Its CPU time is from signoff sim of the ac bench at
tt on commit 38a32b3 on the same machine. The search's time is read from
the file times of its run folder, the bench's from the CPU time of the
whole signoff sim. Every fc comes from the schematic, every count from the
model.

=========  ============  ==========  ===========  ================  ==========  ==========
corner     code, model   model       model fc at  fc_error (%),     search      bench CPU
           / transistor  count       27 C (MHz)   model / tr.       (min)       (min)
=========  ============  ==========  ===========  ================  ==========  ==========
tt         16 / 16       198.20      1.9884       -0.575 / -0.575   3.1 / 6.4   7.3 / 11.4
ss_hot     29 / 28       199.98      2.0067       -0.48 / -1.91     3.2         7.2
ss_cold    29 / 28       199.98      2.0067       -0.47 / -2.03     3.3         9.1
ff_cold    3 / 3         200.26      2.0087       +0.56 / +0.56     3.0         7.9
=========  ============  ==========  ===========  ================  ==========  ==========

At ss_hot and ss_cold the model counts 197.08 at code 28 and 199.98 at code
29, so it keeps 29. The transistor search kept 28 because the transistors'
fc at 27 C lies nearer 1.9975 MHz there, while the model's f0 is 0.3 to 0.4%
low at those corners (note 1.29). At 125 C and at -40 C the trimmed fc lies
below its 27 C value, so code 29 lands nearer the target. Ripple fell from
0.79 to 0.75 dB at ss_hot and from 0.55 to 0.48 dB at ss_cold. The passband
gain at ss_hot is -1.02 dB at code 29. The gain_typ row is judged at tt
alone, where nothing changed.

The model's count lies 0.32% (tt) to 0.35% (ss) below the model's own fc
at the same code. The pull accounts for 0.145% of that, and the rest is
biquad 1's test-mode f0 against the whole response, which the target does
not correct.

The other benches were run with the new search at some corners only, each
by signoff sim on one core, as listed in the table below (schematic for
the figures, model for the code). The noise, testmode and cmfb benches
were not run with it.

==========  =======  ====  ======================================  =========  ========
bench       corner   code  figures                                 commit     CPU (min)
==========  =======  ====  ======================================  =========  ========
integrator  tt       16    63.3 dB, -5.31 mrad                     830a05c    2.9
resonator   tt       16    Q0 15.92 (schematic biquad)             830a05c    2.8
model       tt       16    model_fc +0.12%                         4ddd2f9    3.6
dampcm      tt       16    gain margin 39.9 dB                     4ddd2f9    3.4
thd         ss_hot   29    tone gain -1.30 dB, THD -57.5 dB        4ddd2f9    6.7
thd         ss_cold  29    tone gain -1.64 dB, THD -48.6 dB        4ddd2f9    7.1
==========  =======  ====  ======================================  =========  ========

At code 28 the clean-clone CI run of commit a45d9f8 gave a tone gain of
-1.47 dB at ss_hot and -1.54 dB at ss_cold, so the new code moves it by
+0.17 and -0.10 dB there, and both stay met.

1.31 Records on the model
-------------------------

``make records`` runs four records on the behavioural model that CI does
not run, each written to its section of the denflf model records with its
run. The parameter sets are those of the model bench at commit 9104757
(note 1.29). The records that drive a large signal take the tanh limit from
the integrator bench at each corner's model code, where the model bench
keeps the AC default of 250 mV. The limits that give the integrator's Gm
ratio at 100 mV are listed in the table below.

=========  ====  ==================  ================
corner     code  Gm ratio at 100 mV  tanh limit (mV)
=========  ====  ==================  ================
tt         16    0.971               288
ss_hot     29    0.990               499
ss_cold    29    0.972               294
ff_cold    3     0.919               166
=========  ====  ==================  ================

The mismatch record draws 100 samples at tt with seed 1, each held at
code 16. The Gm sigma of an integrator, 0.123%, is taken from the f0
spread of the ac bench's eight mismatch samples (mean range 0.147% between
three biquads, so 0.087% sigma of one f0). The kit's cap_cmim mismatch
gives each floating node 0.007%, too little to matter. The small
transconductors are scaled copies of the unit, so their sigma is assumed
to be the integrator's over the root of their k. This scaling is not
measured. The model's samples give a mean f0 spread of 0.168%, near the
0.147% of the transistor samples that set the sigma. The ripple is
0.23 to 1.12 dB (mean 0.53 dB, 0.52 dB without mismatch), and one sample
of 100 misses the 1.0 dB row. The fc error stays within -0.60 to -0.34%.

The THD record sweeps the 2.0 MHz tone from 25 mVpp until the tone gain
has fallen 1.5 dB. THD at 200 mVpp lies within 0.8 dB of the thd bench on
the schematic at tt, ss_hot and ff_cold, and 3.5 dB below it at ss_cold.
The model's tone gain is 0.20 to 0.56 dB above the schematic's. Most of
that difference is already in the small-signal gain at 2.0 MHz, as the
table below shows. The schematic's small-signal gain is the noise bench's
(make noise at c3a7ca8), and the compression is the 200 mVpp gain less the
small-signal gain.

=========  ============  ============  ================  ============  ============  ================
corner     model,        model,        model             schematic,    schematic,    schematic
           25 mVpp (dB)  200 mVpp      compression (dB)  small signal  200 mVpp      compression (dB)
                         (dB)                            (dB)          (dB)
=========  ============  ============  ================  ============  ============  ================
tt         -0.09         -1.08         -1.00             -0.21         -1.28         -1.08
ss_hot     -0.63         -0.91         -0.28             -1.03         -1.47         -0.44
ss_cold    -0.35         -1.29         -0.94             -0.66         -1.54         -0.88
ff_cold    +0.08         -2.03         -2.11             +0.10         -2.34         -2.44
=========  ============  ============  ================  ============  ============  ================

The model reaches its 1 dB compression point at 200 mVpp at tt, 205 mVpp
at ss_cold, 350 mVpp at ss_hot and 125 mVpp at ff_cold. The specified
200 mVpp therefore sits at the filter's compression point at tt and
ss_cold, and past it at ff_cold, where the integrators' Gm at 100 mV has
fallen to 0.919. This is the tone_gain miss at ff_cold. THD stays below
-39 dB at 200 mVpp at every corner. At ss_cold the tone gain holds at
-1.80 dB from 250 to 300 mVpp and falls to -4.1 dB at 400 mVpp, which a
single tanh does not explain and is not followed further.

The full band from 0.1 to 20 MHz shows no rebound of the stopband above
6 MHz at any corner, where the least attenuation is 45.4 dB. The ripple
differs from the model bench's at the same parameters by up to 0.012 dB,
because the wider sweep samples the passband at other points.

In test mode at tt and code 16 the start step puts BP1 at 23.8 mV in the
first period, above the 22.7 mV at which the oscillation settles, so the
start has no growth to time and is recorded as within the first period.
The count is 199 against 198.30 expected from BP1's crossings, and 0.08%
above the model's fc. The oscillation runs 0.27% below fc.

One whole ``make records`` took 4.8 minutes of CPU, almost all of it in
the integrator bench. The four model records alone took about 10 s of
ngspice.


1.32 Tone gain at ff_cold
-------------------------

The tone gain of the 200 mVpp differential 2.0 MHz tone was -2.33 dB at
ff_cold, under the -2 dB of the tone_gain row, while the small-signal gain
at 2.0 MHz there is +0.10 dB. The thd bench now prints the amplitude and
THD of every resonator node beside the output, and takes DENFLF_CODE in
place of its trim search. Its figures on the circuits of commit 38a32b3 are
compared with an AC run of the same deck at 2.0 MHz in the table below
(signoff sim of the thd bench at the forced trimmed code, and that deck with
an AC source, schematic). Amplitudes are peak differential for the 100 mV
peak input.

=======  ====  ========================  ========================  ========================  ========================
corner   code  V1 tone / AC (mV)         V2 tone / AC (mV)         V3 tone / AC (mV)         output tone / AC (mV)
=======  ====  ========================  ========================  ========================  ========================
tt       16    30.4 / 22.6               57.6 / 48.1               84.0 / 93.3               86.3 / 97.6
ff_cold  3     41.3 / 21.9               65.8 / 48.0               76.7 / 96.2               76.4 / 101.2
=======  ====  ========================  ========================  ========================  ========================

The loss is made inside the resonators. V3 is already 2.0 dB under its
small-signal amplitude at ff_cold, of the 2.4 dB at the output, and V1
nearly doubles, because the feedback from V2 and V3 no longer cancels the
input. This is the pattern of biquads detuned downwards. The integrators
of biquads 2 and 3, which swing 64 to 77 mV in the tone, compress, and
their f0 falls with their Gm. At ff_cold the servo sets the least bias
current for the Gm (ff at -40 C, and code 3 for the bcs passives, where x
is lowest), so the integrator's Gm at 100 mV is only 0.916 of its small-signal value
(integrator bench below). The integrators' output branches are not the
limit, because they carry twice the peak signal current there (section
4.2 of the architecture). The output group (g_s1 to g_s3 and g_0) distorts
as well. The resonator nodes show -47 to -51 dB of HD3 at ff_cold and the
output -39.5 dB, which depends on how far the expansion of g_0 at the
output cancels the compression of g_s3 at V3.

Two changes were tried, both on the top level only. The first lowers the
resonators' swing to a fraction of the output's, with g_in scaled by that
fraction and the summing OTAs by its inverse, so the response is
unchanged (NODE_LEVEL in the synthesis script). The second runs the
output group (g_s1 to g_s3 and g_0) at a degeneration of x = 1 in place
of 0.5, through a new parameter x of ota_gm that scales the current and
width by (1 + x)/1.5 while kr keeps Gm at k. The output gain is
g_si / g_0 within that group, so it stays exact at every code even though
the group's Gm moves against the integrators' with the code. The figures
at ff_cold are given in the table below (signoff sim of the thd bench,
schematic, DENFLF_CODE=3 unless the trim is named).

==========================================  ====================  ==========  ========  ============  ============
change                                      run                   gain (dB)   THD (dB)  V3 (mV)       output (mV)
==========================================  ====================  ==========  ========  ============  ============
none                                        code 3                -2.33       -39.5     76.7          76.4
resonators at 0.8 of the output             code 3                -1.35       -37.4     64.5          85.6
resonators at 0.7 of the output             code 3                -1.09       -36.2     57.1          88.2
resonators at 0.7 of the output             trim (code 3)         -1.09       -36.2     57.1          88.2
resonators at 0.55 of the output            code 3                -0.65       -34.4     46.3          92.8
0.7, output group at x = 1                  code 3                -1.26       -42.4     57.0          86.5
0.7, output group at x = 1                  trim (code 3)         -1.26       -42.4     57.0          86.5
==========================================  ====================  ==========  ========  ============  ============

A lower swing alone meets the row but costs THD, because g_0 then sees a
larger output than g_s3 sees of V3 and their third harmonics no longer
cancel. With the output group at x = 1 both the gain and the THD improve
on the design before the change. The level of 0.7 is kept, because it leaves the row
0.7 dB of margin at ff_cold.

The design of commit 575d697 (whose circuits the later commits keep) was
then run at the four corners with the trim search (signoff sim, schematic).
The thd bench's figures before (clean-clone CI run of a45d9f8) and after
the change are given in the table below.

=======  ====  ==================  ==================
corner   code  tone gain (dB)      THD (dB)
               before / after      before / after
=======  ====  ==================  ==================
tt       16    -1.28 / -0.93       -47.8 / -51.2
ss_hot   28    -1.47 / -1.48       -57.6 / -59.0
ss_cold  28    -1.54 / -1.43       -46.2 / -48.5
ff_cold  3     -2.33 / -1.26       -39.5 / -42.4
=======  ====  ==================  ==================

The ac bench's figures are given in the table below, before from the same
CI run. The ac runs left out their mismatch samples, so ripple_mismatch
was not run.

=======  ====  =============  ===============  ==================  ===============
corner   code  ripple (dB)    atten. at 0.6    passband peak       fc error (%)
               before/after   MHz (dB)         gain (dB)           before / after
                              before / after   before / after
=======  ====  =============  ===============  ==================  ===============
tt       16    0.48 / 0.36    46.09 / 45.95    -0.09 / -0.28       -0.58 / -0.60
ff_cold  3     0.45 / 0.31    46.35 / 46.17    +0.30 / +0.12       +0.56 / +0.53
=======  ====  =============  ===============  ==================  ===============

The passband peak fell by about 0.2 dB at both corners, part of it
because the ripple is smaller. The k of g_in and of the summing OTAs were
scaled from the values that the family bench had set at tt, but the
scaled OTA's shortfall against k moves with its size. The family bench at
tt and code 16 on the same commit gives Gm ratios against the synthesis of
0.9953 for g_in, 1.0102, 1.0069 and 1.0034 for g_s1 to g_s3 and 1.0032
for g_0, where all were within 0.02% before, so the summing family is
1.02% off at tt. Dividing each k by its ratio re-centres them. That was
not run. The ac runs still
used the former ratio of g_in in their fit of biquad 1. From the same runs'
data with the ratio at 0.7, the three f0 lie within 0.07% at tt and 0.09%
at ff_cold, and Q0 of biquads 2 and 3 is 15.87 to 15.92.

The integrator bench, whose circuit the change leaves alone, gave the
figures in the table below at its own trimmed code (signoff sim, schematic,
same commit).

=======  ====  =============  ===============  ==============  =============
corner   code  DC gain (dB)   phase error      Gm at 100 mV    HD3 at 80 mV
                              (mrad)           (ratio)         (%)
=======  ====  =============  ===============  ==============  =============
tt       16    63.26          -5.31            0.971           0.63
ss_hot   28    54.37          -4.45            0.990           0.22
ss_cold  28    62.73          -4.50            0.970           0.64
ff_cold  2     69.01          -5.66            0.916           1.90
=======  ====  =============  ===============  ==============  =============

ss_hot still misses the integrator_gain row, as before the change.

The power bench gave 6.52 mW at tt against 6.23 mW before, under the
7 mW row.

The change departs from the signal plan of section 4.2 of the
architecture, in which every resonator output has the same maximum as the
output, and it costs noise. The noise bench at tt on the same commit
(signoff sim, schematic, .noise estimate) gives 707.8 nV/rtHz at fc and
316.8 uV rms in the channel against 504.9 nV/rtHz and 226.0 uV rms before
(make noise at c3a7ca8), so the small-signal dynamic range falls from
49.7 to 46.6 dB. Section 6 of the datasheet still holds the former
figures. The model netlist still
carries the former k of g_in and of the summing OTAs and the output group's
limit at x = 0.5, so the model test that compares its ratios with the
circuit fails until the model follows. The biquad's devices are
unchanged (its flattened netlist is the same as before), so its layout
needs no change.


1.33 Test-mode stops and a shunt on every node
----------------------------------------------

The decks of the test-mode bench from the clean-clone CI run of commit
a45d9f8 (schematic, codes 16, 28, 28 and 3) were copied and rerun outside
CI with one option changed at a time. The deck of test_first at tt stops
at exactly 23.2506 us on every rerun, in 5.4 minutes, so each variant was
judged first against that stop. Its log ends with six KLU warnings of a
singular matrix at the internal node of a degeneration resistor in biquad
2's test damping, which is off in test mode, so its sources float.

The table below lists the variants and what they gave. Counts are the
counter's, frequencies are read from BP1's zero crossings from 40 to 84 us,
and the deck column names the corner and the pin order that rose first.

========================== ============= ==========================================
variant                    deck          result
========================== ============= ==========================================
as in CI (gear, KLU)       tt, test      stops at 23.2506 us
trapezoidal rule           tt, test      finishes, count 198, 1.98041 MHz, 18.41 mV
trapezoidal rule           ss_hot, test  stops at 15.3635 us at node en
Sparse in place of KLU     tt, test      past 23.25 us, stopped by hand unfinished
rshunt = 1e12              tt, test      finishes, count 198, 1.97807 MHz, 18.38 mV
rshunt = 1e12              tt, en        finishes, count 197, 1.97806 MHz, 18.38 mV
rshunt = 1e12              ss_hot, test  finishes, count 195, 1.95288 MHz, 22.67 mV
rshunt = 1e12              ss_cold, test finishes, count 195, 1.95036 MHz, 19.30 mV
rshunt = 1e12              ff_cold, test finishes, count 200, 1.99721 MHz, 17.39 mV
========================== ============= ==========================================

The option rshunt puts 1 TOhm from every node to ground, 1 pA at 1 V,
which is far below the junction leakage of any node it touches. It gives
the floating nodes of the off transconductors a path to ground, so the
matrix stays regular at the small steps that a slicer decision takes, and
no run with it logged a singular matrix. The trapezoidal rule finished at
tt but stopped at ss_hot, so it was not taken. The counts with the shunt
equal those of the runs that finished without it (195 at ss_cold and 200
at ff_cold in the CI run of a45d9f8, 198 at tt in that of 49b0d35), and
its tt frequency is 0.12% below that of the trapezoidal run. The testmode
bench now sets rshunt = 1e12 with reltol = 1e-3 and KLU. The runs took 48
to 55 minutes each with eight simulations sharing the machine.

In the clean-clone CI run of commit cda5893, with the shunt and the trim
search on the model, test_first at ss_hot (now code 29) stopped again at
28.063 us, 0.8 ns after a clk_ref edge, while tt in both orders, ss_cold
and ff_cold finished. That log holds no singular-matrix warning. A copy of
the deck that also saved the slicer's nodes stopped at the same time, with
BP1 at -12 mV, the latch's o1 at 0.63 V and o2 at 0.34 V, and the slicer's
output unchanged from the cycle before, so the stop does not come with an
edge at the counter's bridge. Copies with a 1 ns delay in the counter's
input bridge and with the Sparse solver in place of KLU ran past that time
and were stopped by hand, unfinished, after 34 minutes to free the machine
for CI. The shunt alone is therefore not the cure, and the stop is still
open.

1.34 CI time and the test-mode transients
-----------------------------------------

The clean-clone CI runs of commits 08cd5ec and 3e6e146 took 6794 s and
7358 s on eight cores, and the project's CI stopped its run of 4071654 at
its limit of 7200 s. In the run of 3e6e146 the test-mode bench ran 60 to
70 minutes at tt, ss_cold and ff_cold. It could not start until the 24 runs of the ac, thd, cmfb and startup benches ahead of
them had taken cores, 22 minutes in, and the planted faults (18 minutes)
and the drawn biquad's run (11 minutes) followed them one after another.
Each transient takes about 70,000 time points, 61 to each clk_ref cycle,
most of them in the 1.5 ns after each edge while the clock buffers and the
three slicers switch. The trim search, 3 to 4 minutes, ran again in
each of the 36 runs of the ac, thd, testmode, model, cmfb, dampcm and
integrator benches.

Two clock waveforms were tried on copies of the tt deck (test_first, code
16, schematic) run to 20 us, 6 us of clock. The PWL clock with Gear took
5714 time points in 211 s. A clock without breakpoints (a tanh of a sine
with 300 ps edges) with the trapezoidal rule took 2408 in 122 s, but run to
the end its decks stopped with "timestep too small" at every corner
between 16.0 and 23.0 us, and with Gear it stopped at 19.5 us. The PWL
clock with Gear stays.

The trim search is therefore made once in a signoff run for each model
corner and mismatch sample, because the tester trims at 27 C and 1.2 V
whatever the corner, and the other benches of the run read it from the
run's own folder. That leaves 11 searches of the 36, as ss_hot and ss_cold
share theirs. The trim-range ACs at codes 0, 16 and 31, which no row
reads, run at the four corners and no longer at the mismatch samples. The
two configurations now run side by side, the drawn biquad's on one core.
