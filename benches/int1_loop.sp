int1_loop: first-integrator differential and common-mode loop gain (int1 opened at the OTA outputs)

* state of the bench, set by alterparam from the control section
* tr1 = 1 runs the phase sequence from reset, 0 holds the final state for .op/.ac
* ph2 = 1 ends in P2 (transfer), 0 in P1 (sampling); chb selects chopper state B
.param tr1=1 ph2=1 chb=0
.param vcmc=0.3 rtie=1e12
.param avp=0 avn=0 aip=0 ain=0 vod=0
.param trel=2u

* references and inputs
vrefp_s refp_s 0 1.1
rrefp refp_s vrefp 50
crefp vrefp 0 100n
vrefn_s refn_s 0 0.1
rrefn refn_s vrefn 50
crefn vrefn 0 100n
vvcm_s vcm_s 0 0.6
rvcm vcm_s vcm 50
cvcm vcm 0 100n
* input at +FS, so the P2 transfer with DP moves no charge and x1 stays near zero
vinp_s inp_s 0 1.1
rinp inp_s inp 1k
vinn_s inn_s 0 0.1
rinn inn_s inn 1k

* supplies, ramped in the transient so that it starts from a defined state
vdda_s vdda_s 0 pwl(0 {vdd * (1 - tr1)} 0.5u {vdd})
rdda vdda_s vdda 1
vddd_s vddd_s 0 pwl(0 {vddd * (1 - tr1)} 0.5u {vddd})
rddd vddd_s vddd 1

* phases at VDDD level, 50 Ohm and 20 pF give 2 ns edges
* reset until trel, then nclk clocks (P1, then P2 with DP) and the final phase held from thold
.param tclk=1.953125u nclk=8
.param thold={trel + (nclk - 0.5 * ph2) * tclk}
vp1_raw p1_raw 0 pulse(0 1 {trel + 20n} 1n 1n {tclk / 2 - 22n} {tclk})
vp1e_raw p1e_raw 0 pulse(0 1 {trel + 20n} 1n 1n {tclk / 2 - 27n} {tclk})
vp2_raw p2_raw 0 pulse(0 1 {trel + tclk / 2 + 20n} 1n 1n {tclk / 2 - 22n} {tclk})
brst rst_s 0 v = v(vddd) * tr1 * (1 - u(time - trel))
bp1 p1_s 0 v = v(vddd) * ((1 - tr1) * (1 - ph2) + tr1 * (u(time - trel) * (1 - u(time - thold)) * v(p1_raw) + (1 - ph2) * u(time - thold - 20n)))
bp1e p1e_s 0 v = v(vddd) * ((1 - tr1) * (1 - ph2) + tr1 * (u(time - trel) * (1 - u(time - thold)) * v(p1e_raw) + (1 - ph2) * u(time - thold - 20n)))
bp2 p2_s 0 v = v(vddd) * ((1 - tr1) * ph2 + tr1 * (u(time - trel) * (1 - u(time - thold)) * v(p2_raw) + ph2 * u(time - thold - 20n)))
ben en_s 0 v = v(vddd)
bcha cha_s 0 v = v(vddd) * (1 - chb)
bchb chb_s 0 v = v(vddd) * chb
bzero zero_s 0 v = 0
brstb rstb_s 0 v = v(vddd) - v(rst_s)
bp1b p1b_s 0 v = v(vddd) - v(p1_s)
bp1eb p1eb_s 0 v = v(vddd) - v(p1e_s)
bp2b p2b_s 0 v = v(vddd) - v(p2_s)
bchab chab_s 0 v = v(vddd) - v(cha_s)
bchbb chbb_s 0 v = v(vddd) - v(chb_s)
bone one_s 0 v = v(vddd)
rrst rst_s rst 50
crst rst 0 20p
rrstb rstb_s rstb 50
crstb rstb 0 20p
rp1 p1_s p1 50
cp1 p1 0 20p
rp1b p1b_s p1b 50
cp1b p1b 0 20p
rp1e p1e_s p1e 50
cp1e p1e 0 20p
rp1eb p1eb_s p1eb 50
cp1eb p1eb 0 20p
rp2 p2_s p2 50
cp2 p2 0 20p
rp2b p2b_s p2b 50
cp2b p2b 0 20p
rp2e p2_s p2e 50
cp2e p2e 0 20p
rp2eb p2b_s p2eb 50
cp2eb p2eb 0 20p
rdp p2_s dp 50
cdp dp 0 20p
rdpb p2b_s dpb 50
cdpb dpb 0 20p
rdn zero_s dn 50
cdn dn 0 20p
rdnb one_s dnb 50
cdnb dnb 0 20p
ren en_s en 50
cen en 0 20p
rcha cha_s cha 50
ccha cha 0 20p
rchab chab_s chab 50
cchab chab 0 20p
rchb chb_s chb 50
cchb chb 0 20p
rchbb chbb_s chbb 50
cchbb chbb 0 20p

