offset: residual input offset of the chopped first integrator, input at VCM, driven by clkgen
* The first integrator runs from the macro's own clkgen (phases, early phases, the chopper's
* toggle flop and its break-before-make gap), in four segments. Each segment is a release from
* reset 3 ns after a CLK rise, as the sequencer does it (clock, chopper and reset released
* together, the chopper from state A), 11 clocks, then three clocks of reset with the clocks
* stopped. The DAC select follows a set pattern of D and is gated by clkgen's P2 as quant's
* select is (DP = P2 and D); quant's comparator is left out, since D is set here.
*
*   segment 0   D = 1, 0, 1, 0 ...   x1 swings between 0 and -0.25 V (mean -0.125 V)
*   segment 1   D = 0, 1, 0, 1 ...   x1 between 0 and +0.25 V (mean +0.125 V)
*   segment 2   D = 1, 1, 0, 0 ...   x1 between 0 and -0.5 V (mean -0.25 V), 40 uV at the input
*   segment 3   D = 0, 0, 1, 1 ...   x1 between 0 and +0.5 V (mean +0.25 V), 40 uV at the input
*
* Each segment reads drift / (c1 x 8) from transfer 1 to transfer 9 (same D phase). With a
* finite gain A every transfer leaks about c1 x1 / A, which the drift shows as an input offset
* of -mean(x1) / A; the running modulator's x1 averages zero, so that leak makes no offset
* (review R6). The mean of two segments whose x1 means are opposite cancels it:
*   vos_uv     (segment 0 + segment 1) / 2, the offset
*   leak_uv    (segment 0 - segment 1) / 2, the leak at a mean x1 of -0.125 V
*   shift_uv   (segment 2 + segment 3) / 2 - 40 uV - vos_uv: the offset read again at twice the
*              x1 excursion, with 40 uV added at the input. Over 10 uV means that the reading
*              follows x1 or misreads a known input, and fails the deck (over the 27 mismatch
*              samples that finished in the first 30-sample run its sigma was 3 uV).
* Segments 0 and 1 put D = 1 with opposite chopper states, and segments 2 and 3 with both, so a
* term of D's alignment to the chopper cancels in vos_uv as well.
* Sanity: x1 must step by c1 (VREFN - VREFP) = -0.25 V at a D = 1 transfer (+0.25 V at D = 0)
* in transfers 0 and 1, the chopper must be in state A in both phases of even clocks and in B in
* odd clocks, and |shift_uv| must stay within 10 uV; otherwise vos_uv = 999.

.include circuits/int1.spice

.param ts=1.953125u trel=1u tseg={14*ts} uin=40u

* supplies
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

* CLK through 50 Ohm, 512 kHz, 2 ns edges, first rise at 1 us = trel (P1 while high, P2 while
* low): build/clock.inc, the whole-circuit benches' clock with dense time points along and after
* each edge (tools/clock.py)
.include build/clock.inc
rclk clk_s clk 50

* run: high while a segment's 11 clocks run, rising and falling 3 ns after a CLK rise, as a flop
* of the sequencer would. CLK_EN = CHOP_EN = run and INT_RST = !run (rtl/seq.sv).
.param t0={trel+3n} t1={trel+tseg+3n} t2={trel+2*tseg+3n} t3={trel+3*tseg+3n}
.param trun={11*ts}
vrun run 0 pwl(0 0
+ {t0} 0 {t0+2n} 1 {t0+trun} 1 {t0+trun+2n} 0
+ {t1} 0 {t1+2n} 1 {t1+trun} 1 {t1+trun+2n} 0
+ {t2} 0 {t2+2n} 1 {t2+trun} 1 {t2+trun+2n} 0
+ {t3} 0 {t3+2n} 1 {t3+trun} 1 {t3+trun+2n} 0)
bclk_en clk_en_s 0 v = v(vddd) * v(run)
rclk_en clk_en_s clk_en 50
bchop_en chop_en_s 0 v = v(vddd) * v(run)
rchop_en chop_en_s chop_en 50
brst rst_s 0 v = v(vddd) * (1 - v(run))
rrst rst_s rst 50
brstb rstb_s 0 v = v(vddd) * v(run)
rrstb rstb_s rstb 50
vbias_en_s bias_en_s 0 {vddd}
rbias_en bias_en_s bias_en 50

