wrdata cases: RC lowpass and parallel RLC resonator
* ==============================================================================
* wrdata_cases.cir : ngspice wrdata inputs of test_measure.py
* ==============================================================================
* Run with ngspice -b wrdata_cases.cir in this folder.

* RC lowpass, corner 1/(2 pi R C) = 1.000 MHz
V1 in 0 dc 0 ac 1 sin(0 0.1 1meg)
R1 in out 1k
C1 out 0 159.155p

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
.endc
.end
