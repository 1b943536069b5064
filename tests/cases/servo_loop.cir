servo loop case: two transconductors closed through a gate resistor
* ==============================================================================
* servo_loop.cir : known loop for the servo bench's loop-gain lines
* ==============================================================================
* test_servo_loop.py puts the bench's injection sources and loop-gain lines
* in place of the two marker lines below and runs ngspice -b in a run folder.

.subckt twostage vss
* error amplifier, dominant pole at 1.59 kHz
g1     a      vss    vgn    vss    1m
r1     a      vss    100k
c1     a      vss    1n

* driver
g2     vss    vctl   a      vss    0.1m
r2     vctl   vss    30k
c2     vctl   vss    1p

* gate resistor into the gate capacitance
rg     vctl   vgn    1k
cg     vgn    vss    5p
.ends

xservo 0 twostage
* @sources

.control
set num_threads=1
* @loop
print pm
wrdata loop.txt loop
.endc
.end
