* denflf power bench
* ==============================================================================
* power.sp : supply power in normal mode, nominal code
* ==============================================================================
.include $ROOT/circuits/denflf.sp

* ------------------------------------------------------------------------------
* Supply and pins
* ------------------------------------------------------------------------------
vdd vdd 0 {vdd}
ven enp 0 {vdd}
ren enp en 1k
vos osp 0 0
ros osp osc_en 1k
vck ckp 0 0
rck ckp clk_ref 50
* code 16, the middle of the trim range
vt4 t4p 0 {vdd}
rt4 t4p trim4 1k
rt3 trim3 0 1k
rt2 trim2 0 1k
rt1 trim1 0 1k
rt0 trim0 0 1k

* ------------------------------------------------------------------------------
* Mixer source and output load
* ------------------------------------------------------------------------------
vsp sp 0 0.40
vsn sn 0 0.40
rsp sp inp 1k
rsn sn inn 1k
cload outp outn 2p

xdut inp inn outp outn en osc_en clk_ref slice trim0 trim1 trim2 trim3 trim4 vdd 0 denflf

.control
set num_threads=1
* the operating point by a transient alone, as in the command benches
* (Newton's method and its stepping fail on the whole filter)
optran 0 0 0 100n 25u 2u
save i(vdd) vdd
tran 20n 10u
let pdd = -i(vdd)*v(vdd)*1000
meas tran supply_mw avg pdd from=5u to=10u
.endc
.end
