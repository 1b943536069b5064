* ==============================================================================
* bias.sp : constant-gm bias, trim DAC and VCM reference
* ==============================================================================

.subckt bias vdd vss en trim0 trim1 trim2 trim3 trim4 vbp vbpc vbn vbnc vcm vlead
+ r=1.0435

* DAC finger counts, each bit rounded to a whole finger
.param step0 = {pow(r,1)-1}
.param step1 = {pow(r,2)-1}
.param step2 = {pow(r,4)-1}
.param step3 = {pow(r,8)-1}
.param step4 = {pow(r,16)-1}
.param n1e   = {floor(41*step4+0.5)}
.param n2de  = {floor(32*step3+0.5)}
.param n2oe  = {floor(27*step2+0.5)}
.param n3de  = {floor(90*step1+0.5)}
.param n3oe  = {floor(92*step0+0.5)}

* ------------------------------------------------------------------------------
* Enable and trim buffers
* ------------------------------------------------------------------------------

xenp   enb   en    vdd vdd sg13_lv_pmos w=1u    l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xenn   enb   en    vss vss sg13_lv_nmos w=0.5u  l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xenbp  enbuf enb   vdd vdd sg13_lv_pmos w=1u    l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xenbn  enbuf enb   vss vss sg13_lv_nmos w=0.5u  l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

xt0ap  t0b   trim0 vdd vdd sg13_lv_pmos w=1u    l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xt0an  t0b   trim0 vss vss sg13_lv_nmos w=0.5u  l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xt0bp  t0    t0b   vdd vdd sg13_lv_pmos w=1u    l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xt0bn  t0    t0b   vss vss sg13_lv_nmos w=0.5u  l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xt1ap  t1b   trim1 vdd vdd sg13_lv_pmos w=1u    l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xt1an  t1b   trim1 vss vss sg13_lv_nmos w=0.5u  l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xt2ap  t2b   trim2 vdd vdd sg13_lv_pmos w=1u    l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xt2an  t2b   trim2 vss vss sg13_lv_nmos w=0.5u  l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xt3ap  t3b   trim3 vdd vdd sg13_lv_pmos w=1u    l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xt3an  t3b   trim3 vss vss sg13_lv_nmos w=0.5u  l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xt3bp  t3    t3b   vdd vdd sg13_lv_pmos w=1u    l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xt3bn  t3    t3b   vss vss sg13_lv_nmos w=0.5u  l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xt4ap  t4b   trim4 vdd vdd sg13_lv_pmos w=1u    l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xt4an  t4b   trim4 vss vss sg13_lv_nmos w=0.5u  l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xt4bp  t4    t4b   vdd vdd sg13_lv_pmos w=1u    l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xt4bn  t4    t4b   vss vss sg13_lv_nmos w=0.5u  l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ------------------------------------------------------------------------------
* Constant-gm core
* ------------------------------------------------------------------------------

* reference branch
xref   refs  gp    vdd   vdd   sg13_lv_pmos w=4.7u  l=0.5u as=1.598p ad=1.598p ps=10.08u pd=10.08u  $ 0.92 uA/um, gm/ID 15, as the OTA inputs
xrefc  gp    pcas  refs  vdd   sg13_lv_pmos w=4.7u  l=0.5u as=1.598p ad=1.598p ps=10.08u pd=10.08u  $ same density, keeps xref near the xbig drop
xmirc  gp    ncas  mirs  vss   sg13_lv_nmos w=8u    l=0.5u as=2.72p  ad=2.72p  ps=16.68u pd=16.68u  $ cascode, supply rejection
xmir   mirs  gn    vss   vss   sg13_lv_nmos w=40u l=12u ng=40 as=7.75p ad=7.75p ps=56.5u pd=56.5u  $ DAC finger, 1u x 12u

* resistor branch, 14 head-compensated segments
xseg1  vdd   rn1   vss   rppd w=0.5u l=1.5u
xseg2  rn1   rn2   vss   rppd w=0.5u l=1.5u
xseg3  rn2   rn3   vss   rppd w=0.5u l=1.5u
xseg4  rn3   rn4   vss   rppd w=0.5u l=1.5u
xseg5  rn4   rn5   vss   rppd w=0.5u l=1.5u
xseg6  rn5   rn6   vss   rppd w=0.5u l=1.5u
xseg7  rn6   rn7   vss   rppd w=0.5u l=1.5u
xseg8  rn7   rn8   vss   rppd w=0.5u l=1.5u
xseg9  rn8   rn9   vss   rppd w=0.5u l=1.5u
xseg10 rn9   rn10  vss   rppd w=0.5u l=1.5u
xseg11 rn10  rn11  vss   rppd w=0.5u l=1.5u
xseg12 rn11  rn12  vss   rppd w=0.5u l=1.5u
xseg13 rn12  rn13  vss   rppd w=0.5u l=1.5u
xseg14 rn13  rdeg  vss   rppd w=0.5u l=1.5u
xbig   bigs  gp    rdeg  rdeg  sg13_lv_pmos w=18.8u l=0.5u as=6.392p ad=6.392p ps=38.28u pd=38.28u  $ 4x xref, own well at its source
xbigc  gn    pcas  bigs  vdd   sg13_lv_pmos w=18.8u l=0.5u as=6.392p ad=6.392p ps=38.28u pd=38.28u  $ cascode, supply rejection
xdioc  gn    ncas  dios  vss   sg13_lv_nmos w=8u    l=0.5u as=2.72p  ad=2.72p  ps=16.68u pd=16.68u  $ matches xmirc
xdio   dios  gn    vss   vss   sg13_lv_nmos w=40u l=12u ng=40 as=7.75p ad=7.75p ps=56.5u pd=56.5u  $ matches xmir