* D pattern. Clock n (CLK rise at trel + n ts) transfers in its P2, so its D is set from a
* quarter clock into its P1 to a quarter clock into the next P1. Segment k starts at clock 14 k:
* segment 0 takes D = 1 on even clocks, segment 1 on odd clocks, and segments 2 and 3 D = 1 where
* n mod 4 is 0 or 1, which is 1, 1, 0, 0 from clock 28 and 0, 0, 1, 1 from clock 42. The windows
* m1 and m23 change in the reset between segments.
vde de 0 pulse(0 1 {trel+0.25*ts} 2n 2n {ts-2n} {2*ts})
vdo do 0 pulse(0 1 {trel+1.25*ts} 2n 2n {ts-2n} {2*ts})
vdq dq 0 pulse(0 1 {trel+0.25*ts} 2n 2n {2*ts-2n} {4*ts})
vm1 m1 0 pwl(0 0 {t1-ts} 0 {t1-ts+2n} 1 {t2-ts} 1 {t2-ts+2n} 0)
vm23 m23 0 pwl(0 0 {t2-ts} 0 {t2-ts+2n} 1)
bd dsel 0 v = v(de) * (1 - v(m1) - v(m23)) + v(do) * v(m1) + v(dq) * v(m23)
* DAC select as quant makes it: DP = P2 and D, DN = P2 and not D, with their complements
bdp dp_s 0 v = v(p2) * v(dsel)
bdn dn_s 0 v = v(p2) * (1 - v(dsel))
bdpb dpb_s 0 v = v(vddd) - v(dp_s)
bdnb dnb_s 0 v = v(vddd) - v(dn_s)
rdp dp_s dp 50
rdpb dpb_s dpb 50
rdn dn_s dn 50
rdnb dnb_s dnb 50

* the blocks
xbias vdda 0 bias_en ib1 ib2 bok bias
xclkgen vddd 0 clk clk_en chop_en p1 p1b p1e p1eb p2 p2b p2e p2eb cha chab chb chbb cmpclk clkgen
xint1 vdda 0 bias_en ib1 inp inn vrefp vrefn vcm x1p x1n p1 p1b p1e p1eb p2 p2b p2e p2eb
+ dp dpb dn dnb rst rstb cha chab chb chbb int1

* int2's bias input, an NMOS diode
xm_ib2 ib2 ib2 0 0 sg13_lv_nmos w=2u l=2u

* the load of x1: Cs2 (0.1 pF) and Cf1 (160 fF) a side
xc_s2p x1p vcm cap_cmim w=8.165u l=8.165u
xc_s2n x1n vcm cap_cmim w=8.165u l=8.165u
xc_f1p x1p vcm cap_cmim w=10.33u l=10.33u
xc_f1n x1n vcm cap_cmim w=10.33u l=10.33u

* wire loads of the macro's nets (estimates, as in dsm_core), phase lines with the gates of int2
* and the adder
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
* CMPCLK with the comparator clock input that quant would add
xcw_cmpclk cmpclk 0 cparasitic c=25f
xcw_rst rst 0 cparasitic c=50f
xcw_rstb rstb 0 cparasitic c=50f
xcw_ib1 ib1 0 cparasitic c=30f

