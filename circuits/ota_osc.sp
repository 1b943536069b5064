* ==============================================================================
* ota_osc.sp : test damping with amplitude control
* ==============================================================================
* A cross-coupled PMOS pair puts a negative conductance on the resonator; its
* tail is 3 times the level detector's net current, so the net conductance
* goes to zero near 19 mV peak differential. At zero amplitude the pair has
* 1.5 to 1.8 times the Gm that balances the damping (test Q of -20 to -24,
* -33 at ss_hot). k scales the pair and its tail only.

.include level.sp

.subckt ota_osc outp outn inp inn on vdd vss vbp vbpc vbn vbnc vcm k=0.0637
.param ntail = {max(1, floor(94*k + 0.5))}
.param npair = {max(1, floor(ntail/3 + 0.5))}

* ------------------------------------------------------------------------------
* Enable gating
* ------------------------------------------------------------------------------
xinvp  onb on  vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ minimum logic inverter
xinvn  onb on  vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ minimum logic inverter

* ------------------------------------------------------------------------------
* Level detector
* ------------------------------------------------------------------------------
xlevel inp inn ctl on vdd vss vbp vbpc vbnc vcm level

* ------------------------------------------------------------------------------
* Threshold and second loop pole
* ------------------------------------------------------------------------------
* xdiode carries the detector's net current and clips at zero
xdiode ctl ctl vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=2.9p  ad=2.9p  ps=21.16u pd=21.16u  $ 0.25 I_u at balance, 5 um fingers
* 50 kOhm and 4 pF, a second pole near 800 kHz
xrf1   ctl f1  vss rppd w=0.5u l=48.6u
xrf2   f1  tg  vss rppd w=0.5u l=48.6u
xcf    tg  vdd cap_cmim w=51.5u l=51.5u  $ 4 pF
* parks the tail gate at vdd, so the pair is off at once when on falls
xpullt tg  on  vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ minimum, only holds the gate

* ------------------------------------------------------------------------------
* Negative conductance
* ------------------------------------------------------------------------------
* tail: 3 times xdiode, 0.75 I_u at balance
xtail  st  tg  vdd vdd sg13_lv_pmos w={ntail*5u} l=1u ng={ntail} as={ntail*1.45p} ad={ntail*1.45p} ps={ntail*10.58u} pd={ntail*10.58u}
* pair at about the unit pair's density, body at source; each gate drives
* the opposite output, so the current into outp rises with inp
xqp    outp inn st st sg13_lv_pmos w={npair*5u} l=0.5u ng={npair} as={npair*1.45p} ad={npair*1.45p} ps={npair*10.58u} pd={npair*10.58u}
xqn    outn inp st st sg13_lv_pmos w={npair*5u} l=0.5u ng={npair} as={npair*1.45p} ad={npair*1.45p} ps={npair*10.58u} pd={npair*10.58u}
* Holds the pair's source and well at vcm when off, so the pair loads the
* resonator the same way in every biquad and no junction is forward biased.
xclamp st  onb vcm vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ minimum, carries no current

.ends ota_osc
