int2_loop: differential and common-mode loop gain of the second integrator (ota2, cmfb, sc2)

.param tr=5u trel=20u ta=30u ts=1.953125u th={ts/2}

* supplies through 1 Ohm, ramped from 0 (the transient starts with uic)
vsupa vsa 0 dc {vdd} pwl(0 0 {tr} {vdd})
rsupa vsa vdda 1
vsupd vsd 0 dc {vddd} pwl(0 0 {tr} {vddd})
rsupd vsd vddd 1

* VCM reference through 50 Ohm with 100 nF, already up when the supplies ramp
vvcm_s vcm_s 0 dc 0.6
rvcm vcm_s vcm 50
cvcm vcm 0 100n ic=0.6

* x1 as int1 holds it in P1: 0.5 V differential behind the integrator's output resistance,
* about 1/(beta1 gm1) = 1/(0.8 x 40 uS) = 31 kOhm a side
vx1p x1p_s 0 dc 0.85
vx1n x1n_s 0 dc 0.35
xr_x1p x1p_s x1p 0 rppd w=0.5e-6 l=60e-6
xr_x1n x1n_s x1n 0 rppd w=0.5e-6 l=60e-6

* logic at VDDD level through 50 Ohm, 2 ns edges. The dc values are the P2 state out of reset
* that .op and .ac use; the control section changes them for the P1 state.
* Reset until trel, static P2 until ta, two clocks from ta, then P2 again.
ven en_s 0 dc {vddd} pwl(0 0 {tr} {vddd})
ren en_s en 50
vrst rst_s 0 dc 0 pwl(0 0 {tr} {vddd} {trel} {vddd} {trel+2n} 0)
rrst rst_s rst 50
vrstb rstb_s 0 dc {vddd} pwl(0 0 {trel} 0 {trel+2n} {vddd})
rrstb rstb_s rstb 50

vp2e p2e_s 0 dc {vddd} pwl(0 0 {tr} {vddd} {ta} {vddd} {ta+2n} 0 {ta+th+25n} 0 {ta+th+27n} {vddd}
+ {ta+ts} {vddd} {ta+ts+2n} 0 {ta+ts+th+25n} 0 {ta+ts+th+27n} {vddd})
vp2eb p2eb_s 0 dc 0 pwl(0 0 {ta} 0 {ta+2n} {vddd} {ta+th+25n} {vddd} {ta+th+27n} 0
+ {ta+ts} 0 {ta+ts+2n} {vddd} {ta+ts+th+25n} {vddd} {ta+ts+th+27n} 0)
vp2 p2_s 0 dc {vddd} pwl(0 0 {tr} {vddd} {ta+5n} {vddd} {ta+7n} 0 {ta+th+25n} 0 {ta+th+27n} {vddd}
+ {ta+ts+5n} {vddd} {ta+ts+7n} 0 {ta+ts+th+25n} 0 {ta+ts+th+27n} {vddd})
vp2b p2b_s 0 dc 0 pwl(0 0 {ta+5n} 0 {ta+7n} {vddd} {ta+th+25n} {vddd} {ta+th+27n} 0
+ {ta+ts+5n} 0 {ta+ts+7n} {vddd} {ta+ts+th+25n} {vddd} {ta+ts+th+27n} 0)
vp1e p1e_s 0 dc 0 pwl(0 0 {ta+25n} 0 {ta+27n} {vddd} {ta+th} {vddd} {ta+th+2n} 0
+ {ta+ts+25n} 0 {ta+ts+27n} {vddd} {ta+ts+th} {vddd} {ta+ts+th+2n} 0)
vp1eb p1eb_s 0 dc {vddd} pwl(0 0 {tr} {vddd} {ta+25n} {vddd} {ta+27n} 0 {ta+th} 0 {ta+th+2n} {vddd}
+ {ta+ts+25n} {vddd} {ta+ts+27n} 0 {ta+ts+th} 0 {ta+ts+th+2n} {vddd})
vp1 p1_s 0 dc 0 pwl(0 0 {ta+25n} 0 {ta+27n} {vddd} {ta+th+5n} {vddd} {ta+th+7n} 0
+ {ta+ts+25n} 0 {ta+ts+27n} {vddd} {ta+ts+th+5n} {vddd} {ta+ts+th+7n} 0)
vp1b p1b_s 0 dc {vddd} pwl(0 0 {tr} {vddd} {ta+25n} {vddd} {ta+27n} 0 {ta+th+5n} 0 {ta+th+7n} {vddd}
+ {ta+ts+25n} {vddd} {ta+ts+27n} 0 {ta+ts+th+5n} 0 {ta+ts+th+7n} {vddd})
rp2e p2e_s p2e 50
rp2eb p2eb_s p2eb 50
rp2 p2_s p2 50
rp2b p2b_s p2b 50
rp1e p1e_s p1e 50
rp1eb p1eb_s p1eb 50
rp1 p1_s p1 50
rp1b p1b_s p1b 50

