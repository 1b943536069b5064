* denflf integrator bench
* ==============================================================================
* integrator.sp : integrator DC gain and phase error at f0
* ==============================================================================
.include $ROOT/circuits/ota_int.sp

* ------------------------------------------------------------------------------
* Supply, bias and code
* ------------------------------------------------------------------------------
vdd vdd 0 {vdd}
ven enp 0 {vdd}
ren enp en 1k
.param b0=0 b1=0 b2=0 b3=0 b4=1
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
* Integrator in its biquad load
* ------------------------------------------------------------------------------
* inputs driven from the resonator common mode through a unity-gain stage
* of the same cell, so the input bias follows vcm at every corner
xbuf inbp inbn inbn inbp vdd 0 vbp vbpc vbn vbnc vcm ota_int
vip inp inbp dc 0 ac 0.5
vin inn inbn dc 0 ac -0.5
xdut outp outn inp inn vdd 0 vbp vbpc vbn vbnc vcm ota_int
xc1 outp outn cap_cmim w=50u l=50u
xc2 outp outn cap_cmim w=50u l=50u
xc3 outp outn cap_cmim w=50u l=50u
xc4 outp outn cap_cmim w=50u l=50u
xc5 outn outp cap_cmim w=50u l=50u
xc6 outn outp cap_cmim w=50u l=50u
xc7 outn outp cap_cmim w=50u l=50u
xc8 outn outp cap_cmim w=50u l=50u
* next stage: the other integrator's input and its lead capacitors
xnext nxp nxn outp outn vdd 0 vbp vbpc vbn vbnc vcm ota_int
cnx nxp nxn 30p

.control
set num_threads=1
save outp outn inp inn
* code 0
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
alterparam b4=0
reset
ac dec 50 1 1e8
let h = (v(outp)-v(outn))/(v(inp)-v(inn))
let hdb = db(h)
let herr = 1000*(cph(h)+pi/2)
meas ac dc_gain_code0_db find hdb at=1
meas ac phase_error_code0_mrad find herr at=1.9975e6

* code 16
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
alterparam b4=1
reset
ac dec 50 1 1e8
let h = (v(outp)-v(outn))/(v(inp)-v(inn))
let hdb = db(h)
let herr = 1000*(cph(h)+pi/2)
meas ac dc_gain_code16_db find hdb at=1
meas ac phase_error_code16_mrad find herr at=1.9975e6

* code 31
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam b4=1
reset
ac dec 50 1 1e8
let h = (v(outp)-v(outn))/(v(inp)-v(inn))
let hdb = db(h)
let herr = 1000*(cph(h)+pi/2)
meas ac dc_gain_code31_db find hdb at=1
meas ac phase_error_code31_mrad find herr at=1.9975e6
.endc
.end