* The wake bench's setting: damped trapezoidal steps with trtol 7 and the dense clock. With a
* plain pulse clock and gear steps the run stopped with "timestep too small" after a CLK edge at
* ceilings of 5 and 20 ns, and at 10 ns one mismatch sample flipped the chopper flop's slave
* latch between two clock edges with every input of the latch at rest: a retried step that
* converged to the latch's other state (doc/simulation.md). The deck checks the chopper's state
* in every phase for that reason. 1 TOhm and 1 fF from every node, as in the other benches.
.options method=trap xmu=0.4 reltol=1e-3 vntol=1e-5 abstol=1e-10 rshunt=1e12 cshunt=1e-15
.control
set num_threads=1
set xtrtol=7
save v(x1p) v(x1n) v(cha) v(vddd)
tran 1n 105u 0 20n
let x1 = v(x1p) - v(x1n)
let ts = 1.953125u
let c1 = 0.25
let bad = 0
let vos = vector(4)
* x1 after transfers 0 and 1 of each segment
let want0 = vector(4)
let want1 = vector(4)
let want0[0] = -0.25
let want1[0] = 0
let want0[1] = 0.25
let want1[1] = 0
let want0[2] = -0.25
let want1[2] = -0.5
let want0[3] = 0.25
let want1[3] = 0.5

* chopper state A (CHA high) in both phases of even clocks of a segment, B in odd clocks
let half = 0.5 * v(vddd)[0]
let chop_bad = 0
let k = 0
while k < 4
  let n = 0
  while n < 11
    let ta = 1u + (k * 14 + n + 0.25) * ts
    let tb = 1u + (k * 14 + n + 0.75) * ts
    meas tran cha_p1 find v(cha) at=$&ta
    meas tran cha_p2 find v(cha) at=$&tb
    let want_a = (n - 2 * floor(n / 2)) eq 0
    let got_p1 = cha_p1 gt half
    let got_p2 = cha_p2 gt half
    if (got_p1 ne want_a) or (got_p2 ne want_a)
      let chop_bad = chop_bad + 1
    end
    let n = n + 1
  end
  let k = k + 1
end
if chop_bad > 0
  let bad = bad + 1
  echo "check: the chopper is in the wrong state in $&chop_bad of 44 clocks"
end

* per segment: the steps of transfers 0 and 1, then the drift from transfer 1 to 9, read
* 0.4 clock into the P1 after each transfer
let k = 0
while k < 4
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
  let w0 = want0[k]
  let w1 = want1[k]
  if abs(x1_t0 - w0) > 0.025
    let bad = bad + 1
    echo "check: x1 after transfer 0 of segment $&k is $&x1_t0 V, not $&w0 V"
  end
  if abs(x1_t1 - w1) > 0.03
    let bad = bad + 1
    echo "check: x1 after transfer 1 of segment $&k is $&x1_t1 V, not $&w1 V"
  end
  let vos[k] = (x1_t9 - x1_t1) / (c1 * 8)
  let vk = vos[k] * 1e6
  echo "segment $&k: x1 $&x1_t1 V after transfer 1, $&x1_t9 V after transfer 9, $&vk uV"
  let k = k + 1
end

* figures
let seg0_uv = vos[0] * 1e6
let seg1_uv = vos[1] * 1e6
let seg2_uv = vos[2] * 1e6
let seg3_uv = vos[3] * 1e6
let vos_uv = (seg0_uv + seg1_uv) / 2
let leak_uv = (seg0_uv - seg1_uv) / 2
let shift_uv = (seg2_uv + seg3_uv) / 2 - 40 - vos_uv
if abs(shift_uv) > 10
  let bad = bad + 1
  echo "check: twice the x1 excursion with 40 uV at the input reads $&shift_uv uV off"
end
if bad > 0
  echo "check: $&bad sanity checks failed"
  let vos_uv = 999
end
echo "checks_failed = $&bad"
echo "seg0_uv = $&seg0_uv"
echo "seg1_uv = $&seg1_uv"
echo "seg2_uv = $&seg2_uv"
echo "seg3_uv = $&seg3_uv"
echo "leak_uv = $&leak_uv"
echo "shift_uv = $&shift_uv"
echo "vos_uv = $&vos_uv"
.endc
.end
