* ==============================================================================
* ota_int.sp : integrator transconductor of the biquads
* ==============================================================================
* The k = 1 unit of ota_gm, always on (en acts in the bias). It lags by about
* 10 mrad at f0 (folding node and cascode boost). No lead element is fitted:
* a triode in series with 30 pF would need about 15 Ohm, and input-to-output
* capacitors only move the lag to the previous integrator of the loop. The lag
* is taken up in the damping of each biquad instead, and it follows the code
* because the folding pole and Gm both grow with the bias current.

.include ota_gm.sp

.subckt ota_int outp outn inp inn vdd vss vbp vbpc vbn vbnc vcm
xgm outp outn inp inn vdd vdd vss vbp vbpc vbn vbnc vcm ota_gm k=1
.ends ota_int
