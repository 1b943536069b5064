loop ports: two common-mode loops on one node, broken by RF ports
* ==============================================================================
* loop_ports.cir : ngspice SP input of the port loop-gain tests
* ==============================================================================
* Run with ngspice -b loop_ports.cir in this folder.

* Each loop j senses node n (Gaj into cj), drives a gate gj through a series
* port and takes mj v(gj) out of n; a shunt port injects into gj. With
* Yn = 1/Rn + s Cn and Zj = Rcj || (Ccj + Cgj), a loop alone gives
* Tj = aj mj Zj / Yn, and with the other loop closed T1 / (1 + T2).
Rn  n  0 100k
Cn  n  0 10p

Ga1 0  c1 n  0 1m
Rc1 c1 0  10k
Cc1 c1 0  1p
V1  c1 g1 dc 0 ac 0 portnum 1 z0 1
Cg1 g1 0  2p
V2  g1 0  dc 0 ac 0 portnum 2 z0 1e10
Gm1 n  0  g1 0 1m

Ga2 0  c2 n  0 0.5m
Rc2 c2 0  20k
Cc2 c2 0  0.5p
V3  c2 g2 dc 0 ac 0 portnum 3 z0 1
Cg2 g2 0  1p
V4  g2 0  dc 0 ac 0 portnum 4 z0 1e10
Gm2 n  0  g2 0 3m

.control
set num_threads=1
set numdgt=16
sp dec 10 1k 10g
wrdata loop_ports.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc
.end
