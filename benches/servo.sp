denflf servo: loop gain, settling, code DAC and error-amplifier headroom
* ==============================================================================
* servo.sp : Gm-R servo with the bias cell and the filter's line loads
* ==============================================================================
.include $ROOT/circuits/servo.sp
.include $ROOT/circuits/bias.sp

* ------------------------------------------------------------------------------
* Supply, enable and code
* ------------------------------------------------------------------------------
.param b0=0 b1=0 b2=0 b3=0 b4=1
vdd    vdd   0     {vdd}
* held high for the operating points; the start-up run redefines it
ven    enp   0     pwl(0 {vdd} 1 {vdd})
ren    enp   en    1k
vt0    t0p   0     {vdd*b0}
vt1    t1p   0     {vdd*b1}
vt2    t2p   0     {vdd*b2}
vt3    t3p   0     {vdd*b3}
vt4    t4p   0     {vdd*b4}
rt0    t0p   trim0 1k
rt1    t1p   trim1 1k
rt2    t2p   trim2 1k
rt3    t3p   trim3 1k
rt4    t4p   trim4 1k

xbias  vdd 0 en vbp vbpc vbn vbnc vref vcm iref1 iref2 bias
xservo vdd 0 en trim0 trim1 trim2 trim3 trim4 iref1 iref2 vbp vbpc vbn vref vcm servo

* ------------------------------------------------------------------------------
* Filter loads on the bias lines
* ------------------------------------------------------------------------------
cbp    vbp   0     140p
cbn    vbn   0     190p

* ------------------------------------------------------------------------------
* I_u probe
* ------------------------------------------------------------------------------
* a 20 um tail finger group on vbp, its drain at the OTA tails' VDS
vprb   vprb  0     {vdd}
xprobe prd   vbp   vprb  vprb  sg13_lv_pmos w=20u l=1u ng=4 as=5.8p ad=5.8p ps=42.3u pd=42.3u
vpm    prd   prs   0
vps    prs   0     {vdd-0.15}

* ------------------------------------------------------------------------------
* Loop injection
* ------------------------------------------------------------------------------
* Middlebrook double injection across the servo's gate resistor, which the
* voltage source shunts: v(vgn) = v(vctl) + vinj. At DC it is a short. Its
* + node is the driven side, so i(vinj) flows from vgn back into vctl.
vinj   xservo.vgn xservo.vctl dc 0 ac 0
iinj   0     xservo.vgn  dc 0 ac 0

* ------------------------------------------------------------------------------
* Start values
* ------------------------------------------------------------------------------
* The dead state (no I_ref, or I_u = 0) is a DC solution too; these hints
* steer the operating point to the running one that start-up reaches.
.nodeset v(vbp)={vdd-0.4} v(xservo.vbp_r)={vdd-0.4} v(vcm)={0.5*vdd}
+ v(xservo.vctl)=0.45 v(xservo.vgn)=0.45 v(iref2)={vdd-0.5} v(xservo.outp_r)={0.5*vdd}
+ v(xservo.outn_r)={0.5*vdd}

.control
set num_threads=1
save all @n.xservo.xfn.nsg13_lv_nmos[ids] @n.xservo.xfp.nsg13_lv_pmos[ids]
set pm_min = 1000
set ug_min = 1e12
set ug_max = 0

