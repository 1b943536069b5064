* ==============================================================================
* servo.sp : Gm-R servo, replica of the integrator unit
* ==============================================================================
* Densities are at tt, 27 C and code 16 (I_ref = 4.4 uA, I_u = 4.8 uA); gm/ID
* figures come from the design/gmid.py tables at |VDS| = 0.2 V.

.include ota_int.sp

.subckt servo vdd vss en trim0 trim1 trim2 trim3 trim4 iref1 iref2 vbp vbpc vbn vref vcm

* ------------------------------------------------------------------------------
* Enable and trim buffers
* ------------------------------------------------------------------------------

xenp   enb    en     vdd    vdd  sg13_lv_pmos w=1u   l=0.13u        as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xenn   enb    en     vss    vss  sg13_lv_nmos w=0.5u l=0.13u        as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xebp   enbuf  enb    vdd    vdd  sg13_lv_pmos w=1u   l=0.13u        as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xebn   enbuf  enb    vss    vss  sg13_lv_nmos w=0.5u l=0.13u        as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

xt0p   b0n    trim0  vdd    vdd  sg13_lv_pmos w=1u   l=0.13u        as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xt0n   b0n    trim0  vss    vss  sg13_lv_nmos w=0.5u l=0.13u        as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xb0p   b0     b0n    vdd    vdd  sg13_lv_pmos w=1u   l=0.13u        as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xb0n   b0     b0n    vss    vss  sg13_lv_nmos w=0.5u l=0.13u        as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xt1p   b1n    trim1  vdd    vdd  sg13_lv_pmos w=1u   l=0.13u        as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xt1n   b1n    trim1  vss    vss  sg13_lv_nmos w=0.5u l=0.13u        as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xb1p   b1     b1n    vdd    vdd  sg13_lv_pmos w=1u   l=0.13u        as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xb1n   b1     b1n    vss    vss  sg13_lv_nmos w=0.5u l=0.13u        as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xt2p   b2n    trim2  vdd    vdd  sg13_lv_pmos w=1u   l=0.13u        as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xt2n   b2n    trim2  vss    vss  sg13_lv_nmos w=0.5u l=0.13u        as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xb2p   b2     b2n    vdd    vdd  sg13_lv_pmos w=1u   l=0.13u        as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xb2n   b2     b2n    vss    vss  sg13_lv_nmos w=0.5u l=0.13u        as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xt3p   b3n    trim3  vdd    vdd  sg13_lv_pmos w=1u   l=0.13u        as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xt3n   b3n    trim3  vss    vss  sg13_lv_nmos w=0.5u l=0.13u        as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xb3p   b3     b3n    vdd    vdd  sg13_lv_pmos w=1u   l=0.13u        as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xb3n   b3     b3n    vss    vss  sg13_lv_nmos w=0.5u l=0.13u        as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xt4p   b4n    trim4  vdd    vdd  sg13_lv_pmos w=1u   l=0.13u        as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xt4n   b4n    trim4  vss    vss  sg13_lv_nmos w=0.5u l=0.13u        as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xb4p   b4     b4n    vdd    vdd  sg13_lv_pmos w=1u   l=0.13u        as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xb4n   b4     b4n    vss    vss  sg13_lv_nmos w=0.5u l=0.13u        as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

* ------------------------------------------------------------------------------
* Reference mirrors
* ------------------------------------------------------------------------------

* PMOS cascode gate on iref1: the mirrors keep about I_ref x 56 kOhm of VSD
xrpc   vdd    pcr    vss  rppd w=0.5u l=109u
xpcg   iref1  iref1  pcr    vdd  sg13_lv_pmos w=20u  l=1u   ng=4    as=5.8p   ad=5.8p   ps=42.32u pd=42.32u  $ 0.22 uA/um, the cascodes' density

* master, iref2 into the first DAC diode
xm     md     iref2  vdd    vdd  sg13_lv_pmos w=40u  l=12u  ng=40   as=11.6p  ad=11.6p  ps=103.2u pd=103.2u  $ DAC finger 1u x 12u, gm/ID 10
xmc    iref2  iref1  md     vdd  sg13_lv_pmos w=40u  l=1u   ng=40   as=11.6p  ad=11.6p  ps=103.2u pd=103.2u

