# denflf_bandpass

denflf_bandpass is a sixth-order elliptic gm-C bandpass filter IP on IHP SG13G2, the low-IF channel filter of a short-range receiver. It passes a 0.2 MHz channel centred at 1.9975 MHz and attenuates 0.6 MHz by at least 30 dB. Three identical two-integrator biquads (Q0 = 15.7) form a follow-the-leader feedback (FLF) filter. Every transconductor is a scaled copy of one degenerated PMOS-input folded-cascode unit, biased from a constant-gm core on rppd, so every Gm is a fixed multiple of 1/R and f0 follows 1/RC. A 5-bit code scales the common bias to trim f0 once at 27 C. In test mode the first biquad oscillates at f0, a StrongARM slicer samples it at 16 MHz and a counter reports the frequency as a 16-bit count. Only sg13_lv devices are used.

This release is a first cut on transistors (schematic). Nothing is drawn yet.

## 1 Block diagram

The signal flows from the mixer pins through g_in into biquad 1, and from each resonator output into the next biquad and into the output sum.

```
 inp/inn --1k-- g_in --> [biquad 1] --V1-- g_c2 --> [biquad 2] --V2-- g_c3 --> [biquad 3] --V3
                              ^  ^                                  |                       |
                              |  +----------------- g_f2 <----------+                       |
                              +-------------------- g_f3 <----------------------------------+
 V1, V2, V3 --> g_s1, g_s2, g_s3 --> outp/outn, load g_0 and 2 pF
 V1 --> slicer (clk_ref) --> test_counter --> count[15:0], done;  osc_en --> test switches
 bias (constant-gm core, trim[4:0], en) --> every transconductor and VCM
```

## 2 Results

Every figure below comes from the schematic (transistors, no layout) at the typical corner (tt, 1.2 V, 27 C), from `signoff sim signoff/denflf.toml BENCH --corner tt` with the bench named in the first column. The benches that need a trimmed filter run their own trim search at 27 C and 1.2 V. The ac and thd figures at tt were taken before the 1 pF common-mode capacitors were added to the biquad, and the figures at the other corners (runs of `signoff sim ... --corner ss_hot,ss_cold,ff_cold --samples 0`) are quoted with their reasons in signoff/pending. At those corners the first cut misses most rows: ss_cold has no passband, and the centre frequency drifts by +6.5% and -6.0% after the 27 C trim.

| bench | figure | value at tt | limit |
|---|---|---|---|
| ac | trim code | 16 | |
| ac | centre frequency error | -0.25 % | within 3 % |
| ac | passband ripple | 0.59 dB | at most 1.0 dB |
| ac | attenuation at 0.6 MHz | 46.0 dB | at least 30 dB |
| ac | passband gain | -0.28 dB | within 1 dB |
| ac | f0 spread of the three biquads | 0.045 % | |
| thd | THD, 200 mVpp at 2.0 MHz | -55.7 dB | at most -32 dB |
| thd | gain of the 2.0 MHz tone | -0.10 dB | within 2 dB |
| power | supply power, code 16 | 3.18 mW | at most 7 mW |
| startup | bias start (supply ramp, en edge) | 3.03 us | at most 5 us |
| integrator | DC gain, code 16 | 45.7 dB | |
| integrator | phase error at f0, codes 0, 16, 31 | -5.8, -1.6, +4.0 mrad | |
| reset | unknown outputs after clear | 0 | 0 |

The rows that are not met yet, and every part that is not built yet, are listed with their reasons in signoff/pending, which CI prints.

## 3 Use

Two commands do everything on a fresh machine, from the project root.

| command | what it does |
|---|---|
| `make response` | runs the synthesis script (design/flf.py), builds the co-simulated counter, simulates the whole filter at tt with its trim search and writes doc/response_tt.png |
| `make test` | runs the unit tests (pytest), then `signoff run` whole on each configuration in signoff/ |

CI runs `.ci/run`, which checks the tools, installs the Python packages of requirements.txt and calls `make test`.

## 4 Sign-off

The project needs `signoff`, the sign-off tool installed on the machine (`signoff help`). It judges the benches of signoff/denflf.toml against the locked limits in signoff/denflf.limits.toml at the corners tt, ss_hot, ss_cold and ff_cold, with eight fixed-seed mismatch samples at tt. Only a run whose last line reads SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every failure listed in signoff/pending and is not signed off.

## 5 Files

The table below lists where each part of the IP lives.

| folder | contents |
|---|---|
| circuits/ | hand-written SPICE subcircuits, one block a file: ota_gm (unit transconductor), ota_int, ota_osc and its level detector, biquad, bias, slicer and the analog top denflf |
| rtl/ | test_counter.sv, the test-mode sequencer and edge counter |
| benches/ | ngspice testbenches, the whole-filter bench library with the trim search (filter.py) and the measurement library (measure.py) |
| design/ | FLF synthesis (flf.py), gm/ID tables (gmid.py) and the response plot |
| tests/ | pytest tests, the counter and reset testbenches, and test inputs in tests/cases/ |
| doc/ | design review, design notes and results |