* bias cell: IB1 feeds ota2, IB2 the other OTA's IB diode
xbias vdda 0 en ib1 ib2 bok bias
xm_ib2 ib2 ib2 0 0 sg13_lv_nmos w=2u l=2u ng=2
xcp_ib2 ib2 0 cparasitic c=50f

* int2 as in circuits/int2.spice, with the loop probe between the OTA outputs (oap, oan) and
* the nets that they drive
xota vdda 0 en ib1 vgp vgn oap oan cmc vbc ota2
xcmfb vdda 0 outp outn cmc vcm vbc p1 p1b p2 p2b rst rstb cmfb
xsc vdda 0 x1p x1n vcm vgp vgn outp outn p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb sc2

* Tian probe: series voltage and shunt current injection, both sides
vpr_p oap outp dc 0 ac 0
vpr_n oan outn dc 0 ac 0
ipr_p 0 oap dc 0 ac 0
ipr_n 0 oan dc 0 ac 0

* adder load: x2 onto Cf2 (eight 20 fF units as one plate) in P1, plate to VCM in P2; the sum
* node sees the rest of the array (Cfu + Cf1, 180 fF) whose far plates sit on low-impedance
* u and x1, and is reset to VCM in P2
xm_a2p_n outp p1 a2p 0 sg13_lv_nmos w=0.3u l=0.13u
xm_a2p_p outp p1b a2p vdda sg13_lv_pmos w=0.6u l=0.13u
xm_a2n_n outn p1 a2n 0 sg13_lv_nmos w=0.3u l=0.13u
xm_a2n_p outn p1b a2n vdda sg13_lv_pmos w=0.6u l=0.13u
xm_r2p_n vcm p2 a2p 0 sg13_lv_nmos w=0.3u l=0.13u
xm_r2p_p vcm p2b a2p vdda sg13_lv_pmos w=0.6u l=0.13u
xm_r2n_n vcm p2 a2n 0 sg13_lv_nmos w=0.3u l=0.13u
xm_r2n_p vcm p2b a2n vdda sg13_lv_pmos w=0.6u l=0.13u
xm_rsp_n vcm p2 sp 0 sg13_lv_nmos w=0.3u l=0.13u
xm_rsp_p vcm p2b sp vdda sg13_lv_pmos w=0.6u l=0.13u
xm_rsn_n vcm p2 sn 0 sg13_lv_nmos w=0.3u l=0.13u
xm_rsn_p vcm p2b sn vdda sg13_lv_pmos w=0.6u l=0.13u
xc_f2p sp a2p cap_cmim w=10.18u l=10.18u
xc_f2n sn a2n cap_cmim w=10.18u l=10.18u
xc_restp sp vcm cap_cmim w=10.8u l=10.8u
xc_restn sn vcm cap_cmim w=10.8u l=10.8u
xcp_a2p a2p 0 cparasitic c=4f
xcp_a2n a2n 0 cparasitic c=4f
xcp_outp outp 0 cparasitic c=5f
xcp_outn outn 0 cparasitic c=5f

* bench-only ties for .op and .ac, each through a source that the control section trims until
* .op reproduces the voltage found in the transient: across each Ci2, across each CMFB Cc
* (CMC), from the shorted Cs2 bottom plates and the sum nodes to VCM.
* 10 GOhm, not 1 TOhm: with 100 GOhm and above the .op of this deck does not converge at all,
* and leakage of a fraction of a pA into CMC would move a 1 TOhm tie by volts. 10 GOhm ties load
* the outputs by 0.1% of the OTA's output resistance and put the Ci2 tie corner at 80 Hz, so the
* low-frequency figures are read at 1 kHz.
rt_ip outp tip 10G
vt_ip tip vgn dc 0
rt_in outn tin 10G
vt_in tin vgp dc 0
rt_cp cmc tcp 10G
vt_cp tcp outp dc 0
rt_cn cmc tcn 10G
vt_cn tcn outn dc 0
rt_bp xsc.bp tbp 10G
vt_bp tbp vcm dc 0
rt_sp sp vcm 10G
rt_sn sn vcm 10G

* A starting point at VCM for the outputs and virtual grounds: without it the .op of the
* cases now and then fails over to a transient op at a wrong point (seen at ss_cold).
.nodeset v(outp)=0.6 v(outn)=0.6 v(vgp)=0.6 v(vgn)=0.6

