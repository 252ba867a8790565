offset: residual input offset of the chopped first integrator, input at VCM, D alternating at fs/2
* Three segments, each a release from reset followed by 11 clocks and three clocks of reset. D
* alternates at fs/2 in step with the chopper: D = 1 with chopper state A in segment 0 and with
* state B in segment 1. x1 is read after transfers 1 and 9, both on the same D state, and
* vos = drift / (c1 x 8). Segment 2 repeats segment 0 with 40 uV at the input; res_uv is how far
* its reading moves from 40 uV. vos_uv is segment 0 or 1, the larger in magnitude.
* Sanity: x1 must step by c1 (VREFN - VREFP) = -0.25 V (segment 1: +0.25 V) at transfer 0 and
* return to zero at transfer 1, and res_uv must stay under 10 uV; otherwise vos_uv = 999.

.include circuits/int1.spice

.param ts=1.953125u trel=1u tseg={14*ts} uin=40u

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

* inputs at VCM through 1 kOhm a side; +-uin/2 from the reset before segment 2
vinp_s inp_s vcm pwl(0 0 {trel+2*tseg-ts} 0 {trel+2*tseg-ts+2n} {uin/2})
rinp inp_s inp 1k
vinn_s inn_s vcm pwl(0 0 {trel+2*tseg-ts} 0 {trel+2*tseg-ts+2n} {-uin/2})
rinn inn_s inn 1k

* control lines at VDDD level through 50 Ohm, 2 ns edges: each phase opens 20 ns after its
* clock edge and closes 1 ns after the next one, the early phases 5 ns sooner, and the chopper
* toggles 5 ns after the clock edge, between P2 and P1. Each segment runs 11 clocks from its
* start t_k and then holds three clocks of reset with every phase low and the chopper in state A.
* One clock of reset left about a fifth of x1 at ss 0 C 1.14 V, which failed the step checks.
.param t0={trel} t1={trel+tseg} t2={trel+2*tseg}
vp1_raw p1_raw 0 pulse(0 1 {trel+20n} 2n 2n {ts/2-23n} {ts})
vp1e_raw p1e_raw 0 pulse(0 1 {trel+20n} 2n 2n {ts/2-28n} {ts})
vp2_raw p2_raw 0 pulse(0 1 {trel+ts/2+20n} 2n 2n {ts/2-23n} {ts})
vp2e_raw p2e_raw 0 pulse(0 1 {trel+ts/2+20n} 2n 2n {ts/2-28n} {ts})
vchb_raw chb_raw 0 pulse(0 1 {trel+ts+5n} 2n 2n {ts-2n} {2*ts})
* D = 1 in the P2 of even clocks of a segment (segment 1: odd clocks)
vdev_raw dev_raw 0 pulse(0 1 {trel+ts/2+20n} 2n 2n {ts/2-23n} {2*ts})
vdod_raw dod_raw 0 pulse(0 1 {trel+3*ts/2+20n} 2n 2n {ts/2-23n} {2*ts})
* run = 1 while a segment's 11 clocks run
brun run 0 v = (u(time-t0)-u(time-t0-11*ts)) + (u(time-t1)-u(time-t1-11*ts)) + (u(time-t2)-u(time-t2-11*ts))
bseg1 seg1 0 v = u(time-t1) - u(time-t2)
bp1 p1_s 0 v = v(vddd) * v(run) * v(p1_raw)
bp1e p1e_s 0 v = v(vddd) * v(run) * v(p1e_raw)
bp2 p2_s 0 v = v(vddd) * v(run) * v(p2_raw)
bp2e p2e_s 0 v = v(vddd) * v(run) * v(p2e_raw)
bchb chb_s 0 v = v(vddd) * v(run) * v(chb_raw)
bdp dp_s 0 v = v(vddd) * v(run) * ((1 - v(seg1)) * v(dev_raw) + v(seg1) * v(dod_raw))
bdn dn_s 0 v = v(vddd) * v(run) * ((1 - v(seg1)) * v(dod_raw) + v(seg1) * v(dev_raw))
brst rst_s 0 v = v(vddd) * (1 - v(run))
ben en_s 0 v = v(vddd)
bp1b p1b_s 0 v = v(vddd) - v(p1_s)
bp1eb p1eb_s 0 v = v(vddd) - v(p1e_s)
bp2b p2b_s 0 v = v(vddd) - v(p2_s)
bp2eb p2eb_s 0 v = v(vddd) - v(p2e_s)
bcha cha_s 0 v = v(vddd) - v(chb_s)
bchbb chbb_s 0 v = v(vddd) - v(chb_s)
bchab chab_s 0 v = v(chb_s)
bdpb dpb_s 0 v = v(vddd) - v(dp_s)
bdnb dnb_s 0 v = v(vddd) - v(dn_s)
brstb rstb_s 0 v = v(vddd) - v(rst_s)

