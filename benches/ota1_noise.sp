ota1_noise: input-referred noise of ota1 in the first integrator (.noise, choppers static)

* state of the bench, set by alterparam from the control section
* tr1 = 1 runs the phase sequence from reset, 0 holds the final state for .op/.ac
* ph2 = 1 ends in P2 (transfer), 0 in P1 (sampling); chb selects chopper state B
.param tr1=1 ph2=0 chb=0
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

* first integrator as in circuits/int1.spice; the probe stays in place, idle
xota vdda 0 en ib1 vgp_o vgn x1po x1no cmc vbc cha chab chb chbb ota1
* noise input in series with the OTA input: its noise refers to the differential input
vns vgp_o vgp dc 0 ac 1
xcmfb vdda 0 outp outn cmc vcm vbc p1 p1b p2 p2b rst rstb cmfb
xsc vdda 0 inp inn vrefp vrefn vcm vgp vgn outp outn p1 p1b p1e p1eb p2 p2b p2e p2eb
+ dp dpb dn dnb rst rstb sc1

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
* They are 100 MOhm in the .op, not 1 TOhm: gate and switch leakage beat 1 TOhm and left the
* outputs at the rail. Their corners stay below 3 kHz, far under the loops' crossovers.
rtie_p vgn outp {rtie}
rtie_n vgp outn {rtie}
rtie_cp outp tie_cm {2 * rtie}
rtie_cn outn tie_cm {2 * rtie}
vtie_cmc tie_cm cmc {vcmc}
rtie_sp sump vcm {rtie}
rtie_sn sumn vcm {rtie}
rtie_s2p s2p vcm {rtie}
rtie_s2n s2n vcm {rtie}
.nodeset v(outp)=0.6 v(outn)=0.6 v(x1po)={0.6 - vod / 2} v(x1no)={0.6 + vod / 2} v(vgp)=0.6 v(vgn)=0.6 v(cmc)=0.3 v(vbc)=0.3

.control
set num_threads=1
save v(outp) v(outn) v(cmc) v(vbc) v(vgp) v(vgn) v(vcm)

let bad = 0
let ocm_tran = 0
let cc_tran = 0
let vt0 = 0
let e1 = 0
let it = 0
let ocm_op = 0
let vds = 0
let vdss = 0
let marg = 0
let marg_mv = 0
let gm_min = 1
let white = 0
let fc = 0
let s256 = 0

* operating point from a clocked transient ending in P1, chopper state A
alterparam tr1 = 1
alterparam rtie = 1e15
reset
tran 2n 20u 0 20n
let ocm = (v(outp) + v(outn)) / 2 - v(vcm)
let win = time ge (time[length(time) - 1] - 100n)
let ocm_tran = mean(ocm * win) / mean(win)
let cc_tran = mean(((v(outp) + v(outn)) / 2 - v(cmc)) * win) / mean(win)
let ocm_mv = ocm_tran * 1e3
echo "transient output CM error $&ocm_mv mV"
if abs(ocm_tran) > 10m
  let bad = bad + 1
  echo "check: output CM $&ocm_mv mV from VCM"
end

* ties for .op and .noise, the level across Cc trimmed to the transient's output CM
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
  echo "check: .op output CM misses the transient's by more than 1 mV"
end

* saturation of the OTA core and gm of the input pair; an extracted netlist renames the
* devices, so a configuration of drawn cells sets drawn and these stay with the schematic runs
if $?drawn = 0
  foreach dev xm_in_a xm_in_b xm_tail xm_nc_a xm_nc_b xm_snk_a xm_snk_b xm_bst_a xm_bst_b
    let vds = @n.xota.{$dev}.nsg13_lv_nmos[vds]
    let vdss = @n.xota.{$dev}.nsg13_lv_nmos[vdss]
    let marg = vds - vdss
    if marg < 0.05
      let bad = bad + 1
      let marg_mv = marg * 1e3
      echo "check: $dev vds - vdsat = $&marg_mv mV"
    end
  end
  foreach dev xm_src_a xm_src_b xm_pc_a xm_pc_b xm_bst_ld_a xm_bst_ld_b
    let vds = abs(@n.xota.{$dev}.nsg13_lv_pmos[vds])
    let vdss = abs(@n.xota.{$dev}.nsg13_lv_pmos[vdss])
    let marg = vds - vdss
    if marg < 0.05
      let bad = bad + 1
      let marg_mv = marg * 1e3
      echo "check: $dev vds - vdsat = $&marg_mv mV"
    end
  end
  let gm_a = @n.xota.xm_in_a.nsg13_lv_nmos[gm]
  let gm_b = @n.xota.xm_in_b.nsg13_lv_nmos[gm]
  let gm_min = gm_a
  if gm_b < gm_min
    let gm_min = gm_b
  end
end

* noise at the differential output, referred to vns
noise v(x1po,x1no) vns dec 20 1 100meg
setplot previous
let f = real(frequency)
let sn = inoise_spectrum
let n = length(sn)
* white level: the lowest density between 10 kHz and 10 MHz
let band = (f ge 1e4) and (f le 1e7)
let white = vecmin(sn + (1 - band) * 1)
let fwhite = vecmax((sn le white) * band * f)
* flicker corner: the highest frequency below the white minimum where the PSD is twice the white PSD
let hi = (sn * sn gt 2 * white * white) and (f lt fwhite)
let fc = vecmax(hi * f)
if fc = 0
  let bad = bad + 1
  echo "check: no flicker corner found above 1 Hz"
end
let fwhite_khz = fwhite / 1e3
echo "white minimum at $&fwhite_khz kHz"
* density near fs/2 (256 kHz), where chopping moves the 500 Hz band
let near = abs(log10(f / 256e3))
let i256 = 0
let k = 0
let best = 1
while k < n
  if near[k] < best
    let best = near[k]
    let i256 = k
  end
  let k = k + 1
end
let s256 = sn[i256]
if white le 0
  let bad = bad + 1
  echo "check: no white density"
end

let white_nv = white * 1e9
let flicker_corner_hz = fc
let s256_nv = s256 * 1e9
let inband_v2 = s256 * s256 * 500
let inband_uv = sqrt(inband_v2) * 1e6
let gm_in_us = gm_min * 1e6
echo "density: white $&white_nv nV/rtHz, 256 kHz $&s256_nv nV/rtHz, in band $&inband_v2 V^2"
echo "note: these figures are an estimate from .noise of the OTA in its loop, choppers held static in state A (P1 state)"
if bad > 0
  echo "check: $&bad sanity checks failed"
  let white_nv = 1e6
  let inband_v2 = 1
  let inband_uv = 1e6
end
echo "checks_failed = $&bad"
if $?drawn = 0
  echo "gm_in_us = $&gm_in_us"
else
  echo "note: saturation check and gm not read, the extracted netlist renames the devices"
end
echo "white_nv_rthz = $&white_nv"
echo "flicker_corner_hz = $&flicker_corner_hz"
echo "density_256k_nv_rthz = $&s256_nv"
echo "chopped_inband_v2 = $&inband_v2"
echo "chopped_inband_uv = $&inband_uv"
.endc
.end
