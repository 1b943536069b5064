* ==============================================================================
* ota_osc.sp : undegenerated test-damping transconductor
* ==============================================================================
* The ota_gm core with the pair's sources joined, so its small-signal Gm is
* gm / 2, (1 + x) times that of an ota_gm of the same k (x = 0.5 at tt, 1.5
* times). Placed across a resonator against the damping it makes the net
* conductance negative, and the pair's compression sets the amplitude.

.include ota_gm.sp

.subckt ota_osc outp outn inp inn on vdd vss vbp vbpc vbn vbnc vcm k=1
.param nt = {max(1, floor(60*k + 0.5))}
xcore outp outn inp inn src src cmc cmc on vdd vss vbp vbpc vbn vbnc vcm ota_fc nt={nt}
.ends ota_osc
