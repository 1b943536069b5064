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

Every whole-filter figure comes from the schematic (transistors, no layout). The biquad's Q0 comes from its extracted layout (capacitance only). The benches that need a trimmed filter run their own trim search at 27 C and 1.2 V with the corner's process and passives, which predicts each code's test-mode count on the behavioural model and keeps the code nearest the tester's target, then measure at the corner. The corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 125 C, wcs passives), ss_cold (1.08 V, -40 C, wcs) and ff_cold (1.32 V, -40 C, bcs).

bias_start is the time from the end of the supply ramp (its 90% point, 1 us ramp) or from en, whichever start is slower, until the bias current that the servo sets is within 2% of its designed value, at code 16. The whole supply current settles later, after the filter's common-mode loops, and the start is slower at the higher codes that the ss corners trim to.

The datasheet (doc/datasheet.rst) gives the same rows with their margins, the pins, the tester's trim procedure and the curves.

<!-- results: begin -->
The tables below are written by design/results.py from the clean-clone CI run of commit 08cd5ec (`CI=true bash .ci/run`). The column 'from' says whether a row was judged on the schematic or on the extracted layout.

The rows of denflf (verdict OPEN) are these.

| row | limit | tt | ss_hot | ss_cold | ff_cold | from | status |
|---|---|---|---|---|---|---|---|
| ripple | at most 1 dB | 0.3608 | 0.682 | 0.4322 | 0.3135 | schematic | met |
| atten_0p6 | at least 30 dB | 45.95 | 45.54 | 45.59 | 46.17 | schematic | met |
| fc_error | -3 to 3 % | -0.5977 | -0.5065 | -0.4887 | 0.5266 | schematic | met |
| gain_typ | -1 to 1 dB | -0.2842 |  |  |  | schematic | met |
| ripple_mismatch | at most 1 dB |  |  |  |  |  | no value, pending |
| ripple_stretch | at most 0.2 dB | 0.3608 |  |  |  | schematic | missed (stretch) |
| atten_stretch | at least 40 dB | 45.95 | 45.54 | 45.59 | 46.17 | schematic | met (stretch) |
| thd | at most -32 dB | -51.24 | -58.96 | -48.03 | -42.39 | schematic | met |
| tone_gain | -2 to 2 dB | -0.9303 | -1.36 | -1.2 | -1.256 | schematic | met |
| cmfb_integrator | at least 55 deg |  |  |  |  |  | no value, pending |
| cmfb_damping | at least 55 deg |  |  |  |  |  | no value, pending |
| cmfb_input | at least 55 deg |  |  |  |  |  | no value, pending |
| cmfb_feedback | at least 55 deg |  |  |  |  |  | no value, pending |
| cmfb_summing | at least 55 deg |  |  |  |  |  | no value, pending |
| bias_start | at most 5 us | 2.333 | 3.232 | 3.625 | 3.688 | schematic | met |
| osc_start | at most 20 us |  |  |  |  |  | no value, pending |
| count_error | -2 to 2 % |  |  |  |  |  | no value, pending |
| power | at most 7 mW | 6.523 |  |  |  | schematic | met |
| model_fc | -1 to 1 % | 0.1245 | -0.3749 | -0.2962 | -0.05034 | schematic | met |
| counter_bench | at most 0 | 0 |  |  |  | RTL | met |
| counter_reset | at most 0 | 0 |  |  |  | RTL | met |
| flow_route | at most 0 | 0 |  |  |  | RTL | met |
| flow_setup_slow | at least 0 ns | 48.77 |  |  |  | RTL | met |
| flow_hold_slow | at least 0 ns | 0.3818 |  |  |  | RTL | met |
| flow_setup_fast | at least 0 ns | 49.34 |  |  |  | RTL | met |
| flow_hold_fast | at least 0 ns | 0.1318 |  |  |  | RTL | met |
| integrator_phase | -6.25 to -3.25 mrad | -5.306 | -4.27 | -4.39 | -5.575 | schematic | met |
| integrator_gain | at least 60 dB | 63.26 | 54.11 | 62.47 | 68.87 | schematic | missed, pending |
| servo_pm | at least 55 deg | 58.37 | 59.89 | 64.39 | 58.68 | schematic | met |
| gm_drift | at most 0.5 % | 0.5687 | 0.711 | 0.711 | 0.4791 | schematic | missed, pending |
| dampcm_margin | at least 10 dB | 39.93 | 40.29 | 43.34 | 39.65 | schematic | met |
| dampcm_sign | -90 to 90 deg | -7.577e-05 | -7.688e-05 | -0.0001008 | -8.854e-05 | schematic | met |
| dampcm_gain | at most -6 dB | -17.96 | -16.23 | -16.66 | -18.21 | schematic | met |
| osc_pull | -0.5 to 0.5 % | -0.1814 | -0.1242 | -0.2341 | -0.2668 | schematic | met |
| family_gm | at most 0.5 % | 1.017 | 1.354 | 1.916 | 1.2 | schematic | missed, pending |
| family_lag | at most 3 mrad | 10.09 | 11.5 | 12.53 | 8.973 | schematic | missed, pending |
| model_q0_max | at most 16.49 | 15.96 | 15.26 | 15.61 | 15.95 | schematic | met |
| model_q0_min | at least 14.44 | 15.83 | 14.99 | 15.51 | 15.89 | schematic | met |

