offset: residual input offset of the chopped first integrator, input at VCM, D alternating at fs/2
* One run of three segments, each a release from reset followed by 36 clocks. D alternates on a
* free-running fs/2 pattern and each segment lasts 37 clocks, so segment 0 has D = 1 with
* chopper state A (transfers 0, 2, ...) and segment 1 with state B. x1 is read after transfers 2
* and 34, and vos = drift / (c1 x 32). Segment 2 repeats segment 0 with 40 uV applied at the
* input: res_uv is how far its reading moves from 40 uV.
* vos_uv is segment 0 or 1, the larger in magnitude. Sanity: each segment must start in state A,
* toggle the chopper, and step x1 by c1 (VREFN - VREFP) = -0.25 V (or +0.25 V) and back;
* otherwise vos_uv = 999.

.include circuits/int1.spice

.param ts=1.953125u trel=2u tseg={37*ts} uin=40u

* supplies; the run starts from the operating point of power-down, which is fully defined
vdda_s vdda_r 0 {vdd}
rvdda vdda_r vdda 1
vddd_s vddd_r 0 {vddd}
rvddd vddd_r vddd 1

* references through 50 Ohm with 100 nF
vrefp_s refp_s 0 1.1
rrefp refp_s vrefp 50
crefp vrefp 0 100n
vrefn_s refn_s 0 0.1
rrefn refn_s vrefn 50
crefn vrefn 0 100n
vvcm_s vcm_s 0 0.6
rvcm vcm_s vcm 50
cvcm vcm 0 100n

* inputs at VCM through 1 kOhm a side; +-uin/2 in segment 2, applied during its reset
vinp_s inp_s vcm pwl(0 0 {trel+2*tseg-ts} 0 {trel+2*tseg-ts+2n} {uin/2})
rinp inp_s inp 1k
vinn_s inn_s vcm pwl(0 0 {trel+2*tseg-ts} 0 {trel+2*tseg-ts+2n} {-uin/2})
rinn inn_s inn 1k

* CLK through 50 Ohm, 2 ns edges, first rise at trel
vclk_s clk_s 0 pulse(0 {vddd} {trel} 2n 2n {ts/2-2n} {ts})
rclk clk_s clk 50

* control lines at VDDD level, 50 Ohm, 2 ns edges. Each segment is released 3 ns after a CLK
* rise and runs 36 clocks, then one clock of reset with the clocks and the chopper stopped.
.param t1={trel+3n} t2={trel+tseg+3n} t3={trel+2*tseg+3n}
.param e1={t1+36*ts} e2={t2+36*ts} e3={t3+36*ts}
vbias_en_s bias_en_s 0 pwl(0 0 0.2u 0 0.202u {vddd})
rbias_en bias_en_s bias_en 50
vclk_en_s clk_en_s 0 pwl(0 0 {t1} 0 {t1+2n} {vddd} {e1} {vddd} {e1+2n} 0 {t2} 0 {t2+2n} {vddd}
+ {e2} {vddd} {e2+2n} 0 {t3} 0 {t3+2n} {vddd} {e3} {vddd} {e3+2n} 0)
rclk_en clk_en_s clk_en 50
vchop_en_s chop_en_s 0 pwl(0 0 {t1} 0 {t1+2n} {vddd} {e1} {vddd} {e1+2n} 0 {t2} 0 {t2+2n} {vddd}
+ {e2} {vddd} {e2+2n} 0 {t3} 0 {t3+2n} {vddd} {e3} {vddd} {e3+2n} 0)
rchop_en chop_en_s chop_en 50
vrst_s rst_s 0 pwl(0 {vddd} {t1} {vddd} {t1+2n} 0 {e1} 0 {e1+2n} {vddd} {t2} {vddd} {t2+2n} 0
+ {e2} 0 {e2+2n} {vddd} {t3} {vddd} {t3+2n} 0 {e3} 0 {e3+2n} {vddd})
rrst rst_s rst 50
vrstb_s rstb_s 0 pwl(0 0 {t1} 0 {t1+2n} {vddd} {e1} {vddd} {e1+2n} 0 {t2} 0 {t2+2n} {vddd}
+ {e2} {vddd} {e2+2n} 0 {t3} 0 {t3+2n} {vddd} {e3} {vddd} {e3+2n} 0)
rrstb rstb_s rstb 50

* comparator input: SP above SN around the CLK falls of even clocks (counted from trel), so the
* quantizer's own select gates give D = 1, 0, 1, ... in P2
vsp_s sp_s 0 pulse(0.55 0.65 {trel+ts/4} 2n 2n {ts-2n} {2*ts})
rsp sp_s sp 1k
vsn_s sn_s 0 pulse(0.65 0.55 {trel+ts/4} 2n 2n {ts-2n} {2*ts})
rsn sn_s sn 1k

* the blocks
xbias vdda 0 bias_en ib1 ib2 bok bias
xclkgen vddd 0 clk clk_en chop_en p1 p1b p1e p1eb p2 p2b p2e p2eb cha chab chb chbb cmpclk clkgen
xquant vdda vddd 0 sp sn cmpclk p2 p2b out dp dpb dn dnb quant
xint1 vdda 0 bias_en ib1 inp inn vrefp vrefn vcm x1p x1n p1 p1b p1e p1eb p2 p2b p2e p2eb
+ dp dpb dn dnb rst rstb cha chab chb chbb int1

