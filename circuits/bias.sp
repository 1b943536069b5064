* ==============================================================================
* bias.sp : reference current, VCM replica and bias distribution
* ==============================================================================
* The constant-gm core supplies I_ref alone (iref1, iref2 sink one copy each
* for the servo). The Gm-R servo sinks the unit current I_u from the vbp
* diode, and every other line of the transconductors is made from vbp here.

.subckt bias vdd vss en vbp vbpc vbn vbnc vref vcm iref1 iref2

* ------------------------------------------------------------------------------
* Enable buffers
* ------------------------------------------------------------------------------

xenp   enb   en    vdd vdd sg13_lv_pmos w=1u    l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xenn   enb   en    vss vss sg13_lv_nmos w=0.5u  l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xenbp  enbuf enb   vdd vdd sg13_lv_pmos w=1u    l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xenbn  enbuf enb   vss vss sg13_lv_nmos w=0.5u  l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ------------------------------------------------------------------------------
* Constant-gm core
* ------------------------------------------------------------------------------

* reference branch
xref   refs  gp    vdd   vdd   sg13_lv_pmos w=4.7u  l=0.5u as=1.598p ad=1.598p ps=10.08u pd=10.08u  $ 0.92 uA/um, gm/ID 15, as the OTA inputs
xrefc  gp    pcas  refs  vdd   sg13_lv_pmos w=4.7u  l=0.5u as=1.598p ad=1.598p ps=10.08u pd=10.08u  $ same density, keeps xref near the xbig drop
xmirc  gp    ncas  mirs  vss   sg13_lv_nmos w=8u    l=0.5u as=2.72p  ad=2.72p  ps=16.68u pd=16.68u  $ cascode, supply rejection
xmir   mirs  gn    vss   vss   sg13_lv_nmos w=10u l=6u  ng=10 as=2.9p  ad=2.9p  ps=25.8u pd=25.8u  $ 1u x 6u fingers: gn carries 4 pF, so the core settles in 0.6 us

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
xdio   dios  gn    vss   vss   sg13_lv_nmos w=10u l=6u  ng=10 as=2.9p  ad=2.9p  ps=25.8u pd=25.8u  $ matches xmir

* cascode gates, 0.2 V above the core devices
xpcsm  pcas  gn    vss   vss   sg13_lv_nmos w=4u    l=4u   as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u   $ 0.6 I_ref
xpcsd  pcas  pcas  vdd   vdd   sg13_lv_pmos w=1u    l=2u   as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ strong inversion, Vsg + 0.2 V
xncsm  ncas  gp    vdd   vdd   sg13_lv_pmos w=4.7u  l=0.5u as=1.598p ad=1.598p ps=10.08u pd=10.08u  $ core current
xncsd  ncas  ncas  vss   vss   sg13_lv_nmos w=1u    l=2u   as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ strong inversion, Vgs + 0.2 V

* start-up, held while the core mirror is dry
xsupu  kick  enb   vdd   vdd   sg13_lv_pmos w=0.5u  l=20u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u   $ weak pull-up, well below the sense current
xsuse  kick  gn    vss   vss   sg13_lv_nmos w=4u    l=4u   as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u   $ core-current sense, 0.6 I_ref
xsuki  gp    kick  gn    vss   sg13_lv_nmos w=4u    l=0.13u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u   $ wide, gn carries about 15 pF of DAC gates
xsukc  pcas  kick  gn    vss   sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ opens the PMOS cascodes, their gate line is dry too

* power-down
xoffgp gp    enbuf vdd   vdd   sg13_lv_pmos w=1u    l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoffpc pcas  enbuf vdd   vdd   sg13_lv_pmos w=1u    l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoffgn gn    enb   vss   vss   sg13_lv_nmos w=1u    l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoffnc ncas  enb   vss   vss   sg13_lv_nmos w=1u    l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoffki kick  enb   vss   vss   sg13_lv_nmos w=1u    l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* Reference outputs to the servo
* ------------------------------------------------------------------------------

xo1    o1s   gn    vss   vss   sg13_lv_nmos w=10u l=6u  ng=10 as=2.9p  ad=2.9p  ps=25.8u pd=25.8u  $ copy of xmir, I_ref
xo1c   iref1 ncas  o1s   vss   sg13_lv_nmos w=8u    l=0.5u as=2.72p  ad=2.72p  ps=16.68u pd=16.68u
xo2    o2s   gn    vss   vss   sg13_lv_nmos w=10u l=6u  ng=10 as=2.9p  ad=2.9p  ps=25.8u pd=25.8u
xo2c   iref2 ncas  o2s   vss   sg13_lv_nmos w=8u    l=0.5u as=2.72p  ad=2.72p  ps=16.68u pd=16.68u