The rows of denflf_biquad (verdict PASS) are these.

| row | limit | tt | ss_hot | ss_cold | ff_cold | from | status |
|---|---|---|---|---|---|---|---|
| q0 | 14.44 to 16.49 | 16.03 | 15.25 | 15.43 | 16.1 | extracted layout | met |

The benches also print the figures below, on the same netlists.

| bench | figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| ac | trim code | 16 | 29 | 29 | 3 |
| ac | centre frequency (MHz) | 1.986 | 1.987 | 1.988 | 2.008 |
| ac | Q0 of biquad 2 in place | 15.87 | 15.1 | 15.36 | 15.91 |
| ac | Q0 of biquad 3 in place | 15.89 | 15.15 | 15.39 | 15.92 |
| thd | gain of the 2.0 MHz tone (dB) | -0.9303 | -1.36 | -1.2 | -1.256 |
| integrator | integrator Gm at 100 mV over small-signal Gm | 0.971 | 0.9901 | 0.9722 | 0.919 |
| integrator | folding sink VDS margin (mV) | 50.27 | 61.67 | 31.06 | 41.71 |
| integrator | tail VDS margin (mV) | 11.81 | -15.48 | 6.213 | 42.2 |
| servo | servo current step a code | 1.015 | 1.015 | 1.015 | 1.015 |
| oscillator | test oscillation at BP1, biquad 1 alone (mV peak) | 18.4 | 18.11 | 16.05 | 19.6 |
| oscillator | test oscillation start, biquad 1 alone (us) | 2.179 | 5.911 | 5.647 | 1.576 |
| resonator | f0 of the biquad alone (MHz) | 1.967 | 1.972 | 1.972 | 1.988 |
| testmode | test count, en first | 197 |  | 198 | 200 |
| startup | bias start (us) | 2.333 | 3.232 | 3.625 | 3.688 |

The mismatch samples at tt, by fixed seed, give the figures below.

| figure | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| ripple (dB) | 0.6352 | 0.5326 | no value | no value | 0.3815 | 0.2845 | 0.5242 | 0.251 |
| f0 spread of the biquads (%) | 0.1657 | 0.1066 | no value | no value | 0.1649 | 0.1131 | 0.1252 | 0.1993 |

<!-- results: end -->

In the clean-clone CI run of commit 81a55b3 the wiring of the drawn biquad lowered its f0 by 1.5 to 2.0 % against the schematic at the same code, which a trim on the drawn filter takes up.

The rows that are not met yet, and every part that is not built yet, are listed with their reasons and figures in signoff/pending, which CI prints.

## 3 Use

The commands below run from the project root on a fresh machine.