* NMOS cascode gate for the error amplifier
xgn    gnd1   iref2  vdd    vdd  sg13_lv_pmos w=40u  l=12u  ng=40   as=11.6p  ad=11.6p  ps=103.2u pd=103.2u
xgnc   vncas  iref1  gnd1   vdd  sg13_lv_pmos w=40u  l=1u   ng=40   as=11.6p  ad=11.6p  ps=103.2u pd=103.2u
xncg   vncas  vncas  ncr    vss  sg13_lv_nmos w=20u  l=1u   ng=4    as=5.8p   ad=5.8p   ps=42.32u pd=42.32u  $ 0.22 uA/um, the cascodes' density
xrnc   ncr    vss    vss  rppd w=0.5u l=87u

* NMOS master, self-cascoded: the NMOS fingers sit in weak inversion, too
* low in VGS for a wide-swing input cascode, which then drifts with temperature
xgm    gmd1   iref2  vdd    vdd  sg13_lv_pmos w=40u  l=12u  ng=40   as=11.6p  ad=11.6p  ps=103.2u pd=103.2u
xgmc   nref   iref1  gmd1   vdd  sg13_lv_pmos w=40u  l=1u   ng=40   as=11.6p  ad=11.6p  ps=103.2u pd=103.2u
xnm    nmd    nmd    vss    vss  sg13_lv_nmos w=40u  l=12u  ng=40   as=11.6p  ad=11.6p  ps=103.2u pd=103.2u  $ DAC finger 1u x 12u, gm/ID 17
xnmc   nref   nref   nmd    vss  sg13_lv_nmos w=40u  l=1u   ng=40   as=11.6p  ad=11.6p  ps=103.2u pd=103.2u

* ------------------------------------------------------------------------------
* Reference resistor
* ------------------------------------------------------------------------------

* I_ref in at inp_r and out at inn_r, centre on vcm, so V_in = I_ref R_ref
* (55 mV at tt) sits symmetrically about the integrators' common mode; the
* difference of the two copies flows into vcm
xrp    rpd    iref2  vdd    vdd  sg13_lv_pmos w=40u  l=12u  ng=40   as=11.6p  ad=11.6p  ps=103.2u pd=103.2u
xrpc2  inp_r  iref1  rpd    vdd  sg13_lv_pmos w=40u  l=1u   ng=40   as=11.6p  ad=11.6p  ps=103.2u pd=103.2u

xref1  inp_r  rr1    vss  rppd w=0.5u l=1.5u
xref2  rr1    rr2    vss  rppd w=0.5u l=1.5u
xref3  rr2    rr3    vss  rppd w=0.5u l=1.5u
xref4  rr3    rr4    vss  rppd w=0.5u l=1.5u
xref5  rr4    rr5    vss  rppd w=0.5u l=1.5u
xref6  rr5    rr6    vss  rppd w=0.5u l=1.5u
xref7  rr6    vcm    vss  rppd w=0.5u l=1.5u
xref8  vcm    rr8    vss  rppd w=0.5u l=1.5u
xref9  rr8    rr9    vss  rppd w=0.5u l=1.5u
xref10 rr9    rr10   vss  rppd w=0.5u l=1.5u
xref11 rr10   rr11   vss  rppd w=0.5u l=1.5u
xref12 rr11   rr12   vss  rppd w=0.5u l=1.5u
xref13 rr12   rr13   vss  rppd w=0.5u l=1.5u
xref14 rr13   inn_r  vss  rppd w=0.5u l=1.5u

xrn    rnd    nmd    vss    vss  sg13_lv_nmos w=40u  l=12u  ng=40   as=11.6p  ad=11.6p  ps=103.2u pd=103.2u
xrnc2  inn_r  nref   rnd    vss  sg13_lv_nmos w=40u  l=1u   ng=40   as=11.6p  ad=11.6p  ps=103.2u pd=103.2u

* ------------------------------------------------------------------------------
* Code DAC
* ------------------------------------------------------------------------------
* Five cascaded mirrors of whole 1u x 12u fingers, each multiplying by its
* ratio when its bit is set: 51/40 (trim4), 67/65 (trim1), 35/31 (trim3),
* 66/65 (trim0) and 17/16 (trim2), so N steps by r = 1.0153 per code. The
* step fingers are switched at their cascode gate, which carries no current.
* The output stage multiplies by 11 and injects N I_ref into the replica.

