* ==============================================================================
* denflf.sp : analog top of the FLF bandpass
* ==============================================================================
* The analog macro of the IP. test_counter (logic) drives osc_en and reads
* slice; the pins test, count and done belong to the counter.
* Transconductances in units of the k = 1 integrator unit (376.52 uA/V):
* gd = 1/15.7, and every coupling is its coefficient times gd. The damping
* of each biquad carries the integrators' own phase error (kd).

.include biquad.sp
.include ota_gm.sp
.include bias.sp
.include servo.sp
.include slicer.sp

.subckt denflf inp inn outp outn en osc_en clk_ref slice trim0 trim1 trim2 trim3 trim4 vdd vss

* ------------------------------------------------------------------------------
* Control buffers
* ------------------------------------------------------------------------------
* two inverters each give real edges from the pins; normal = not osc_en
xen1p enb en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2u pd=2u
xen1n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1u pd=1u
xen2p en_i enb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4u pd=4u
xen2n en_i enb vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2u pd=2u
xos1p normal osc_en vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4u pd=4u
xos1n normal osc_en vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2u pd=2u
xos2p osc normal vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.2p ad=1.2p ps=8u pd=8u
xos2n osc normal vss vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4u pd=4u
xck1p clkb clk_ref vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2u pd=2u
xck1n clkb clk_ref vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1u pd=1u
xck2p clk_i clkb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4u pd=4u
xck2n clk_i clkb vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2u pd=2u

* ------------------------------------------------------------------------------
* Bias and Gm-R servo
* ------------------------------------------------------------------------------
xbias  vdd vss en_i vbp vbpc vbn vbnc vref vcm iref1 iref2 bias
xservo vdd vss en_i trim0 trim1 trim2 trim3 trim4 iref1 iref2 vbp vbpc vbn vref vcm servo

* ------------------------------------------------------------------------------
* Resonators
* ------------------------------------------------------------------------------
* biquad 1 takes the kick and the test damping; 2 and 3 tie them off
xb1 v1p v1n l1p l1n osc osc normal vdd vss vbp vbpc vbn vbnc vref vcm biquad
xb2 v2p v2n l2p l2n vss vss vss vdd vss vbp vbpc vbn vbnc vref vcm biquad
xb3 v3p v3n l3p l3n vss vss vss vdd vss vbp vbpc vbn vbnc vref vcm biquad

* ------------------------------------------------------------------------------
* Input, feedback and coupling
* ------------------------------------------------------------------------------
* Each k is the synthesis ratio over the Gm ratio that the family bench
* reads at tt and code 16, because a scaled ota_gm gives 2 to 5% less than
* k times the integrator's Gm
* g_in = 0.7 K1 K0 gd, off in test mode: the resonators swing at 0.7 of the
* output, because at full swing the integrators compress by 8% at ff_cold
xgin v1p v1n inp inn normal vdd vss vbp vbpc vbn vbnc vcm ota_gm k=0.06650
* g_f2 = K1 F2 gd and g_f3 = K1 F3 gd, inverted, off in test mode
xgf2 v1p v1n v2n v2p normal vdd vss vbp vbpc vbn vbnc vcm ota_gm k=0.10298
xgf3 v1p v1n v3n v3p normal vdd vss vbp vbpc vbn vbnc vcm ota_gm k=0.03603
* g_c2 = K2 gd, off in test mode so biquads 2 and 3 stay linear
xgc2 v2p v2n v1p v1n normal vdd vss vbp vbpc vbn vbnc vcm ota_gm k=0.14533
xgc3 v3p v3n v2p v2n vdd vdd vss vbp vbpc vbn vbnc vcm ota_gm k=0.13258

* ------------------------------------------------------------------------------
* Summation into the output load
* ------------------------------------------------------------------------------
* g_si = B'i g_0 / 0.7 with g_0 = 150 uA/V (k = 0.3984), which restores the
* output from the resonators' reduced swing; B'2 is negative, so g_s2 reads
* V2 crossed
* The output group runs at x = 1, because at x = 0.5 g_0 expands at the
* full output swing while g_s3 compresses at 0.7 of it, and their HD3 no
* longer cancels. The gain is g_si / g_0, so one x for the whole group keeps
* it exact at every code
xgs1 outp outn v1p v1n vdd vdd vss vbp vbpc vbn vbnc vcm ota_gm k=0.10080 x=1
xgs2 outp outn v2n v2p vdd vdd vss vbp vbpc vbn vbnc vcm ota_gm k=0.09259 x=1
xgs3 outp outn v3p v3n vdd vdd vss vbp vbpc vbn vbnc vcm ota_gm k=0.66991 x=1
xg0 outp outn outn outp vdd vdd vss vbp vbpc vbn vbnc vcm ota_gm k=0.41729 x=1

* ------------------------------------------------------------------------------
* Slicer and dummies
* ------------------------------------------------------------------------------
* the same slicer input loads every resonator output
xsl1 v1p v1n clk_i osc slice vdd vss slicer
xsl2 v2p v2n clk_i vss dummy2 vdd vss slicer
xsl3 v3p v3n clk_i vss dummy3 vdd vss slicer

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
* bias lines run about 1 mm across the macro, 0.1 fF/um on Metal2
cwvbp vbp vss 100f
cwvbn vbn vss 100f
cwvbpc vbpc vss 100f
cwvbnc vbnc vss 100f
cwvcm vcm vss 100f
cwvref vref vss 100f
cwoutp outp vss 30f
cwoutn outn vss 30f

.ends denflf
