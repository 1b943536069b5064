# denflf_bandpass

denflf_bandpass is a sixth-order elliptic gm-C bandpass filter IP on IHP SG13G2, the low-IF channel filter of a short-range receiver. It passes a 0.2 MHz channel centred at 1.9975 MHz and attenuates 0.6 MHz by at least 30 dB. Three identical two-integrator biquads (Q0 = 15.7) form a follow-the-leader feedback (FLF) filter. Every transconductor is a scaled copy of one degenerated PMOS-input folded-cascode unit. A Gm-R servo sets the common bias current so that the unit's Gm equals N(code)/R_ref on rppd, so f0 follows 1/RC, and a 5-bit code trims f0 once at 27 C in exact geometric steps. VCM comes from a replica of the input pairs. In test mode the first biquad oscillates at f0 with its amplitude held by a level loop, a StrongARM slicer samples it at 16 MHz and a counter reports the frequency as a 16-bit count. Only sg13_lv devices are used.

This release is on transistors (schematic). The biquad is drawn and passes DRC and LVS; the other blocks are not drawn yet.

## 1 Block diagram

The signal flows from the mixer pins through g_in into biquad 1, and from each resonator output into the next biquad and into the output sum.

```
 inp/inn --1k-- g_in --> [biquad 1] --V1-- g_c2 --> [biquad 2] --V2-- g_c3 --> [biquad 3] --V3
                              ^  ^                                  |                       |
                              |  +----------------- g_f2 <----------+                       |
                              +-------------------- g_f3 <----------------------------------+
 V1, V2, V3 --> g_s1, g_s2, g_s3 --> outp/outn, load g_0 and 2 pF
 V1 --> slicer (clk_ref) --> test_counter --> count[15:0], done;  osc_en --> test switches
 bias (constant-gm core, I_ref, en) --> servo (replica, code DAC, trim[4:0]) --> every transconductor, VCM
```

## 2 Results

Every figure below comes from the schematic (transistors, no layout), except the biquad's Q0, which comes from the extracted layout. The figures of the whole filter come from `signoff run signoff/denflf.toml` in a clean-clone CI run (`CI=true bash .ci/run`) of commit 81a55b3, with the bench named in the first column. The benches that need a trimmed filter run their own trim search at 27 C and 1.2 V with the corner's process and passives, then measure at the corner.

The table below gives the whole filter's figures after trim. The corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 125 C, wcs passives), ss_cold (1.08 V, -40 C, wcs) and ff_cold (1.32 V, -40 C, bcs).

| bench | figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|---|
| ac | trim code | 16 | 28 | 28 | 3 | |
| ac | centre frequency error | -0.64 % | -1.81 % | -1.96 % | +0.48 % | within 3 % |
| ac | passband ripple | 0.45 dB | 0.80 dB | 0.64 dB | 0.38 dB | at most 1.0 dB |
| ac | attenuation at 0.6 MHz | 45.9 dB | 45.2 dB | 45.3 dB | 46.2 dB | at least 30 dB |
| ac | passband gain | -0.37 dB | -1.32 dB | -0.94 dB | +0.05 dB | within 1 dB at tt |
| ac | Q0 of biquads 2 and 3 | 15.82, 15.83 | 14.93, 14.88 | 15.13, 15.05 | 15.90, 15.90 | |
| thd | THD, 2.0 MHz tone | -47.3 dB | -55.8 dB | -44.8 dB | -39.9 dB | at most -32 dB |
| thd | gain of the 2.0 MHz tone | -1.47 dB | -1.80 dB | -1.95 dB | -2.45 dB | within 2 dB |
| integrator | DC gain | 63.3 dB | 54.4 dB | 62.7 dB | 69.0 dB | at least 60 dB (own row) |
| integrator | phase error at f0 | -5.31 mrad | -4.45 mrad | -4.50 mrad | -5.66 mrad | -6.25 to -3.25 mrad (own row) |
| integrator | Gm at 100 mV over small-signal Gm | 0.971 | 0.990 | 0.970 | 0.916 | |