* itl1 is raised so that .op converges directly: its fallbacks (gmin and source stepping, then
* a transient op that starts the pwl sources at 0) end at a wrong point in this deck.
.options method=gear reltol=1e-4 itl1=2000
.control
set num_threads=1
save v(outp) v(outn) v(vgp) v(vgn) v(cmc) v(vbc) v(vcm) v(xsc.bp) v(oap) v(oan)
+ i(vpr_p) i(vpr_n) i(vsupa)

* values kept across analyses live in the constants plot, so they are created here
let bad = 0
let op0 = vector(8)
let op1 = vector(8)
let pm = vector(5)
let ugf = vector(5)
let tlf = vector(5)
let phlf = vector(5)
let alf = vector(5)
let sat_min = 1
let vd = @vsupd[dc]
let st = vector(8)
let cstate = vector(5)
let cmode = vector(5)
let cop = vector(5)
let k = 0
let j = 0
let np = 0
let sg = 0
let ph = 0
let hi2 = 0
let lo2 = 0
let tie = 0
let m = 0
let smin = 0
let smv = 0
let cmx = 0
let dmx = 0
let fu = 0
let pu = 0
let fr = 0
let flf = 0
let fmhz = 0
let p = 0
let g = 0
let a = 0
let cs = 0
let co = 0
let tg = vector(5)
let tv0 = vector(5)
let tbest = vector(5)
let ebest = vector(5)
let best = 0
let res = 0
let fstep = 0
let terr = vector(5)
let it = 0
let tmax = 0
let f1k = 0

* ---------- transient: reset, static P2 (op0), two clocks of x1, static P2 (op1) ----------
* op arrays: outp outn vgp vgn cmc vbc vcm bp
tran 2n 38u 0 20n uic
let w0 = (time ge 29u) and (time le 30u)
let w1 = (time ge 37u) and (time le 38u)
if mean(w0) = 0 or mean(w1) = 0
  let bad = bad + 1
  echo "check: transient did not reach its read windows"
else
  let op0[0] = mean(v(outp) * w0) / mean(w0)
  let op0[1] = mean(v(outn) * w0) / mean(w0)
  let op0[2] = mean(v(vgp) * w0) / mean(w0)
  let op0[3] = mean(v(vgn) * w0) / mean(w0)
  let op0[4] = mean(v(cmc) * w0) / mean(w0)
  let op0[5] = mean(v(vbc) * w0) / mean(w0)
  let op0[6] = mean(v(vcm) * w0) / mean(w0)
  let op0[7] = mean(v(xsc.bp) * w0) / mean(w0)
  let op1[0] = mean(v(outp) * w1) / mean(w1)
  let op1[1] = mean(v(outn) * w1) / mean(w1)
  let op1[2] = mean(v(vgp) * w1) / mean(w1)
  let op1[3] = mean(v(vgn) * w1) / mean(w1)
  let op1[4] = mean(v(cmc) * w1) / mean(w1)
  let op1[5] = mean(v(vbc) * w1) / mean(w1)
  let op1[6] = mean(v(vcm) * w1) / mean(w1)
  let op1[7] = mean(v(xsc.bp) * w1) / mean(w1)
end
let cm_err_mv = 1000 * ((op0[0] + op0[1]) / 2 - op0[6])
let cm_err_swing_mv = 1000 * ((op1[0] + op1[1]) / 2 - op1[6])
let cmc_minus_vbc_mv = 1000 * (op0[4] - op0[5])
let x2_swing_v = op1[0] - op1[1]
echo "cm_err_mv = $&cm_err_mv"
echo "cm_err_swing_mv = $&cm_err_swing_mv"
echo "cmc_minus_vbc_mv = $&cmc_minus_vbc_mv"
echo "x2_swing_v = $&x2_swing_v"
if abs(cm_err_mv) > 10
  let bad = bad + 1
  echo "check: output CM more than 10 mV from VCM"
end
if abs(x2_swing_v - 0.5) > 0.05
  let bad = bad + 1
  echo "check: x2 not within 50 mV of 0.5 V differential after two clocks"
end

* steepest slope of x2 in the two transfers, once the switches' feedthrough (first 20 ns) has
* passed: P2 closes at ta + th + 27n and ta + ts + th + 27n, and opens at ta + ts + 5n
let x2t = v(outp) - v(outn)
let wsl = ((time ge 31.0236u) and (time le 31.9531u)) or ((time ge 32.9767u) and (time le 33.9063u))
let slew_v_us = vecmax(abs(deriv(x2t)) * wsl) / 1e6
echo "slew_v_us = $&slew_v_us"

