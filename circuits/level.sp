* ==============================================================================
* level.sp : amplitude detector of the test oscillation
* ==============================================================================
* iamp sinks a current that falls as the differential amplitude at inp/inn
* rises, 0.25 I_u near 19 mV peak and zero a few mV above.

.include ota_gm.sp

.subckt level inp inn iamp on vdd vss vbp vbpc vbnc vcm

* ------------------------------------------------------------------------------
* Bias isolation and enable gating
* ------------------------------------------------------------------------------
* The cell's own vbp, filtered by 20 kOhm and 5 pF. Fed straight from vbp, the
* preamplifiers' swing coupled back into every integrator tail and closed a
* common-mode loop around the resonator (a 0.7 V limit cycle at 8 MHz).
xrbp   vbp lbp vss rppd w=0.5u l=38.5u  $ 20 kOhm, 77 squares
xcbp   lbp vdd cap_cmim w=57.7u l=57.7u  $ 5 pF, with xrbp a pole at 1.6 MHz
xinvp  onb on  vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ minimum logic inverter
xinvn  onb on  vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ minimum logic inverter
xpassp pb  onb lbp vdd sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ as in ota_fc, Ron well under the gates' charge time
xpullp pb  on  vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ holds pb at vdd when off

* local sink line, 2 I_u into a diode at the sinks' density, for the same
* reason
xnlp   nl  pb  vdd vdd sg13_lv_pmos w=40u l=1u ng=8 as=11.6p ad=11.6p ps=84.64u pd=84.64u  $ 2 I_u at the vbp diode's 5 um fingers
xnld   nl  nl  vss vss sg13_lv_nmos w=40u l=2u ng=8 as=11.6p ad=11.6p ps=84.64u pd=84.64u  $ 0.25 uA/um at L = 2 um, the sinks' density

* ------------------------------------------------------------------------------
* Preamplifier
* ------------------------------------------------------------------------------
* A gain of Gm R = 10 lifts 19 mV to about 190 mV, well above the followers'
* weak-inversion slope, and divides the offset of everything after it by 10.
* The gain follows RC over the corners, and the replica below cancels it.
* k = 0.2 was chosen while the rounded fingers of ota_gm left its CMFB no
* range below it (design notes 1.16 and 1.17); ota_gm now keeps the range at
* every k of the filter, and the preamplifier was left at 0.2.
xpa    ap  an  inp inn on vdd vss lbp vbpc nl  vbnc tcm ota_gm k=0.2
* 20 segments of 6.6 kOhm, 133 kOhm across the outputs
xrd1   ap  d1  vss rppd w=1u l=25.45u
xrd2   d1  d2  vss rppd w=1u l=25.45u
xrd3   d2  d3  vss rppd w=1u l=25.45u
xrd4   d3  d4  vss rppd w=1u l=25.45u
xrd5   d4  d5  vss rppd w=1u l=25.45u
xrd6   d5  d6  vss rppd w=1u l=25.45u
xrd7   d6  d7  vss rppd w=1u l=25.45u
xrd8   d7  d8  vss rppd w=1u l=25.45u
xrd9   d8  d9  vss rppd w=1u l=25.45u
xrd10  d9  d10 vss rppd w=1u l=25.45u
xrd11  d10 d11 vss rppd w=1u l=25.45u
xrd12  d11 d12 vss rppd w=1u l=25.45u
xrd13  d12 d13 vss rppd w=1u l=25.45u
xrd14  d13 d14 vss rppd w=1u l=25.45u
xrd15  d14 d15 vss rppd w=1u l=25.45u
xrd16  d15 d16 vss rppd w=1u l=25.45u
xrd17  d16 d17 vss rppd w=1u l=25.45u
xrd18  d17 d18 vss rppd w=1u l=25.45u
xrd19  d18 d19 vss rppd w=1u l=25.45u
xrd20  d19 an  vss rppd w=1u l=25.45u
* 200 fF a side against ringing of the CMFB of ota_gm on the bare outputs
xcgp   ap  vss cap_cmim w=11.5u l=11.5u  $ 200 fF
xcgn   an  vss cap_cmim w=11.5u l=11.5u  $ 200 fF

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------
* The only ratio-defined voltage on the die without a bandgap is a fraction
* of the supply: 3.16% of vdd (38 mV at 1.2 V) across xrm, at 0.40 vdd. The
* preamplifiers' common mode is set to tcm (0.35 vdd) rather than vcm, to
* leave the followers below their tails' saturation at ff_cold.
xrt1   vdd rt1 vss rppd w=1u l=103u
xrt2   rt1 rt2 vss rppd w=1u l=103u
xrt3   rt2 rt3 vss rppd w=1u l=103u
xrt4   rt3 rt4 vss rppd w=1u l=103u
xrt5   rt4 thi vss rppd w=1u l=103u
xrm    thi tlo vss rppd w=1u l=28.8u
xrb0   tlo tcm vss rppd w=1u l=46u
xrb1   tcm rb1 vss rppd w=1u l=46u
xrb2   rb1 rb2 vss rppd w=1u l=92u
xrb3   rb2 rb3 vss rppd w=1u l=92u
xrb4   rb3 rsw vss rppd w=1u l=92u
xrsw   rsw on  vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ Ron under 1% of the divider