* 51/40, trim4
xo1a   o1a    iref2  vdd    vdd  sg13_lv_pmos w=40u  l=12u  ng=40   as=11.6p  ad=11.6p  ps=103.2u pd=103.2u
xo1ac  g2     iref1  o1a    vdd  sg13_lv_pmos w=40u  l=1u   ng=40   as=11.6p  ad=11.6p  ps=103.2u pd=103.2u
xo1d   o1d    iref2  vdd    vdd  sg13_lv_pmos w=11u  l=12u  ng=11   as=3.19p  ad=3.19p  ps=28.38u pd=28.38u
xo1dc  g2     s1     o1d    vdd  sg13_lv_pmos w=11u  l=1u   ng=11   as=3.19p  ad=3.19p  ps=28.38u pd=28.38u
xs1n   s1     b4     iref1  vss  sg13_lv_nmos w=1u   l=0.13u        as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xs1p   s1     b4n    iref1  vdd  sg13_lv_pmos w=1u   l=0.13u        as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xs1o   s1     b4     vdd    vdd  sg13_lv_pmos w=1u   l=0.13u        as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* 67/65, trim1
xd2    d2m    d2m    vss    vss  sg13_lv_nmos w=65u  l=12u  ng=65   as=18.85p ad=18.85p ps=167.7u pd=167.7u  $ gm/ID 17
xd2c   g2     g2     d2m    vss  sg13_lv_nmos w=65u  l=1u   ng=65   as=18.85p ad=18.85p ps=167.7u pd=167.7u
xo2a   o2a    d2m    vss    vss  sg13_lv_nmos w=65u  l=12u  ng=65   as=18.85p ad=18.85p ps=167.7u pd=167.7u
xo2ac  g3     g2     o2a    vss  sg13_lv_nmos w=65u  l=1u   ng=65   as=18.85p ad=18.85p ps=167.7u pd=167.7u
xo2d   o2d    d2m    vss    vss  sg13_lv_nmos w=2u   l=12u  ng=2    as=0.58p  ad=0.58p  ps=5.16u  pd=5.16u
xo2dc  g3     s2     o2d    vss  sg13_lv_nmos w=2u   l=1u   ng=2    as=0.58p  ad=0.58p  ps=5.16u  pd=5.16u
xs2n   s2     b1     g2     vss  sg13_lv_nmos w=1u   l=0.13u        as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xs2p   s2     b1n    g2     vdd  sg13_lv_pmos w=1u   l=0.13u        as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xs2o   s2     b1n    vss    vss  sg13_lv_nmos w=1u   l=0.13u        as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* 35/31, trim3
xd3    d3m    g3     vdd    vdd  sg13_lv_pmos w=31u  l=12u  ng=31   as=8.99p  ad=8.99p  ps=79.98u pd=79.98u
xd3c   g3     iref1  d3m    vdd  sg13_lv_pmos w=31u  l=1u   ng=31   as=8.99p  ad=8.99p  ps=79.98u pd=79.98u
xo3a   o3a    g3     vdd    vdd  sg13_lv_pmos w=31u  l=12u  ng=31   as=8.99p  ad=8.99p  ps=79.98u pd=79.98u
xo3ac  g4     iref1  o3a    vdd  sg13_lv_pmos w=31u  l=1u   ng=31   as=8.99p  ad=8.99p  ps=79.98u pd=79.98u
xo3d   o3d    g3     vdd    vdd  sg13_lv_pmos w=4u   l=12u  ng=4    as=1.16p  ad=1.16p  ps=10.32u pd=10.32u
xo3dc  g4     s3     o3d    vdd  sg13_lv_pmos w=4u   l=1u   ng=4    as=1.16p  ad=1.16p  ps=10.32u pd=10.32u
xs3n   s3     b3     iref1  vss  sg13_lv_nmos w=1u   l=0.13u        as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xs3p   s3     b3n    iref1  vdd  sg13_lv_pmos w=1u   l=0.13u        as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xs3o   s3     b3     vdd    vdd  sg13_lv_pmos w=1u   l=0.13u        as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* 66/65, trim0
xd4    d4m    d4m    vss    vss  sg13_lv_nmos w=65u  l=12u  ng=65   as=18.85p ad=18.85p ps=167.7u pd=167.7u
xd4c   g4     g4     d4m    vss  sg13_lv_nmos w=65u  l=1u   ng=65   as=18.85p ad=18.85p ps=167.7u pd=167.7u
xo4a   o4a    d4m    vss    vss  sg13_lv_nmos w=65u  l=12u  ng=65   as=18.85p ad=18.85p ps=167.7u pd=167.7u
xo4ac  g5     g4     o4a    vss  sg13_lv_nmos w=65u  l=1u   ng=65   as=18.85p ad=18.85p ps=167.7u pd=167.7u
xo4d   o4d    d4m    vss    vss  sg13_lv_nmos w=1u   l=12u          as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xo4dc  g5     s4     o4d    vss  sg13_lv_nmos w=1u   l=1u           as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xs4n   s4     b0     g4     vss  sg13_lv_nmos w=1u   l=0.13u        as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xs4p   s4     b0n    g4     vdd  sg13_lv_pmos w=1u   l=0.13u        as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xs4o   s4     b0n    vss    vss  sg13_lv_nmos w=1u   l=0.13u        as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* 17/16, trim2
xd5    d5m    g5     vdd    vdd  sg13_lv_pmos w=16u  l=12u  ng=16   as=4.64p  ad=4.64p  ps=41.28u pd=41.28u
xd5c   g5     iref1  d5m    vdd  sg13_lv_pmos w=16u  l=1u   ng=16   as=4.64p  ad=4.64p  ps=41.28u pd=41.28u
xo5a   o5a    g5     vdd    vdd  sg13_lv_pmos w=16u  l=12u  ng=16   as=4.64p  ad=4.64p  ps=41.28u pd=41.28u
xo5ac  gf     iref1  o5a    vdd  sg13_lv_pmos w=16u  l=1u   ng=16   as=4.64p  ad=4.64p  ps=41.28u pd=41.28u
xo5d   o5d    g5     vdd    vdd  sg13_lv_pmos w=1u   l=12u          as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xo5dc  gf     s5     o5d    vdd  sg13_lv_pmos w=1u   l=1u           as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xs5n   s5     b2     iref1  vss  sg13_lv_nmos w=1u   l=0.13u        as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xs5p   s5     b2n    iref1  vdd  sg13_lv_pmos w=1u   l=0.13u        as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xs5o   s5     b2     vdd    vdd  sg13_lv_pmos w=1u   l=0.13u        as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* output stage, 22/2: sinks N I_ref from outp_r and sources it into outn_r
xdf    dfm    dfm    vss    vss  sg13_lv_nmos w=10u  l=2u   ng=2    as=2.9p   ad=2.9p   ps=21.16u pd=21.16u  $ 0.5 uA/um, gm/ID 17
xdfc   gf     gf     dfm    vss  sg13_lv_nmos w=10u  l=1u   ng=2    as=2.9p   ad=2.9p   ps=21.16u pd=21.16u
xfn    fnm    dfm    vss    vss  sg13_lv_nmos w=110u l=2u   ng=22   as=31.9p  ad=31.9p  ps=232.8u pd=232.8u
xfnc   outp_r gf     fnm    vss  sg13_lv_nmos w=110u l=1u   ng=22   as=31.9p  ad=31.9p  ps=232.8u pd=232.8u
xfx    fxm    dfm    vss    vss  sg13_lv_nmos w=10u  l=2u   ng=2    as=2.9p   ad=2.9p   ps=21.16u pd=21.16u
xfxc   gpf    gf     fxm    vss  sg13_lv_nmos w=10u  l=1u   ng=2    as=2.9p   ad=2.9p   ps=21.16u pd=21.16u
xdp    dpm    gpf    vdd    vdd  sg13_lv_pmos w=10u  l=2u   ng=2    as=2.9p   ad=2.9p   ps=21.16u pd=21.16u
xdpc   gpf    iref1  dpm    vdd  sg13_lv_pmos w=10u  l=1u   ng=2    as=2.9p   ad=2.9p   ps=21.16u pd=21.16u
xfp    fpm    gpf    vdd    vdd  sg13_lv_pmos w=110u l=2u   ng=22   as=31.9p  ad=31.9p  ps=232.8u pd=232.8u
xfpc   outn_r iref1  fpm    vdd  sg13_lv_pmos w=110u l=1u   ng=22   as=31.9p  ad=31.9p  ps=232.8u pd=232.8u