| command | what it does |
|---|---|
| `make response` | runs the synthesis script (design/flf.py), builds the co-simulated counter and the model, simulates the whole filter at tt with its trim search and writes doc/response_tt.png |
| `make results RUN="..."` | rewrites the results tables of section 2 and of the datasheet from the last sign-off runs in build/signoff, naming the run |
| `make curves` | plots the trimmed response at the four corners from the last sign-off run into doc/response_corners.png |
| `make noise` | runs the noise bench (a .noise estimate of the trimmed filter) at tt, ss_hot, ss_cold and ff_cold one after another, about 7 minutes each, and writes its table into section 6 of the datasheet and the noise density at tt into doc/noise_tt.png |
| `make mbench` | runs the model bench at the four corners one after another (3 to 7 minutes each) into build/records/mbench, the parameter sets of the model records |
| `make records` | runs the records on the behavioural model that CI does not (100 mismatch samples at tt with the yield of the ripple and fc rows, THD and tone gain against input level with the integrator bench's compression, the full band from 0.1 to 20 MHz, the test oscillation with the Verilated counter) and writes each into doc/model_records.rst with its plot; `MBENCH=DIR MBENCH_RUN="..."` takes the parameter sets from earlier model bench runs. Each part is also a target of its own (records-montecarlo, records-thd, records-fullband, records-testmode). About 3 minutes, mostly the integrator bench |
| `make flow` | takes the test counter through the OpenROAD flow on ihp-sg13g2 (flow/) and prints its route violations and its setup and hold slack at the slow and fast corners with a 5% derate |
| `make test` | runs the unit tests (pytest), draws the biquad, then runs `signoff run` whole on each configuration in signoff/, the configurations side by side, and prints each run's log (build/logs) once all have ended |
| `make model` | compiles the Verilog-A transconductor of model/ with OpenVAF into build/model/ |
| `signoff sim signoff/denflf.toml model --corner tt` | builds the model from block decks at the corner, trims it at 27 C and 1.2 V, and prints its fc error against one transistor AC at the same code, its ripple and Q0 beside the transistors' and the Q0 of each model biquad alone (about 3 minutes of one core at tt and 6 to 7 at the other corners) |
| `python3 model/run_model.py --blocks DIR... --transistors DIR` | runs the model's AC with parameters from the integrator, family and unitgm bench folders of `signoff sim` at the ac bench's code, and prints its fc, ripple and Q0 beside the transistors' |

CI runs `.ci/run`, which checks the tools, installs the Python packages of requirements.txt and calls `make test`.

## 4 Sign-off

The project needs `signoff`, the sign-off tool installed on the machine (`signoff help`). It judges the benches of signoff/denflf.toml against the locked limits in signoff/denflf.limits.toml at the corners tt, ss_hot, ss_cold and ff_cold, with eight fixed-seed mismatch samples at tt, and the drawn biquad of signoff/denflf_biquad.toml (DRC, LVS, extraction and the resonator bench on the extracted netlist) against signoff/denflf_biquad.limits.toml. The trim search runs once in a build for each model corner (process and passives) and each mismatch sample, because the tester trims at 27 C and 1.2 V at every corner. The first bench of a signoff run that needs it makes it, and the others of that run read it from the run's trim folder (build/signoff/NAME/trim), keyed by the search's header, netlist and sources, and print the run folder that holds its decks. Only a run whose last line reads SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every failure listed in signoff/pending and is not signed off.

## 5 Exceptions

The specification asks for a script of the project's own that measures the latch-up rule LU.b and the wide-metal spacing rules. None is written, because the kit's KLayout DRC deck, which signoff runs on the drawn biquad, owns those rules, and the project copies no check of signoff. The item stands in signoff/pending.

## 6 Files

The table below lists where each part of the IP lives.

| folder | contents |
|---|---|
| circuits/ | hand-written SPICE subcircuits, one block a file: ota_gm (unit transconductor), ota_int, ota_osc and its level detector, biquad, bias, servo, slicer and the analog top denflf |
| layout/ | the script that draws the biquad from the kit's PCells (`make layout`), and the script of its picture |
| rtl/ | test_counter.sv, the test-mode sequencer and edge counter |
| flow/ | the counter's OpenROAD flow configuration, constraints, its run script (run_flow.py) and the timing script of each corner |
| benches/ | ngspice testbenches (whole filter, integrator, resonator, servo, start-up, test mode, CMFB loops, damping CM loop, transconductor families, model, counter, noise), the whole-filter bench library (filter.py), the trim search on the model (trim.py) and the measurement library (measure.py) |
| design/ | FLF synthesis (flf.py), gm/ID tables (gmid.py), crossing runs (crossings.py), the model records (model_records.py), the README's results tables (results.py), the noise table and the plots |
| model/ | the behavioural transconductor (gm_ota.va), the model netlist of the filter, its parameter extraction and its AC run |
| tests/ | pytest tests, the counter and reset testbenches, the planted faults and test inputs in tests/cases/ |
| doc/ | the datasheet, design review, design notes, the crossing runs (crossings.rst), the model records (model_records.rst), the response plot, the model's plots and the layout picture |
