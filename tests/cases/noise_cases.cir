noise cases: thermal noise of an RC lowpass
* ==============================================================================
* noise_cases.cir : ngspice noise input of test_measure.py
* ==============================================================================
* Run with ngspice -b noise_cases.cir in this folder. It writes rc_noise.txt.

* RC lowpass, corner 1/(2 pi R C) = 1.000 MHz, at 27 C
V1 in 0 dc 0 ac 1
R1 in out 1k
C1 out 0 159.155p

.control
set num_threads=1
noise v(out) V1 dec 50 10k 100meg
setplot noise1
wrdata rc_noise.txt onoise_spectrum inoise_spectrum
.endc
.end