* ------------------------------------------------------------------------------
* Start-up assists of the mirror lines
* ------------------------------------------------------------------------------
* Each heavy gate line gets a follower that drives it while a few of its own
* fingers carry less than a few fingers of the line that feeds it. The
* ratios let go at 55 to 80% of the final current, so every follower is off
* at the operating point and the mirrors' ratios are untouched. Without them
* the lines charge one after another from I_ref and the code current lags
* the reference current by about 3 us.

* nmd, 15 pF, lets go at 80%
xanp   san    iref2  vdd    vdd  sg13_lv_pmos w=4u   l=12u  ng=4    as=1.16p  ad=1.16p  ps=10.32u pd=10.32u
xann   san    nmd    vss    vss  sg13_lv_nmos w=5u   l=12u  ng=5    as=1.45p  ad=1.45p  ps=12.9u  pd=12.9u
xanf   vdd    san    nmd    vss  sg13_lv_nmos w=1u   l=1u           as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ follower, weak enough that the line cannot outrun its sense
xanx   san    enb    vss    vss  sg13_lv_nmos w=1u   l=0.13u        as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* d2m, 16 pF, 81% (trim4 low) or 64%
xa2p   sa2    iref2  vdd    vdd  sg13_lv_pmos w=1u   l=12u          as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xa2n   sa2    d2m    vss    vss  sg13_lv_nmos w=2u   l=12u  ng=2    as=0.58p  ad=0.58p  ps=5.16u  pd=5.16u
xa2f   vdd    sa2    d2m    vss  sg13_lv_nmos w=1u   l=1u           as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xa2x   sa2    enb    vss    vss  sg13_lv_nmos w=1u   l=0.13u        as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* g3, 8 pF, 70%
xa3p   sa3    g3     vdd    vdd  sg13_lv_pmos w=2u   l=12u  ng=2    as=0.58p  ad=0.58p  ps=5.16u  pd=5.16u
xa3n   sa3    d2m    vss    vss  sg13_lv_nmos w=3u   l=12u  ng=3    as=0.87p  ad=0.87p  ps=7.74u  pd=7.74u
xa3f   vss    sa3    g3     vdd  sg13_lv_pmos w=1u   l=0.5u         as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xa3x   sa3    enbuf  vdd    vdd  sg13_lv_pmos w=1u   l=0.13u        as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* d4m, 16 pF, 70%
xa4p   sa4    g3     vdd    vdd  sg13_lv_pmos w=1u   l=12u          as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xa4n   sa4    d4m    vss    vss  sg13_lv_nmos w=3u   l=12u  ng=3    as=0.87p  ad=0.87p  ps=7.74u  pd=7.74u
xa4f   vdd    sa4    d4m    vss  sg13_lv_nmos w=1u   l=1u           as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xa4x   sa4    enb    vss    vss  sg13_lv_nmos w=1u   l=0.13u        as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* g5, 4 pF, 74%
xa5p   sa5    g5     vdd    vdd  sg13_lv_pmos w=1u   l=12u          as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xa5n   sa5    d4m    vss    vss  sg13_lv_nmos w=3u   l=12u  ng=3    as=0.87p  ad=0.87p  ps=7.74u  pd=7.74u
xa5f   vss    sa5    g5     vdd  sg13_lv_pmos w=1u   l=0.5u         as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xa5x   sa5    enbuf  vdd    vdd  sg13_lv_pmos w=1u   l=0.13u        as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* dfm, 3 pF, 75%
xafp   saf    g5     vdd    vdd  sg13_lv_pmos w=6u   l=12u  ng=6    as=1.74p  ad=1.74p  ps=15.48u pd=15.48u
xafn   saf    dfm    vss    vss  sg13_lv_nmos w=5u   l=2u           as=1.45p  ad=1.45p  ps=10.58u pd=10.58u
xaff   vdd    saf    dfm    vss  sg13_lv_nmos w=1u   l=1u           as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xafx   saf    enb    vss    vss  sg13_lv_nmos w=1u   l=0.13u        as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* gpf, 3 pF, 50%
xagp   sag    gpf    vdd    vdd  sg13_lv_pmos w=10u  l=2u   ng=2    as=2.9p   ad=2.9p   ps=21.16u pd=21.16u
xagn   sag    dfm    vss    vss  sg13_lv_nmos w=5u   l=2u           as=1.45p  ad=1.45p  ps=10.58u pd=10.58u
xagf   vss    sag    gpf    vdd  sg13_lv_pmos w=1u   l=0.5u         as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xagx   sag    enbuf  vdd    vdd  sg13_lv_pmos w=1u   l=0.13u        as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* ------------------------------------------------------------------------------
* Replica
* ------------------------------------------------------------------------------
* Three units in parallel: 1.0 mV of offset sigma each, so 0.58 mV or 1.0% of
* V_in at 464 uA a unit. V_in = 55 mV is the low end of the range because the
* chord error (1.3% here) drifts with temperature.
xrep1  outp_r outn_r inp_r  inn_r  vdd vss vbp_r vbpc vbn vref vcm ota_int
xrep2  outp_r outn_r inp_r  inn_r  vdd vss vbp_r vbpc vbn vref vcm ota_int
xrep3  outp_r outn_r inp_r  inn_r  vdd vss vbp_r vbpc vbn vref vcm ota_int