* ---------- five cases: state (2 = P2, 1 = P1), mode (-1 dm, +1 cm), op (0, 1) ----------
let cstate[0] = 2
let cmode[0] = -1
let cop[0] = 0
let cstate[1] = 2
let cmode[1] = 1
let cop[1] = 0
let cstate[2] = 1
let cmode[2] = -1
let cop[2] = 0
let cstate[3] = 1
let cmode[3] = 1
let cop[3] = 0
let cstate[4] = 2
let cmode[4] = -1
let cop[4] = 1

let k = 0
while k < 5
  let sg = cmode[k]
  let ph = 90 * (1 - sg)

  * phases
  let hi2 = vd * (cstate[k] eq 2)
  let lo2 = vd - hi2
  alter vp2 dc = $&hi2
  alter vp2e dc = $&hi2
  alter vp2b dc = $&lo2
  alter vp2eb dc = $&lo2
  alter vp1 dc = $&lo2
  alter vp1e dc = $&lo2
  alter vp1b dc = $&hi2
  alter vp1eb dc = $&hi2

  * ties at the state found, trimmed for the leakage that they carry
  if cop[k] eq 0
    let st = op0
  else
    let st = op1
  end
  let tg[0] = st[0] - st[3]
  let tg[1] = st[1] - st[2]
  let tg[2] = st[4] - st[0]
  let tg[3] = st[4] - st[1]
  let tg[4] = st[7] - st[6]
  * The trim keeps the best ties found and stops once they agree. An .op can miss now and
  * then, fall back to a transient op and land at a wrong point; the step is then halved
  * from the best ties, and the best ties are solved again at the end.
  let tv0 = tg
  let tbest = tg
  let ebest = tg * 0
  let best = 1
  let fstep = 1
  let it = 0
  while it < 8
    let tie = tv0[0]
    alter vt_ip dc = $&tie
    let tie = tv0[1]
    alter vt_in dc = $&tie
    let tie = tv0[2]
    alter vt_cp dc = $&tie
    let tie = tv0[3]
    alter vt_cn dc = $&tie
    let tie = tv0[4]
    alter vt_bp dc = $&tie
    op
    let terr[0] = tg[0] - (v(outp) - v(vgn))
    let terr[1] = tg[1] - (v(outn) - v(vgp))
    let terr[2] = tg[2] - (v(cmc) - v(outp))
    let terr[3] = tg[3] - (v(cmc) - v(outn))
    let terr[4] = (tg[4] - (v(xsc.bp) - v(vcm))) * (cstate[k] eq 2)
    let res = vecmax(abs(terr))
    if res < best
      let best = res
      let tbest = tv0
      let ebest = terr
      let fstep = 1
    else
      let fstep = fstep / 2
    end
    if res < 20u
      break
    end
    let tv0 = tbest + fstep * ebest
    let it = it + 1
  end
  if res > best
    let tv0 = tbest
    let tie = tv0[0]
    alter vt_ip dc = $&tie
    let tie = tv0[1]
    alter vt_in dc = $&tie
    let tie = tv0[2]
    alter vt_cp dc = $&tie
    let tie = tv0[3]
    alter vt_cn dc = $&tie
    let tie = tv0[4]
    alter vt_bp dc = $&tie
    op
    let terr[0] = tg[0] - (v(outp) - v(vgn))
    let terr[1] = tg[1] - (v(outn) - v(vgp))
    let terr[2] = tg[2] - (v(cmc) - v(outp))
    let terr[3] = tg[3] - (v(cmc) - v(outn))
    let terr[4] = (tg[4] - (v(xsc.bp) - v(vcm))) * (cstate[k] eq 2)
  end
  let tmax = 1000 * vecmax(abs(terr))
  let cmx = 1000 * ((v(outp) + v(outn)) / 2 - (st[0] + st[1]) / 2)
  let dmx = 1000 * ((v(outp) - v(outn)) - (st[0] - st[1]))
  echo "case $&k: op against transient, CM $&cmx mV, DM $&dmx mV, worst tie $&tmax mV"
  if abs(cmx) > 2 or abs(dmx) > 2
    let bad = bad + 1
    echo "check: .op of case $&k is more than 2 mV from the transient"
  end
  let smin = 1
  foreach dev tail in_p in_n cn_p cn_n snk_p snk_n
    let m = @n.xota.xm_{$dev}.nsg13_lv_nmos[vds] - @n.xota.xm_{$dev}.nsg13_lv_nmos[vdss]
    let smin = min(smin, m)
    let smv = 1000 * m
    echo "case $&k: $dev vds - vdsat $&smv mV"
  end
  foreach dev src_p src_n cp_p cp_n
    let m = @n.xota.xm_{$dev}.nsg13_lv_pmos[vds] - @n.xota.xm_{$dev}.nsg13_lv_pmos[vdss]
    let smin = min(smin, m)
    let smv = 1000 * m
    echo "case $&k: $dev vds - vdsat $&smv mV"
  end
  let smv = 1000 * smin
  echo "case $&k: least vds - vdsat of the OTA core $&smv mV"
  if cop[k] eq 0
    let sat_min = min(sat_min, smin)
  end

  * voltage injection
  alter @vpr_p[acmag] = 1
  alter @vpr_n[acmag] = 1
  alter @vpr_n[acphase] = $&ph
  alter @ipr_p[acmag] = 0
  alter @ipr_n[acmag] = 0
  ac dec 20 1 1g
  set pv = $curplot
  let tv = -(v(oap) + sg * v(oan)) / (v(outp) + sg * v(outn))
  let aota = (v(oap) - v(oan)) / (v(vgp) - v(vgn))

  * current injection
  alter @vpr_p[acmag] = 0
  alter @vpr_n[acmag] = 0
  alter @ipr_p[acmag] = 1
  alter @ipr_n[acmag] = 1
  alter @ipr_n[acphase] = $&ph
  ac dec 20 1 1g
  let ti = (2 - i(vpr_p) - sg * i(vpr_n)) / (i(vpr_p) + sg * i(vpr_n))
  let tvv = {$pv}.tv
  let tl = (tvv * ti - 1) / (tvv + ti + 2)
  let tm = mag(tl)
  let tp = 180 / pi * cph(tl)
  let lf = log10(real(frequency))
  let np = length(tm)

  * first fall of |T| through 1, interpolated in log f
  let fu = 0
  let pu = 0
  let j = 1
  while j < np
    if tm[j] < 1
      if tm[j-1] >= 1
        let fr = (0 - db(tm[j-1])) / (db(tm[j]) - db(tm[j-1]))
        let fu = 10^(lf[j-1] + fr * (lf[j] - lf[j-1]))
        let pu = tp[j-1] + fr * (tp[j] - tp[j-1])
        break
      end
    end
    let j = j + 1
  end
  let ugf[k] = fu
  let pm[k] = 180 + pu
  let tlf[k] = db(tm[60])
  let phlf[k] = tp[60]
  let alf[k] = db(mag({$pv}.aota[60]))
  let flf = real(frequency[60])
  if abs(flf - 1000) > 1
    let bad = bad + 1
    echo "check: frequency point 60 is not 1 kHz"
  end
  if fu eq 0
    let pm[k] = 0
    let bad = bad + 1
    echo "check: case $&k loop gain never falls through 0 dB"
  end
  if abs(phlf[k]) > 45
    let bad = bad + 1
    echo "check: case $&k loop gain phase at 1 kHz is not near 0 deg"
  end
  let fmhz = fu / 1e6
  let p = pm[k]
  let g = tlf[k]
  let a = alf[k]
  let cs = cstate[k]
  let co = cop[k]
  echo "case $&k: state P$&cs mode $&sg op $&co: T(1 kHz) $&g dB, UGF $&fmhz MHz, PM $&p deg, OTA gain $&a dB"
  let k = k + 1
end

* ---------- figures ----------
let sat_margin_mv = 1000 * (sat_min - 0.05)
echo "sat_margin_mv = $&sat_margin_mv"
if sat_margin_mv < 0
  let bad = bad + 1
  echo "check: an OTA core device is within 50 mV of vdsat"
end
let pm_deg = pm[0]
let pm_p1_deg = pm[2]
let pm_cm_deg = min(pm[1], pm[3])
let loop_gain_db = tlf[0]
let ugf_mhz = ugf[0] / 1e6
let ugf_cm_mhz = ugf[1] / 1e6
let ota_gain_db = alf[0]
let ota_gain_swing_db = alf[4]
echo "loop_gain_db = $&loop_gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "ugf_cm_mhz = $&ugf_cm_mhz"
echo "ota_gain_db = $&ota_gain_db"
echo "ota_gain_swing_db = $&ota_gain_swing_db"
echo "checks_failed = $&bad"
if bad > 0
  let pm_deg = 0
  let pm_cm_deg = 0
  let pm_p1_deg = 0
end
echo "pm_p1_deg = $&pm_p1_deg"
echo "pm_deg = $&pm_deg"
echo "pm_cm_deg = $&pm_cm_deg"
.endc
.end