* int2's bias input, an NMOS diode
xm_ib2 ib2 ib2 0 0 sg13_lv_nmos w=2u l=2u

* the load of x1: Cs2 (0.1 pF) and Cf1 (160 fF) a side
xc_s2p x1p vcm cap_cmim w=8.165u l=8.165u
xc_s2n x1n vcm cap_cmim w=8.165u l=8.165u
xc_f1p x1p vcm cap_cmim w=10.33u l=10.33u
xc_f1n x1n vcm cap_cmim w=10.33u l=10.33u

* wire loads of the macro's nets (estimates), phase lines with the gates of int2 and the adder
xcw_x1p x1p 0 cparasitic c=20f
xcw_x1n x1n 0 cparasitic c=20f
xcw_p1 p1 0 cparasitic c=100f
xcw_p1b p1b 0 cparasitic c=100f
xcw_p2 p2 0 cparasitic c=100f
xcw_p2b p2b 0 cparasitic c=100f
xcw_p1e p1e 0 cparasitic c=60f
xcw_p1eb p1eb 0 cparasitic c=60f
xcw_p2e p2e 0 cparasitic c=60f
xcw_p2eb p2eb 0 cparasitic c=60f
xcw_cha cha 0 cparasitic c=15f
xcw_chab chab 0 cparasitic c=15f
xcw_chb chb 0 cparasitic c=15f
xcw_chbb chbb 0 cparasitic c=15f
xcw_dp dp 0 cparasitic c=20f
xcw_dpb dpb 0 cparasitic c=20f
xcw_dn dn 0 cparasitic c=20f
xcw_dnb dnb 0 cparasitic c=20f
xcw_cmpclk cmpclk 0 cparasitic c=20f
xcw_rst rst 0 cparasitic c=50f
xcw_rstb rstb 0 cparasitic c=50f
xcw_ib1 ib1 0 cparasitic c=30f

* cshunt puts 10 aF on every node: without it the run stops with 'timestep too small' within a
* few clocks of chopping
.options reltol=1e-4 cshunt=1e-17
.control
set num_threads=1
save v(x1p) v(x1n) v(cha) v(chb) v(vddd)
tran 1n 218u 0 20n
let half = v(vddd)[length(time)-1] / 2
let x1 = v(x1p) - v(x1n)
let ts = 1.953125u
let c1 = 0.25
let bad = 0
let vos = vector(3)
let expect = vector(3)
let expect[0] = -0.25
let expect[1] = 0.25
let expect[2] = -0.25

* per segment: chopper states, the D pattern, and the drift from transfer 2 to 34
let k = 0
while k < 3
  let t0 = 2u + 3n + k * 37 * ts
  let ta = t0 + 0.75 * ts
  let tb = t0 + 1.75 * ts
  let cha_0 = -1
  let chb_0 = -1
  let cha_1 = -1
  let chb_1 = -1
  let x1_t0 = 999
  let x1_t1 = 999
  let x1_a = 999
  let x1_b = 999
  meas tran cha_0 find v(cha) at=$&ta
  meas tran chb_0 find v(chb) at=$&ta
  meas tran cha_1 find v(cha) at=$&tb
  meas tran chb_1 find v(chb) at=$&tb
  if (cha_0 < half) or (chb_0 > half)
    let bad = bad + 1
    echo "check: segment $&k does not start in chopper state A"
  end
  if (cha_1 > half) or (chb_1 < half)
    let bad = bad + 1
    echo "check: chopper did not toggle in segment $&k"
  end
  let r0 = t0 + 1.4 * ts
  let r1 = t0 + 2.4 * ts
  let ra = t0 + 3.4 * ts
  let rb = t0 + 35.4 * ts
  meas tran x1_t0 find x1 at=$&r0
  meas tran x1_t1 find x1 at=$&r1
  meas tran x1_a find x1 at=$&ra
  meas tran x1_b find x1 at=$&rb
  let want = expect[k]
  if abs(x1_t0 - want) > 0.025
    let bad = bad + 1
    echo "check: x1 after transfer 0 of segment $&k is $&x1_t0 V, not $&want V"
  end
  if abs(x1_t1) > 0.02
    let bad = bad + 1
    echo "check: x1 after transfer 1 of segment $&k is $&x1_t1 V, not 0"
  end
  let vos[k] = (x1_b - x1_a) / (c1 * 32)
  let vk = vos[k] * 1e6
  echo "segment $&k: x1 $&x1_a V after transfer 2, $&x1_b V after transfer 34, $&vk uV"
  let k = k + 1
end

* figures
let vos_a_uv = vos[0] * 1e6
let vos_b_uv = vos[1] * 1e6
let vos_uv = vos_a_uv
if abs(vos_b_uv) > abs(vos_a_uv)
  let vos_uv = vos_b_uv
end
let res_uv = abs((vos[2] - vos[0]) * 1e6 - 40)
if bad > 0
  echo "check: $&bad sanity checks failed"
  let vos_uv = 999
end
echo "checks_failed = $&bad"
echo "vos_a_uv = $&vos_a_uv"
echo "vos_b_uv = $&vos_b_uv"
echo "res_uv = $&res_uv"
echo "vos_uv = $&vos_uv"
.endc
.end