* 20 kOhm across the outputs: it carries only the error current, and keeps
* the output pole well above the crossover
xrl    outp_r outn_r vss  rppd w=0.5u l=39u

* local tail line, two copies of the distribution diode at twice its current,
* which doubles the frequency of its pole (about 60 pF of replica gates)
xloc   vbp_r  vbp_r  vdd    vdd  sg13_lv_pmos w=160u l=1u   ng=32   as=46.4p  ad=46.4p  ps=338.6u pd=338.6u

* ------------------------------------------------------------------------------
* Error amplifier
* ------------------------------------------------------------------------------

* tails, I_ref each
xtn    tnm    nmd    vss    vss  sg13_lv_nmos w=40u  l=12u  ng=40   as=11.6p  ad=11.6p  ps=103.2u pd=103.2u
xtnc   ptl    nref   tnm    vss  sg13_lv_nmos w=40u  l=1u   ng=40   as=11.6p  ad=11.6p  ps=103.2u pd=103.2u
xtd    ptl    ptl    vdd    vdd  sg13_lv_pmos w=40u  l=1u   ng=8    as=11.6p  ad=11.6p  ps=84.64u pd=84.64u  $ 0.11 uA/um, weak inversion, VDSAT under 0.1 V
xeta   sa     ptl    vdd    vdd  sg13_lv_pmos w=40u  l=1u   ng=8    as=11.6p  ad=11.6p  ps=84.64u pd=84.64u
xetb   sb     ptl    vdd    vdd  sg13_lv_pmos w=40u  l=1u   ng=8    as=11.6p  ad=11.6p  ps=84.64u pd=84.64u

