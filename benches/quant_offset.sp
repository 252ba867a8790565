quant_offset: input offset of the quantizer, from a slow differential ramp at its inputs
* SP - SN ramps from -vspan/2 to +vspan/2 over nd decisions, one a clock. The offset is the
* input at the step from the last 0 to the first 1 (a positive offset needs SP above SN).
* Sanity: the first decision must read 0, the last 1, and OUT must change exactly once;
* otherwise vos_comp_mv = 999.

.param ts=1.953125u tr=2u vspan=4m nd=50
.param t0={tr + ts / 2}

* supplies
vdda_s vdda_r 0 {vdd}
rvdda vdda_r vdda 1
vddd_s vddd_r 0 {vddd}
rvddd vddd_r vddd 1

* inputs around VCM through 1 kOhm a side, each loaded by the adder's array (about 0.35 pF)
vsp_s sp_s 0 pwl(0 {0.6 - vspan / 4} {t0} {0.6 - vspan / 4} {t0 + nd * ts} {0.6 + vspan / 4})
rsp sp_s sp 1k
vsn_s sn_s 0 pwl(0 {0.6 + vspan / 4} {t0} {0.6 + vspan / 4} {t0 + nd * ts} {0.6 - vspan / 4})
rsn sn_s sn 1k
xc_sp sp 0 cap_cmim w=15u l=15u
xc_sn sn 0 cap_cmim w=15u l=15u

* CMPCLK rises at t0 + k ts, half a clock after CLK would; P2 closes 20 ns later and opens
* 20 ns before the next rise. 50 Ohm and 2 ns edges.
vck_s ck_s 0 pulse(0 {vddd} {t0} 2n 2n {ts / 2 - 2n} {ts})
rck ck_s cmpclk 50
vp2_s p2_s 0 pulse(0 {vddd} {t0 + 20n} 2n 2n {ts / 2 - 42n} {ts})
rp2 p2_s p2 50
vp2b_s p2b_s 0 pulse({vddd} 0 {t0 + 20n} 2n 2n {ts / 2 - 42n} {ts})
rp2b p2b_s p2b 50

xquant vdda vddd 0 sp sn cmpclk p2 p2b out dp dpb dn dnb quant

* loads: the DAC switches' gates and their wiring, the output's buffer
xcw_dp dp 0 cparasitic c=20f
xcw_dpb dpb 0 cparasitic c=20f
xcw_dn dn 0 cparasitic c=20f
xcw_dnb dnb 0 cparasitic c=20f
xcw_out out 0 cparasitic c=10f
xcw_cmpclk cmpclk 0 cparasitic c=20f

* Gear steps at reltol 1e-4, 1 fF on every node: with looser settings the latch resolved inputs
* of a few millivolts to either side at random
.options method=gear reltol=1e-4 cshunt=1e-15
.control
set num_threads=1
save v(out) v(vddd)
tran 2n 102u 0 20n
let ts = 1.953125u
let t0 = 2u + ts / 2
let nd = 50
let vspan = 4m
let half = v(vddd)[length(time) - 1] / 2
let bad = 0
let zeros = 0
let changes = 0
let before = 0
let first = 0
let last = 0
let bit = 0
let k = 0
while k < nd
  let tk = t0 + k * ts + ts / 2 - 10n
  meas tran ok find v(out) at=$&tk
  let bit = 0
  if ok > half
    let bit = 1
  end
  if k = 0
    let first = bit
  else
    if bit ne before
      let changes = changes + 1
    end
  end
  let zeros = zeros + (1 - bit)
  let before = bit
  let last = bit
  let k = k + 1
end
if first > 0
  let bad = bad + 1
  echo "check: the first decision reads 1 at SP - SN = -vspan/2"
end
if last < 1
  let bad = bad + 1
  echo "check: the last decision reads 0 at SP - SN = +vspan/2"
end
if changes ne 1
  let bad = bad + 1
  echo "check: OUT changes $&changes times over the ramp, not once"
end

* decision k sees SP - SN = -vspan/2 + k vspan/nd; the step lies between decisions zeros-1 and zeros
let vos_comp_mv = 1000 * (-vspan / 2 + (zeros - 0.5) * vspan / nd)
if bad > 0
  echo "check: $&bad sanity checks failed"
  let vos_comp_mv = 999
end
echo "checks_failed = $&bad"
echo "zeros = $&zeros"
echo "vos_comp_mv = $&vos_comp_mv"
.endc
.end
