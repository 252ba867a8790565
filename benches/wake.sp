* wake: the whole macro with its sequencer in co-simulation: supply ramp, active power,
* power-down current, wake-up from PD released just before and just after a CLK edge, and PD
* pulses of 10 ns and 1 us while running (review L1-L4, B7, B8).
*
*   0-10 us     VDDA and VDDD ramp 0 -> full with PD low (power-on reset case, L2); case "ramp"
*   40-55.6 us  active power over 8 clocks, READY high (p_active_uw; excludes the sequencer's own
*               logic, which draws nothing in co-simulation: B7)
*   60 us       PD high; VDDA current over 8 clocks twice, 70-85.6 and 85.6-101.3 us (i_pd_ua, L4)
*   104.51 us   PD released 5.6 ns before a CLK rise (case "before")
*   140 us      PD high; released at 157.26 us, 10 ns after a CLK rise (case "after")
*   185 us      a 10 ns PD pulse while running (case "p10n"); 210 us a 1 us pulse (case "p1u")
* The deck writes wake.txt; tools/wake_post.py turns it into the figures. Input 0.1 FS (non-zero,
* L8).

.param u_fs=0.1
.model seqm d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq.vvp"]
vdda_s vdda 0 pwl(0 0 10u {vdd})
vddd_s vddd 0 pwl(0 0 10u {vddd})
vpd_s pd_s 0 pwl(0 0 60u 0 60.002u {vddd} 104.51u {vddd} 104.512u 0
+ 140u 0 140.002u {vddd} 157.26u {vddd} 157.262u 0
+ 185u 0 185.002u {vddd} 185.010u {vddd} 185.012u 0
+ 210u 0 210.002u {vddd} 211.0u {vddd} 211.002u 0)
.include build/clock.inc
.include circuits/int1.spice
.include circuits/int2.spice
.include circuits/dsm_core.spice
.include benches/macro_tb.inc

* step control (benches/step.inc) with the dense clock and a 50 ns ceiling
.include benches/step.inc
.control
set wr_singlescale
set wr_vecnames
set xtrtol=7
save v(PD) v(READY) v(BIAS_EN) v(CLK) i(vdda_s) i(vddd_s) @n.xdut.xbias.xm_ib1.nsg13_lv_pmos[ids]
tran 20n 240u 0 50n uic
let ib_ua = -1e6 * @n.xdut.xbias.xm_ib1.nsg13_lv_pmos[ids]
let idda_ua = -1e6 * i(vdda_s)
let iddd_ua = -1e6 * i(vddd_s)
wrdata wake.txt v(PD) v(READY) v(BIAS_EN) idda_ua iddd_ua ib_ua
echo "wake_deck_done = 1"
.endc
.end
