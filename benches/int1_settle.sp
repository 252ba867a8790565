int1_settle: first integrator after the largest DAC step, against the same P2 state held 20 us
* Input at -FS and D = 1 make the largest step of x1 (about -0.5 V differential). The first run
* reads x1 0.9 us after P2 closes; the second run holds CLK low, so P2 stays closed, and reads
* x1 20 us after P2 closes. err_pct is their difference over the step.
* Sanity: P2 must close once, D must select VREFP on the p plates during P2, and the step must
* lie within 10% of -0.5 V; otherwise err_pct = 999.

.include circuits/int1.spice

.param ts=1.953125u trel=2u clkper={ts}

* supplies; each run starts from the operating point of power-down, which is fully defined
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

* input at -FS, 1 kOhm a side
vinp_s inp_s 0 0.1
rinp inp_s inp 1k
vinn_s inn_s 0 1.1
rinn inn_s inn 1k

* CLK through 50 Ohm, 2 ns edges: its first rise releases the integrator, and clkper = 100u in
* the second run holds CLK low (P2) after the first P1
vclk_s clk_s 0 pulse(0 {vddd} {trel} 2n 2n {ts/2-2n} {clkper})
rclk clk_s clk 50

* control lines at VDDD level, 50 Ohm, 2 ns edges: bias on at 0.2 us; reset released, clocks
* and chopping enabled 3 ns after the CLK edge, as a flop of the sequencer would
vbias_en_s bias_en_s 0 pwl(0 0 0.2u 0 0.202u {vddd})
rbias_en bias_en_s bias_en 50
vclk_en_s clk_en_s 0 pwl(0 0 {trel+3n} 0 {trel+5n} {vddd})
rclk_en clk_en_s clk_en 50
vchop_en_s chop_en_s 0 pwl(0 0 {trel+3n} 0 {trel+5n} {vddd})
rchop_en chop_en_s chop_en 50
vrst_s rst_s 0 pwl(0 {vddd} {trel+3n} {vddd} {trel+5n} 0)
rrst rst_s rst 50
vrstb_s rstb_s 0 pwl(0 0 {trel+3n} 0 {trel+5n} {vddd})
rrstb rstb_s rstb 50

* comparator input: SP above SN, so D = 1 at every decision
vsp_s sp_s 0 0.65
rsp sp_s sp 1k
vsn_s sn_s 0 0.55
rsn sn_s sn 1k

* the blocks
xbias vdda 0 bias_en ib1 ib2 bok bias
xclkgen vddd 0 clk clk_en chop_en p1 p1b p1e p1eb p2 p2b p2e p2eb cha chab chb chbb cmpclk clkgen
xquant vdda vddd 0 sp sn cmpclk p2 p2b out dp dpb dn dnb quant
xint1 vdda 0 bias_en ib1 inp inn vrefp vrefn vcm x1p x1n p1 p1b p1e p1eb p2 p2b p2e p2eb
+ dp dpb dn dnb rst rstb cha chab chb chbb int1

* int2's bias input, an NMOS diode
xm_ib2 ib2 ib2 0 0 sg13_lv_nmos w=2u l=2u

* the load of x1: Cs2 (0.1 pF) and Cf1 (160 fF) a side, held on the output for the worst case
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

* 1 fF from every node: without it ngspice can stop with "timestep too small" at a phase edge
.options reltol=1e-4 cshunt=1e-15
.control
set num_threads=1
save v(x1p) v(x1n) v(p2) v(dp) v(dn) v(vddd)
let bad = 0

* run 1: the normal clock
tran 1n 4u 0 20n
let vd = v(vddd)[length(time)-1]
let half = vd / 2
let x1 = v(x1p) - v(x1n)
meas tran tp2 when v(p2)=$&half rise=1
let tp2_us = tp2 * 1e6
echo "P2 closes at $&tp2_us us"
let tb = tp2 - 10n
let t09 = tp2 + 0.9u
let tmid = tp2 + 0.5u
meas tran x1_start find x1 at=$&tb
meas tran x1_09 find x1 at=$&t09
meas tran dp_mid find v(dp) at=$&tmid
meas tran dn_mid find v(dn) at=$&tmid
meas tran p2_09 find v(p2) at=$&t09
if dp_mid < half
  let bad = bad + 1
  echo "check: DP not high during P2"
end
if dn_mid > half
  let bad = bad + 1
  echo "check: DN high during P2"
end
if p2_09 < half
  let bad = bad + 1
  echo "check: P2 open before the reading at 0.9 us"
end

* steepest slope of x1 in the transfer, once the switches' feedthrough (first 20 ns) has passed
let ts0 = tp2 + 20n
let win = (time ge ts0) and (time le t09)
let slew = vecmax(abs(deriv(x1)) * win) / 1e6

set keep_slew = "$&slew"
set keep_tp2 = "$&tp2"
set keep_start = "$&x1_start"
set keep_09 = "$&x1_09"
set keep_half = "$&half"
set keep_bad = "$&bad"

* run 2: P2 held
alterparam clkper=100u
reset
tran 1n 23.1u 0 20n
let half = $keep_half
let bad = $keep_bad
let tp2 = $keep_tp2
let x1_start = $keep_start
let x1_09 = $keep_09
let slew_v_us = $keep_slew
let x1 = v(x1p) - v(x1n)
meas tran tp2_hold when v(p2)=$&half rise=1
let tf = tp2_hold + 20u
meas tran x1_final find x1 at=$&tf
meas tran p2_final find v(p2) at=$&tf
if p2_final < half
  let bad = bad + 1
  echo "check: P2 not held in the second run"
end
if abs(tp2_hold - tp2) > 1n
  let bad = bad + 1
  echo "check: P2 closes at another time in the second run"
end

* figures
let step = x1_final - x1_start
let err_pct = 100 * abs(x1_09 - x1_final) / abs(step)
if abs(step + 0.5) > 0.05
  let bad = bad + 1
  echo "check: step of x1 not within 10% of -0.5 V"
end
if bad > 0
  echo "check: $&bad sanity checks failed"
  let err_pct = 999
end
echo "checks_failed = $&bad"
echo "x1_start_v = $&x1_start"
echo "x1_09_v = $&x1_09"
echo "x1_final_v = $&x1_final"
echo "step_v = $&step"
echo "slew_v_us = $&slew_v_us"
echo "err_pct = $&err_pct"
.endc
.end