* ------------------------------------------------------------------------------
* Codes 0, 16, 30 and 31
* ------------------------------------------------------------------------------
foreach code 0 16 30 31
  alterparam b0=0
  alterparam b1=0
  alterparam b2=0
  alterparam b3=0
  alterparam b4=0
  if $code > 15
    alterparam b4=1
  end
  if $code > 29
    alterparam b1=1
    alterparam b2=1
    alterparam b3=1
  end
  if $code = 31
    alterparam b0=1
  end
  reset

  * operating point, en high; the replica Gm is its chord at V_in, per unit
  * (N I_ref / 3 V_in), and swing is the amplifier output's room to its own
  * cascode sources, which is where it would rail
  op
  let iu = i(vpm)*1e6
  let idac = (@n.xservo.xfn.nsg13_lv_nmos[ids] + @n.xservo.xfp.nsg13_lv_pmos[ids])/2
  let vin = v(xservo.inp_r) - v(xservo.inn_r)
  let gmrep = 1e6*idac/(3*vin)
  let lo = 1e3*v(xservo.vctl)
  let hi = 1e3*(v(vdd) - v(xservo.vctl))
  let swlo = 1e3*(v(xservo.vctl) - v(xservo.oam))
  let swhi = 1e3*(v(xservo.pom) - v(xservo.vctl))
  set iu_$code = $&iu
  set idac_$code = $&idac
  set gm_$code = $&gmrep
  set lo_$code = $&lo
  set hi_$code = $&hi
  set swlo_$code = $&swlo
  set swhi_$code = $&swhi
  set vin_$code = $&vin
  let vs = v(vdd)
  set vsupply = $&vs

  * loop gain at codes 0, 16 and 31
  if $code <> 30
    alter @vinj[acmag] = 1
    alter @iinj[acmag] = 0
    ac dec 20 1k 100meg
    let tv = -v(xservo.vctl)/v(xservo.vgn)
    set vplot = $curplot
    alter @vinj[acmag] = 0
    alter @iinj[acmag] = 1
    ac dec 20 1k 100meg
    let ti = i(vinj)/(1 - i(vinj))
    let tvv = {$vplot}.tv
    let loop = (tvv*ti - 1)/(tvv + ti + 2)
    let loop_db = db(loop)
    let loop_deg = 180/pi*cph(loop)
    meas ac fu when loop_db=0 fall=1
    meas ac phase_fu find loop_deg at=fu
    let pm = 180 + phase_fu
    let fu_khz = fu/1e3
    echo code $code: loop crossover $&fu_khz kHz, phase margin $&pm deg
    if pm < $pm_min
      set pm_min = $&pm
    end
    if fu < $ug_min
      set ug_min = $&fu
    end
    if fu > $ug_max
      set ug_max = $&fu
    end
    alter @iinj[acmag] = 0
  end
end

* ------------------------------------------------------------------------------
* Start-up from en, code 16
* ------------------------------------------------------------------------------
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
alterparam b4=1
reset
alter @ven[pwl] = [ 0 0 1u 0 1.01u $vsupply ]
tran 10n 26u
let iu_t = i(vpm)*1e6
meas tran iu_end_ua find iu_t at=25.9u
let settle_err = abs(iu_t/iu_end_ua - 1)
meas tran t_en when v(en)=0.6 rise=1
meas tran t_settled when settle_err=0.01 cross=last
let servo_settle_us = (t_settled - t_en)*1e6
let servo_iu_end_error_pct = 100*(iu_end_ua/$iu_16 - 1)

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let iu_code0_ua = $iu_0
let iu_code16_ua = $iu_16
let iu_code31_ua = $iu_31
let servo_gm_code0_uav = $gm_0
let servo_gm_code16_uav = $gm_16
let servo_gm_code31_uav = $gm_31
let servo_vin_mv = 1e3*$vin_16
let servo_n_ratio = $idac_31/$idac_0
let servo_step_ratio = servo_n_ratio^(1/31)
let servo_pm_deg = $pm_min
let servo_ugf_min_khz = $ug_min/1e3
let servo_ugf_max_khz = $ug_max/1e3
compose lo values $lo_0 $lo_30 $lo_31
compose hi values $hi_0 $hi_30 $hi_31
compose swlo values $swlo_0 $swlo_30 $swlo_31
compose swhi values $swhi_0 $swhi_30 $swhi_31
let servo_margin_lo_mv = vecmin(lo)
let servo_margin_hi_mv = vecmin(hi)
let servo_swing_lo_mv = vecmin(swlo)
let servo_swing_hi_mv = vecmin(swhi)
print iu_code0_ua iu_code16_ua iu_code31_ua servo_n_ratio servo_step_ratio
print servo_gm_code0_uav servo_gm_code16_uav servo_gm_code31_uav servo_vin_mv
print servo_pm_deg servo_ugf_min_khz servo_ugf_max_khz servo_settle_us servo_iu_end_error_pct
print servo_margin_lo_mv servo_margin_hi_mv servo_swing_lo_mv servo_swing_hi_mv
.endc
.end
