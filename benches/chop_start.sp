chop_start: the chopper starts in state A after a stop that left its flop in state B
* clkgen alone with the sequencer's enables: chopping for three transfers (A, B, A), then the
* P2-off edge of the fourth clock takes the flop to B and the enables fall 100 ns later, as at a
* PD pulse or an overload reset. Three clocks later both enables rise 3 ns after a CLK edge. The
* first P2 after that must see state A (CHA high, CHB low) and the next one state B.
* Sanity: state B must be on after the fourth edge, before the enables fall; otherwise
* start_state_a = -1.

.param ts=1.953125u t0=0.5u
.param te1={t0+ts+3n} te0={t0+4*ts+100n} te2={t0+7*ts+3n}

vddd_s vddd_r 0 {vddd}
rvddd vddd_r vddd 1

* CLK through 50 Ohm, 2 ns edges, rising at t0 + k ts
vclk_s clk_s 0 pulse(0 {vddd} {t0} 2n 2n {ts/2-2n} {ts})
rclk clk_s clk 50

* the sequencer's clk_en and chop_en, which rise and fall together
ven_s en_s 0 pwl(0 0 {te1} 0 {te1+2n} {vddd} {te0} {vddd} {te0+2n} 0 {te2} 0 {te2+2n} {vddd})
ren en_s en 50

xclkgen vddd 0 clk en en p1 p1b p1e p1eb p2 p2b p2e p2eb cha chab chb chbb cmpclk clkgen

* loads: the chopper lines drive ota1's switch gates, the phases int1, int2 and the adder
xcw_cha cha 0 cparasitic c=30f
xcw_chab chab 0 cparasitic c=30f
xcw_chb chb 0 cparasitic c=30f
xcw_chbb chbb 0 cparasitic c=30f
xcw_p1 p1 0 cparasitic c=100f
xcw_p1b p1b 0 cparasitic c=100f
xcw_p2 p2 0 cparasitic c=100f
xcw_p2b p2b 0 cparasitic c=100f
xcw_p1e p1e 0 cparasitic c=60f
xcw_p1eb p1eb 0 cparasitic c=60f
xcw_p2e p2e 0 cparasitic c=60f
xcw_p2eb p2eb 0 cparasitic c=60f
xcw_cmp cmpclk 0 cparasitic c=20f

.options method=gear reltol=1e-4 cshunt=1e-15
.control
set num_threads=1
save v(cha) v(chb) v(p2) v(vddd)
tran 1n 18.5u 0 10n
let half = v(vddd)[length(time)-1] / 2
let ts = 1.953125u
let t0 = 0.5u

* state B after the fourth edge, before the enables fall
let tb = t0 + 4 * ts + 60n
meas tran chb_before find v(chb) at=$&tb
* the first P2 after the restart (clock 7, second half) and the next one
let t1 = t0 + 7.75 * ts
let t2 = t0 + 8.75 * ts
meas tran p2_first find v(p2) at=$&t1
meas tran cha_first find v(cha) at=$&t1
meas tran chb_first find v(chb) at=$&t1
meas tran cha_next find v(cha) at=$&t2
meas tran chb_next find v(chb) at=$&t2

let bad = 0
if chb_before < half
  let bad = bad + 1
  echo "check: state B was not on before the enables fell"
end
if p2_first < half
  let bad = bad + 1
  echo "check: P2 is not on in the first clock after the restart"
end
let start_state_a = 0
if cha_first > half & chb_first < half
  let start_state_a = 1
end
let next_state_b = 0
if chb_next > half & cha_next < half
  let next_state_b = 1
end
if bad > 0
  let start_state_a = -1
end
echo "checks_failed = $&bad"
echo "next_state_b = $&next_state_b"
echo "start_state_a = $&start_state_a"
.endc
.end
