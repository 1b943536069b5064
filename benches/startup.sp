denflf bias: start-up on a supply ramp and on en
* ==============================================================================
* startup.sp : bias start-up with its OTA loads
* ==============================================================================

.options method=gear reltol=1e-4

* supply ramp, then en low for 20 us and high again
vsrc   vsup  0     pwl(0 0 1u {vdd})
rsrc   vsup  vdd   2
cdec   vdd   0     100p
vensrc ensrc 0     pwl(0 0 1u {vdd} 20u {vdd} 20.01u 0 40u 0 40.01u {vdd})
ren    ensrc en    1k
cen    en    0     50f

* trim code 16
vtrlo  trlo  0     0
xdut   vdd 0 en trlo trlo trlo trlo vdd vbp vbpc vbn vbnc vcm vlead bias

* OTA mirror loads and wiring
eload  pdrain 0    vdd 0 0.45
enload ndrain 0    vdd 0 0.55
xlp    lps   vbp   vdd   vdd   sg13_lv_pmos w=1500u l=1u   ng=150 as=255p ad=255p ps=3068u pd=3068u
xlpc   pdrain vbpc lps   vdd   sg13_lv_pmos w=1500u l=0.5u ng=150 as=255p ad=255p ps=3068u pd=3068u
xln    lns   vbn   0     0     sg13_lv_nmos w=800u  l=1u   ng=80  as=136p ad=136p ps=1668u pd=1668u
xlnc   ndrain vbnc lns   0     sg13_lv_nmos w=800u  l=0.5u ng=80  as=136p ad=136p ps=1668u pd=1668u
xlead  vcm   vlead vcm   0     sg13_lv_nmos w=100u  l=0.5u ng=10  as=17p  ad=17p  ps=216.8u pd=216.8u
cwbp   vbp   0     1p
cwbpc  vbpc  0     1p
cwbn   vbn   0     1p
cwbnc  vbnc  0     1p
cwcm   vcm   0     1p
cwld   vlead 0     1p

* probe mirror
xpp    pps   vbp   vdd   vdd   sg13_lv_pmos w=10u l=1u   as=3.4p ad=3.4p ps=20.68u pd=20.68u
xppc   ppd   vbpc  pps   vdd   sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
vpmeas ppd   pdrain 0

.control
set num_threads=1
tran 10n 60u 0 20n

meas tran iu_ramp avg i(vpmeas) from=18u to=19.9u
meas tran iu_en   avg i(vpmeas) from=58u to=59.9u
meas tran vdd_set find v(vsup) at=19u
let vdd_90 = 0.9*vdd_set
let vdd_50 = 0.5*vdd_set
meas tran t_ramp90 when v(vdd)=$&vdd_90 rise=1
meas tran t_enrise when v(en)=$&vdd_50 rise=1 from=30u
let err_ramp = abs(i(vpmeas)/iu_ramp - 1)
let err_en   = abs(i(vpmeas)/iu_en - 1)
meas tran t_ramp_ok when err_ramp=0.02 cross=last from=0 to=19.9u
meas tran t_en_ok   when err_en=0.02 cross=last from=40u to=59.9u
meas tran idd_off avg i(vsrc) from=38u to=39.9u
meas tran vbp_off  find v(vbp)  at=39.9u
meas tran vbn_off  find v(vbn)  at=39.9u
meas tran vlead_off find v(vlead) at=39.9u

let bias_start_ramp_us = (t_ramp_ok - t_ramp90)*1e6
let bias_start_en_us   = (t_en_ok - t_enrise)*1e6
let bias_start_us      = bias_start_en_us
if bias_start_ramp_us > bias_start_en_us
  let bias_start_us = bias_start_ramp_us
end
let iu_final_ua   = iu_ramp*1e6
let iu_en_ua      = iu_en*1e6
let idd_off_na    = abs(idd_off)*1e9
print bias_start_us bias_start_ramp_us bias_start_en_us iu_final_ua iu_en_ua idd_off_na
.endc

.end
