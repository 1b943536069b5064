* ==============================================================================
* slicer.sp : StrongARM slicer with SR latch and clock enable
* ==============================================================================

.subckt slicer inp inn clk en out vdd vss

* ------------------------------------------------------------------------------
* Clock enable
* ------------------------------------------------------------------------------

* en sits at the bottom of the NMOS stack, so clk toggling with en low moves no
* charge. nclk high holds the comparator in reset with its tail off.
xgate_pa  nclk  clk   vdd   vdd  sg13_lv_pmos  w=1.5u  l=0.13u  as=0.51p   ad=0.51p   ps=3.68u  pd=3.68u  ; pulls nclk up in 50 ps
xgate_pb  nclk  en    vdd   vdd  sg13_lv_pmos  w=1.5u  l=0.13u  as=0.51p   ad=0.51p   ps=3.68u  pd=3.68u  ; same as clk side
xgate_na  nclk  clk   gmid  vss  sg13_lv_nmos  w=2u    l=0.13u  as=0.68p   ad=0.68p   ps=4.68u  pd=4.68u  ; stacked pair, fast tail turn-on
xgate_nb  gmid  en    vss   vss  sg13_lv_nmos  w=2u    l=0.13u  as=0.68p   ad=0.68p   ps=4.68u  pd=4.68u  ; stacked pair, fast tail turn-on

* ------------------------------------------------------------------------------
* StrongARM comparator
* ------------------------------------------------------------------------------

* tail and input pair
* BP1 sits near 0.48 V of common mode at ss_hot (1.08 V, 125 C). A 3 um pair
* left too little |VGS| there and miscounted from 0.52 V; the 12 um pair
* counts right up to 0.60 V at ss_hot and from 0.30 to 0.50 V at tt, ss_cold
* and ff_cold (design notes), and its offset sigma is half the 3 um pair's
* 5 mV. Its gates (3 um2 each, about 30 fF by hand) load every resonator
* alike, against 28 pF of integrating capacitance.
xtail     tail  nclk  vdd   vdd  sg13_lv_pmos  w=16u   l=0.13u  ng=4  as=4.64p  ad=4.64p  ps=34.32u  pd=34.32u  ; feeds the wide pair, little VDS at 1.08 V
xin_p     x1    inp   tail  vdd  sg13_lv_pmos  w=12u   l=0.25u  ng=4  as=3.48p  ad=3.48p  ps=26.32u  pd=26.32u  ; low |VGS|: decides up to 0.60 V of common mode at ss_hot
xin_n     x2    inn   tail  vdd  sg13_lv_pmos  w=12u   l=0.25u  ng=4  as=3.48p  ad=3.48p  ps=26.32u  pd=26.32u  ; matches xin_p

* cross-coupled latch
xlat_p1   o1    o2    x1    vdd  sg13_lv_pmos  w=2u    l=0.13u  as=0.68p   ad=0.68p   ps=4.68u  pd=4.68u  ; regeneration gm, minimum length
xlat_p2   o2    o1    x2    vdd  sg13_lv_pmos  w=2u    l=0.13u  as=0.68p   ad=0.68p   ps=4.68u  pd=4.68u  ; matches xlat_p1
xlat_n1   o1    o2    vss   vss  sg13_lv_nmos  w=1u    l=0.13u  as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u  ; half the PMOS width for mobility
xlat_n2   o2    o1    vss   vss  sg13_lv_nmos  w=1u    l=0.13u  as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u  ; matches xlat_n1

* reset switches
xrst_x1   x1    nclk  vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  as=0.17p   ad=0.17p   ps=1.68u  pd=1.68u  ; clears x1 within a clock half
xrst_x2   x2    nclk  vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  as=0.17p   ad=0.17p   ps=1.68u  pd=1.68u  ; matches xrst_x1
xrst_o1   o1    nclk  vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  as=0.17p   ad=0.17p   ps=1.68u  pd=1.68u  ; small, adds little to o1
xrst_o2   o2    nclk  vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  as=0.17p   ad=0.17p   ps=1.68u  pd=1.68u  ; matches xrst_o1

* ------------------------------------------------------------------------------
* SR latch and output
* ------------------------------------------------------------------------------

* o1 and o2 both rise a little before they split. The inverters are skewed to
* a high threshold so that this common-mode rise does not reach the latch.
xinv1_p   s1    o1    vdd   vdd  sg13_lv_pmos  w=1.5u  l=0.13u  as=0.51p   ad=0.51p   ps=3.68u  pd=3.68u  ; threshold near 0.65 V
xinv1_n   s1    o1    vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u  ; weak, sets the high threshold
xinv2_p   s2    o2    vdd   vdd  sg13_lv_pmos  w=1.5u  l=0.13u  as=0.51p   ad=0.51p   ps=3.68u  pd=3.68u  ; matches xinv1_p
xinv2_n   s2    o2    vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u  ; matches xinv1_n

* NAND latch, q high once inp is above inn
* The third input forces qb high while en is low. Without it the latch sits at
* its metastable point after the operating point and draws crowbar current in
* every simulation of the disabled cell. The q side carries the same devices,
* tied on and off, to keep the two sides equally loaded.
xsr_qpa   q     s2    vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u  as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u  ; set path, one PMOS flips q
xsr_qpb   q     qb    vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u  as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u  ; hold path
xsr_qpc   q     vdd   vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u  as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u  ; off, mirrors xsr_bpc
xsr_qna   q     s2    qm    vss  sg13_lv_nmos  w=1u    l=0.13u  as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u  ; three stacked, unit width
xsr_qnb   qm    qb    qn    vss  sg13_lv_nmos  w=1u    l=0.13u  as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u  ; three stacked, unit width
xsr_qnc   qn    vdd   vss   vss  sg13_lv_nmos  w=1u    l=0.13u  as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u  ; on, mirrors xsr_bnc
xsr_bpa   qb    s1    vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u  as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u  ; mirror of xsr_qpa
xsr_bpb   qb    q     vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u  as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u  ; mirror of xsr_qpb
xsr_bpc   qb    en    vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u  as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u  ; holds qb high while disabled
xsr_bna   qb    s1    qbm   vss  sg13_lv_nmos  w=1u    l=0.13u  as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u  ; mirror of xsr_qna
xsr_bnb   qbm   q     qbn   vss  sg13_lv_nmos  w=1u    l=0.13u  as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u  ; mirror of xsr_qnb
xsr_bnc   qbn   en    vss   vss  sg13_lv_nmos  w=1u    l=0.13u  as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u  ; opens the stack while disabled

* output buffer and its twin, which keeps q and qb equally loaded
xout_p    out   qb    vdd   vdd  sg13_lv_pmos  w=2u    l=0.13u  as=0.68p   ad=0.68p   ps=4.68u  pd=4.68u  ; drives 20 fF of wire in 0.1 ns
xout_n    out   qb    vss   vss  sg13_lv_nmos  w=1u    l=0.13u  as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u  ; half the PMOS width for mobility
xtwin_p   outb  q     vdd   vdd  sg13_lv_pmos  w=2u    l=0.13u  as=0.68p   ad=0.68p   ps=4.68u  pd=4.68u  ; same as xout_p
xtwin_n   outb  q     vss   vss  sg13_lv_nmos  w=1u    l=0.13u  as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u  ; same as xout_n

.ends slicer