* pair, degenerated by 164 kOhm to about 11 uS, which sets the loop's
* crossover against the 10 pF integrator
xea    la     outn_r sa     sa   sg13_lv_pmos w=20u  l=1u   ng=4    as=5.8p   ad=5.8p   ps=42.32u pd=42.32u  $ 0.22 uA/um, gm/ID 19
xeb    lb     outp_r sb     sb   sg13_lv_pmos w=20u  l=1u   ng=4    as=5.8p   ad=5.8p   ps=42.32u pd=42.32u
xrs1   sa     rs1    vss  rppd w=0.5u l=40u
xrs2   rs1    rs2    vss  rppd w=0.5u l=40u
xrs3   rs2    rs3    vss  rppd w=0.5u l=40u
xrs4   rs3    rs4    vss  rppd w=0.5u l=40u
xrs5   rs4    rs5    vss  rppd w=0.5u l=40u
xrs6   rs5    rs6    vss  rppd w=0.5u l=40u
xrs7   rs6    rs7    vss  rppd w=0.5u l=40u
xrs8   rs7    sb     vss  rppd w=0.5u l=40u

* Symmetric loads and cascoded mirrors. The output range then does not depend
* on the replica's output level, which is at a rail while I_u = 0, so that
* state cannot hold the amplifier. The mirrors are short: at L = 12 um their
* poles sat near 1.2 MHz and took 30 degrees at a 700 kHz crossover.
xla    lam    la     vss    vss  sg13_lv_nmos w=2.5u l=3u           as=0.73p  ad=0.73p  ps=5.58u  pd=5.58u   $ gm/ID 10 as at 10u x 12u, la stays under the pair's drain limit
xlac   la     vncas  lam    vss  sg13_lv_nmos w=20u  l=1u   ng=4    as=5.8p   ad=5.8p   ps=42.32u pd=42.32u
xlb    lbm    lb     vss    vss  sg13_lv_nmos w=2.5u l=3u           as=0.73p  ad=0.73p  ps=5.58u  pd=5.58u
xlbc   lb     vncas  lbm    vss  sg13_lv_nmos w=20u  l=1u   ng=4    as=5.8p   ad=5.8p   ps=42.32u pd=42.32u
xoa    oam    la     vss    vss  sg13_lv_nmos w=2.5u l=3u           as=0.73p  ad=0.73p  ps=5.58u  pd=5.58u
xoac   vctl   vncas  oam    vss  sg13_lv_nmos w=20u  l=1u   ng=4    as=5.8p   ad=5.8p   ps=42.32u pd=42.32u
xob    obm    lb     vss    vss  sg13_lv_nmos w=2.5u l=3u           as=0.73p  ad=0.73p  ps=5.58u  pd=5.58u
xobc   pb     vncas  obm    vss  sg13_lv_nmos w=20u  l=1u   ng=4    as=5.8p   ad=5.8p   ps=42.32u pd=42.32u
xpb    pbm    pb     vdd    vdd  sg13_lv_pmos w=4u   l=3.2u         as=1.16p  ad=1.16p  ps=8.58u  pd=8.58u   $ gm/ID 7 as at 15u x 12u
xpbc   pb     iref1  pbm    vdd  sg13_lv_pmos w=20u  l=1u   ng=4    as=5.8p   ad=5.8p   ps=42.32u pd=42.32u
xpo    pom    pb     vdd    vdd  sg13_lv_pmos w=4u   l=3.2u         as=1.16p  ad=1.16p  ps=8.58u  pd=8.58u
xpoc   vctl   iref1  pom    vdd  sg13_lv_pmos w=20u  l=1u   ng=4    as=5.8p   ad=5.8p   ps=42.32u pd=42.32u

