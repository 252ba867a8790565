offset: residual input offset of the chopped first integrator, input at VCM, driven by clkgen
* The first integrator runs from the macro's own clkgen (phases, early phases, the chopper's
* toggle flop and its break-before-make gap), in four segments. Each segment is a release from
* reset 3 ns after a CLK rise, as the sequencer does it (clock, chopper and reset released
* together, the chopper from state A), 11 clocks, then three clocks of reset with the clocks
* stopped. The DAC select follows a set pattern of D and is gated by clkgen's P2 in kit gates as
* quant's select is (DP = P2 and D); quant's comparator is left out, since D is set here. The
* enables and the reset lines reach clkgen and int1 through kit cells on VDDD, as in the macro.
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
*              x1 excursion, with 40 uV added at the input. Over 5 uV means that the reading
*              follows x1 or misreads a known input, and fails the deck. Over 30 mismatch
*              samples at tt, int1 extracted, the largest was 1.0 uV (`signoff sim
*              signoff/dsm.toml offset --corner tt`, 2026-12-24).
* Segments 0 and 1 put D = 1 with opposite chopper states, and segments 2 and 3 with both, so a
* term of D's alignment to the chopper cancels in vos_uv as well.
* Sanity: x1 must step by c1 (VREFN - VREFP) = -0.25 V at a D = 1 transfer (+0.25 V at D = 0)
* in transfers 0 and 1, the chopper must be in state A in both phases of even clocks and in B in
* odd clocks, and |shift_uv| must stay within 5 uV; otherwise vos_uv = 999.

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
vrun run_s 0 pwl(0 0
+ {t0} 0 {t0+2n} {vddd} {t0+trun} {vddd} {t0+trun+2n} 0
+ {t1} 0 {t1+2n} {vddd} {t1+trun} {vddd} {t1+trun+2n} 0
+ {t2} 0 {t2+2n} {vddd} {t2+trun} {vddd} {t2+trun+2n} 0
+ {t3} 0 {t3+2n} {vddd} {t3+trun} {vddd} {t3+trun+2n} 0)
rrun run_s run 50

* the sequencer's output stages (benches/macro_tb.inc); inv_1 has buf_1's output devices
xbuf_clk_en clk_en run vddd 0 sg13g2_buf_1
xbuf_chop_en chop_en run vddd 0 sg13g2_buf_1
xinv_int_rst int_rst run vddd 0 sg13g2_inv_1

* integrator reset in both polarities as dsm_core makes it
xrst_buf rst int_rst vddd 0 sg13g2_buf_2
xrst_inv rstb int_rst vddd 0 sg13g2_inv_2

vbias_en_s bias_en_s 0 {vddd}
rbias_en bias_en_s bias_en 50

