* ==============================================================================
* ota_gm.sp : degenerated folded-cascode transconductor, scaled unit
* ==============================================================================
* k scales width, current and 1/Rs of the unit together (k = 1 is the
* integrator's input stage, Gm = 376.52 uA/V at the nominal code), so every use
* keeps the unit's gm/ID, current density and x = gm Rs / 2 = 0.83 and all Gm move
* by one factor with the trim code. Gm = gm / (2 (1 + x)) from the differential
* input voltage to the current through a floating load.
* Widths are totals at k = 1, split into fingers of at most 5 um because the
* PSP model card gives wrong currents above 10 um a finger. Current ratios follow
* the bias units: a vbp device w=10u l=1u and a vbn device w=3.5u l=2u carry
* I_u = 5 uA each.

.subckt ota_gm outp outn inp inn on vdd vss vbp vbpc vbn vbnc vcm k=1
xcore outp outn inp inn sp sn cmc cmc on vdd vss vbp vbpc vbn vbnc vcm ota_fc k={k}
xrs sp sn vss ota_rs k={k}
.ends ota_gm

* ------------------------------------------------------------------------------
* Degeneration
* ------------------------------------------------------------------------------
* Rs = 1100 Ohm / k (x = gm Rs / 2 = 0.83, so Gm is 376.5 uA/V near the
* middle code); R = 507.8 Ohm/um * l + 140 Ohm at w = 0.5u
.subckt ota_rs a b vss k=1
xr a b vss rppd w=0.5u l={(1100/k-140.3)/507.8*1u}
.ends ota_rs

* ------------------------------------------------------------------------------
* Folded-cascode core, sources of the pair brought out
* ------------------------------------------------------------------------------
* cmo is the CMFB amplifier's output and cmi the controlled sinks' gate; the
* wrappers join them, and the CMFB testbench breaks the loop there.
.subckt ota_fc outp outn inp inn sp sn cmo cmi on vdd vss vbp vbpc vbn vbnc vcm k=1

* ------------------------------------------------------------------------------
* Scaled sizes
* ------------------------------------------------------------------------------
.param wtail={200u*k}  ntail={max(1,ceil(200*k/5))}
.param win={110u*k}    nin={max(1,ceil(110*k/5))}
.param wfix={78u*k}    nfix={max(1,ceil(78*k/5))}
.param wctl={19.6u*k}    nctl={max(1,ceil(19.6*k/5))}
.param wtop={80u*k}    ntop={max(1,ceil(80*k/5))}
.param wncas={40u*k}   nncas={max(1,ceil(40*k/5))}
.param wct={28u*k}     nct={max(1,ceil(28*k/5))}
.param wcs={7.6u*k}    ncs={max(1,ceil(7.6*k/5))}
.param wcd={9.8u*k}      ncd={max(1,ceil(9.8*k/5))}

* ------------------------------------------------------------------------------
* Enable gating of the bias lines
* ------------------------------------------------------------------------------
* off parks every current-source gate at its rail, so both outputs float
xinvp onb on vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2u pd=2u
xinvn onb on vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1u pd=1u
xpassp pb onb vbp vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4u pd=4u
xpullp pb on vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2u pd=2u
xpassn nb on vbn vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4u pd=4u
xpulln nb onb vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2u pd=2u

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------
* tails: 20 I_u = 100 uA per side at k = 1, long for matching
xtp sp pb vdd vdd sg13_lv_pmos w={wtail} l=1u ng={ntail} as={wtail*0.3u} ad={wtail*0.3u} ps={2*wtail} pd={2*wtail}
xtn sn pb vdd vdd sg13_lv_pmos w={wtail} l=1u ng={ntail} as={wtail*0.3u} ad={wtail*0.3u} ps={2*wtail} pd={2*wtail}
* pair: gm/ID about 15 at 0.92 uA/um, gm = 1.5 mS at k = 1, body at source
xip foldn inp sp sp sg13_lv_pmos w={win} l=0.5u ng={nin} as={win*0.3u} ad={win*0.3u} ps={2*win} pd={2*win}
xin foldp inn sn sn sg13_lv_pmos w={win} l=0.5u ng={nin} as={win*0.3u} ad={win*0.3u} ps={2*win} pd={2*win}

* ------------------------------------------------------------------------------
* Folding sinks
* ------------------------------------------------------------------------------
* 140 uA per side: 112 uA fixed from vbn, 28 uA from the CMFB mirror;
* l = 2u because the NMOS output conductance at 0.2 V sets the DC gain
xsfp foldp nb vss vss sg13_lv_nmos w={wfix} l=2u ng={nfix} as={wfix*0.3u} ad={wfix*0.3u} ps={2*wfix} pd={2*wfix}
xsfn foldn nb vss vss sg13_lv_nmos w={wfix} l=2u ng={nfix} as={wfix*0.3u} ad={wfix*0.3u} ps={2*wfix} pd={2*wfix}
xscp foldp cmi vss vss sg13_lv_nmos w={wctl} l=2u ng={nctl} as={wctl*0.3u} ad={wctl*0.3u} ps={2*wctl} pd={2*wctl}
xscn foldn cmi vss vss sg13_lv_nmos w={wctl} l=2u ng={nctl} as={wctl*0.3u} ad={wctl*0.3u} ps={2*wctl} pd={2*wctl}

* ------------------------------------------------------------------------------
* Output branch
* ------------------------------------------------------------------------------
* 40 uA per side keeps the folding pole near 450 MHz at k = 1; the NMOS
* cascode is 1 um long for the same reason as the sinks
xopp topp pb vdd vdd sg13_lv_pmos w={wtop} l=1u ng={ntop} as={wtop*0.3u} ad={wtop*0.3u} ps={2*wtop} pd={2*wtop}
xopn topn pb vdd vdd sg13_lv_pmos w={wtop} l=1u ng={ntop} as={wtop*0.3u} ad={wtop*0.3u} ps={2*wtop} pd={2*wtop}
xocp outp vbpc topp vdd sg13_lv_pmos w={wtop} l=0.5u ng={ntop} as={wtop*0.3u} ad={wtop*0.3u} ps={2*wtop} pd={2*wtop}
xocn outn vbpc topn vdd sg13_lv_pmos w={wtop} l=0.5u ng={ntop} as={wtop*0.3u} ad={wtop*0.3u} ps={2*wtop} pd={2*wtop}
xncp outp vbnc foldp vss sg13_lv_nmos w={wncas} l=1u ng={nncas} as={wncas*0.3u} ad={wncas*0.3u} ps={2*wncas} pd={2*wncas}
xncn outn vbnc foldn vss sg13_lv_nmos w={wncas} l=1u ng={nncas} as={wncas*0.3u} ad={wncas*0.3u} ps={2*wncas} pd={2*wncas}

* ------------------------------------------------------------------------------
* Common-mode feedback
* ------------------------------------------------------------------------------
* two PMOS pairs against vcm, no resistive load on the outputs; the vcm halves
* feed the diode, so a high output common mode raises the sink current
xctp ct1 pb vdd vdd sg13_lv_pmos w={wct} l=1u ng={nct} as={wct*0.3u} ad={wct*0.3u} ps={2*wct} pd={2*wct}
xctn ct2 pb vdd vdd sg13_lv_pmos w={wct} l=1u ng={nct} as={wct*0.3u} ad={wct*0.3u} ps={2*wct} pd={2*wct}
xcsp vss outp ct1 ct1 sg13_lv_pmos w={wcs} l=0.5u ng={ncs} as={wcs*0.3u} ad={wcs*0.3u} ps={2*wcs} pd={2*wcs}
xcrp cmo vcm ct1 ct1 sg13_lv_pmos w={wcs} l=0.5u ng={ncs} as={wcs*0.3u} ad={wcs*0.3u} ps={2*wcs} pd={2*wcs}
xcsn vss outn ct2 ct2 sg13_lv_pmos w={wcs} l=0.5u ng={ncs} as={wcs*0.3u} ad={wcs*0.3u} ps={2*wcs} pd={2*wcs}
xcrn cmo vcm ct2 ct2 sg13_lv_pmos w={wcs} l=0.5u ng={ncs} as={wcs*0.3u} ad={wcs*0.3u} ps={2*wcs} pd={2*wcs}
* diode: 14 uA at balance, 1:2 into each controlled sink
xcd cmo cmo vss vss sg13_lv_nmos w={wcd} l=2u ng={ncd} as={wcd*0.3u} ad={wcd*0.3u} ps={2*wcd} pd={2*wcd}

.ends ota_fc
