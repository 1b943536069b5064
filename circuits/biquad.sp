* ==============================================================================
* biquad.sp : two-integrator-loop resonator, identical in all three places
* ==============================================================================
* bp is the resonator output. Every biquad carries the same loads (test
* damping, start capacitors), so the three f0 match. In biquad 1 osc_on turns
* the test damping on and kickp/kickn are driven; in biquads 2 and 3 they are
* tied to static levels.

.include ota_int.sp
.include ota_osc.sp

.subckt biquad bpp bpn lpp lpn osc_on kickp kickn vdd vss vbp vbpc vbn vbnc vref vcm kd=0.0760 kt=0.0637

* ------------------------------------------------------------------------------
* Integrators
* ------------------------------------------------------------------------------
* lp to bp inverting, bp to lp non-inverting: a lossless loop at f0 = Gm / 2 pi C
xia bpp bpn lpn lpp vdd vss vbp vbpc vbn vref vcm ota_int
xib lpp lpn bpp bpn vdd vss vbp vbpc vbn vref vcm ota_int

* ------------------------------------------------------------------------------
* Damping
* ------------------------------------------------------------------------------
* Q0 = 15.7 needs 1 / 15.7 = 0.0637 of net damping; each integrator lags by
* about 4.7 mrad at f0 (boosted DC gain included), so the damping OTA carries
* kd = 0.0760 (set on the ac bench for Q0 = 15.7 at tt)
xd bpp bpn bpn bpp vdd vdd vss vbp vbpc vbn vbnc vcm ota_gm k={kd}
* test damping with its amplitude loop, on in test mode only
xt bpp bpn bpp bpn osc_on vdd vss vbp vbpc vbn vbnc vcm ota_osc k={kt}

* ------------------------------------------------------------------------------
* Integrating capacitors
* ------------------------------------------------------------------------------
* 28.5 pF floating a resonator node pair: two arrays in antiparallel so
* each node sees the same plate; 4 units of 48.7 um x 48.7 um (3.56 pF) each,
* so that the node capacitance with the OTAs and wiring is about 30.3 pF
xcb1 bpp bpn cap_cmim w=48.7u l=48.7u
xcb2 bpp bpn cap_cmim w=48.7u l=48.7u
xcb3 bpp bpn cap_cmim w=48.7u l=48.7u
xcb4 bpp bpn cap_cmim w=48.7u l=48.7u
xcb5 bpn bpp cap_cmim w=48.7u l=48.7u
xcb6 bpn bpp cap_cmim w=48.7u l=48.7u
xcb7 bpn bpp cap_cmim w=48.7u l=48.7u
xcb8 bpn bpp cap_cmim w=48.7u l=48.7u
xcl1 lpp lpn cap_cmim w=48.7u l=48.7u
xcl2 lpp lpn cap_cmim w=48.7u l=48.7u
xcl3 lpp lpn cap_cmim w=48.7u l=48.7u
xcl4 lpp lpn cap_cmim w=48.7u l=48.7u
xcl5 lpn lpp cap_cmim w=48.7u l=48.7u
xcl6 lpn lpp cap_cmim w=48.7u l=48.7u
xcl7 lpn lpp cap_cmim w=48.7u l=48.7u
xcl8 lpn lpp cap_cmim w=48.7u l=48.7u

* ------------------------------------------------------------------------------
* Common-mode capacitors
* ------------------------------------------------------------------------------
* 2 pF from each resonator node to ground sets the common-mode crossover of
* the integrators' CMFB near 10 MHz (59 degrees at ff_cold); the floating
* arrays give no common-mode load
xgbp bpp vss cap_cmim w=36.5u l=36.5u
xgbn bpn vss cap_cmim w=36.5u l=36.5u
xglp lpp vss cap_cmim w=36.5u l=36.5u
xgln lpn vss cap_cmim w=36.5u l=36.5u

* ------------------------------------------------------------------------------
* Start capacitors
* ------------------------------------------------------------------------------
* 0.6 pF from each kick line into about 60 pF a side: a 24 mV differential step
xkp kickp bpp cap_cmim w=20u l=20u
xkn kickn bpn cap_cmim w=20u l=20u

.ends biquad