* D pattern at VDDD levels, 2 ns edges. Clock n (CLK rise at tc(n)) transfers in its P2, so its
* D is set from a quarter clock into its P1 to a quarter clock into the next P1. Segment k starts
* at clock 14 k: segment 0 takes D = 1 on even clocks, segment 1 on odd clocks, and segments 2
* and 3 D = 1 where n mod 4 is 0 or 1, which is 1, 1, 0, 0 from clock 28 and 0, 0, 1, 1 from
* clock 42. The pattern changes in the reset between segments, 3 ns after the CLK rises of clocks
* 13 and 27 (clock 12's D ends there).
.func tc(n) {trel + n*ts}
vd d_s 0 pwl(0 0
* segment 0
+ {tc(0.25)} 0 {tc(0.25)+2n} {vddd} {tc(1.25)} {vddd} {tc(1.25)+2n} 0
+ {tc(2.25)} 0 {tc(2.25)+2n} {vddd} {tc(3.25)} {vddd} {tc(3.25)+2n} 0
+ {tc(4.25)} 0 {tc(4.25)+2n} {vddd} {tc(5.25)} {vddd} {tc(5.25)+2n} 0
+ {tc(6.25)} 0 {tc(6.25)+2n} {vddd} {tc(7.25)} {vddd} {tc(7.25)+2n} 0
+ {tc(8.25)} 0 {tc(8.25)+2n} {vddd} {tc(9.25)} {vddd} {tc(9.25)+2n} 0
+ {tc(10.25)} 0 {tc(10.25)+2n} {vddd} {tc(11.25)} {vddd} {tc(11.25)+2n} 0
+ {tc(12.25)} 0 {tc(12.25)+2n} {vddd} {tc(13)+3n} {vddd} {tc(13)+5n} 0
* segment 1
+ {tc(13.25)} 0 {tc(13.25)+2n} {vddd} {tc(14.25)} {vddd} {tc(14.25)+2n} 0
+ {tc(15.25)} 0 {tc(15.25)+2n} {vddd} {tc(16.25)} {vddd} {tc(16.25)+2n} 0
+ {tc(17.25)} 0 {tc(17.25)+2n} {vddd} {tc(18.25)} {vddd} {tc(18.25)+2n} 0
+ {tc(19.25)} 0 {tc(19.25)+2n} {vddd} {tc(20.25)} {vddd} {tc(20.25)+2n} 0
+ {tc(21.25)} 0 {tc(21.25)+2n} {vddd} {tc(22.25)} {vddd} {tc(22.25)+2n} 0
+ {tc(23.25)} 0 {tc(23.25)+2n} {vddd} {tc(24.25)} {vddd} {tc(24.25)+2n} 0
+ {tc(25.25)} 0 {tc(25.25)+2n} {vddd} {tc(26.25)} {vddd} {tc(26.25)+2n} 0
* segments 2 and 3
+ {tc(28.25)} 0 {tc(28.25)+2n} {vddd} {tc(30.25)} {vddd} {tc(30.25)+2n} 0
+ {tc(32.25)} 0 {tc(32.25)+2n} {vddd} {tc(34.25)} {vddd} {tc(34.25)+2n} 0
+ {tc(36.25)} 0 {tc(36.25)+2n} {vddd} {tc(38.25)} {vddd} {tc(38.25)+2n} 0
+ {tc(40.25)} 0 {tc(40.25)+2n} {vddd} {tc(42.25)} {vddd} {tc(42.25)+2n} 0
+ {tc(44.25)} 0 {tc(44.25)+2n} {vddd} {tc(46.25)} {vddd} {tc(46.25)+2n} 0
+ {tc(48.25)} 0 {tc(48.25)+2n} {vddd} {tc(50.25)} {vddd} {tc(50.25)+2n} 0
+ {tc(52.25)} 0 {tc(52.25)+2n} {vddd} {tc(54.25)} {vddd} {tc(54.25)+2n} 0)
rd d_s d 50

* DAC select as quant makes it from the latch's Q and QB: DP = P2 and D, DN = P2 and not D, and
* their complements. nand2_1 for the select, inv_2 (2.24u / 1.48u) for quant's 2u / 1u drivers.
xinv_db db d vddd 0 sg13g2_inv_1
xsel_p sel_p p2 d vddd 0 sg13g2_nand2_1
xdp dp sel_p vddd 0 sg13g2_inv_2
xdpb dpb dp vddd 0 sg13g2_inv_2
xsel_n sel_n p2 db vddd 0 sg13g2_nand2_1
xdn dn sel_n vddd 0 sg13g2_inv_2
xdnb dnb dn vddd 0 sg13g2_inv_2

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
* local nets of the DAC select, as in quant
xcp_d d 0 cparasitic c=3f
xcp_db db 0 cparasitic c=3f
xcp_sel_p sel_p 0 cparasitic c=2f
xcp_sel_n sel_n 0 cparasitic c=2f

* step control (benches/step.inc: gear, reltol 1e-4) with the dense clock, a 20 ns ceiling and
* xtrtol 7. A retried step once landed the chopper flop's slave latch in its other state with
* every input of the latch at rest (doc/simulation.md), so the deck checks the chopper's state in
* every phase.
.include benches/step.inc
.control
set num_threads=1
set xtrtol=7
save v(x1p) v(x1n) v(cha) v(vddd)
tran 1n 105u 0 20n
rusage time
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
if abs(shift_uv) > 5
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