* bias cell feeds the OTA; IB2 into a copy of ota2's IB diode
xbias vdda 0 en ib1 ib2 bok bias
xm_ib2_load ib2 ib2 0 0 sg13_lv_nmos w=2u l=2u

* first integrator, its OTA outputs split off onto x1po and x1no for the probe
* tools/int1_loop.py writes int1_open from the netlist's int1 and runs this deck
xint1 vdda 0 en ib1 inp inn vrefp vrefn vcm outp outn p1 p1b p1e p1eb p2 p2b p2e p2eb
+ dp dpb dn dnb rst rstb cha chab chb chbb x1po x1no int1_open

* loop probe (Middlebrook): voltage injection between driver and load, current injection into
* the load side, on both outputs; DM or CM by the signs of the AC magnitudes
vinj_p x1pm x1po dc {vod / 2} ac {avp}
vsen_p x1pm outp 0
iinj_p 0 x1pm dc 0 ac {aip}
vinj_n x1nm x1no dc {-vod / 2} ac {avn}
vsen_n x1nm outn 0
iinj_n 0 x1nm dc 0 ac {ain}

* next stage in P1: Cs2 0.1 pF with its top plate at VCM, Cf1 160 fF onto the adder's
* floating sum node (Cfu and Cf2, 180 fF, to driven plates)
xm_s2p_n outp p1 s2p 0 sg13_lv_nmos w=0.3u l=0.13u
xm_s2p_p outp p1b s2p vdda sg13_lv_pmos w=0.6u l=0.13u
xm_s2n_n outn p1 s2n 0 sg13_lv_nmos w=0.3u l=0.13u
xm_s2n_p outn p1b s2n vdda sg13_lv_pmos w=0.6u l=0.13u
xc_s2p s2p vcm cap_cmim w=8.165u l=8.165u
xc_s2n s2n vcm cap_cmim w=8.165u l=8.165u
xm_f1p_n outp p1 f1p 0 sg13_lv_nmos w=0.3u l=0.13u
xm_f1p_p outp p1b f1p vdda sg13_lv_pmos w=0.6u l=0.13u
xm_f1n_n outn p1 f1n 0 sg13_lv_nmos w=0.3u l=0.13u
xm_f1n_p outn p1b f1n vdda sg13_lv_pmos w=0.6u l=0.13u
xc_f1p f1p sump cap_cmim w=10.33u l=10.33u
xc_f1n f1n sumn cap_cmim w=10.33u l=10.33u
xc_sump sump vcm cap_cmim w=10.95u l=10.95u
xc_sumn sumn vcm cap_cmim w=10.95u l=10.95u
xm_rsp_n vcm p2 sump 0 sg13_lv_nmos w=0.3u l=0.13u
xm_rsp_p vcm p2b sump vdda sg13_lv_pmos w=0.6u l=0.13u
xm_rsn_n vcm p2 sumn 0 sg13_lv_nmos w=0.3u l=0.13u
xm_rsn_p vcm p2b sumn vdda sg13_lv_pmos w=0.6u l=0.13u
xm_rf1p_n vcm p2 f1p 0 sg13_lv_nmos w=0.3u l=0.13u
xm_rf1p_p vcm p2b f1p vdda sg13_lv_pmos w=0.6u l=0.13u
xm_rf1n_n vcm p2 f1n 0 sg13_lv_nmos w=0.3u l=0.13u
xm_rf1n_p vcm p2b f1n vdda sg13_lv_pmos w=0.6u l=0.13u