* integrator, the loop's dominant pole
xcc    vctl   vss    cap_cmim w=82u l=82u

* Clamp at 12 I_ref of sink current. While vbn and vbpc are still rising the
* replica cannot answer, and without it vctl winds up to the amplifier's top.
xcl    ncl    vctl   vss    vss  sg13_lv_nmos w=4u   l=4u           as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xclp   ncl    ptl    vdd    vdd  sg13_lv_pmos w=240u l=1u   ng=48   as=69.6p  ad=69.6p  ps=507.8u pd=507.8u
xclm   vss    ncl    vctl   vdd  sg13_lv_pmos w=4u   l=0.13u        as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u

* Start path. xacf drives vctl while one sink finger carries less than two
* fingers of the code current's output diode, so it lets go at
* I_u = N I_ref / 22, 35 to 80% of the final current over corners and codes,
* and the amplifier only finishes the last part with the replica running.
xacp   sct    gpf    vdd    vdd  sg13_lv_pmos w=10u  l=2u   ng=2    as=2.9p   ad=2.9p   ps=21.16u pd=21.16u  $ two xdp fingers
xacn   sct    vgn    vss    vss  sg13_lv_nmos w=4u   l=4u           as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u   $ one sink finger
xacf   vdd    sct    vctl   vss  sg13_lv_nmos w=1u   l=0.5u         as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ follower
xacx   sct    enb    vss    vss  sg13_lv_nmos w=1u   l=0.13u        as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* vbp carries 140 pF, which the sink alone takes 4 us to pull down at the
* start path's current. xabf drives it while three tail fingers carry less
* than a quarter-current copy of one sink finger, and lets go at 67%.
xabp   sbp    vbp    vdd    vdd  sg13_lv_pmos w=15u  l=1u   ng=3    as=4.35p  ad=4.35p  ps=31.74u pd=31.74u  $ three vbp fingers
xabn   sbp    vgn    vss    vss  sg13_lv_nmos w=4u   l=16u          as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u   $ sink finger, L x 4 for I_u / 2
xabf   vss    sbp    vbp    vdd  sg13_lv_pmos w=10u  l=0.5u ng=2    as=2.9p   ad=2.9p   ps=21.16u pd=21.16u  $ follower
xabx   sbp    enbuf  vdd    vdd  sg13_lv_pmos w=1u   l=0.13u        as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* Hold. Until vbn carries 2/3 of the current that vbp asks for, the replica
* cannot answer, so the amplifier's source side is switched off and vctl
* stays where the start path left it instead of winding up to the clamp.
* One ptl finger keeps the hold on while vbp and vbn are both still dead.
xahp   shd    vbp    vdd    vdd  sg13_lv_pmos w=10u  l=1u   ng=2    as=2.9p   ad=2.9p   ps=21.16u pd=21.16u  $ two vbp fingers
xahq   shd    ptl    vdd    vdd  sg13_lv_pmos w=5u   l=1u           as=1.45p  ad=1.45p  ps=10.58u pd=10.58u  $ one ptl finger, I_ref / 8
xahn   shd    vbn    vss    vss  sg13_lv_nmos w=20u  l=2u   ng=4    as=5.8p   ad=5.8p   ps=42.32u pd=42.32u  $ four sink fingers
xahip  nhd    shd    vdd    vdd  sg13_lv_pmos w=1u   l=0.13u        as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ minimum inverter
xahin  nhd    shd    vss    vss  sg13_lv_nmos w=0.5u l=0.13u        as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xahw   pb     nhd    vdd    vdd  sg13_lv_pmos w=1u   l=0.13u        as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ holds pb at vdd

