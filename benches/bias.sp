denflf bias: trim DAC sweep and reference levels
* ==============================================================================
* bias.sp : I_u over all 32 trim codes, VCM and supply current
* ==============================================================================

* supplies and controls
vsup   vdd   0     {vdd}
vprobe vddp  0     {vdd}
ven    en    0     {vdd}
vcode  code  0     16

* trim pins from the swept code
btrim0 trim0 0 v = {vdd}*(floor((v(code)+0.01)/1)  - 2*floor((v(code)+0.01)/2))
btrim1 trim1 0 v = {vdd}*(floor((v(code)+0.01)/2)  - 2*floor((v(code)+0.01)/4))
btrim2 trim2 0 v = {vdd}*(floor((v(code)+0.01)/4)  - 2*floor((v(code)+0.01)/8))
btrim3 trim3 0 v = {vdd}*(floor((v(code)+0.01)/8)  - 2*floor((v(code)+0.01)/16))
btrim4 trim4 0 v = {vdd}*(floor((v(code)+0.01)/16) - 2*floor((v(code)+0.01)/32))

xdut   vdd 0 en trim0 trim1 trim2 trim3 trim4 vbp vbpc vbn vbnc vcm vlead bias

* probe mirrors, OTA units with their cascodes
xpp    pps   vbp   vddp  vddp  sg13_lv_pmos w=10u  l=1u   as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
xppc   ppd   vbpc  pps   vddp  sg13_lv_pmos w=10u  l=0.5u as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
vpmeas ppd   0     0.5
xnp    nps   vbn   0     0     sg13_lv_nmos w=2.5u l=1u   as=0.85p ad=0.85p ps=5.68u  pd=5.68u
xnpc   npd   vbnc  nps   0     sg13_lv_nmos w=2.5u l=0.5u as=0.85p ad=0.85p ps=5.68u  pd=5.68u
vnmeas vddp  npd   0

.control
set num_threads=1
option gmin=1e-15
dc vcode 0 31 1

let iu      = i(vpmeas)*1e6
let iun     = i(vnmeas)*1e6
let idd     = -i(vsup)*1e6
let ratio   = iu[1,31]/iu[0,30]
let vsdp    = {vdd} - v(xdut.pus)
let vdsn    = v(xdut.nus)
let vgslead = v(vlead) - v(vcm)

let iu_code0_ua       = iu[0]
let iu_code16_ua      = iu[16]
let iu_code31_ua      = iu[31]
let iun_code16_ua     = iun[16]
let step_ratio_min    = vecmin(ratio)
let step_ratio_max    = vecmax(ratio)
let vcm_v             = v(vcm)[16]
let vlead_vgs_code16_v = vgslead[16]
let vsd_vbp_min_v     = vecmin(vsdp)
let vsd_vbp_max_v     = vecmax(vsdp)
let vds_vbn_min_v     = vecmin(vdsn)
let vds_vbn_max_v     = vecmax(vdsn)
let bias_idd_code16_ua = idd[16]
let bias_idd_code31_ua = idd[31]

print iu_code0_ua iu_code16_ua iu_code31_ua iun_code16_ua
print step_ratio_min step_ratio_max
print vcm_v vlead_vgs_code16_v
print vsd_vbp_min_v vsd_vbp_max_v vds_vbn_min_v vds_vbn_max_v
print bias_idd_code16_ua bias_idd_code31_ua
.endc

.end