* bench-only DC ties for the .op: across Ci1, the sum nodes, Cs2's plates, and CMC to the output
* CM less the voltage that Cc held in the transient (closes the CM loop at DC, as the CMFB does).
* Ci1's plates and CMC are inner nets of int1, which ngspice lets a top-level element reach by
* their flattened names (xint1.cmc).
* They are 100 MOhm in the .op, not 1 TOhm: gate and switch leakage beat 1 TOhm and left the
* outputs at the rail. Their corners stay below 3 kHz, far under the loops' crossovers.
rtie_p xint1.vgn outp {rtie}
rtie_n xint1.vgp outn {rtie}
rtie_cp outp tie_cm {2 * rtie}
rtie_cn outn tie_cm {2 * rtie}
vtie_cmc tie_cm xint1.cmc {vcmc}
rtie_sp sump vcm {rtie}
rtie_sn sumn vcm {rtie}
rtie_s2p s2p vcm {rtie}
rtie_s2n s2n vcm {rtie}
.nodeset v(outp)=0.6 v(outn)=0.6 v(x1po)={0.6 - vod / 2} v(x1no)={0.6 + vod / 2} v(xint1.vgp)=0.6 v(xint1.vgn)=0.6
+ v(xint1.cmc)=0.3 v(xint1.vbc)=0.3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(xint1.cmc) v(xint1.vbc) v(xint1.vgp) v(xint1.vgn) v(vcm)

* figures are worst cases over the four states
let pm_p2 = 999
let pm_p1 = 999
let pm_cm = 999
let ugf_p2 = 0
let ugf_p1 = 0
let ugf_cm = 0
let gain_loop = 999
let gain_ota = 999
let gain_swing = 999
let ocm_worst = 0
let sat_worst = 999
let bad = 0
let nstate = 0
* scalars kept in the const plot across the runs
let ph = 0
let cb = 0
let ocm_tran = 0
let cmc_tran = 0
let cc_tran = 0
let vod_tran = 0
let ocm_mv = 0
let vod_mv = 0
let vt0 = 0
let e1 = 0
let it = 0
let ocm_op = 0
let vds = 0
let vdss = 0
let marg = 0
let marg_mv = 0
let n = 0
let i0 = 0
let fr = 0
let f1 = 0
let f2 = 0
let fu = 0
let pm = 0
let fu_mhz = 0
let lg = 0
let ag = 0
let aw1 = 0
let vodw = 0

* saturation check list: the OTA core
set nmos_core = ( xm_in_a xm_in_b xm_ic_a xm_ic_b xm_tail xm_nc_a xm_nc_b xm_snk_a xm_snk_b xm_bst_a xm_bst_b )
set pmos_core = ( xm_src_a xm_src_b xm_pc_a xm_pc_b xm_bst_ld_a xm_bst_ld_b )

