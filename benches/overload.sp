* overload: the whole macro woken at 0.95 FS, past its stable range, then returned to 0.5 FS
* The sequencer's detector must reset the integrators and drop READY while the input is too large.
* The first trip comes at CLK rise 30 (59.6 us), READY is back at rise 34, and the restarted loop
* makes a run of equal bits from rise 39 (tt and ss_cold, `signoff sim signoff/dsm.toml overload`,
* 2026-12-24, int1 extracted). The input returns inside that run, so the detector meets a
* wound-up loop with READY high. tools/overload_post.py reads overload.txt.

.param u_fs=0.95
.model seqm d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq.vvp"]
vdda_s vdda 0 pwl(0 0 1u {vdd})
vddd_s vddd 0 pwl(0 0 1u {vddd})
vpd_s pd_s 0 pwl(0 0 1u {vddd} 2u {vddd} 2.002u 0)
.include build/clock.inc
.include circuits/int1.spice
.include circuits/int2.spice
.include circuits/dsm_core.spice
.include benches/macro_tb.inc

* back to a valid input at 95.75 us, 23 ns after the CLK fall of clock 48, eleven bits into that run
.param t_step=95.75u u_step_fs=0.5

* step control (benches/step.inc) with the dense clock and a 50 ns ceiling
.include benches/step.inc

.control
set wr_singlescale
set wr_vecnames
set xtrtol=7
save v(CLK) v(OUT) v(INT_RST) v(READY) v(INP) v(INN) v(inp_s) v(inn_s) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
* The last CLK fall of build/clock.inc is at 250.02 us, and the run stops just after it. A second
* trip at rise 58 leaves READY low until rise 62, and the 64 bits after it need x2 up to that fall.
tran 20n 250.05u 0 50n uic
rusage time accept rejected

* Input at the pins over four clocks before the first trip and four at the end. The windows keep
* clear of the reset clocks, in whose P1 sc1's input and reset switches connect the pins to VCM.
let u_pins = v(INP) - v(INN)
meas tran u_pins_before_fs avg u_pins from=20u to=27.8125u
meas tran u_pins_after_fs avg u_pins from=240u to=247.8125u
echo "u_pins_before_fs = $&u_pins_before_fs"
echo "u_pins_after_fs = $&u_pins_after_fs"

let u_in = v(inp_s) - v(inn_s)
let x1 = v(xdut.x1p) - v(xdut.x1n)
let x2 = v(xdut.x2p) - v(xdut.x2n)
wrdata overload.txt v(CLK) v(OUT) v(INT_RST) v(READY) u_in x1 x2
echo "overload_deck_done = 1"
.endc
.end
