denflf oscillator bench: test oscillation of biquad 1 and its amplitude loop
* ==============================================================================
* oscillator.sp : test amplitude, start, pull and amplitude-loop step
* ==============================================================================
.include $ROOT/circuits/biquad.sp
.include $ROOT/circuits/bias.sp
.include $ROOT/circuits/servo.sp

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

* ------------------------------------------------------------------------------
* Test mode
* ------------------------------------------------------------------------------
* osc_en rises at 1 us; the two inverters of denflf make osc and normal, so
* the start capacitors see real edges
vos    osp   0     pulse(0 {vdd} 1u 100p 100p 1 2)
ros    osp   osc_en 1k
xos1p  normal osc_en vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4u pd=4u
xos1n  normal osc_en 0   0   sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2u pd=2u
xos2p  osc   normal vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.2p ad=1.2p ps=8u pd=8u
xos2n  osc   normal 0   0   sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4u pd=4u

* ------------------------------------------------------------------------------
* Biquad 1
* ------------------------------------------------------------------------------
xb1    bpp bpn lpp lpn osc osc normal vdd 0 vbp vbpc vbn vbnc vref vcm biquad

* differential AC current into the resonator, zero in the transient
iacp   0     bpp   dc 0 ac 0.5u
iacn   bpn   0     dc 0 ac 0.5u

* Amplitude-loop step: 4.8 uA/V of extra damping (a fifth of gd) from 35 us.
* The loop answers with a new tail current, and the envelope's overshoot
* past its new level shows the loop's margin.
bstep  bpp   bpn   i = 4.8u*u(time-35u)*v(bpp,bpn)

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Normal mode: f0 of biquad 1
* ------------------------------------------------------------------------------
save bpp bpn
ac lin 1801 1.2e6 3.0e6
let phase = ph(v(bpp)-v(bpn))
meas ac f0_hz when phase=0 cross=1
set f0 = "$&f0_hz"

* ------------------------------------------------------------------------------
* Test mode
* ------------------------------------------------------------------------------
save bpp bpn lpp lpn
tran 1n 50u 0 2n

* LP lags BP by 90 degrees at the same amplitude, so the root sum of squares
* is an envelope without ripple at twice f0
let vd = v(bpp)-v(bpn)
let vl = v(lpp)-v(lpn)
let env = sqrt(vd*vd + vl*vl)

* settled amplitude and start
meas tran amp_bp1 max vd from=30u to=35u
meas tran env_settled avg env from=30u to=35u
let threshold = 0.9*env_settled
meas tran t_start when env=$&threshold cross=LAST to=35u
let osc_start_us = (t_start - 1u)*1e6
let amp_bp1_mv = amp_bp1*1e3
let cm = (v(bpp)+v(bpn))/2
meas tran cm_high max cm from=30u to=35u
meas tran cm_low min cm from=30u to=35u
let bp1_cm_pp_mv = (cm_high - cm_low)*1e3
print osc_start_us amp_bp1_mv bp1_cm_pp_mv

* frequency over 40 cycles from BP1's zero crossings
meas tran t_first when vd=0 rise=1 td=12u
meas tran t_last when vd=0 rise=41 td=12u
let f_osc_hz = 40/(t_last - t_first)
let osc_pull_pct = 100*(f_osc_hz/$f0 - 1)
print f_osc_hz osc_pull_pct

* amplitude-loop step
meas tran env_stepped avg env from=45u to=50u
meas tran env_dip min env from=35u to=50u
let amp_step_mv = (env_stepped - env_settled)*1e3
let amp_step_overshoot_pct = 100*(env_stepped - env_dip)/(env_settled - env_stepped)
print amp_step_mv amp_step_overshoot_pct
.endc
.end