* iref2 carries about 26 pF of the servo's mirror gates, which I_ref alone
* takes 2 us to charge. xirf pulls the line down while five of its 1u x 12u
* fingers source less than one core finger sinks, so it lets go at 80% of
* the final current and is off at the operating point.
xirp   irs   iref2 vdd   vdd   sg13_lv_pmos w=5u  l=12u ng=5 as=1.45p ad=1.45p ps=12.9u pd=12.9u  $ the servo's master finger
xirn   irs   gn    vss   vss   sg13_lv_nmos w=1u  l=6u        as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ one core finger
xirf   vss   irs   iref2 vdd   sg13_lv_pmos w=2u  l=0.5u      as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ follower, a few hundred uA until it lets go
xoffir irs   enbuf vdd   vdd   sg13_lv_pmos w=1u  l=0.13u     as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* Distribution
* ------------------------------------------------------------------------------

* vbp: the servo sinks 4 I_u here; about 140 pF of gates hang on this line
xpu    vbp   vbp   vdd   vdd   sg13_lv_pmos w=80u  l=1u   ng=16 as=23.2p ad=23.2p ps=169.3u pd=169.3u   $ 5 um fingers of the OTA tails

* vbn: 4 I_u into the sink diode, whose line carries about 190 pF; the
* diode is cascoded so that it sees the sinks' VDS (13% of current at ss_cold)
xnsp   vbn   vbp   vdd   vdd   sg13_lv_pmos w=80u  l=1u   ng=16 as=23.2p ad=23.2p ps=169.3u pd=169.3u
xnuc   vbn   vbnc  nux   vss   sg13_lv_nmos w=65u  l=1u   ng=13 as=18.9p ad=18.9p ps=137.5u pd=137.5u   $ the plain cascodes' density
xnu    nux   vbn   vss   vss   sg13_lv_nmos w=80u  l=2u   ng=16 as=23.2p ad=23.2p ps=169.3u pd=169.3u   $ 0.25 uA/um, the OTA sinks' density

* 4 I_u alone would take 2 us to lift vbn. xbnf drives it while four sink
* fingers carry less than three tail fingers, and lets go at 75%.
xbnp   sbn   vbp   vdd   vdd   sg13_lv_pmos w=15u  l=1u   ng=3 as=4.35p ad=4.35p ps=31.74u pd=31.74u  $ three vbp fingers
xbnn   sbn   vbn   vss   vss   sg13_lv_nmos w=20u  l=2u   ng=4 as=5.8p  ad=5.8p  ps=42.3u  pd=42.3u   $ four sink fingers
xbnf   vdd   sbn   vbn   vss   sg13_lv_nmos w=4u   l=0.5u      as=1.36p ad=1.36p ps=8.68u  pd=8.68u   $ follower
xbnx   sbn   enb   vss   vss   sg13_lv_nmos w=1u   l=0.13u     as=0.34p ad=0.34p ps=2.68u  pd=2.68u

* vbpc: I_u through 24 kOhm leaves 0.12 V at tt for the current source above
* the cascode's |VGS|
xrpc   vdd   pcr   vss   rppd w=0.5u l=46.4u
xpcd   vbpc  vbpc  pcr   vdd   sg13_lv_pmos w=20u  l=2u   ng=4 as=5.8p  ad=5.8p  ps=42.3u  pd=42.3u   $ the output cascodes' density
xpcn   vbpc  vbn   vss   vss   sg13_lv_nmos w=20u  l=2u   ng=4 as=5.8p  ad=5.8p  ps=42.3u  pd=42.3u