* gate resistor, the loop's injection point in the servo bench
xrg    vctl   vgn    vss  rppd w=0.5u l=2u

* sinks, replica and distribution from the same 4u x 4u fingers; strong
* inversion (gm/ID about 7) keeps vgn between 0.34 and 0.62 V at every corner
* and code
xsr    vbp_r  vgn    vss    vss  sg13_lv_nmos w=16u  l=4u   ng=4    as=4.64p  ad=4.64p  ps=34.32u pd=34.32u
xsd    vbp    vgn    vss    vss  sg13_lv_nmos w=8u   l=4u   ng=2    as=2.32p  ad=2.32p  ps=17.16u pd=17.16u

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------

xoffc  vctl   enb    vss    vss  sg13_lv_nmos w=1u   l=0.13u        as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xoffg  vgn    enb    vss    vss  sg13_lv_nmos w=1u   l=0.13u        as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xoffr  vbp_r  enbuf  vdd    vdd  sg13_lv_pmos w=2u   l=0.13u        as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xoffm  iref2  enbuf  vdd    vdd  sg13_lv_pmos w=1u   l=0.13u        as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xoffp  iref1  enbuf  vdd    vdd  sg13_lv_pmos w=1u   l=0.13u        as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xoffn  vncas  enb    vss    vss  sg13_lv_nmos w=1u   l=0.13u        as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xoffq  nmd    enb    vss    vss  sg13_lv_nmos w=1u   l=0.13u        as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xoffd  dfm    enb    vss    vss  sg13_lv_nmos w=1u   l=0.13u        as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xoffe  gpf    enbuf  vdd    vdd  sg13_lv_pmos w=1u   l=0.13u        as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xofft  ptl    enbuf  vdd    vdd  sg13_lv_pmos w=1u   l=0.13u        as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xoffs  sa     enbuf  vdd    vdd  sg13_lv_pmos w=1u   l=0.13u        as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xoffb  pb     enbuf  vdd    vdd  sg13_lv_pmos w=1u   l=0.13u        as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* the code DAC's inner lines too: left floating, the ones on g4 hold up while
* g5 drains to vss, and the DAC restarts from a 30x overdrive
xoff2  d2m    enb    vss    vss  sg13_lv_nmos w=1u   l=0.13u        as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xoff3  g3     enbuf  vdd    vdd  sg13_lv_pmos w=1u   l=0.13u        as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xoff4  d4m    enb    vss    vss  sg13_lv_nmos w=1u   l=0.13u        as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xoff5  g5     enbuf  vdd    vdd  sg13_lv_pmos w=1u   l=0.13u        as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

.ends servo
