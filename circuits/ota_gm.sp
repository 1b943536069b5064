* ==============================================================================
* ota_gm.sp : degenerated folded-cascode transconductor, scaled unit
* ==============================================================================
* The unit (k = 1) is the input stage of the integrators: Gm = 376.52 uA/V with
* x = gm Rs / 2 = 0.5 at the nominal code, Gm = gm / (2 (1 + x)). Every use
* scales the tail, the pair and 1/Rs by one factor, so all Gm move together
* when the servo moves the bias current. Currents are counted in I_u, the
* servo's unit current (5 uA at tt), which a 20 um PMOS on vbp and a 20 um
* NMOS on vbn carry.
* The tails are whole 5 um fingers (nt of the unit's 60), so their ratio to
* the bias diode is exact. The design ratio k is met by the degeneration,
* which takes the rounding of nt at x = 0.5: kr is chosen so that
* kt (1 + x) / (1 + x kt / kr) = k.
* x sets a stronger degeneration for one group of OTAs: the current and
* width grow by (1 + x) / 1.5 and kr keeps Gm at k. Ratios hold within a
* group of one x only, because x moves with the code.

.subckt ota_gm outp outn inp inn on vdd vss vbp vbpc vbn vbnc vcm k=1 x=0.5
.param nt = {max(1, floor(40*k*(1 + x) + 0.5))}
.param kt = {nt/60}
.param kr = {0.5*kt/(kt*1.5/k - 1)}
xcore outp outn inp inn sp sn cmc cmc on vdd vss vbp vbpc vbn vbnc vcm ota_fc nt={nt}
xrs sp sn vss ota_rs32 kr={kr}
.ends ota_gm

* ------------------------------------------------------------------------------
* Degeneration, 32 head-compensated segments
* ------------------------------------------------------------------------------
* Every degeneration and the servo's reference are built of rppd segments of
* l = 1.5 um, whose contact heads cancel the body's temperature coefficient.
* The unit's 16 segments of 8 um give 919 Ohm. Here 32 segments of
* 16.012 kr - 0.006 um give 919 / kr Ohm, so even g_f3 keeps 0.5 um strips.
.subckt ota_rs32 a b vss kr=1
.param ws = {(16.012*kr - 0.006)*1u}
xs1  a   n1  vss rppd w={ws} l=1.5u
xs2  n1  n2  vss rppd w={ws} l=1.5u
xs3  n2  n3  vss rppd w={ws} l=1.5u
xs4  n3  n4  vss rppd w={ws} l=1.5u
xs5  n4  n5  vss rppd w={ws} l=1.5u
xs6  n5  n6  vss rppd w={ws} l=1.5u
xs7  n6  n7  vss rppd w={ws} l=1.5u
xs8  n7  n8  vss rppd w={ws} l=1.5u
xs9  n8  n9  vss rppd w={ws} l=1.5u
xs10 n9  n10 vss rppd w={ws} l=1.5u
xs11 n10 n11 vss rppd w={ws} l=1.5u
xs12 n11 n12 vss rppd w={ws} l=1.5u
xs13 n12 n13 vss rppd w={ws} l=1.5u
xs14 n13 n14 vss rppd w={ws} l=1.5u
xs15 n14 n15 vss rppd w={ws} l=1.5u
xs16 n15 n16 vss rppd w={ws} l=1.5u
xs17 n16 n17 vss rppd w={ws} l=1.5u
xs18 n17 n18 vss rppd w={ws} l=1.5u
xs19 n18 n19 vss rppd w={ws} l=1.5u
xs20 n19 n20 vss rppd w={ws} l=1.5u
xs21 n20 n21 vss rppd w={ws} l=1.5u
xs22 n21 n22 vss rppd w={ws} l=1.5u
xs23 n22 n23 vss rppd w={ws} l=1.5u
xs24 n23 n24 vss rppd w={ws} l=1.5u
xs25 n24 n25 vss rppd w={ws} l=1.5u
xs26 n25 n26 vss rppd w={ws} l=1.5u
xs27 n26 n27 vss rppd w={ws} l=1.5u
xs28 n27 n28 vss rppd w={ws} l=1.5u
xs29 n28 n29 vss rppd w={ws} l=1.5u
xs30 n29 n30 vss rppd w={ws} l=1.5u
xs31 n30 n31 vss rppd w={ws} l=1.5u
xs32 n31 b   vss rppd w={ws} l=1.5u
.ends ota_rs32

* ------------------------------------------------------------------------------
* Folded-cascode core, sources of the pair brought out
* ------------------------------------------------------------------------------
* cmo is the CMFB amplifier's output and cmi the controlled sinks' gate; the
* wrappers join them, and the CMFB testbench breaks the loop there.
.subckt ota_fc outp outn inp inn sp sn cmo cmi on vdd vss vbp vbpc vbn vbnc vcm nt=60

* ------------------------------------------------------------------------------
* Scaled sizes
* ------------------------------------------------------------------------------
* Every device keeps the unit's finger width. Below k of about 0.15 rounding
* each count on its own left the CMFB short of range (design notes), so the
* CMFB devices are sized first and the fixed sinks take the remainder.
.param u    = {nt/60}
.param ntop = {max(1, floor(96*u + 0.5))}
.param ncn  = {max(1, floor(80*u + 0.5))}
* CMFB tails, 2 I_u each at k = 1 and one finger at least
.param ncf  = {max(1, floor(8*u + 0.5))}
* diode and controlled sinks in the unit's 1 : 4.5, so the diode is even
.param ncd  = {2*max(1, floor(ncf/4 + 0.5))}
.param nctl = {4.5*ncd}
* Fixed sinks: what the tails and output sources deliver at their low VDS
* (12/13 of nominal, as at the unit) less the controlled share at balance,
* 4.5 ncf fixed fingers, so the CMFB balances within half a finger
.param nfix = {max(1, floor((nt + ntop)*12/13 - 4.5*ncf + 0.5))}

* ------------------------------------------------------------------------------
* Enable gating of the bias lines
* ------------------------------------------------------------------------------
* off parks every current-source gate at its rail, so both outputs float
xinvp  onb on  vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvn  onb on  vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpassp pb  onb vbp vdd sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpullp pb  on  vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpassn nb  on  vbn vss sg13_lv_nmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpulln nb  onb vss vss sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------
* tails: 15 I_u a side at k = 1 in 5 um fingers
xtp sp pb vdd vdd sg13_lv_pmos w={nt*5u}   l=1u   ng={nt} as={nt*1.45p}  ad={nt*1.45p}  ps={nt*10.58u} pd={nt*10.58u}
xtn sn pb vdd vdd sg13_lv_pmos w={nt*5u}   l=1u   ng={nt} as={nt*1.45p}  ad={nt*1.45p}  ps={nt*10.58u} pd={nt*10.58u}
* pair: 0.83 uA/um, gm/ID 15 at tt (tables at L = 0.5 um), body at source
xip foldn inp sp sp sg13_lv_pmos w={nt*1.5u} l=0.5u ng={nt} as={nt*0.435p} ad={nt*0.435p} ps={nt*3.58u} pd={nt*3.58u}
xin foldp inn sn sn sg13_lv_pmos w={nt*1.5u} l=0.5u ng={nt} as={nt*0.435p} ad={nt*0.435p} ps={nt*3.58u} pd={nt*3.58u}

* ------------------------------------------------------------------------------
* Folding sinks
* ------------------------------------------------------------------------------
* 36 I_u a side at k = 1: 27 fixed from vbn and 9 from the CMFB mirror,
* whose sinks are 1 um long to keep the CMFB diode's pole high. Below
* k = 0.19 (one CMFB tail finger) the diode and these sinks run at a quarter
* of the unit's density, and up to k = 0.44 at a half or three quarters
xsfp foldp nb  vss vss sg13_lv_nmos w={nfix*5u} l=2u ng={nfix} as={nfix*1.45p} ad={nfix*1.45p} ps={nfix*10.58u} pd={nfix*10.58u}
xsfn foldn nb  vss vss sg13_lv_nmos w={nfix*5u} l=2u ng={nfix} as={nfix*1.45p} ad={nfix*1.45p} ps={nfix*10.58u} pd={nfix*10.58u}
xscp foldp cmi vss vss sg13_lv_nmos w={nctl*5u} l=1u ng={nctl} as={nctl*1.45p} ad={nctl*1.45p} ps={nctl*10.58u} pd={nctl*10.58u}
xscn foldn cmi vss vss sg13_lv_nmos w={nctl*5u} l=1u ng={nctl} as={nctl*1.45p} ad={nctl*1.45p} ps={nctl*10.58u} pd={nctl*10.58u}

* ------------------------------------------------------------------------------
* Output branch
* ------------------------------------------------------------------------------
* 24 I_u a side at k = 1, twice the peak signal current at ff_cold
xopp topp pb   vdd   vdd sg13_lv_pmos w={ntop*5u} l=1u ng={ntop} as={ntop*1.45p} ad={ntop*1.45p} ps={ntop*10.58u} pd={ntop*10.58u}
xopn topn pb   vdd   vdd sg13_lv_pmos w={ntop*5u} l=1u ng={ntop} as={ntop*1.45p} ad={ntop*1.45p} ps={ntop*10.58u} pd={ntop*10.58u}
xocp outp vbpc topp  vdd sg13_lv_pmos w={ntop*5u} l=2u ng={ntop} as={ntop*1.45p} ad={ntop*1.45p} ps={ntop*10.58u} pd={ntop*10.58u}
xocn outn vbpc topn  vdd sg13_lv_pmos w={ntop*5u} l=2u ng={ntop} as={ntop*1.45p} ad={ntop*1.45p} ps={ntop*10.58u} pd={ntop*10.58u}
* plain NMOS cascode, L = 1 um and weak inversion at vbnc
xncp outp vbnc foldp vss sg13_lv_nmos w={ncn*5u}  l=1u ng={ncn}  as={ncn*1.45p}  ad={ncn*1.45p}  ps={ncn*10.58u}  pd={ncn*10.58u}
xncn outn vbnc foldn vss sg13_lv_nmos w={ncn*5u}  l=1u ng={ncn}  as={ncn*1.45p}  ad={ncn*1.45p}  ps={ncn*10.58u}  pd={ncn*10.58u}

* ------------------------------------------------------------------------------
* Common-mode feedback
* ------------------------------------------------------------------------------
* two PMOS pairs against vcm at the input pair's density; the vcm halves feed
* the diode, so a high output common mode raises the sink current
xctp ct1 pb   vdd vdd sg13_lv_pmos w={ncf*5u}   l=1u   ng={ncf} as={ncf*1.45p}  ad={ncf*1.45p}  ps={ncf*10.58u} pd={ncf*10.58u}
xctn ct2 pb   vdd vdd sg13_lv_pmos w={ncf*5u}   l=1u   ng={ncf} as={ncf*1.45p}  ad={ncf*1.45p}  ps={ncf*10.58u} pd={ncf*10.58u}
xcsp vss outp ct1 ct1 sg13_lv_pmos w={ncf*0.75u} l=0.5u ng={ncf} as={ncf*0.22p}  ad={ncf*0.22p}  ps={ncf*2.08u}  pd={ncf*2.08u}
xcrp cmo vcm  ct1 ct1 sg13_lv_pmos w={ncf*0.75u} l=0.5u ng={ncf} as={ncf*0.22p}  ad={ncf*0.22p}  ps={ncf*2.08u}  pd={ncf*2.08u}
xcsn vss outn ct2 ct2 sg13_lv_pmos w={ncf*0.75u} l=0.5u ng={ncf} as={ncf*0.22p}  ad={ncf*0.22p}  ps={ncf*2.08u}  pd={ncf*2.08u}
xcrn cmo vcm  ct2 ct2 sg13_lv_pmos w={ncf*0.75u} l=0.5u ng={ncf} as={ncf*0.22p}  ad={ncf*0.22p}  ps={ncf*2.08u}  pd={ncf*2.08u}
* diode: 2 I_u at balance at k = 1, 1 : 4.5 into each controlled sink
xcd cmo cmo vss vss sg13_lv_nmos w={ncd*5u} l=1u ng={ncd} as={ncd*1.45p} ad={ncd*1.45p} ps={ncd*10.58u} pd={ncd*10.58u}

.ends ota_fc
