* ==============================================================================
* ota_osc.sp : undegenerated test-damping transconductor
* ==============================================================================
* The ota_gm core of the same k with the pair's sources joined, so its
* small-signal Gm is gm / 2, exactly twice that of ota_gm at that k. Placed
* across a resonator against a damping ota_gm of the same k it gives a net
* conductance of -gd (Q about -16), and the pair's current limit sets the
* oscillation amplitude.

.include ota_gm.sp

.subckt ota_osc outp outn inp inn on vdd vss vbp vbpc vbn vbnc vcm k=1
xcore outp outn inp inn src src cmc cmc on vdd vss vbp vbpc vbn vbnc vcm ota_fc k={k}
.ends ota_osc