The ripple row is also run on eight fixed-seed mismatch samples at tt. In the same run seven of them give a passband ripple of 0.27 to 0.70 dB (limit 1.0 dB) and a spread of the three biquads' f0 of 0.12 to 0.46 %; the operating point of sample 7 did not converge at one code of its trim search, which signoff/pending lists.

The drawn biquad alone was judged on its extracted netlist (capacitance only) by `signoff sim signoff/denflf_biquad.toml resonator --corner tt,ss_hot,ss_cold,ff_cold`, at the code of a trim search on its schematic. The table below gives its figures.

| figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| trim code | 16 | 28 | 28 | 2 | |
| Q0, extracted | 15.99 | 15.09 | 15.29 | 16.08 | 14.44 to 16.49 |
| f0, extracted | 1.967 MHz | 1.945 MHz | 1.942 MHz | 1.959 MHz | |

The wiring lowers f0 by 1.5 to 2.0 % against the schematic at the same code, which a trim on the drawn filter takes up.

In the CI run the supply power at tt and code 16 is 6.22 mW (power bench, limit 7 mW), and the bias starts within 3.26 us at ss_hot and 3.76 us at ss_cold (startup bench, supply ramp and en edge, limit 5 us). At tt it started within 2.35 us in a run whose reference operating point was found by a transient; with ngspice's own order of methods that operating point does not converge at tt and ff_cold, which signoff/pending lists. The Gm-R servo has 72.7 to 78.4 degrees of phase margin and steps the unit current by 1.0148 to 1.0152 a code at the four corners (servo bench). Biquad 1 alone in test mode (oscillator bench) settles at 16.2 to 19.8 mV peak at BP1, starts within 8.1 us and oscillates 0.14 to 0.27 % below its small-signal f0.

The rows that are not met yet, and every part that is not built yet, are listed with their reasons and figures in signoff/pending, which CI prints.

## 3 Use

Two commands do everything on a fresh machine, from the project root.

| command | what it does |
|---|---|
| `make response` | runs the synthesis script (design/flf.py), builds the co-simulated counter, simulates the whole filter at tt with its trim search and writes doc/response_tt.png |
| `make test` | runs the unit tests (pytest), draws the biquad, then runs `signoff run` whole on each configuration in signoff/ |

CI runs `.ci/run`, which checks the tools, installs the Python packages of requirements.txt and calls `make test`.

## 4 Sign-off

The project needs `signoff`, the sign-off tool installed on the machine (`signoff help`). It judges the benches of signoff/denflf.toml against the locked limits in signoff/denflf.limits.toml at the corners tt, ss_hot, ss_cold and ff_cold, with eight fixed-seed mismatch samples at tt, and the drawn biquad of signoff/denflf_biquad.toml (DRC, LVS, extraction and the resonator bench on the extracted netlist) against signoff/denflf_biquad.limits.toml. Only a run whose last line reads SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every failure listed in signoff/pending and is not signed off.

## 5 Exceptions

The specification asks for a script of the project's own that measures the latch-up rule LU.b and the wide-metal spacing rules. None is written, because the kit's KLayout DRC deck, which signoff runs on the drawn biquad, owns those rules, and the project copies no check of signoff. The item stands in signoff/pending.

## 6 Files

The table below lists where each part of the IP lives.

| folder | contents |
|---|---|
| circuits/ | hand-written SPICE subcircuits, one block a file: ota_gm (unit transconductor), ota_int, ota_osc and its level detector, biquad, bias, servo, slicer and the analog top denflf |
| layout/ | the script that draws the biquad from the kit's PCells (`make layout`), and the script of its picture |
| rtl/ | test_counter.sv, the test-mode sequencer and edge counter |
| benches/ | ngspice testbenches, the whole-filter bench library with the trim search (filter.py) and the measurement library (measure.py) |
| design/ | FLF synthesis (flf.py), gm/ID tables (gmid.py), crossing runs (crossings.py) and the response plot |
| tests/ | pytest tests, the counter and reset testbenches, the planted faults and test inputs in tests/cases/ |
| doc/ | design review, design notes and the layout picture |
