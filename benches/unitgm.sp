denflf unit transconductor: Gm against the code and Gm R against temperature
* ==============================================================================
* unitgm.sp : unit Gm under the servo, and its drift after a 27 C lock
* ==============================================================================
.include $ROOT/circuits/servo.sp
.include $ROOT/circuits/bias.sp

* ------------------------------------------------------------------------------
* Supply, bias and code
* ------------------------------------------------------------------------------
.param b0=0 b1=0 b2=0 b3=0 b4=1
vdd    vdd   0     {vdd}
ven    enp   0     {vdd}
ren    enp   en    1k
vt0    t0p   0     {vdd*b0}
vt1    t1p   0     {vdd*b1}
vt2    t2p   0     {vdd*b2}
vt3    t3p   0     {vdd*b3}
vt4    t4p   0     {vdd*b4}
rt0    t0p   trim0 1k
rt1    t1p   trim1 1k
rt2    t2p   trim2 1k
rt3    t3p   trim3 1k
rt4    t4p   trim4 1k

xbias  vdd 0 en vbp vbpc vbn vbnc vref vcm iref1 iref2 bias
xservo vdd 0 en trim0 trim1 trim2 trim3 trim4 iref1 iref2 vbp vbpc vbn vref vcm servo
cbp    vbp   0     140p
cbn    vbn   0     190p

* ------------------------------------------------------------------------------
* Unit with its outputs held at vcm
* ------------------------------------------------------------------------------
* the 0 V sources read the short-circuit output current
vip    inp   vcm   dc 0 ac 0.5
vin    inn   vcm   dc 0 ac -0.5
xunit  outp outn inp inn vdd 0 vbp vbpc vbn vref vcm ota_int
vop    outp  vcm   0
von    outn  vcm   0

* ------------------------------------------------------------------------------
* Copy of R_ref
* ------------------------------------------------------------------------------
* the servo's 14 head-compensated segments, read at the same temperature
vref   r0    0     dc 0 ac 1
xr1    r0    r1    0 rppd w=0.5u l=1.5u
xr2    r1    r2    0 rppd w=0.5u l=1.5u
xr3    r2    r3    0 rppd w=0.5u l=1.5u
xr4    r3    r4    0 rppd w=0.5u l=1.5u
xr5    r4    r5    0 rppd w=0.5u l=1.5u
xr6    r5    r6    0 rppd w=0.5u l=1.5u
xr7    r6    r7    0 rppd w=0.5u l=1.5u
xr8    r7    r8    0 rppd w=0.5u l=1.5u
xr9    r8    r9    0 rppd w=0.5u l=1.5u
xr10   r9    r10   0 rppd w=0.5u l=1.5u
xr11   r10   r11   0 rppd w=0.5u l=1.5u
xr12   r11   r12   0 rppd w=0.5u l=1.5u
xr13   r12   r13   0 rppd w=0.5u l=1.5u
xr14   r13   0     0 rppd w=0.5u l=1.5u

* ------------------------------------------------------------------------------
* Start values
* ------------------------------------------------------------------------------
* the dead state (no I_ref, or I_u = 0) is a DC solution too
.nodeset v(vbp)={vdd-0.4} v(xservo.vbp_r)={vdd-0.4} v(vcm)={0.5*vdd}
+ v(xservo.vctl)=0.45 v(xservo.vgn)=0.45 v(iref2)={vdd-0.5} v(xservo.outp_r)={0.5*vdd}
+ v(xservo.outn_r)={0.5*vdd}

.control
set num_threads=1
save vop#branch vref#branch

* ------------------------------------------------------------------------------
* Codes 0, 16 and 31 at the corner
* ------------------------------------------------------------------------------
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

* ------------------------------------------------------------------------------
* Gm R_ref at code 16 over temperature
* ------------------------------------------------------------------------------
* The code stays where a 27 C trim put it while the servo follows the
* temperature. gm_drift is Gm alone against 27 C, which is the f0 drift up
* to the capacitors' 3.6 ppm/K.
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
reset
option temp=27
ac lin 3 1.9e6 2.1e6
let gmr = abs(vop#branch)/abs(vref#branch)
let gm = 1e6*abs(vop#branch)
meas ac gmr_27 find gmr at=2e6
meas ac gm_27_uav find gm at=2e6
set gmr27 = $&gmr_27
set gm27 = $&gm_27_uav

option temp=-40
ac lin 3 1.9e6 2.1e6
let gmr = abs(vop#branch)/abs(vref#branch)
let gm = 1e6*abs(vop#branch)
meas ac gmr_m40 find gmr at=2e6
meas ac gm_m40_uav find gm at=2e6
let gmr_drift_m40_pct = 100*(gmr_m40/$gmr27 - 1)
let gm_drift_m40_pct = 100*(gm_m40_uav/$gm27 - 1)
print gmr_drift_m40_pct gm_drift_m40_pct
* a vector lives in its analysis' plot, so the figure is carried as a variable
set gmdm40 = $&gm_drift_m40_pct

option temp=125
ac lin 3 1.9e6 2.1e6
let gmr = abs(vop#branch)/abs(vref#branch)
let gm = 1e6*abs(vop#branch)
meas ac gmr_125 find gmr at=2e6
meas ac gm_125_uav find gm at=2e6
let gmr_drift_125_pct = 100*(gmr_125/$gmr27 - 1)
let gm_drift_125_pct = 100*(gm_125_uav/$gm27 - 1)
print gmr_drift_125_pct gm_drift_125_pct

* largest f0 drift of the two ends
let gm_drift_max_pct = abs($gmdm40)
if abs(gm_drift_125_pct) > gm_drift_max_pct
  let gm_drift_max_pct = abs(gm_drift_125_pct)
end
print gm_drift_max_pct
.endc
.end
