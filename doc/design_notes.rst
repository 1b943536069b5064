=======================
denflf design notes
=======================

1 Failures met while building
=============================

Each note gives the failure as it was seen, its cause and the fix. All runs
were made on the schematic at tt unless a note says otherwise.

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
needs about 0.53 V of |VGS| and 0.12 V across its tail, so the input common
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