* cascode gates, 0.2 V above the core devices
xpcsm  pcas  gn    vss   vss   sg13_lv_nmos w=8u    l=4u   as=2.72p  ad=2.72p  ps=16.68u pd=16.68u  $ core current
xpcsd  pcas  pcas  vdd   vdd   sg13_lv_pmos w=1u    l=2u   as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ strong inversion, Vsg + 0.2 V
xncsm  ncas  gp    vdd   vdd   sg13_lv_pmos w=4.7u  l=0.5u as=1.598p ad=1.598p ps=10.08u pd=10.08u  $ core current
xncsd  ncas  ncas  vss   vss   sg13_lv_nmos w=1u    l=2u   as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ strong inversion, Vgs + 0.2 V

* start-up, held while the core mirror is dry
xsupu  kick  enb   vdd   vdd   sg13_lv_pmos w=0.5u  l=20u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u   $ weak pull-up, well below the sense current
xsuse  kick  gn    vss   vss   sg13_lv_nmos w=8u    l=4u   as=2.72p  ad=2.72p  ps=16.68u pd=16.68u  $ core-current sense
xsuki  gp    kick  gn    vss   sg13_lv_nmos w=4u    l=0.13u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u   $ wide, gn carries about 15 pF of DAC gates
xsukc  pcas  kick  gn    vss   sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ opens the PMOS cascodes, their gate line is dry too

* power-down
xoffgp gp    enbuf vdd   vdd   sg13_lv_pmos w=1u    l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoffpc pcas  enbuf vdd   vdd   sg13_lv_pmos w=1u    l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoffgn gn    enb   vss   vss   sg13_lv_nmos w=1u    l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoffnc ncas  enb   vss   vss   sg13_lv_nmos w=1u    l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoffki kick  enb   vss   vss   sg13_lv_nmos w=1u    l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* Trim DAC, three cascoded mirrors with one switched bit on each side
* ------------------------------------------------------------------------------

* stage 1, NMOS out, trim4 adds r^16
xs1m   s1x   gn    vss   vss   sg13_lv_nmos w=41u l=12u ng=41 as=7.94p ad=7.94p ps=57.88u pd=57.88u  $ whole fingers give exact ratios
xs1e   s1e   gn    vss   vss   sg13_lv_nmos w={n1e*1u} l=12u ng={n1e} as={1u*(0.34u+(n1e-1)/2*0.38u)} ad={1u*(0.34u+(n1e-1)/2*0.38u)}
+ ps={2*(1u*((n1e-1)/2+1)+0.34u+(n1e-1)/2*0.38u)} pd={2*(1u*((n1e-1)/2+1)+0.34u+(n1e-1)/2*0.38u)}
xs1s   s1x   t4    s1e   vss   sg13_lv_nmos w=4u    l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ few mV drop
xs1c   dacp  ncas  s1x   vss   sg13_lv_nmos w=16u   l=0.5u  as=5.44p ad=5.44p ps=32.68u pd=32.68u  $ weak inversion, low Vgs

* stage 2 input, PMOS diode, trim3 removes 1/r^8
xs2d   s2x   dacp  vdd   vdd   sg13_lv_pmos w=64u l=12u ng=32 as=12.46p ad=12.46p ps=78.46u pd=78.46u  $ 2u x 12u fingers
xs2de  s2e   dacp  vdd   vdd   sg13_lv_pmos w={n2de*2u} l=12u ng={n2de} as={2u*(0.34u+(n2de-1)/2*0.38u)} ad={2u*(0.34u+(n2de-1)/2*0.38u)}
+ ps={2*(2u*((n2de-1)/2+1)+0.34u+(n2de-1)/2*0.38u)} pd={2*(2u*((n2de-1)/2+1)+0.34u+(n2de-1)/2*0.38u)}
xs2ds  s2x   t3    s2e   vdd   sg13_lv_pmos w=4u    l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ on for trim3 low
xs2dc  dacp  pcas  s2x   vdd   sg13_lv_pmos w=32u   l=0.5u  as=10.88p ad=10.88p ps=64.68u pd=64.68u