* each line through 50 Ohm into its wire load
rp1 p1_s p1 50
rp1b p1b_s p1b 50
rp1e p1e_s p1e 50
rp1eb p1eb_s p1eb 50
rp2 p2_s p2 50
rp2b p2b_s p2b 50
rp2e p2e_s p2e 50
rp2eb p2eb_s p2eb 50
rcha cha_s cha 50
rchab chab_s chab 50
rchb chb_s chb 50
rchbb chbb_s chbb 50
rdp dp_s dp 50
rdpb dpb_s dpb 50
rdn dn_s dn 50
rdnb dnb_s dnb 50
rrst rst_s rst 50
rrstb rstb_s rstb 50
ren en_s en 50

* bias cell feeds the OTA; IB2 into a copy of ota2's IB diode
xbias vdda 0 en ib1 ib2 bok bias
xm_ib2 ib2 ib2 0 0 sg13_lv_nmos w=2u l=2u

* the block
xint1 vdda 0 en ib1 inp inn vrefp vrefn vcm x1p x1n p1 p1b p1e p1eb p2 p2b p2e p2eb
+ dp dpb dn dnb rst rstb cha chab chb chbb int1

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
xcw_rst rst 0 cparasitic c=50f
xcw_rstb rstb 0 cparasitic c=50f
xcw_ib1 ib1 0 cparasitic c=30f

* 1 fF from every node: without it ngspice stops with 'timestep too small' at a chopper edge
.options reltol=1e-4 cshunt=1e-15
.control
set num_threads=1
save v(x1p) v(x1n)
tran 1n 83.04u 0 20n
let x1 = v(x1p) - v(x1n)
let ts = 1.953125u
let c1 = 0.25
let bad = 0
let vos = vector(3)
let expect = vector(3)
let expect[0] = -0.25
let expect[1] = 0.25
let expect[2] = -0.25

* per segment: the steps of transfers 0 and 1, then the drift from transfer 1 to 9
let k = 0
while k < 3
  let t0 = 1u + k * 14 * ts
  let r0 = t0 + 1.4 * ts
  let r1 = t0 + 2.4 * ts
  let r9 = t0 + 10.4 * ts
  let x1_t0 = 999
  let x1_t1 = 999
  let x1_t9 = 999
  meas tran x1_t0 find x1 at=$&r0
  meas tran x1_t1 find x1 at=$&r1
  meas tran x1_t9 find x1 at=$&r9
  let want = expect[k]
  if abs(x1_t0 - want) > 0.025
    let bad = bad + 1
    echo "check: x1 after transfer 0 of segment $&k is $&x1_t0 V, not $&want V"
  end
  if abs(x1_t1) > 0.02
    let bad = bad + 1
    echo "check: x1 after transfer 1 of segment $&k is $&x1_t1 V, not 0"
  end
  let vos[k] = (x1_t9 - x1_t1) / (c1 * 8)
  let vk = vos[k] * 1e6
  echo "segment $&k: x1 $&x1_t1 V after transfer 1, $&x1_t9 V after transfer 9, $&vk uV"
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
if res_uv > 10
  let bad = bad + 1
  echo "check: 40 uV at the input reads $&res_uv uV off"
end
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