* The output cascodes put about 200 pF on vbpc, and the diode with its
* resistor is about 32 kOhm, so the line alone would take 20 us to come down
* from the rail. A three-finger copy of the diode under 4/3 of the resistor
* is compared with two xpcn fingers, and xpcf and xpcg pull the line down until the
* copy carries 2/3 of its final current.
xrpc2  vdd   pcs   vss   rppd w=0.5u l=61.9u
xpsp   spc   vbpc  pcs   vdd   sg13_lv_pmos w=15u  l=2u   ng=3 as=4.35p ad=4.35p ps=31.74u pd=31.74u  $ three xpcd fingers
xpsn   spc   vbn   vss   vss   sg13_lv_nmos w=10u  l=2u   ng=2 as=2.9p  ad=2.9p  ps=21.16u pd=21.16u  $ two xpcn fingers
xpcf   vss   spc   vbpc  vdd   sg13_lv_pmos w=10u  l=0.5u ng=2 as=2.9p  ad=2.9p  ps=21.16u pd=21.16u  $ follower, fast down to about 0.5 V
xpcip  pcg   spc   vdd   vdd   sg13_lv_pmos w=0.5u l=1u        as=0.17p ad=0.17p ps=1.68u  pd=1.68u   $ weak, so it switches only once spc is near vss
xpcin  pcg   spc   vss   vss   sg13_lv_nmos w=2u   l=0.13u     as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xpcg   vbpc  pcg   vss   vss   sg13_lv_nmos w=1u   l=1u        as=0.34p ad=0.34p ps=2.68u  pd=2.68u   $ about 100 uA for the last 0.1 V, which the follower cannot reach at ss_cold
xpcx   spc   enbuf vdd   vdd   sg13_lv_pmos w=1u   l=0.13u     as=0.34p ad=0.34p ps=2.68u  pd=2.68u

* An I_u overshoot pulls vbpc 0.25 V low through I_u x 24 kOhm, and the
* diode alone takes 6 us to lift it back. A two-finger copy under twice the
* resistor against three xpcn fingers drives it up with xpuf once it is
* 70 mV below its target for the present vbn.
xrpc3  vdd   pus1  vss   rppd w=0.5u l=46.4u
xrpc4  pus1  pus   vss   rppd w=0.5u l=46.4u
xpup   spu   vbpc  pus   vdd   sg13_lv_pmos w=10u  l=2u   ng=2 as=2.9p  ad=2.9p  ps=21.16u pd=21.16u  $ two xpcd fingers
xpun   spu   vbn   vss   vss   sg13_lv_nmos w=15u  l=2u   ng=3 as=4.35p ad=4.35p ps=31.74u pd=31.74u  $ three xpcn fingers
xpuf   vdd   spu   vbpc  vss   sg13_lv_nmos w=1u   l=0.5u      as=0.34p ad=0.34p ps=2.68u  pd=2.68u   $ follower
xpux   spu   enb   vss   vss   sg13_lv_nmos w=1u   l=0.13u     as=0.34p ad=0.34p ps=2.68u  pd=2.68u

* vbnc: self-biased pair, the lower device at the edge of triode, so the
* plain cascodes leave their folding nodes near the sinks' VDSAT
xncp   vbnc  vbp   vdd   vdd   sg13_lv_pmos w=20u  l=1u   ng=4 as=5.8p  ad=5.8p  ps=42.3u  pd=42.3u
xncd   vbnc  vbnc  ncx   vss   sg13_lv_nmos w=15u  l=1u   ng=3 as=4.35p ad=4.35p ps=31.7u  pd=31.7u   $ plain cascodes' density
xncb   ncx   vbnc  vss   vss   sg13_lv_nmos w=2u   l=2u        as=0.58p ad=0.58p ps=4.58u  pd=4.58u

* The plain cascodes' gates hang on vbnc, and the vbn diode's cascode with
* them: I_u alone lifts the line in 3 us, and meanwhile vbn rises 30 mV too
* high. xbcf drives vbnc while a copy of xncb carries less than three tail
* fingers, and lets go at 75%.
xbcp   sbc   vbp   vdd   vdd   sg13_lv_pmos w=15u  l=1u   ng=3 as=4.35p ad=4.35p ps=31.74u pd=31.74u  $ three vbp fingers
xbcn   sbc   vbnc  vss   vss   sg13_lv_nmos w=2u   l=2u        as=0.58p ad=0.58p ps=4.58u  pd=4.58u   $ copy of xncb
xbcf   vdd   sbc   vbnc  vss   sg13_lv_nmos w=1u   l=0.5u      as=0.34p ad=0.34p ps=2.68u  pd=2.68u   $ follower
xbcx   sbc   enb   vss   vss   sg13_lv_nmos w=1u   l=0.13u     as=0.34p ad=0.34p ps=2.68u  pd=2.68u