* stage 2 output, trim2 adds r^4
xs2o   s2y   dacp  vdd   vdd   sg13_lv_pmos w=54u l=12u ng=27 as=10.56p ad=10.56p ps=66.56u pd=66.56u
xs2oe  s2f   dacp  vdd   vdd   sg13_lv_pmos w={n2oe*2u} l=12u ng={n2oe} as={2u*(0.34u+(n2oe-1)/2*0.38u)} ad={2u*(0.34u+(n2oe-1)/2*0.38u)}
+ ps={2*(2u*((n2oe-1)/2+1)+0.34u+(n2oe-1)/2*0.38u)} pd={2*(2u*((n2oe-1)/2+1)+0.34u+(n2oe-1)/2*0.38u)}
xs2os  s2y   t2b   s2f   vdd   sg13_lv_pmos w=4u    l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs2oc  dacn  pcas  s2y   vdd   sg13_lv_pmos w=32u   l=0.5u  as=10.88p ad=10.88p ps=64.68u pd=64.68u

* stage 3 input, NMOS diode, trim1 removes 1/r^2
xs3d   s3x   dacn  vss   vss   sg13_lv_nmos w=90u l=12u ng=90 as=17.25p ad=17.25p ps=125.5u pd=125.5u
xs3de  s3e   dacn  vss   vss   sg13_lv_nmos w={n3de*1u} l=12u ng={n3de} as={1u*(0.34u+(n3de-1)/2*0.38u)} ad={1u*(0.34u+(n3de-1)/2*0.38u)}
+ ps={2*(1u*((n3de-1)/2+1)+0.34u+(n3de-1)/2*0.38u)} pd={2*(1u*((n3de-1)/2+1)+0.34u+(n3de-1)/2*0.38u)}
xs3ds  s3x   t1b   s3e   vss   sg13_lv_nmos w=4u    l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ on for trim1 low
xs3dc  dacn  ncas  s3x   vss   sg13_lv_nmos w=32u   l=0.5u  as=10.88p ad=10.88p ps=64.68u pd=64.68u

* stage 3 outputs to the vbp and vbpc diodes, trim0 adds r
xs3a   s3a   dacn  vss   vss   sg13_lv_nmos w=92u l=12u ng=92 as=17.63p ad=17.63p ps=128.3u pd=128.3u
xs3ae  s3ae  dacn  vss   vss   sg13_lv_nmos w={n3oe*1u} l=12u ng={n3oe} as={1u*(0.34u+(n3oe-1)/2*0.38u)} ad={1u*(0.34u+(n3oe-1)/2*0.38u)}
+ ps={2*(1u*((n3oe-1)/2+1)+0.34u+(n3oe-1)/2*0.38u)} pd={2*(1u*((n3oe-1)/2+1)+0.34u+(n3oe-1)/2*0.38u)}
xs3as  s3a   t0    s3ae  vss   sg13_lv_nmos w=2u    l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs3ac  vbp   ncas  s3a   vss   sg13_lv_nmos w=32u   l=0.5u  as=10.88p ad=10.88p ps=64.68u pd=64.68u
xs3b   s3b   dacn  vss   vss   sg13_lv_nmos w=92u l=12u ng=92 as=17.63p ad=17.63p ps=128.3u pd=128.3u
xs3be  s3be  dacn  vss   vss   sg13_lv_nmos w={n3oe*1u} l=12u ng={n3oe} as={1u*(0.34u+(n3oe-1)/2*0.38u)} ad={1u*(0.34u+(n3oe-1)/2*0.38u)}
+ ps={2*(1u*((n3oe-1)/2+1)+0.34u+(n3oe-1)/2*0.38u)} pd={2*(1u*((n3oe-1)/2+1)+0.34u+(n3oe-1)/2*0.38u)}
xs3bs  s3b   t0    s3be  vss   sg13_lv_nmos w=2u    l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs3bc  vbpc  ncas  s3b   vss   sg13_lv_nmos w=32u   l=0.5u  as=10.88p ad=10.88p ps=64.68u pd=64.68u

xoffdp dacp  enbuf vdd   vdd   sg13_lv_pmos w=1u    l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoffdn dacn  enb   vss   vss   sg13_lv_nmos w=1u    l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* Output lines
* ------------------------------------------------------------------------------