* states run: all four, unless loop_states is set (the model's parameter run takes P2 A alone)
if $?loop_states = 0
  set loop_states = 4
end
let nrun = $loop_states
let k = 0
while k < nrun
  let ph = 1 - floor(k / 2)
  let cb = k - 2 * floor(k / 2)
  if ph > 0
    set state = "P2"
  else
    set state = "P1"
  end
  if cb > 0
    set state = "$state B"
  else
    set state = "$state A"
  end

  * operating point from the clocked transient, ties open
  alterparam tr1 = 1
  alterparam ph2 = $&ph
  alterparam chb = $&cb
  alterparam rtie = 1e15
  alterparam avp = 0
  alterparam avn = 0
  alterparam aip = 0
  alterparam ain = 0
  alterparam vod = 0
  reset
  tran 2n 20u 0 20n
  let ocm = (v(outp) + v(outn)) / 2 - v(vcm)
  let win = time ge (time[length(time) - 1] - 100n)
  let ocm_tran = mean(ocm * win) / mean(win)
  let cmc_tran = mean(v(xint1.cmc) * win) / mean(win)
  let cc_tran = mean(((v(outp) + v(outn)) / 2 - v(xint1.cmc)) * win) / mean(win)
  let vod_tran = mean((v(outp) - v(outn)) * win) / mean(win)
  let ocm_mv = ocm_tran * 1e3
  let vod_mv = vod_tran * 1e3
  echo "state $state: transient output CM error $&ocm_mv mV, output DM $&vod_mv mV, CMC $&cmc_tran V"
  if abs(ocm_tran) > abs(ocm_worst)
    let ocm_worst = ocm_tran
  end

  * ties for .op and .ac; the level across Cc is trimmed until the output CM of the .op equals the
  * transient's, because gate and switch leakage shift it by up to a few millivolts
  alterparam tr1 = 0
  alterparam rtie = 1e8
  let vt0 = cc_tran
  let it = 0
  while it < 3
    alterparam vcmc = $&vt0
    reset
    op
    let e1 = (v(outp) + v(outn)) / 2 - v(vcm) - ocm_tran
    if abs(e1) < 0.1m
      break
    end
    let vt0 = vt0 - e1
    let it = it + 1
  end
  let ocm_op = (v(outp) + v(outn)) / 2 - v(vcm)
  if abs(ocm_op - ocm_tran) > 1m
    let bad = bad + 1
    echo "check: $state .op output CM misses the transient's by more than 1 mV"
  end

  * saturation of the OTA core at this point; an extracted netlist renames its devices, so
  * tools/int1_loop.py sets drawn for a flat int1 and the check stays with the schematic runs
  if $?drawn = 0
    foreach dev $nmos_core
      let vds = @n.xint1.xota.{$dev}.nsg13_lv_nmos[vds]
      let vdss = @n.xint1.xota.{$dev}.nsg13_lv_nmos[vdss]
      let marg = vds - vdss
      if marg < sat_worst
        let sat_worst = marg
      end
      if marg < 0.05
        let bad = bad + 1
        let marg_mv = marg * 1e3
        echo "check: $state $dev vds - vdsat = $&marg_mv mV"
      end
    end
    foreach dev $pmos_core
      let vds = abs(@n.xint1.xota.{$dev}.nsg13_lv_pmos[vds])
      let vdss = abs(@n.xint1.xota.{$dev}.nsg13_lv_pmos[vdss])
      let marg = vds - vdss
      if marg < sat_worst
        let sat_worst = marg
      end
      if marg < 0.05
        let bad = bad + 1
        let marg_mv = marg * 1e3
        echo "check: $state $dev vds - vdsat = $&marg_mv mV"
      end
    end
  end

  * differential loop: voltage then current injection
  alterparam avp = 1
  alterparam avn = -1
  reset
  ac dec 20 1m 1g
  let tv = -(v(x1po) - v(x1no)) / (v(x1pm) - v(x1nm))
  let aota = (v(x1po) - v(x1no)) / (v(xint1.vgp) - v(xint1.vgn))
  set pv = "$curplot"
  alterparam avp = 0
  alterparam avn = 0
  alterparam aip = 1
  alterparam ain = -1
  reset
  ac dec 20 1m 1g
  let ix = i(vsen_p) - i(vsen_n)
  let ti = -(ix - 2) / ix
  let tv = {$pv}.tv
  * Middlebrook's double injection
  let tl = (tv * ti - 1) / (tv + ti + 2)
  let tdb = db(tl)
  let tph = 180 / pi * cph(tl)
  * P2 A for the datasheet plot
  if k eq 0
    wrdata int1_loop_ac.txt tdb tph
  end
  let n = length(tdb)
  let cr = (tdb[0, n - 2] ge 0) and (tdb[1, n - 1] lt 0)
  let iv = vector(n - 1)
  let i0 = vecmin(iv + (1 - cr) * 1e9)
  let pm = 0
  let fu = 0
  if i0 < n
    let fr = tdb[i0] / (tdb[i0] - tdb[i0 + 1])
    let f1 = real(frequency[i0])
    let f2 = real(frequency[i0 + 1])
    let fu = f1 * (f2 / f1) ^ fr
    let pm = 180 + tph[i0] + fr * (tph[i0 + 1] - tph[i0])
  else
    let bad = bad + 1
    echo "check: $state differential loop gain never crosses unity"
  end
  if abs(tph[0]) > 45
    let bad = bad + 1
    echo "check: $state differential loop gain has the wrong sign at low frequency"
  end
  * loop gain and OTA gain at 10 Hz (index 80), above the ties' corner
  let lg = tdb[80]
  let ag = db({$pv}.aota[80])
  let fu_mhz = fu / 1e6
  echo "state $state: differential PM $&pm deg at $&fu_mhz MHz, loop gain $&lg dB, OTA gain $&ag dB"
  if lg < gain_loop
    let gain_loop = lg
  end
  if ag < gain_ota
    let gain_ota = ag
  end
  if ph > 0
    if pm < pm_p2
      let pm_p2 = pm
      let ugf_p2 = fu_mhz
    end
  else
    if pm < pm_p1
      let pm_p1 = pm
      let ugf_p1 = fu_mhz
    end
  end

  * common-mode loop through the CMFB
  alterparam aip = 0
  alterparam ain = 0
  alterparam avp = 1
  alterparam avn = 1
  reset
  ac dec 20 1m 1g
  let tv = -(v(x1po) + v(x1no)) / (v(x1pm) + v(x1nm))
  set pv = "$curplot"
  alterparam avp = 0
  alterparam avn = 0
  alterparam aip = 1
  alterparam ain = 1
  reset
  ac dec 20 1m 1g
  let ix = i(vsen_p) + i(vsen_n)
  let ti = -(ix - 2) / ix
  let tv = {$pv}.tv
  * Middlebrook's double injection
  let tl = (tv * ti - 1) / (tv + ti + 2)
  let tdb = db(tl)
  let tph = 180 / pi * cph(tl)
  let n = length(tdb)
  let cr = (tdb[0, n - 2] ge 0) and (tdb[1, n - 1] lt 0)
  let iv = vector(n - 1)
  let i0 = vecmin(iv + (1 - cr) * 1e9)
  let pm = 0
  let fu = 0
  if i0 < n
    let fr = tdb[i0] / (tdb[i0] - tdb[i0 + 1])
    let f1 = real(frequency[i0])
    let f2 = real(frequency[i0 + 1])
    let fu = f1 * (f2 / f1) ^ fr
    let pm = 180 + tph[i0] + fr * (tph[i0 + 1] - tph[i0])
  else
    let bad = bad + 1
    echo "check: $state common-mode loop gain never crosses unity"
  end
  let fu_mhz = fu / 1e6
  let lg = tdb[80]
  echo "state $state: common-mode PM $&pm deg at $&fu_mhz MHz, loop gain $&lg dB"
  if pm < pm_cm
    let pm_cm = pm
    let ugf_cm = fu_mhz
  end

  * OTA gain with the OTA's own outputs at -0.5 V and +0.5 V differential (P2 states)
  alterparam avp = 0
  alterparam avn = 0
  alterparam aip = 0
  alterparam ain = 0
  if ph > 0
    foreach sw -0.5 0.5
      alterparam vod = $sw
      reset
      op
      let vodw = v(x1po) - v(x1no)
      alterparam avp = 1
      alterparam avn = -1
      reset
      ac dec 10 1 10
      let aw = db((v(x1po) - v(x1no)) / (v(xint1.vgp) - v(xint1.vgn)))
      let aw1 = aw[1]
      echo "state $state: OTA output $&vodw V differential, gain $&aw1 dB"
      if aw1 < gain_swing
        let gain_swing = aw1
      end
    end
  end
  let nstate = nstate + 1
  let k = k + 1
end

* figures, failing values where a check did not hold
let ocm_err_mv = ocm_worst * 1e3
let sat_margin_mv = sat_worst * 1e3
if abs(ocm_worst) > 10m
  let bad = bad + 1
  echo "check: output CM $&ocm_err_mv mV from VCM"
end
if nstate < nrun
  let bad = bad + 1
end
if bad > 0
  echo "check: $&bad sanity checks failed"
  let pm_p2 = 0
  let pm_p1 = 0
  let pm_cm = 0
end
echo "checks_failed = $&bad"
echo "ocm_err_mv = $&ocm_err_mv"
if $?drawn = 0
  echo "sat_margin_mv = $&sat_margin_mv"
else
  echo "note: saturation check not run, the extracted netlist renames the devices"
end
echo "loop_gain_db = $&gain_loop"
echo "ota_gain_db = $&gain_ota"
echo "ota_gain_swing_db = $&gain_swing"
echo "ugf_mhz = $&ugf_p2"
echo "ugf_p1_mhz = $&ugf_p1"
echo "ugf_cm_mhz = $&ugf_cm"
echo "pm_deg = $&pm_p2"
echo "pm_p1_deg = $&pm_p1"
echo "pm_cm_deg = $&pm_cm"
.endc
.end