* Replica of the preamplifier at a quarter of its gain: 2.5 times the Gm on
* a tenth of the resistance, with segments equal to the preamplifier's. It
* holds the reference pair about 100 mV apart, so the gain drops out of the
* amplitude. It is 2.5 times larger and takes a 4 times larger step than the
* preamplifier would, for a small share of input offset.
xpr    rp  rn  thi tlo on vdd vss lbp vbpc nl  vbnc tcm ota_gm k=0.5
xrr1   rp  rc  vss rppd w=1u l=25.45u
xrr2   rc  rn  vss rppd w=1u l=25.45u
xcr    rc  vss cap_cmim w=25.8u l=25.8u  $ 1 pF, DC node

* ------------------------------------------------------------------------------
* Rectifier
* ------------------------------------------------------------------------------
* PMOS followers, I_u each. The pair on ap/an follows the lower of the two,
* and the double-width follower on the centre tap gives the same level at
* zero amplitude, so sd - sc is the rectified amplitude whatever the
* preamplifier's output common mode. The replica side repeats this on the
* reference. Body at source, drains to vss.
xfdt   sd  pb  vdd vdd sg13_lv_pmos w=20u l=1u ng=4 as=5.8p ad=5.8p ps=42.32u pd=42.32u  $ I_u, 5 um fingers of the vbp diode
xfdp   vss ap  sd  sd  sg13_lv_pmos w=20u l=1u ng=4 as=5.8p  ad=5.8p  ps=42.32u pd=42.32u  $ weak inversion at I_u / 2, so the pair follows the lower gate
xfdn   vss an  sd  sd  sg13_lv_pmos w=20u l=1u ng=4 as=5.8p  ad=5.8p  ps=42.32u pd=42.32u  $ matches xfdp
xfct   sc  pb  vdd vdd sg13_lv_pmos w=20u l=1u ng=4 as=5.8p ad=5.8p ps=42.32u pd=42.32u  $ I_u
xfc    vss d10 sc  sc  sg13_lv_pmos w=40u l=1u ng=8 as=11.6p ad=11.6p ps=84.64u pd=84.64u  $ twice xfdp, the same density at zero amplitude
xfrt   sr  pb  vdd vdd sg13_lv_pmos w=20u l=1u ng=4 as=5.8p ad=5.8p ps=42.32u pd=42.32u  $ I_u
xfrp   vss rp  sr  sr  sg13_lv_pmos w=20u l=1u ng=4 as=5.8p  ad=5.8p  ps=42.32u pd=42.32u  $ matches xfdp
xfrn   vss rn  sr  sr  sg13_lv_pmos w=20u l=1u ng=4 as=5.8p  ad=5.8p  ps=42.32u pd=42.32u  $ matches xfdp
xfqt   sq  pb  vdd vdd sg13_lv_pmos w=20u l=1u ng=4 as=5.8p ad=5.8p ps=42.32u pd=42.32u  $ I_u
xfq    vss rc  sq  sq  sg13_lv_pmos w=40u l=1u ng=8 as=11.6p ad=11.6p ps=84.64u pd=84.64u  $ matches xfc

* First loop pole, 100 kOhm and 4 pF near 400 kHz, against the ripple at
* twice f0. The capacitor returns to sc, so that sf - sc starts from zero
* amplitude when on rises and the tail opens fully at once.
xra1   sd  a1  vss rppd w=0.5u l=48.6u
xra2   a1  a2  vss rppd w=0.5u l=48.6u
xra3   a2  a3  vss rppd w=0.5u l=48.6u
xra4   a3  sf  vss rppd w=0.5u l=48.6u
xca    sf  sc  cap_cmim w=51.5u l=51.5u  $ 4 pF

* ------------------------------------------------------------------------------
* Comparator
* ------------------------------------------------------------------------------
* Differential-difference pair on tails of 1.25 I_u: its two outputs swing by
* gm ((sf - sc) - (sr - sq)) in opposite senses. iamp sinks the first less
* 0.8 times the second, 0.25 I_u at balance, so the threshold is a ratio of
* like devices on both sides and the loop gain is doubled.
xma1   iamp sf  ea  vss sg13_lv_nmos w=10u l=1u ng=2 as=2.9p ad=2.9p ps=21.16u pd=21.16u  $ weak inversion, gm / I at its highest
xma2   cb   sr  ea  vss sg13_lv_nmos w=10u l=1u ng=2 as=2.9p ad=2.9p ps=21.16u pd=21.16u  $ matches xma1
xmb1   iamp sq  eb  vss sg13_lv_nmos w=10u l=1u ng=2 as=2.9p ad=2.9p ps=21.16u pd=21.16u  $ matches xma1
xmb2   cb   sc  eb  vss sg13_lv_nmos w=10u l=1u ng=2 as=2.9p ad=2.9p ps=21.16u pd=21.16u  $ matches xma1
xea    ea  nl  vss vss sg13_lv_nmos w=25u l=2u ng=5 as=7.25p ad=7.25p ps=52.9u pd=52.9u  $ 1.25 I_u from nl, 5 fingers of xnld's
xeb    eb  nl  vss vss sg13_lv_nmos w=25u l=2u ng=5 as=7.25p ad=7.25p ps=52.9u pd=52.9u  $ matches xea

xcbd   cb  cb  vdd vdd sg13_lv_pmos w=25u l=1u ng=5 as=7.25p ad=7.25p ps=52.9u pd=52.9u  $ 1.25 I_u at balance, 5 um fingers
xcbm   iamp cb vdd vdd sg13_lv_pmos w=20u l=1u ng=4 as=5.8p  ad=5.8p  ps=42.32u pd=42.32u  $ 4 of xcbd's 5 fingers, the 0.8 ratio

.ends level
