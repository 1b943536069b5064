* ==============================================================================
* ota_int.sp : gain-boosted integrator transconductor of the biquads
* ==============================================================================
* The k = 1 unit of ota_gm with regulated NMOS cascodes. A plain folded
* cascode reaches only 47 dB here, and its loss moves the biquads' Q with the
* bias current, so each NMOS cascode gate is driven by a small booster that
* holds its folding node at vref. Always on; en acts in the bias.

.include ota_gm.sp

.subckt ota_int outp outn inp inn vdd vss vbp vbpc vbn vref vcm
xcore outp outn inp inn sp sn cmc cmc vdd vss vbp vbpc vbn vref vcm ota_fcb
xrs sp sn vss ota_rs16
.ends ota_int

* ------------------------------------------------------------------------------
* Degeneration of the unit, 16 head-compensated segments
* ------------------------------------------------------------------------------
* 16 x (8 um x 1.5 um) = 919 Ohm and 192 um2, for 0.05% of f0 under mismatch
.subckt ota_rs16 a b vss
xs1  a   n1  vss rppd w=8u l=1.5u
xs2  n1  n2  vss rppd w=8u l=1.5u
xs3  n2  n3  vss rppd w=8u l=1.5u
xs4  n3  n4  vss rppd w=8u l=1.5u
xs5  n4  n5  vss rppd w=8u l=1.5u
xs6  n5  n6  vss rppd w=8u l=1.5u
xs7  n6  n7  vss rppd w=8u l=1.5u
xs8  n7  n8  vss rppd w=8u l=1.5u
xs9  n8  n9  vss rppd w=8u l=1.5u
xs10 n9  n10 vss rppd w=8u l=1.5u
xs11 n10 n11 vss rppd w=8u l=1.5u
xs12 n11 n12 vss rppd w=8u l=1.5u
xs13 n12 n13 vss rppd w=8u l=1.5u
xs14 n13 n14 vss rppd w=8u l=1.5u
xs15 n14 n15 vss rppd w=8u l=1.5u
xs16 n15 b   vss rppd w=8u l=1.5u
.ends ota_rs16

* ------------------------------------------------------------------------------
* Boosted folded-cascode core
* ------------------------------------------------------------------------------
.subckt ota_fcb outp outn inp inn sp sn cmo cmi vdd vss vbp vbpc vbn vref vcm

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------
* tails: 15 I_u a side in 60 fingers of the vbp diode's 5 um (0.25 uA/um, so
* they keep 0.13 V of VDS inside VCM's margin at ss_hot)
xtp sp vbp vdd vdd sg13_lv_pmos w=300u l=1u   ng=60 as=87p   ad=87p   ps=634.8u pd=634.8u
xtn sn vbp vdd vdd sg13_lv_pmos w=300u l=1u   ng=60 as=87p   ad=87p   ps=634.8u pd=634.8u
* pair: 0.83 uA/um, gm/ID 15 at tt (tables at L = 0.5 um), body at source;
* a wider pair would need less current at ss_hot but compresses 4 times as
* much at 100 mV
xip foldn inp sp sp sg13_lv_pmos w=90u  l=0.5u ng=60 as=26.1p ad=26.1p ps=214.8u pd=214.8u
xin foldp inn sn sn sg13_lv_pmos w=90u  l=0.5u ng=60 as=26.1p ad=26.1p ps=214.8u pd=214.8u

* ------------------------------------------------------------------------------
* Folding sinks
* ------------------------------------------------------------------------------
* 36 I_u a side: 27 fixed from vbn and 9 from the CMFB mirror, 0.25 uA/um;
* the tails and output sources run 5 to 10% under their 39 I_u at their low
* VDS, so the CMFB sits near the middle of its range
xsfp foldp vbn vss vss sg13_lv_nmos w=540u l=2u   ng=108 as=157p  ad=157p  ps=1143u  pd=1143u
xsfn foldn vbn vss vss sg13_lv_nmos w=540u l=2u   ng=108 as=157p  ad=157p  ps=1143u  pd=1143u
* the controlled sinks are 1 um long: at 2 um their gates put the CMFB
* diode's pole at 6 MHz and left the common-mode loop 25 degrees at tt
xscp foldp cmi vss vss sg13_lv_nmos w=90u  l=1u   ng=18  as=26.1p ad=26.1p ps=190.4u pd=190.4u
xscn foldn cmi vss vss sg13_lv_nmos w=90u  l=1u   ng=18  as=26.1p ad=26.1p ps=190.4u pd=190.4u

