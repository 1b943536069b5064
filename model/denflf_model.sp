* ==============================================================================
* denflf_model.sp : behavioural FLF bandpass on gm_ota
* ==============================================================================
* Every transconductor is its k from circuits/denflf.sp and biquad.sp times the
* unit Gm (gu, 376.52 uA/V at the design point) and its family's Gm ratio
* (1 + error). Each takes the integrator's DC gain as Gm over its output
* conductance, and its family's excess-phase time constant.
* osc_en (0 to vdd) selects the test mode. The switches are behavioural and
* belong to the model only.

.model gm_ota gm_ota

* ------------------------------------------------------------------------------
* Resonator
* ------------------------------------------------------------------------------
* cint is the floating node capacitance (two arrays of four cap_cmim with the
* OTAs' own share), ccm each node's 2 pF to ground and ckick the start
* capacitor, whose line is at AC ground in normal mode. cx and gx are what
* the BP pair carries beyond its integrators: the damping, test damping,
* slicer and the other transconductors' pins there.
* on (0 to 1) turns the test damping on; kickp and kickn are the start lines.
* ma, mb and md scale the Gm of the two integrators and the damping, mcb and
* mcl the two floating capacitors, for mismatch samples; all are 1 otherwise.
.subckt model_biquad bpp bpn lpp lpn on kickp kickn gu=376.52u gain=1000 vlim=0.25 tint=0 kd=0.0760
+ rd=1 td=0 cint=28.52p ccm=2.004p ckick=0.603p xt=0.65 vt=10.67m cx=0 gx=0
+ ma=1 mb=1 md=1 mcb=1 mcl=1
nia bpp bpn lpn lpp gm_ota gm={ma*gu} gout={gu/gain} ilim={ma*gu*vlim} tau={tint}
nib lpp lpn bpp bpn gm_ota gm={mb*gu} gout={gu/gain} ilim={mb*gu*vlim} tau={tint}
nd  bpp bpn bpn bpp gm_ota gm={md*kd*rd*gu} gout={kd*rd*gu/gain} ilim={md*kd*rd*gu*vlim} tau={td}
cb  bpp bpn {mcb*cint}
cl  lpp lpn {mcl*cint}
cbp bpp 0 {ccm}
cbn bpn 0 {ccm}
clp lpp 0 {ccm}
cln lpn 0 {ccm}
ckp bpp kickp {ckick}
ckn bpn kickn {ckick}
cx  bpp bpn {cx}
gx  bpp bpn bpp bpn {gx}

* test damping
* ota_osc is a cross-coupled pair whose tail an amplitude loop sets. At zero
* amplitude it gives 1.5 to 1.8 times the Gm that balances the damping, and
* its net conductance goes to zero near 19 mV peak. The model takes the
* middle, (1 + xt) = 1.65 times the damping's own Gm, and a tanh whose
* describing Gm falls to 1 / 1.65 of that at 19 mV (vt = 10.67 mV). The input
* is gated, not the output, so that the module has no conductance when off.
btin tin 0 v = v(on) * v(bpp, bpn)
nt  bpp bpn tin 0 gm_ota gm={(1+xt)*kd*rd*gu} gout=0 ilim={(1+xt)*kd*rd*gu*vt} tau={td}
.ends model_biquad

* ------------------------------------------------------------------------------
* Filter
* ------------------------------------------------------------------------------
* ri, rf and rs are the input, feedback and summing families' Gm ratios, ti,
* tf and ts their time constants. The m parameters are mismatch factors of
* single transconductors and capacitors, 1 unless a mismatch sample sets them.
.subckt denflf_model inp inn outp outn osc_en gu=376.52u gain=1000 vlim=0.25 tint=0 kd=0.0760 rd=1
+ td=0 ri=1 ti=0 rf=1 tf=0 rs=1 ts=0 cint=28.52p ccm=2.004p ckick=0.603p xt=0.65 vt=10.67m vdd=1.2
+ cx1=0 gx1=0 cx2=0 gx2=0 cx3=0 gx3=0
+ ma1=1 mb1=1 md1=1 mcb1=1 mcl1=1 ma2=1 mb2=1 md2=1 mcb2=1 mcl2=1 ma3=1 mb3=1 md3=1 mcb3=1 mcl3=1
+ mgin=1 mgf2=1 mgf3=1 mgc2=1 mgc3=1 mgs1=1 mgs2=1 mgs3=1 mg0=1

* test-mode control
* on and run are 0 to 1; kickp and kickn stand for osc and normal, the
* inverters' outputs that drive the start capacitors of biquad 1
bon  on    0 v = min(max(v(osc_en) / {vdd}, 0), 1)
brun run   0 v = 1 - v(on)
bkp  kickp 0 v = {vdd} * v(on)
bkn  kickn 0 v = {vdd} * v(run)

* resonators
xb1 v1p v1n l1p l1n on kickp kickn model_biquad gu={gu} gain={gain} vlim={vlim} tint={tint} kd={kd}
+ rd={rd} td={td} cint={cint} ccm={ccm} ckick={ckick} xt={xt} vt={vt} cx={cx1} gx={gx1}
+ ma={ma1} mb={mb1} md={md1} mcb={mcb1} mcl={mcl1}
xb2 v2p v2n l2p l2n 0 0 0 model_biquad gu={gu} gain={gain} vlim={vlim} tint={tint} kd={kd}
+ rd={rd} td={td} cint={cint} ccm={ccm} ckick={ckick} xt={xt} vt={vt} cx={cx2} gx={gx2}
+ ma={ma2} mb={mb2} md={md2} mcb={mcb2} mcl={mcl2}
xb3 v3p v3n l3p l3n 0 0 0 model_biquad gu={gu} gain={gain} vlim={vlim} tint={tint} kd={kd}
+ rd={rd} td={td} cint={cint} ccm={ccm} ckick={ckick} xt={xt} vt={vt} cx={cx3} gx={gx3}
+ ma={ma3} mb={mb3} md={md3} mcb={mcb3} mcl={mcl3}

* input, feedback and coupling
* g_in, g_f2, g_f3 and g_c2 are off in test mode. Their inputs are gated to
* zero, which leaves gm / gain at their outputs (40 MOhm for g_in).
bgin gin 0 v = v(run) * v(inp, inn)
bgf2 gf2 0 v = v(run) * v(v2n, v2p)
bgf3 gf3 0 v = v(run) * v(v3n, v3p)
bgc2 gc2 0 v = v(run) * v(v1p, v1n)
ngin v1p v1n gin 0   gm_ota gm={0.06650*mgin*ri*gu} gout={0.06650*ri*gu/gain} ilim={0.06650*mgin*ri*gu*vlim} tau={ti}
ngf2 v1p v1n gf2 0   gm_ota gm={0.10298*mgf2*rf*gu} gout={0.10298*rf*gu/gain} ilim={0.10298*mgf2*rf*gu*vlim} tau={tf}
ngf3 v1p v1n gf3 0   gm_ota gm={0.03603*mgf3*rf*gu} gout={0.03603*rf*gu/gain} ilim={0.03603*mgf3*rf*gu*vlim} tau={tf}
ngc2 v2p v2n gc2 0   gm_ota gm={0.14533*mgc2*ri*gu} gout={0.14533*ri*gu/gain} ilim={0.14533*mgc2*ri*gu*vlim} tau={ti}
ngc3 v3p v3n v2p v2n gm_ota gm={0.13258*mgc3*ri*gu} gout={0.13258*ri*gu/gain} ilim={0.13258*mgc3*ri*gu*vlim} tau={ti}

* summation into the output load
ngs1 outp outn v1p v1n gm_ota gm={0.10080*mgs1*rs*gu} gout={0.10080*rs*gu/gain} ilim={0.10080*mgs1*rs*gu*vlim} tau={ts}
ngs2 outp outn v2n v2p gm_ota gm={0.09259*mgs2*rs*gu} gout={0.09259*rs*gu/gain} ilim={0.09259*mgs2*rs*gu*vlim} tau={ts}
ngs3 outp outn v3p v3n gm_ota gm={0.66991*mgs3*rs*gu} gout={0.66991*rs*gu/gain} ilim={0.66991*mgs3*rs*gu*vlim} tau={ts}
ng0  outp outn outn outp gm_ota gm={0.41729*mg0*rs*gu} gout={0.41729*rs*gu/gain} ilim={0.41729*mg0*rs*gu*vlim} tau={ts}

* output wiring as estimated in denflf.sp
cwoutp outp 0 30f
cwoutn outn 0 30f
.ends denflf_model
