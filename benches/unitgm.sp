* denflf unit transconductor bench
* ==============================================================================
* unitgm.sp : unit Gm against the code and Gm R against temperature
* ==============================================================================
.include $ROOT/circuits/ota_gm.sp

* ------------------------------------------------------------------------------
* Supply, bias and code
* ------------------------------------------------------------------------------
.param b0=0 b1=0 b2=0 b3=0 b4=1
vdd vdd 0 {vdd}
ven enp 0 {vdd}
ren enp en 1k
vt0 t0p 0 {vdd*b0}
vt1 t1p 0 {vdd*b1}
vt2 t2p 0 {vdd*b2}
vt3 t3p 0 {vdd*b3}
vt4 t4p 0 {vdd*b4}
rt0 t0p trim0 1k
rt1 t1p trim1 1k
rt2 t2p trim2 1k
rt3 t3p trim3 1k
rt4 t4p trim4 1k
xbias vdd 0 en trim0 trim1 trim2 trim3 trim4 vbp vbpc vbn vbnc vcm vlead bias

* ------------------------------------------------------------------------------
* Unit with its outputs held at vcm
* ------------------------------------------------------------------------------
* the 0 V sources read the short-circuit output current
vip inp vcm dc 0 ac 0.5
vin inn vcm dc 0 ac -0.5
xunit outp outn inp inn vdd vdd 0 vbp vbpc vbn vbnc vcm ota_gm k=1
vop outp vcm 0
von outn vcm 0

* ------------------------------------------------------------------------------
* One head-compensated rppd segment
* ------------------------------------------------------------------------------
vseg seg 0 dc 0 ac 1
xseg seg 0 0 rppd w=0.5u l=1.5u

.control
set num_threads=1
save vop#branch vseg#branch

* codes 0, 16 and 31 at the corner
alterparam b4=0
reset
ac lin 3 1.9e6 2.1e6
let gm = 1e6*abs(vop#branch)
meas ac gm_code0_uav find gm at=2e6
alterparam b4=1
reset
ac lin 3 1.9e6 2.1e6
let gm = 1e6*abs(vop#branch)
meas ac gm_code16_uav find gm at=2e6
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
reset
ac lin 3 1.9e6 2.1e6
let gm = 1e6*abs(vop#branch)
meas ac gm_code31_uav find gm at=2e6

* Gm R at code 16 over temperature
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
option temp=-40
ac lin 3 1.9e6 2.1e6
let gmr = abs(vop#branch)/abs(vseg#branch)
meas ac gmr_m40 find gmr at=2e6
option temp=27
ac lin 3 1.9e6 2.1e6
let gmr = abs(vop#branch)/abs(vseg#branch)
meas ac gmr_27 find gmr at=2e6
option temp=125
ac lin 3 1.9e6 2.1e6
let gmr = abs(vop#branch)/abs(vseg#branch)
meas ac gmr_125 find gmr at=2e6
.endc
.end
