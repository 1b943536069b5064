* denflf model ac
.include "denflf_model.sp"
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac -0.5
rsp sp inp 1k
rsn sn inn 1k
cload outp outn 2p
xdut inp inn outp outn denflf_model gu=0.000376552213 gain=1455.74631 tint=4.77502894e-10 kd=0.076 rd=0.952759945 td=7.00067363e-10 ri=0.953496214 ti=6.82118172e-10 rf=0.949055002 tf=7.50298364e-10 rs=0.951384569 ts=6.82228578e-10 cint=2.8923623e-11 ccm=2.004215e-12 ckick=6.032e-13 cx1=1.89306526e-13 gx1=7.60162632e-07 cx2=1.65449698e-13 gx2=5.35118781e-07 cx3=1.84883539e-13
.control
set num_threads=1
ac dec 400 0.3e6 6e6
wrdata ./model_ac.txt v(outp)-v(outn) v(xdut.v1p)-v(xdut.v1n) v(xdut.v2p)-v(xdut.v2n) v(xdut.v3p)-v(xdut.v3n) v(inp)-v(inn)
.endc
.end