* ------------------------------------------------------------------------------
* Output branch
* ------------------------------------------------------------------------------
* 24 I_u a side: at ff_cold the servo sets the least current, and there it is
* still twice the 34 uA that 100 mV peak differential draws
xopp topp vbp  vdd   vdd sg13_lv_pmos w=480u l=1u   ng=96  as=139p  ad=139p  ps=1016u  pd=1016u
xopn topn vbp  vdd   vdd sg13_lv_pmos w=480u l=1u   ng=96  as=139p  ad=139p  ps=1016u  pd=1016u
* L = 2 um for the PMOS side's share of the 60 dB
xocp outp vbpc topp  vdd sg13_lv_pmos w=480u l=2u   ng=96  as=139p  ad=139p  ps=1016u  pd=1016u
xocn outn vbpc topn  vdd sg13_lv_pmos w=480u l=2u   ng=96  as=139p  ad=139p  ps=1016u  pd=1016u
* regulated NMOS cascodes in weak inversion, so that the booster's PMOS input
* keeps 0.2 V across it; L = 0.7 um trades gate load on the booster for gain
xncp outp gcp  foldp vss sg13_lv_nmos w=200u l=0.7u ng=40  as=58p   ad=58p   ps=423.2u pd=423.2u
xncn outn gcn  foldn vss sg13_lv_nmos w=200u l=0.7u ng=40  as=58p   ad=58p   ps=423.2u pd=423.2u

* ------------------------------------------------------------------------------
* Cascode boosters
* ------------------------------------------------------------------------------
* 8 I_u each: the booster's bandwidth against the cascode's gate sets the lag
* that the folding node adds at f0 (1.3 mrad less than at 4 I_u at ff_cold);
* self-cascoded NMOS loads double its gain
xbtp btp vbp   vdd vdd sg13_lv_pmos w=160u l=1u ng=32 as=46.4p ad=46.4p ps=338.6u pd=338.6u
xb1p gcp foldp btp btp sg13_lv_pmos w=32u  l=1u ng=16 as=9.28p ad=9.28p ps=73.3u  pd=73.3u
xb2p bdp vref  btp btp sg13_lv_pmos w=32u  l=1u ng=16 as=9.28p ad=9.28p ps=73.3u  pd=73.3u
xb3p gcp bdp   b3p vss sg13_lv_nmos w=8u   l=1u ng=8  as=2.32p ad=2.32p ps=20.6u  pd=20.6u
xb5p b3p bdp   vss vss sg13_lv_nmos w=32u  l=1u ng=8  as=9.28p ad=9.28p ps=68.6u  pd=68.6u
xb4p bdp bdp   b4p vss sg13_lv_nmos w=8u   l=1u ng=8  as=2.32p ad=2.32p ps=20.6u  pd=20.6u
xb6p b4p bdp   vss vss sg13_lv_nmos w=32u  l=1u ng=8  as=9.28p ad=9.28p ps=68.6u  pd=68.6u
xbtn btn vbp   vdd vdd sg13_lv_pmos w=160u l=1u ng=32 as=46.4p ad=46.4p ps=338.6u pd=338.6u
xb1n gcn foldn btn btn sg13_lv_pmos w=32u  l=1u ng=16 as=9.28p ad=9.28p ps=73.3u  pd=73.3u
xb2n bdn vref  btn btn sg13_lv_pmos w=32u  l=1u ng=16 as=9.28p ad=9.28p ps=73.3u  pd=73.3u
xb3n gcn bdn   b3n vss sg13_lv_nmos w=8u   l=1u ng=8  as=2.32p ad=2.32p ps=20.6u  pd=20.6u
xb5n b3n bdn   vss vss sg13_lv_nmos w=32u  l=1u ng=8  as=9.28p ad=9.28p ps=68.6u  pd=68.6u
xb4n bdn bdn   b4n vss sg13_lv_nmos w=8u   l=1u ng=8  as=2.32p ad=2.32p ps=20.6u  pd=20.6u
xb6n b4n bdn   vss vss sg13_lv_nmos w=32u  l=1u ng=8  as=9.28p ad=9.28p ps=68.6u  pd=68.6u

* ------------------------------------------------------------------------------
* Common-mode feedback
* ------------------------------------------------------------------------------
* two PMOS pairs against vcm at the input pair's density; the vcm halves feed
* the diode, 2 I_u at balance and 1 : 4.5 into each controlled sink
xctp ct1 vbp  vdd vdd sg13_lv_pmos w=40u l=1u   ng=8 as=11.6p ad=11.6p ps=84.6u pd=84.6u
xctn ct2 vbp  vdd vdd sg13_lv_pmos w=40u l=1u   ng=8 as=11.6p ad=11.6p ps=84.6u pd=84.6u
xcsp vss outp ct1 ct1 sg13_lv_pmos w=6u  l=0.5u ng=4 as=1.74p ad=1.74p ps=15u   pd=15u
xcrp cmo vcm  ct1 ct1 sg13_lv_pmos w=6u  l=0.5u ng=4 as=1.74p ad=1.74p ps=15u   pd=15u
xcsn vss outn ct2 ct2 sg13_lv_pmos w=6u  l=0.5u ng=4 as=1.74p ad=1.74p ps=15u   pd=15u
xcrn cmo vcm  ct2 ct2 sg13_lv_pmos w=6u  l=0.5u ng=4 as=1.74p ad=1.74p ps=15u   pd=15u
xcd  cmo cmo  vss vss sg13_lv_nmos w=20u l=1u   ng=4 as=5.8p  ad=5.8p  ps=42.3u pd=42.3u

.ends ota_fcb