* vref, the boosters' folding-node target: a wide follower in weak inversion
* one VTH below vbn, so vref is the sinks' overdrive plus about 50 mV, and it
* follows them from 0.13 V (ss_cold) to 0.24 V (ss_hot)
xrf    vdd   vbn   vref  vss   sg13_lv_nmos w=160u l=1u   ng=32 as=46.4p ad=46.4p ps=338.6u pd=338.6u
xrs    vref  vbn   vss   vss   sg13_lv_nmos w=2u   l=4u        as=0.58p ad=0.58p ps=4.58u  pd=4.58u   $ about I_u / 20, deeper weak inversion in xrf

* When vbp falls at start the boosters' tails rise and couple vref up to
* 0.9 V, and xrs alone needs 2 us to bring it back. xrm1, a sixteenth of xrs,
* on vref is compared with a copy of xrs on vbn, and xrff pulls vref down
* while vref is more than 70 mV (-40 C) to 120 mV (125 C) above vbn. At the
* operating point vref lies between 185 mV below vbn (ss_cold) and 10 mV
* above it (ss_hot).
xrm1   rfs   vref  vss   vss   sg13_lv_nmos w=0.5u l=16u       as=0.17p ad=0.17p ps=1.68u  pd=1.68u   $ xrs / 16 on vref
xrm2   rfd   vbn   vss   vss   sg13_lv_nmos w=2u   l=4u        as=0.58p ad=0.58p ps=4.58u  pd=4.58u   $ xrs copy on vbn
xrm3   rfd   rfd   vdd   vdd   sg13_lv_pmos w=1u   l=4u        as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xrm4   rfs   rfd   vdd   vdd   sg13_lv_pmos w=1u   l=4u        as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xrfip  rfg   rfs   vdd   vdd   sg13_lv_pmos w=1u   l=0.13u     as=0.34p ad=0.34p ps=2.68u  pd=2.68u   $ minimum inverter
xrfin  rfg   rfs   vss   vss   sg13_lv_nmos w=0.5u l=0.13u     as=0.17p ad=0.17p ps=1.68u  pd=1.68u
xrff   vref  rfg   vss   vss   sg13_lv_nmos w=1u   l=0.5u      as=0.34p ad=0.34p ps=2.68u  pd=2.68u   $ pull-down
xrfx   rfs   enbuf vdd   vdd   sg13_lv_pmos w=1u   l=0.13u     as=0.34p ad=0.34p ps=2.68u  pd=2.68u

* ------------------------------------------------------------------------------
* VCM replica
* ------------------------------------------------------------------------------

* VDD - VCM is the input pair's |VGS| plus the tails' VDSAT: the follower
* xvf puts vca one |VGS| of a wide PMOS above vbp, which is VDSAT below VDD
* for the tails, and xvcp at the pairs' density drops one pair |VGS|
xvsrc  vca   vbp   vdd   vdd   sg13_lv_pmos w=40u  l=1u   ng=8 as=11.6p ad=11.6p ps=84.6u  pd=84.6u   $ 2 I_u, one for each leg
xvf    vss   vbp   vca   vca   sg13_lv_pmos w=80u  l=0.5u ng=16 as=23.2p ad=23.2p ps=169.3u pd=169.3u  $ weak inversion, |VGS| near VTH
xvcp   vcm   vcm   vca   vca   sg13_lv_pmos w=6u   l=0.5u ng=4 as=1.74p ad=1.74p ps=14.32u pd=14.32u  $ body at source as in the pairs
xvcn   vcm   vbn   vss   vss   sg13_lv_nmos w=20u  l=2u   ng=4 as=5.8p  ad=5.8p  ps=42.3u  pd=42.3u
xcvcm  vcm   vss   cap_cmim w=30u l=30u

* ------------------------------------------------------------------------------
* Power-down of the distribution
* ------------------------------------------------------------------------------

xoffbp vbp   enbuf vdd   vdd   sg13_lv_pmos w=2u    l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xoffbc vbpc  enbuf vdd   vdd   sg13_lv_pmos w=2u    l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xoffbn vbn   enb   vss   vss   sg13_lv_nmos w=2u    l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xoffnn vbnc  enb   vss   vss   sg13_lv_nmos w=2u    l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xoffrf vref  enb   vss   vss   sg13_lv_nmos w=2u    l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xoffcm vcm   enb   vss   vss   sg13_lv_nmos w=2u    l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends bias