* vbp, cascoded diode of the OTA PMOS unit
xpu    pus   vbp   vdd   vdd   sg13_lv_pmos w=10u   l=1u    as=3.4p  ad=3.4p  ps=20.68u pd=20.68u  $ OTA unit
xpuc   vbp   vbpc  pus   vdd   sg13_lv_pmos w=10u   l=0.5u  as=3.4p  ad=3.4p  ps=20.68u pd=20.68u  $ OTA cascode unit
xpcd   vbpc  vbpc  vdd   vdd   sg13_lv_pmos w=2u    l=2u    as=0.68p ad=0.68p ps=4.68u  pd=4.68u   $ stronger inversion than xpuc by about 0.18 V

* vbn, cascoded diode of the OTA NMOS unit
xnsp   nsps  vbp   vdd   vdd   sg13_lv_pmos w=10u   l=1u    as=3.4p  ad=3.4p  ps=20.68u pd=20.68u  $ copy of I_u
xnspc  vbn   vbpc  nsps  vdd   sg13_lv_pmos w=10u   l=0.5u  as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
xnuc   vbn   vbnc  nus   vss   sg13_lv_nmos w=5u    l=1u    as=1.5p  ad=1.5p  ps=10.6u  pd=10.6u   $ OTA cascode unit
xnu    nus   vbn   vss   vss   sg13_lv_nmos w=3.5u  l=2u    as=1.05p ad=1.05p ps=7.6u   pd=7.6u    $ OTA sink unit, as long as the sinks

* vbnc
xncp   ncps  vbp   vdd   vdd   sg13_lv_pmos w=10u   l=1u    as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
xncpc  vbnc  vbpc  ncps  vdd   sg13_lv_pmos w=10u   l=0.5u  as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
* self-biased (Sooch) pair: xncb runs near the edge of triode, so the OTA
* folding nodes sit at 0.15 to 0.23 V from code 0 to 31 instead of rising
* with the square root of the current
xncd   vbnc  vbnc  ncx   vss   sg13_lv_nmos w=5u    l=1u    as=1.5p  ad=1.5p  ps=10.6u  pd=10.6u   $ OTA cascode unit
xncb   ncx   vbnc  vss   vss   sg13_lv_nmos w=1u    l=2u    as=0.3p  ad=0.3p  ps=2.6u   pd=2.6u    $ sink unit over 3.5, in triode

* vlead, lead diode on a local copy of vcm
xlsp   lsps  vbp   vdd   vdd   sg13_lv_pmos w=10u   l=1u    as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
xlspc  vlead vbpc  lsps  vdd   sg13_lv_pmos w=10u   l=0.5u  as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
xlead  vlead vlead lsrc  vss   sg13_lv_nmos w=2u    l=0.5u  as=0.68p ad=0.68p ps=4.68u  pd=4.68u   $ replica of the lead element

* lsrc servo: the sink takes exactly I_u when lsrc equals vcm
xltail ltail vbp   vdd   vdd   sg13_lv_pmos w=10u   l=1u    as=3.4p  ad=3.4p  ps=20.68u pd=20.68u  $ no cascode, too little headroom at 1.08 V
xlina  lda   lsrc  ltail ltail sg13_lv_pmos w=20u   l=0.5u  as=6.8p  ad=6.8p  ps=40.68u pd=40.68u  $ weak inversion, low Vsg
xlinb  ldb   vcm   ltail ltail sg13_lv_pmos w=20u   l=0.5u  as=6.8p  ad=6.8p  ps=40.68u pd=40.68u
xlloa  lda   lda   vss   vss   sg13_lv_nmos w=2u    l=2u    as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xllob  ldb   ldb   vss   vss   sg13_lv_nmos w=2u    l=2u    as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xlsink lsrc  ldb   vss   vss   sg13_lv_nmos w=4u    l=2u    as=1.36p ad=1.36p ps=8.68u  pd=8.68u   $ 2x xllob, I_u at balance

* power-down
xoffbp vbp   enbuf vdd   vdd   sg13_lv_pmos w=2u    l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xoffbc vbpc  enbuf vdd   vdd   sg13_lv_pmos w=2u    l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xoffbn vbn   enb   vss   vss   sg13_lv_nmos w=2u    l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xoffnn vbnc  enb   vss   vss   sg13_lv_nmos w=2u    l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xoffld vlead enb   vss   vss   sg13_lv_nmos w=2u    l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xofflb ldb   enb   vss   vss   sg13_lv_nmos w=1u    l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* VCM divider
* ------------------------------------------------------------------------------

xvcms  vtop  enb   vdd   vdd   sg13_lv_pmos w=4u    l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ 1 mV drop at 4 uA
xvcm1  vtop  vmid  vss   rppd w=0.5u l=194u
xvcm2  vmid  vcm   vss   rppd w=0.5u l=194u
xvcm3  vcm   vss   vss   rppd w=0.5u l=194u
xvcmo  vcm   enb   vss   vss   sg13_lv_nmos w=1u    l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends bias
