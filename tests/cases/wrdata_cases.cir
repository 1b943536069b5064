wrdata cases: RC lowpass and parallel RLC resonator
* ==============================================================================
* wrdata_cases.cir : ngspice wrdata inputs of test_measure.py
* ==============================================================================
* Run with ngspice -b wrdata_cases.cir in this folder.

* RC lowpass, corner 1/(2 pi R C) = 1.000 MHz
V1 in 0 dc 0 ac 1 sin(0 0.1 1meg)
R1 in out 1k
C1 out 0 159.155p

* Two loops closed at one node n, broken by Vbrk with Ibrk beside it for
* Middlebrook's double injection: T = (g1 + g2) Zs Zl / (Zs + Zl), with
* Zs = Rs || Cs on the driving side and Zl = Rl || Cl on the driven side
G1 drv 0 n 0 2m
G2 drv 0 n 0 1m
Rs drv 0 10k
Cs drv 0 10p
Rl n 0 100k
Cl n 0 10p
Vbrk drv n dc 0 ac 0
Ibrk 0 n dc 0 ac 0

* Parallel RLC, f0 = 2.000 MHz and Q = R sqrt(C/L) = 16
I1 0 tank dc 0 ac 1m
R2 tank 0 1273.24
L1 tank 0 6.33257u
C2 tank 0 1n

.control
set num_threads=1
ac dec 5 10k 10meg
wrdata rc_ac.txt v(out) v(in)
set wr_vecnames
wrdata rc_ac_names.txt v(out)
unset wr_vecnames
ac lin 301 1meg 4meg
wrdata rlc_ac.txt v(tank)
tran 20n 12u 0 20n
wrdata rc_tran.txt v(in) v(out)
alter @v1[acmag] = 0
alter @i1[acmag] = 0
alter @vbrk[acmag] = 1
ac dec 20 10k 1g
wrdata loop_v.txt v(drv) v(n)
alter @vbrk[acmag] = 0
alter @ibrk[acmag] = 1
ac dec 20 10k 1g
wrdata loop_i.txt vbrk#branch
.endc
.end
