* ==============================================================================
* denflf_model.sp : behavioural FLF bandpass on gm_ota
* ==============================================================================
* Every transconductor is its k from circuits/denflf.sp and biquad.sp times the
* unit Gm (gu, 376.52 uA/V at the design point) and its family's Gm ratio
* (1 + error). Each takes the integrator's DC gain as Gm over its output
* conductance, and its family's excess-phase time constant.

.model gm_ota gm_ota

* ------------------------------------------------------------------------------
* Resonator
* ------------------------------------------------------------------------------
* cint is the floating node capacitance (two arrays of four cap_cmim with the
* OTAs' own share), ccm each node's 2 pF to ground and ckick the start
* capacitor, whose line is at AC ground in normal mode. cx and gx are what
* the BP pair carries beyond its integrators: the damping, test damping,
* slicer and the other transconductors' pins there.
.subckt model_biquad bpp bpn lpp lpn gu=376.52u gain=1000 vlim=0.25 tint=0 kd=0.0760 rd=1 td=0
+ cint=28.52p ccm=2.004p ckick=0.603p cx=0 gx=0
nia bpp bpn lpn lpp gm_ota gm={gu} gout={gu/gain} ilim={gu*vlim} tau={tint}
nib lpp lpn bpp bpn gm_ota gm={gu} gout={gu/gain} ilim={gu*vlim} tau={tint}
nd  bpp bpn bpn bpp gm_ota gm={kd*rd*gu} gout={kd*rd*gu/gain} ilim={kd*rd*gu*vlim} tau={td}
cb  bpp bpn {cint}
cl  lpp lpn {cint}
cbp bpp 0 {ccm}
cbn bpn 0 {ccm}
clp lpp 0 {ccm}
cln lpn 0 {ccm}
ckp bpp 0 {ckick}
ckn bpn 0 {ckick}
cx  bpp bpn {cx}
gx  bpp bpn bpp bpn {gx}
.ends model_biquad

* ------------------------------------------------------------------------------
* Filter
* ------------------------------------------------------------------------------
* ri, rf and rs are the input, feedback and summing families' Gm ratios, ti,
* tf and ts their time constants
.subckt denflf_model inp inn outp outn gu=376.52u gain=1000 vlim=0.25 tint=0 kd=0.0760 rd=1 td=0
+ ri=1 ti=0 rf=1 tf=0 rs=1 ts=0 cint=28.52p ccm=2.004p ckick=0.603p
+ cx1=0 gx1=0 cx2=0 gx2=0 cx3=0 gx3=0

* resonators
xb1 v1p v1n l1p l1n model_biquad gu={gu} gain={gain} vlim={vlim} tint={tint} kd={kd} rd={rd} td={td}
+ cint={cint} ccm={ccm} ckick={ckick} cx={cx1} gx={gx1}
xb2 v2p v2n l2p l2n model_biquad gu={gu} gain={gain} vlim={vlim} tint={tint} kd={kd} rd={rd} td={td}
+ cint={cint} ccm={ccm} ckick={ckick} cx={cx2} gx={gx2}
xb3 v3p v3n l3p l3n model_biquad gu={gu} gain={gain} vlim={vlim} tint={tint} kd={kd} rd={rd} td={td}
+ cint={cint} ccm={ccm} ckick={ckick} cx={cx3} gx={gx3}

* input, feedback and coupling
ngin v1p v1n inp inn gm_ota gm={0.09500*ri*gu} gout={0.09500*ri*gu/gain} ilim={0.09500*ri*gu*vlim} tau={ti}
ngf2 v1p v1n v2n v2p gm_ota gm={0.10298*rf*gu} gout={0.10298*rf*gu/gain} ilim={0.10298*rf*gu*vlim} tau={tf}
ngf3 v1p v1n v3n v3p gm_ota gm={0.03603*rf*gu} gout={0.03603*rf*gu/gain} ilim={0.03603*rf*gu*vlim} tau={tf}
ngc2 v2p v2n v1p v1n gm_ota gm={0.14533*ri*gu} gout={0.14533*ri*gu/gain} ilim={0.14533*ri*gu*vlim} tau={ti}
ngc3 v3p v3n v2p v2n gm_ota gm={0.13258*ri*gu} gout={0.13258*ri*gu/gain} ilim={0.13258*ri*gu*vlim} tau={ti}

* summation into the output load
ngs1 outp outn v1p v1n gm_ota gm={0.07056*rs*gu} gout={0.07056*rs*gu/gain} ilim={0.07056*rs*gu*vlim} tau={ts}
ngs2 outp outn v2n v2p gm_ota gm={0.06481*rs*gu} gout={0.06481*rs*gu/gain} ilim={0.06481*rs*gu*vlim} tau={ts}
ngs3 outp outn v3p v3n gm_ota gm={0.46894*rs*gu} gout={0.46894*rs*gu/gain} ilim={0.46894*rs*gu*vlim} tau={ts}
ng0  outp outn outn outp gm_ota gm={0.41729*rs*gu} gout={0.41729*rs*gu/gain} ilim={0.41729*rs*gu*vlim} tau={ts}

* output wiring as estimated in denflf.sp
cwoutp outp 0 30f
cwoutn outn 0 30f
.ends denflf_model
