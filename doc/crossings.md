# Crossings of the corners

The locked corners pair slow devices with cold and the low supply (ss_cold), and fast devices
with hot and the high supply (ff_hot). The specification's ranges also allow the other
combinations, so we run each block's bench once at eight crossings, outside CI. Every run is a
plain `signoff sim`, and signoff judges the figures against the rows as it does at the locked
corners. The runs are the targets of `make crossings` (two at a time), which leaves what
signoff printed in `build/crossings/CROSSING/BENCH.txt`. `make crossings-doc` copies that text
into the second half of this file.

| crossing | conditions | signoff sim options |
|---|---|---|
| ss_cold | ss, 0 C, VDDA = VDDD = 1.14 V | `signoff/dsm.toml --corner ss_cold` |
| ff_low_supply | ff, 85 C, VDDA = VDDD = 1.14 V | `signoff/dsm.toml --corner ff_hot --at vdd=1.14 --at vddd=1.14` |
| ss_passives_bcs | MOS ss, resistors and capacitors bcs, 0 C, 1.14 V | `crossings/passives.toml --corner ss_passives_bcs` |
| ff_passives_wcs | MOS ff, resistors and capacitors wcs, 85 C, 1.26 V | `crossings/passives.toml --corner ff_passives_wcs` |
| vdda_high | tt, 27 C, VDDA 1.26 V, VDDD 1.14 V | `signoff/dsm.toml --corner tt --at vdd=1.26 --at vddd=1.14` |
| vddd_high | tt, 27 C, VDDA 1.14 V, VDDD 1.26 V | `signoff/dsm.toml --corner tt --at vdd=1.14 --at vddd=1.26` |
| ss_hot | ss, 85 C, VDDA = VDDD = 1.14 V | `signoff/dsm.toml --corner ss_cold --at temp=85` |
| ss_high_supply | ss, 0 C, VDDA = VDDD = 1.26 V | `signoff/dsm.toml --corner ss_cold --at vdd=1.26 --at vddd=1.26` |

The benches are int2_loop, int1_loop, int1_settle, bias_start, offset, ota1_noise and wake. The
first integrator's cells (ota1, cmfb, sc1) are simulated from their extracted layouts and the
other cells from their schematics, as in `signoff/dsm.toml`. Note that ss_cold is the locked
slow corner itself.

## How the runs read

`--corner` replaces each row's own corners, so signoff judges every row of a bench at the
crossing, including rows that the specification sets elsewhere (power_active at tt,
int1_gain_swing_low_supply at ff 85 C with VDDA at 1.14 V). A row with `at = {vdd = 1.14}` adds
a second point at VDDA 1.14 V to a crossing that does not set vdd itself, which is why some runs
print two lines of figures. The offset bench runs with `--samples 0`. That leaves out the
offset row (a 3-sigma statistic over 30 mismatch samples), so the offset runs print the
systematic offset of the two D-to-chopper alignments and the bench's own checks, and no row.
signoff sim exits non-zero when a row is missed or a run fails, so such a run's text is kept
as BENCH.txt.failed and the run is made again by the next `make crossings`.

The passive crossings need resistor and capacitor corners that differ from the MOS corner,
which `--at` cannot set. `crossings/passives.toml` includes `signoff/dsm.toml` and adds the two
corners, and signoff accepts them: its decks for ss_passives_bcs read `mos_ss` with `res_bcs`
and `cap_bcs`. The configuration lies outside `signoff/`, so CI does not run it. The HBT
section stays at the MOS corner's, because the macro has no bipolar device.

## Results

These are the rows that signoff reported missed in the runs below.

| crossing | bench | row | figure | limit |
|---|---|---|---|---|
| ff_low_supply | int1_loop | int1_gain_swing, int1_gain_swing_low_supply | 53.60 dB | min 60 dB |
| ff_passives_wcs | int1_loop | int1_gain_swing_low_supply (at VDDA 1.14 V) | 57.30 dB | min 60 dB |
| ss_hot | int1_loop | int1_gain_swing, int1_gain_swing_low_supply | 52.76 dB | min 60 dB |

ota1's gain at the swing edge is the open item of `signoff/pending` (dsm:spec:int1_gain_swing_low_supply).
The ss_hot crossing shows that the same headroom is short with slow devices at 85 C and 1.14 V.
ota2 is close to its own edge there too: int2_loop read 50.10 dB at the swing edge against the
50 dB row. The offset bench's own checks passed
at every crossing (checks_failed = 0), including ss at 0 C with either set of passives.

All 56 runs were made on 2026-12-23. 55 finished, and one stopped: wake at ff_low_supply ended
with "timestep too small" at 216.8 us of its 240 us, in the wake-up after the last PD pulse, so
signoff printed its rows as not measured. The stalls of the whole circuit are the subject of
the "timestep too small" note in `doc/failures.md`. The two runs that stopped on the netlist
before ota1's last redesign (wake at vddd_high, int1_settle at vdda_high) finish now.

<!-- runs: copied by tools/crossings_doc.py from build/crossings -->

### ss_cold: ss, 0 C, VDDA = VDDD = 1.14 V

**int2_loop**: `signoff sim signoff/dsm.toml int2_loop --corner ss_cold -j 1 --out build/crossings/ss_cold/int2_loop`, 2026-12-23.

```
int2_loop ss_cold: cm_err_mv=-4.2833, cm_err_swing_mv=-4.2223, cmc_minus_vbc_mv=-0.58179, x2_swing_v=0.49798, slew_v_us=5.5317, sat_margin_mv=9.6427, loop_gain_db=57.884, ugf_mhz=10.098, ugf_cm_mhz=17.626, ota_gain_db=62.276, ota_gain_swing_db=60.924, checks_failed=0, pm_p1_deg=89.996, pm_deg=95.342, pm_cm_deg=81.528
int2_loop ss_cold vdd=1.14: cm_err_mv=-4.2833, cm_err_swing_mv=-4.2223, cmc_minus_vbc_mv=-0.58179, x2_swing_v=0.49798, slew_v_us=5.5317, sat_margin_mv=9.6427, loop_gain_db=57.884, ugf_mhz=10.098, ugf_cm_mhz=17.626, ota_gain_db=62.276, ota_gain_swing_db=60.924, checks_failed=0, pm_p1_deg=89.996, pm_deg=95.342, pm_cm_deg=81.528
row int2_pm, met on the schematic: 95.3424 deg (at least 60) at ss_cold
row int2_cm_pm, met on the schematic: 81.528 deg (at least 45) at ss_cold
row int2_gain_swing, met on the schematic: 60.9241 dB (at least 50) at ss_cold
row int2_gain_swing_low_supply, met on the schematic: 60.9241 dB (at least 50) at ss_cold vdd=1.14
Not a sign-off. Schematic of bias, ota2, sc2; runs in build/crossings/ss_cold/int2_loop/spec
```

**int1_loop**: `signoff sim signoff/dsm.toml int1_loop --corner ss_cold -j 1 --out build/crossings/ss_cold/int1_loop`, 2026-12-23.

```
int1_loop ss_cold: checks_failed=0, ocm_err_mv=1.112, loop_gain_db=69.8, ota_gain_db=78.342, ota_gain_swing_db=67.175, ugf_mhz=5.1787, ugf_p1_mhz=4.9308, ugf_cm_mhz=7.3478, pm_deg=83.016, pm_p1_deg=76.667, pm_cm_deg=87.292
int1_loop ss_cold vdd=1.14: checks_failed=0, ocm_err_mv=1.112, loop_gain_db=69.8, ota_gain_db=78.342, ota_gain_swing_db=67.175, ugf_mhz=5.1787, ugf_p1_mhz=4.9308, ugf_cm_mhz=7.3478, pm_deg=83.016, pm_p1_deg=76.667, pm_cm_deg=87.292
row int1_pm, met on the schematic: 83.0161 deg (at least 60) at ss_cold
row int1_cm_pm, met on the schematic: 87.2918 deg (at least 45) at ss_cold
row int1_pm_p1, met on the schematic: 76.6671 deg (at least 60) at ss_cold
row int1_gain_swing, met on the schematic: 67.1755 dB (at least 60) at ss_cold
row int1_gain_swing_low_supply, met on the schematic: 67.1755 dB (at least 60) at ss_cold vdd=1.14
Not a sign-off. Schematic of bias; runs in build/crossings/ss_cold/int1_loop/spec
```

**int1_settle**: `signoff sim signoff/dsm.toml int1_settle --corner ss_cold -j 1 --out build/crossings/ss_cold/int1_settle`, 2026-12-23.

```
int1_settle ss_cold: tp2=3.0027e-06, x1_start=0.00031325, x1_09=-0.50049, dp_mid=1.14, dn_mid=5.095e-08, p2_09=1.14, tp2_hold=3.0027e-06, x1_final=-0.50064, p2_final=1.14, checks_failed=0, x1_start_v=0.00031325, x1_09_v=-0.50049, x1_final_v=-0.50064, step_v=-0.50095, slew_v_us=2.4418, err_pct=0.029723
row int1_settle, met on the schematic: 0.0297235 % (at most 0.05) at ss_cold
Not a sign-off. Schematic of bias, clkgen, quant; runs in build/crossings/ss_cold/int1_settle/spec
```

**bias_start**: `signoff sim signoff/dsm.toml bias_start --corner ss_cold -j 1 --out build/crossings/ss_cold/bias_start`, 2026-12-23.

```
bias_start ss_cold: ib1_in_pulse_na=1.5114, idd_pd_na=0.028718, idd_on_ua=3.3213, checks_failed=0, t_start_us=0.25897, i_out_ua=0.74644, t_bok_us=0.014341
row bias_start, met on the schematic: 0.258968 us (at most 10) at ss_cold
row bias_level, met on the schematic: 0.746439 uA (at least 0.1) at ss_cold
Not a sign-off. Schematic of bias; runs in build/crossings/ss_cold/bias_start/spec
```

**offset**: `signoff sim signoff/dsm.toml offset --corner ss_cold --samples 0 -j 1 --out build/crossings/ss_cold/offset`, 2026-12-23.

```
offset ss_cold: x1_t0=-0.25018..0.24876, x1_t1=-0.0014385..0.0014514, x1_t9=-0.0015272..0.0016199, checks_failed=0, vos_a_uv=45.351, vos_b_uv=-44.363, res_uv=1.1164, vos_uv=45.351
Not a sign-off. Schematic of bias; runs in build/crossings/ss_cold/offset/spec
```

**ota1_noise**: `signoff sim signoff/dsm.toml ota1_noise --corner ss_cold -j 1 --out build/crossings/ss_cold/ota1_noise`, 2026-12-23.

```
ota1_noise ss_cold: checks_failed=0, white_nv_rthz=58.267, flicker_corner_hz=28184, density_256k_nv_rthz=60.241, chopped_inband_v2=1.8145e-12, chopped_inband_uv=1.347
Not a sign-off. Schematic of bias; runs in build/crossings/ss_cold/ota1_noise/spec
```

**wake**: `signoff sim signoff/dsm.toml wake --corner ss_cold -j 1 --out build/crossings/ss_cold/wake`, 2026-12-23.

```
wake ss_cold: wake_deck_done=1, t_bias_us_ramp=0, t_ready_us_ramp=8.5813, ib_final_ua_ramp=0.74625, t_bias_us_release1=0.31245, t_ready_us_release1=11.727, ib_final_ua_release1=0.74625, t_bias_us_release2=0.27562, t_ready_us_release2=11.711, ib_final_ua_release2=0.74625, t_bias_us_release3=0.28484, t_ready_us_release3=11.305, ib_final_ua_release3=0.74625, t_bias_us_release4=0.29032, t_ready_us_release4=10.705, ib_final_ua_release4=0.74625, t_bias_us=0.31245, t_ready_us=11.727, ready_after_bias_us=8.5813, ready_drop_ns=2.5038, p_active_uw=30.536, i_active_vdda_ua=25.545, i_pd_ua_window2=0.0019723, i_pd_ua=0.0020222
row power_active, met on the schematic: 30.536 uW (at most 130) at ss_cold
row pd_current, met on the schematic: 0.0020222 uA (at most 1) at ss_cold
row pd_current_stretch, met on the schematic: 0.0020222 uA (at most 0.2) at ss_cold
row wake_bias, met on the schematic: 0.31245 us (at most 20) at ss_cold
row wake_ready, met on the schematic: 11.727 us (at most 20) at ss_cold
row ready_after_bias, met on the schematic: 8.5813 us (at least 2) at ss_cold
Not a sign-off. Schematic of sg13g2_buf_1, bias, clkgen, sg13g2_buf_2, sg13g2_inv_2 and 4 more; runs in build/crossings/ss_cold/wake/spec
```

### ff_low_supply: ff, 85 C, VDDA = VDDD = 1.14 V

**int2_loop**: `signoff sim signoff/dsm.toml int2_loop --corner ff_hot --at vdd=1.14 --at vddd=1.14 -j 1 --out build/crossings/ff_low_supply/int2_loop`, 2026-12-23.

```
int2_loop ff_hot vdd=1.14 vddd=1.14: cm_err_mv=-8.2989, cm_err_swing_mv=-8.9803, cmc_minus_vbc_mv=-2.1791, x2_swing_v=0.49738, slew_v_us=9.9438, sat_margin_mv=10.05, loop_gain_db=55.682, ugf_mhz=12.201, ugf_cm_mhz=19.713, ota_gain_db=60.336, ota_gain_swing_db=53.328, checks_failed=0, pm_p1_deg=78.188, pm_deg=79.826, pm_cm_deg=81.031
row int2_pm, met on the schematic: 79.8261 deg (at least 60) at ff_hot vdd=1.14 vddd=1.14
row int2_cm_pm, met on the schematic: 81.0307 deg (at least 45) at ff_hot vdd=1.14 vddd=1.14
row int2_gain_swing, met on the schematic: 53.3278 dB (at least 50) at ff_hot vdd=1.14 vddd=1.14
row int2_gain_swing_low_supply, met on the schematic: 53.3278 dB (at least 50) at ff_hot vdd=1.14 vddd=1.14
Not a sign-off. Schematic of bias, ota2, sc2; runs in build/crossings/ff_low_supply/int2_loop/spec
```

**int1_loop**: `signoff sim signoff/dsm.toml int1_loop --corner ff_hot --at vdd=1.14 --at vddd=1.14 -j 1 --out build/crossings/ff_low_supply/int1_loop`, 2026-12-23, and signoff sim exited non-zero.

```
int1_loop ff_hot vdd=1.14 vddd=1.14: checks_failed=0, ocm_err_mv=-1.7514, loop_gain_db=70.216, ota_gain_db=75.574, ota_gain_swing_db=53.605, ugf_mhz=6.495, ugf_p1_mhz=7.8295, ugf_cm_mhz=7.4278, pm_deg=85.249, pm_p1_deg=79.892, pm_cm_deg=88.741
row int1_pm, met on the schematic: 85.2486 deg (at least 60) at ff_hot vdd=1.14 vddd=1.14
row int1_cm_pm, met on the schematic: 88.7406 deg (at least 45) at ff_hot vdd=1.14 vddd=1.14
row int1_pm_p1, met on the schematic: 79.8919 deg (at least 60) at ff_hot vdd=1.14 vddd=1.14
row int1_gain_swing, missed on the schematic: 53.6045 dB (at least 60) at ff_hot vdd=1.14 vddd=1.14
row int1_gain_swing_low_supply, missed on the schematic: 53.6045 dB (at least 60) at ff_hot vdd=1.14 vddd=1.14
Not a sign-off. Schematic of bias; runs in build/crossings/ff_low_supply/int1_loop/spec
```

**int1_settle**: `signoff sim signoff/dsm.toml int1_settle --corner ff_hot --at vdd=1.14 --at vddd=1.14 -j 1 --out build/crossings/ff_low_supply/int1_settle`, 2026-12-23.

```
int1_settle ff_hot vdd=1.14 vddd=1.14: tp2=2.9918e-06, x1_start=0.00035995, x1_09=-0.5007, dp_mid=1.14, dn_mid=5.4702e-06, p2_09=1.14, tp2_hold=2.9918e-06, x1_final=-0.50069, p2_final=1.14, checks_failed=0, x1_start_v=0.00035995, x1_09_v=-0.5007, x1_final_v=-0.50069, step_v=-0.50104, slew_v_us=5.4429, err_pct=0.0025746
row int1_settle, met on the schematic: 0.00257462 % (at most 0.05) at ff_hot vdd=1.14 vddd=1.14
Not a sign-off. Schematic of bias, clkgen, quant; runs in build/crossings/ff_low_supply/int1_settle/spec
```

**bias_start**: `signoff sim signoff/dsm.toml bias_start --corner ff_hot --at vdd=1.14 --at vddd=1.14 -j 1 --out build/crossings/ff_low_supply/bias_start`, 2026-12-23.

```
bias_start ff_hot vdd=1.14 vddd=1.14: ib1_in_pulse_na=0.34076, idd_pd_na=21.286, idd_on_ua=5.9672, checks_failed=0, t_start_us=0.19893, i_out_ua=1.3462, t_bok_us=0.011428
row bias_start, met on the schematic: 0.198932 us (at most 10) at ff_hot vdd=1.14 vddd=1.14
row bias_level, met on the schematic: 1.34618 uA (at least 0.1) at ff_hot vdd=1.14 vddd=1.14
Not a sign-off. Schematic of bias; runs in build/crossings/ff_low_supply/bias_start/spec
```

**offset**: `signoff sim signoff/dsm.toml offset --corner ff_hot --at vdd=1.14 --at vddd=1.14 --samples 0 -j 1 --out build/crossings/ff_low_supply/offset`, 2026-12-23.

```
offset ff_hot vdd=1.14 vddd=1.14: x1_t0=-0.25036..0.25037, x1_t1=-0.00011717..0.00013735, x1_t9=3.694e-05..0.00012813, checks_failed=0, vos_a_uv=51.097, vos_b_uv=-50.206, res_uv=0.10582, vos_uv=51.097
Not a sign-off. Schematic of bias; runs in build/crossings/ff_low_supply/offset/spec
```

**ota1_noise**: `signoff sim signoff/dsm.toml ota1_noise --corner ff_hot --at vdd=1.14 --at vddd=1.14 -j 1 --out build/crossings/ff_low_supply/ota1_noise`, 2026-12-23.

```
ota1_noise ff_hot vdd=1.14 vddd=1.14: checks_failed=0, white_nv_rthz=42.419, flicker_corner_hz=50119, density_256k_nv_rthz=45.349, chopped_inband_v2=1.0283e-12, chopped_inband_uv=1.014
Not a sign-off. Schematic of bias; runs in build/crossings/ff_low_supply/ota1_noise/spec
```

**wake**: `signoff sim signoff/dsm.toml wake --corner ff_hot --at vdd=1.14 --at vddd=1.14 -j 1 --out build/crossings/ff_low_supply/wake`, 2026-12-23, and signoff sim exited non-zero.

```
wake ff_hot vdd=1.14 vddd=1.14: ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.000216835, timestep = 6.25e-20: cause unrecorded., tran simulation(s) aborted and 1 more; see build/crossings/ff_low_supply/wake/spec/wake/ff_hot_vdd_1.14_vddd_1.14/run.log
row power_active, not measured: 1 of 1 runs gave no value: at ff_hot vdd=1.14 vddd=1.14, ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.000216835, timestep = 6.25e-20: cause unrecorded., tran simulation(s) aborted and 1 more; see build/crossings/ff_low_supply/wake/spec/wake/ff_hot_vdd_1.14_vddd_1.14/run.log
row pd_current, not measured: 1 of 1 runs gave no value: at ff_hot vdd=1.14 vddd=1.14, ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.000216835, timestep = 6.25e-20: cause unrecorded., tran simulation(s) aborted and 1 more; see build/crossings/ff_low_supply/wake/spec/wake/ff_hot_vdd_1.14_vddd_1.14/run.log
row pd_current_stretch, not measured: 1 of 1 runs gave no value: at ff_hot vdd=1.14 vddd=1.14, ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.000216835, timestep = 6.25e-20: cause unrecorded., tran simulation(s) aborted and 1 more; see build/crossings/ff_low_supply/wake/spec/wake/ff_hot_vdd_1.14_vddd_1.14/run.log
row wake_bias, not measured: 1 of 1 runs gave no value: at ff_hot vdd=1.14 vddd=1.14, ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.000216835, timestep = 6.25e-20: cause unrecorded., tran simulation(s) aborted and 1 more; see build/crossings/ff_low_supply/wake/spec/wake/ff_hot_vdd_1.14_vddd_1.14/run.log
row wake_ready, not measured: 1 of 1 runs gave no value: at ff_hot vdd=1.14 vddd=1.14, ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.000216835, timestep = 6.25e-20: cause unrecorded., tran simulation(s) aborted and 1 more; see build/crossings/ff_low_supply/wake/spec/wake/ff_hot_vdd_1.14_vddd_1.14/run.log
row ready_after_bias, not measured: 1 of 1 runs gave no value: at ff_hot vdd=1.14 vddd=1.14, ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.000216835, timestep = 6.25e-20: cause unrecorded., tran simulation(s) aborted and 1 more; see build/crossings/ff_low_supply/wake/spec/wake/ff_hot_vdd_1.14_vddd_1.14/run.log
Not a sign-off. Schematic of sg13g2_buf_1, bias, clkgen, sg13g2_buf_2, sg13g2_inv_2 and 4 more; runs in build/crossings/ff_low_supply/wake/spec
```

### ss_passives_bcs: MOS ss, resistors and capacitors bcs, 0 C, VDDA = VDDD = 1.14 V

**int2_loop**: `signoff sim crossings/passives.toml int2_loop --corner ss_passives_bcs -j 1 --out build/crossings/ss_passives_bcs/int2_loop`, 2026-12-23.

```
int2_loop ss_passives_bcs: cm_err_mv=-4.9724, cm_err_swing_mv=-4.9121, cmc_minus_vbc_mv=-0.58503, x2_swing_v=0.49769, slew_v_us=7.6287, sat_margin_mv=18.127, loop_gain_db=57.7, ugf_mhz=13.963, ugf_cm_mhz=19.587, ota_gain_db=62.227, ota_gain_swing_db=60.752, checks_failed=0, pm_p1_deg=88.115, pm_deg=92.081, pm_cm_deg=81.861
int2_loop ss_passives_bcs vdd=1.14: cm_err_mv=-4.9724, cm_err_swing_mv=-4.9121, cmc_minus_vbc_mv=-0.58503, x2_swing_v=0.49769, slew_v_us=7.6287, sat_margin_mv=18.127, loop_gain_db=57.7, ugf_mhz=13.963, ugf_cm_mhz=19.587, ota_gain_db=62.227, ota_gain_swing_db=60.752, checks_failed=0, pm_p1_deg=88.115, pm_deg=92.081, pm_cm_deg=81.861
row int2_pm, met on the schematic: 92.0813 deg (at least 60) at ss_passives_bcs
row int2_cm_pm, met on the schematic: 81.8609 deg (at least 45) at ss_passives_bcs
row int2_gain_swing, met on the schematic: 60.7524 dB (at least 50) at ss_passives_bcs
row int2_gain_swing_low_supply, met on the schematic: 60.7524 dB (at least 50) at ss_passives_bcs vdd=1.14
Not a sign-off. Schematic of bias, ota2, sc2; runs in build/crossings/ss_passives_bcs/int2_loop/spec
```

**int1_loop**: `signoff sim crossings/passives.toml int1_loop --corner ss_passives_bcs -j 1 --out build/crossings/ss_passives_bcs/int1_loop`, 2026-12-23.

```
int1_loop ss_passives_bcs: checks_failed=0, ocm_err_mv=0.58082, loop_gain_db=70.207, ota_gain_db=77.446, ota_gain_swing_db=63.294, ugf_mhz=6.1591, ugf_p1_mhz=5.864, ugf_cm_mhz=7.6462, pm_deg=79.234, pm_p1_deg=73.927, pm_cm_deg=86.339
int1_loop ss_passives_bcs vdd=1.14: checks_failed=0, ocm_err_mv=0.58082, loop_gain_db=70.207, ota_gain_db=77.446, ota_gain_swing_db=63.294, ugf_mhz=6.1591, ugf_p1_mhz=5.864, ugf_cm_mhz=7.6462, pm_deg=79.234, pm_p1_deg=73.927, pm_cm_deg=86.339
row int1_pm, met on the schematic: 79.2344 deg (at least 60) at ss_passives_bcs
row int1_cm_pm, met on the schematic: 86.3394 deg (at least 45) at ss_passives_bcs
row int1_pm_p1, met on the schematic: 73.9269 deg (at least 60) at ss_passives_bcs
row int1_gain_swing, met on the schematic: 63.2942 dB (at least 60) at ss_passives_bcs
row int1_gain_swing_low_supply, met on the schematic: 63.2942 dB (at least 60) at ss_passives_bcs vdd=1.14
Not a sign-off. Schematic of bias; runs in build/crossings/ss_passives_bcs/int1_loop/spec
```

**int1_settle**: `signoff sim crossings/passives.toml int1_settle --corner ss_passives_bcs -j 1 --out build/crossings/ss_passives_bcs/int1_settle`, 2026-12-23.

```
int1_settle ss_passives_bcs: tp2=2.9955e-06, x1_start=0.00037507, x1_09=-0.5009, dp_mid=1.14, dn_mid=3.0195e-08, p2_09=1.14, tp2_hold=2.9955e-06, x1_final=-0.50092, p2_final=1.14, checks_failed=0, x1_start_v=0.00037507, x1_09_v=-0.5009, x1_final_v=-0.50092, step_v=-0.5013, slew_v_us=3.3123, err_pct=0.0046878
row int1_settle, met on the schematic: 0.00468783 % (at most 0.05) at ss_passives_bcs
Not a sign-off. Schematic of bias, clkgen, quant; runs in build/crossings/ss_passives_bcs/int1_settle/spec
```

**bias_start**: `signoff sim crossings/passives.toml bias_start --corner ss_passives_bcs -j 1 --out build/crossings/ss_passives_bcs/bias_start`, 2026-12-23.

```
bias_start ss_passives_bcs: ib1_in_pulse_na=1.5165, idd_pd_na=0.028723, idd_on_ua=4.11, checks_failed=0, t_start_us=0.21674, i_out_ua=0.92268, t_bok_us=0.013212
row bias_start, met on the schematic: 0.216738 us (at most 10) at ss_passives_bcs
row bias_level, met on the schematic: 0.922678 uA (at least 0.1) at ss_passives_bcs
Not a sign-off. Schematic of bias; runs in build/crossings/ss_passives_bcs/bias_start/spec
```

**offset**: `signoff sim crossings/passives.toml offset --corner ss_passives_bcs --samples 0 -j 1 --out build/crossings/ss_passives_bcs/offset`, 2026-12-23.

```
offset ss_passives_bcs: x1_t0=-0.25022..0.24929, x1_t1=-0.00093749..0.00095538, x1_t9=-0.0009972..0.0010966, checks_failed=0, vos_a_uv=30.745, vos_b_uv=-29.854, res_uv=0.12373, vos_uv=30.745
Not a sign-off. Schematic of bias; runs in build/crossings/ss_passives_bcs/offset/spec
```

**ota1_noise**: `signoff sim crossings/passives.toml ota1_noise --corner ss_passives_bcs -j 1 --out build/crossings/ss_passives_bcs/ota1_noise`, 2026-12-23.

```
ota1_noise ss_passives_bcs: checks_failed=0, white_nv_rthz=56.579, flicker_corner_hz=31623, density_256k_nv_rthz=58.77, chopped_inband_v2=1.727e-12, chopped_inband_uv=1.3141
Not a sign-off. Schematic of bias; runs in build/crossings/ss_passives_bcs/ota1_noise/spec
```

**wake**: `signoff sim crossings/passives.toml wake --corner ss_passives_bcs -j 1 --out build/crossings/ss_passives_bcs/wake`, 2026-12-23.

```
wake ss_passives_bcs: wake_deck_done=1, t_bias_us_ramp=0, t_ready_us_ramp=8.5813, ib_final_ua_ramp=0.92244, t_bias_us_release1=0.24174, t_ready_us_release1=11.727, ib_final_ua_release1=0.92244, t_bias_us_release2=0.23834, t_ready_us_release2=11.711, ib_final_ua_release2=0.92244, t_bias_us_release3=0.26518, t_ready_us_release3=11.305, ib_final_ua_release3=0.92244, t_bias_us_release4=0.23702, t_ready_us_release4=10.705, ib_final_ua_release4=0.92244, t_bias_us=0.26518, t_ready_us=11.727, ready_after_bias_us=8.5813, ready_drop_ns=2.5038, p_active_uw=36.588, i_active_vdda_ua=31.016, i_pd_ua_window2=0.0019723, i_pd_ua=0.0020209
row power_active, met on the schematic: 36.588 uW (at most 130) at ss_passives_bcs
row pd_current, met on the schematic: 0.0020209 uA (at most 1) at ss_passives_bcs
row pd_current_stretch, met on the schematic: 0.0020209 uA (at most 0.2) at ss_passives_bcs
row wake_bias, met on the schematic: 0.26518 us (at most 20) at ss_passives_bcs
row wake_ready, met on the schematic: 11.727 us (at most 20) at ss_passives_bcs
row ready_after_bias, met on the schematic: 8.5813 us (at least 2) at ss_passives_bcs
Not a sign-off. Schematic of sg13g2_buf_1, bias, clkgen, sg13g2_buf_2, sg13g2_inv_2 and 4 more; runs in build/crossings/ss_passives_bcs/wake/spec
```

### ff_passives_wcs: MOS ff, resistors and capacitors wcs, 85 C, VDDA = VDDD = 1.26 V

**int2_loop**: `signoff sim crossings/passives.toml int2_loop --corner ff_passives_wcs -j 1 --out build/crossings/ff_passives_wcs/int2_loop`, 2026-12-23.

```
int2_loop ff_passives_wcs: cm_err_mv=-7.0558, cm_err_swing_mv=-7.8125, cmc_minus_vbc_mv=-2.0427, x2_swing_v=0.49779, slew_v_us=8.6249, sat_margin_mv=3.1507, loop_gain_db=55.867, ugf_mhz=9.6081, ugf_cm_mhz=19.053, ota_gain_db=60.308, ota_gain_swing_db=59.447, checks_failed=0, pm_p1_deg=79.988, pm_deg=81.306, pm_cm_deg=80.616
int2_loop ff_passives_wcs vdd=1.14: cm_err_mv=-7.0848, cm_err_swing_mv=-7.8953, cmc_minus_vbc_mv=-2.1016, x2_swing_v=0.49773, slew_v_us=8.1615, sat_margin_mv=1.9887, loop_gain_db=55.974, ugf_mhz=9.1761, ugf_cm_mhz=17.724, ota_gain_db=60.449, ota_gain_swing_db=55.079, checks_failed=0, pm_p1_deg=79.836, pm_deg=81.081, pm_cm_deg=80.811
row int2_pm, met on the schematic: 81.3057 deg (at least 60) at ff_passives_wcs
row int2_cm_pm, met on the schematic: 80.6161 deg (at least 45) at ff_passives_wcs
row int2_gain_swing, met on the schematic: 59.4473 dB (at least 50) at ff_passives_wcs
row int2_gain_swing_low_supply, met on the schematic: 55.079 dB (at least 50) at ff_passives_wcs vdd=1.14
Not a sign-off. Schematic of bias, ota2, sc2; runs in build/crossings/ff_passives_wcs/int2_loop/spec
```

**int1_loop**: `signoff sim crossings/passives.toml int1_loop --corner ff_passives_wcs -j 1 --out build/crossings/ff_passives_wcs/int1_loop`, 2026-12-23, and signoff sim exited non-zero.

```
int1_loop ff_passives_wcs: checks_failed=0, ocm_err_mv=-1.9931, loop_gain_db=70.253, ota_gain_db=76.698, ota_gain_swing_db=73.966, ugf_mhz=5.3965, ugf_p1_mhz=6.6662, ugf_cm_mhz=7.4878, pm_deg=85.962, pm_p1_deg=81.406, pm_cm_deg=88.579
int1_loop ff_passives_wcs vdd=1.14: checks_failed=0, ocm_err_mv=-2.0238, loop_gain_db=69.579, ota_gain_db=75.715, ota_gain_swing_db=57.301, ugf_mhz=5.1519, ugf_p1_mhz=6.369, ugf_cm_mhz=7.1059, pm_deg=85.792, pm_p1_deg=81.513, pm_cm_deg=88.624
row int1_pm, met on the schematic: 85.9624 deg (at least 60) at ff_passives_wcs
row int1_cm_pm, met on the schematic: 88.5786 deg (at least 45) at ff_passives_wcs
row int1_pm_p1, met on the schematic: 81.4061 deg (at least 60) at ff_passives_wcs
row int1_gain_swing, met on the schematic: 73.9659 dB (at least 60) at ff_passives_wcs
row int1_gain_swing_low_supply, missed on the schematic: 57.301 dB (at least 60) at ff_passives_wcs vdd=1.14
Not a sign-off. Schematic of bias; runs in build/crossings/ff_passives_wcs/int1_loop/spec
```

**int1_settle**: `signoff sim crossings/passives.toml int1_settle --corner ff_passives_wcs -j 1 --out build/crossings/ff_passives_wcs/int1_settle`, 2026-12-23.

```
int1_settle ff_passives_wcs: tp2=2.9972e-06, x1_start=0.00030017, x1_09=-0.50074, dp_mid=1.26, dn_mid=5.4574e-06, p2_09=1.26, tp2_hold=2.9972e-06, x1_final=-0.50074, p2_final=1.26, checks_failed=0, x1_start_v=0.00030017, x1_09_v=-0.50074, x1_final_v=-0.50074, step_v=-0.50104, slew_v_us=4.2209, err_pct=0.00063867
row int1_settle, met on the schematic: 0.000638671 % (at most 0.05) at ff_passives_wcs
Not a sign-off. Schematic of bias, clkgen, quant; runs in build/crossings/ff_passives_wcs/int1_settle/spec
```

**bias_start**: `signoff sim crossings/passives.toml bias_start --corner ff_passives_wcs -j 1 --out build/crossings/ff_passives_wcs/bias_start`, 2026-12-23.

```
bias_start ff_passives_wcs: ib1_in_pulse_na=0.34376, idd_pd_na=22.884, idd_on_ua=4.9695, checks_failed=0, t_start_us=0.24626, i_out_ua=1.1236, t_bok_us=0.010746
row bias_start, met on the schematic: 0.246263 us (at most 10) at ff_passives_wcs
row bias_level, met on the schematic: 1.1236 uA (at least 0.1) at ff_passives_wcs
Not a sign-off. Schematic of bias; runs in build/crossings/ff_passives_wcs/bias_start/spec
```

**offset**: `signoff sim crossings/passives.toml offset --corner ff_passives_wcs --samples 0 -j 1 --out build/crossings/ff_passives_wcs/offset`, 2026-12-23.

```
offset ff_passives_wcs: x1_t0=-0.25025..0.25026, x1_t1=-4.1068e-05..6.1636e-05, x1_t9=-1.2361e-05..0.00011733, checks_failed=0, vos_a_uv=37.972, vos_b_uv=-36.998, res_uv=1.2285, vos_uv=37.972
Not a sign-off. Schematic of bias; runs in build/crossings/ff_passives_wcs/offset/spec
```

**ota1_noise**: `signoff sim crossings/passives.toml ota1_noise --corner ff_passives_wcs -j 1 --out build/crossings/ff_passives_wcs/ota1_noise`, 2026-12-23.

```
ota1_noise ff_passives_wcs: checks_failed=0, white_nv_rthz=44.278, flicker_corner_hz=44668, density_256k_nv_rthz=46.995, chopped_inband_v2=1.1043e-12, chopped_inband_uv=1.0508
Not a sign-off. Schematic of bias; runs in build/crossings/ff_passives_wcs/ota1_noise/spec
```

**wake**: `signoff sim crossings/passives.toml wake --corner ff_passives_wcs -j 1 --out build/crossings/ff_passives_wcs/wake`, 2026-12-23.

```
wake ff_passives_wcs: wake_deck_done=1, t_bias_us_ramp=0, t_ready_us_ramp=6.628, ib_final_ua_ramp=1.1236, t_bias_us_release1=0.26508, t_ready_us_release1=11.726, ib_final_ua_release1=1.1236, t_bias_us_release2=0.2607, t_ready_us_release2=11.711, ib_final_ua_release2=1.1236, t_bias_us_release3=0.28655, t_ready_us_release3=11.304, ib_final_ua_release3=1.1236, t_bias_us_release4=0.25754, t_ready_us_release4=10.705, ib_final_ua_release4=1.1236, t_bias_us=0.28655, t_ready_us=11.726, ready_after_bias_us=6.628, ready_drop_ns=2.351, p_active_uw=55.189, i_active_vdda_ua=41.841, i_pd_ua_window2=0.17637, i_pd_ua=0.1766
row power_active, met on the schematic: 55.189 uW (at most 130) at ff_passives_wcs
row pd_current, met on the schematic: 0.1766 uA (at most 1) at ff_passives_wcs
row pd_current_stretch, met on the schematic: 0.1766 uA (at most 0.2) at ff_passives_wcs
row wake_bias, met on the schematic: 0.28655 us (at most 20) at ff_passives_wcs
row wake_ready, met on the schematic: 11.726 us (at most 20) at ff_passives_wcs
row ready_after_bias, met on the schematic: 6.628 us (at least 2) at ff_passives_wcs
Not a sign-off. Schematic of sg13g2_buf_1, bias, clkgen, sg13g2_buf_2, sg13g2_inv_2 and 4 more; runs in build/crossings/ff_passives_wcs/wake/spec
```

### vdda_high: tt, 27 C, VDDA 1.26 V, VDDD 1.14 V

**int2_loop**: `signoff sim signoff/dsm.toml int2_loop --corner tt --at vdd=1.26 --at vddd=1.14 -j 1 --out build/crossings/vdda_high/int2_loop`, 2026-12-23.

```
int2_loop tt vdd=1.26 vddd=1.14: cm_err_mv=-4.4428, cm_err_swing_mv=-4.8155, cmc_minus_vbc_mv=-0.61762, x2_swing_v=0.49779, slew_v_us=8.2506, sat_margin_mv=9.731, loop_gain_db=57.075, ugf_mhz=10.91, ugf_cm_mhz=20.79, ota_gain_db=61.516, ota_gain_swing_db=61.024, checks_failed=0, pm_p1_deg=82.094, pm_deg=85.766, pm_cm_deg=80.935
row int2_pm, met on the schematic: 85.7664 deg (at least 60) at tt vdd=1.26 vddd=1.14
row int2_cm_pm, met on the schematic: 80.9346 deg (at least 45) at tt vdd=1.26 vddd=1.14
row int2_gain_swing, met on the schematic: 61.0241 dB (at least 50) at tt vdd=1.26 vddd=1.14
row int2_gain_swing_low_supply, met on the schematic: 61.0241 dB (at least 50) at tt vdd=1.26 vddd=1.14
Not a sign-off. Schematic of bias, ota2, sc2; runs in build/crossings/vdda_high/int2_loop/spec
```

**int1_loop**: `signoff sim signoff/dsm.toml int1_loop --corner tt --at vdd=1.26 --at vddd=1.14 -j 1 --out build/crossings/vdda_high/int1_loop`, 2026-12-23.

```
int1_loop tt vdd=1.26 vddd=1.14: checks_failed=0, ocm_err_mv=-0.75631, loop_gain_db=71.545, ota_gain_db=78.891, ota_gain_swing_db=75.175, ugf_mhz=6.0077, ugf_p1_mhz=6.7791, ugf_cm_mhz=8.09, pm_deg=88.189, pm_p1_deg=78.921, pm_cm_deg=88.25
row int1_pm, met on the schematic: 88.1892 deg (at least 60) at tt vdd=1.26 vddd=1.14
row int1_cm_pm, met on the schematic: 88.2503 deg (at least 45) at tt vdd=1.26 vddd=1.14
row int1_pm_p1, met on the schematic: 78.9211 deg (at least 60) at tt vdd=1.26 vddd=1.14
row int1_gain_swing, met on the schematic: 75.175 dB (at least 60) at tt vdd=1.26 vddd=1.14
row int1_gain_swing_low_supply, met on the schematic: 75.175 dB (at least 60) at tt vdd=1.26 vddd=1.14
Not a sign-off. Schematic of bias; runs in build/crossings/vdda_high/int1_loop/spec
```

**int1_settle**: `signoff sim signoff/dsm.toml int1_settle --corner tt --at vdd=1.26 --at vddd=1.14 -j 1 --out build/crossings/vdda_high/int1_settle`, 2026-12-23.

```
int1_settle tt vdd=1.26 vddd=1.14: tp2=2.9965e-06, x1_start=0.00033853, x1_09=-0.50086, dp_mid=1.14, dn_mid=3.8795e-08, p2_09=1.14, tp2_hold=2.9965e-06, x1_final=-0.50086, p2_final=1.14, checks_failed=0, x1_start_v=0.00033853, x1_09_v=-0.50086, x1_final_v=-0.50086, step_v=-0.5012, slew_v_us=3.7546, err_pct=0.00071828
row int1_settle, met on the schematic: 0.000718276 % (at most 0.05) at tt vdd=1.26 vddd=1.14
Not a sign-off. Schematic of bias, clkgen, quant; runs in build/crossings/vdda_high/int1_settle/spec
```

**bias_start**: `signoff sim signoff/dsm.toml bias_start --corner tt --at vdd=1.26 --at vddd=1.14 -j 1 --out build/crossings/vdda_high/bias_start`, 2026-12-23.

```
bias_start tt vdd=1.26 vddd=1.14: ib1_in_pulse_na=1.6028, idd_pd_na=0.4185, idd_on_ua=4.4382, checks_failed=0, t_start_us=0.22622, i_out_ua=1.0021, t_bok_us=0.010839
row bias_start, met on the schematic: 0.226218 us (at most 10) at tt vdd=1.26 vddd=1.14
row bias_level, met on the schematic: 1.0021 uA (at least 0.1) at tt vdd=1.26 vddd=1.14
Not a sign-off. Schematic of bias; runs in build/crossings/vdda_high/bias_start/spec
```

**offset**: `signoff sim signoff/dsm.toml offset --corner tt --at vdd=1.26 --at vddd=1.14 --samples 0 -j 1 --out build/crossings/vdda_high/offset`, 2026-12-23.

```
offset tt vdd=1.26 vddd=1.14: x1_t0=-0.25023..0.25024, x1_t1=6.4216e-06..1.5119e-05, x1_t9=-5.5298e-05..0.00015779, checks_failed=0, vos_a_uv=31.066, vos_b_uv=-30.86, res_uv=1.4171, vos_uv=31.066
Not a sign-off. Schematic of bias; runs in build/crossings/vdda_high/offset/spec
```

**ota1_noise**: `signoff sim signoff/dsm.toml ota1_noise --corner tt --at vdd=1.26 --at vddd=1.14 -j 1 --out build/crossings/vdda_high/ota1_noise`, 2026-12-23.

```
ota1_noise tt vdd=1.26 vddd=1.14: checks_failed=0, white_nv_rthz=45.328, flicker_corner_hz=39811, density_256k_nv_rthz=47.777, chopped_inband_v2=1.1413e-12, chopped_inband_uv=1.0683
Not a sign-off. Schematic of bias; runs in build/crossings/vdda_high/ota1_noise/spec
```

**wake**: `signoff sim signoff/dsm.toml wake --corner tt --at vdd=1.26 --at vddd=1.14 -j 1 --out build/crossings/vdda_high/wake`, 2026-12-23.

```
wake tt vdd=1.26 vddd=1.14: wake_deck_done=1, t_bias_us_ramp=0, t_ready_us_ramp=6.6281, ib_final_ua_ramp=1.002, t_bias_us_release1=0.28123, t_ready_us_release1=11.726, ib_final_ua_release1=1.002, t_bias_us_release2=0.26026, t_ready_us_release2=11.711, ib_final_ua_release2=1.002, t_bias_us_release3=0.24442, t_ready_us_release3=11.305, ib_final_ua_release3=1.002, t_bias_us_release4=0.24391, t_ready_us_release4=10.705, ib_final_ua_release4=1.002, t_bias_us=0.28123, t_ready_us=11.726, ready_after_bias_us=6.6281, ready_drop_ns=2.4403, p_active_uw=47.055, i_active_vdda_ua=36.242, i_pd_ua_window2=0.016633, i_pd_ua=0.016661
row power_active, met on the schematic: 47.055 uW (at most 130) at tt vdd=1.26 vddd=1.14
row pd_current, met on the schematic: 0.016661 uA (at most 1) at tt vdd=1.26 vddd=1.14
row pd_current_stretch, met on the schematic: 0.016661 uA (at most 0.2) at tt vdd=1.26 vddd=1.14
row wake_bias, met on the schematic: 0.28123 us (at most 20) at tt vdd=1.26 vddd=1.14
row wake_ready, met on the schematic: 11.726 us (at most 20) at tt vdd=1.26 vddd=1.14
row ready_after_bias, met on the schematic: 6.6281 us (at least 2) at tt vdd=1.26 vddd=1.14
Not a sign-off. Schematic of sg13g2_buf_1, bias, clkgen, sg13g2_buf_2, sg13g2_inv_2 and 4 more; runs in build/crossings/vdda_high/wake/spec
```

### vddd_high: tt, 27 C, VDDA 1.14 V, VDDD 1.26 V

**int2_loop**: `signoff sim signoff/dsm.toml int2_loop --corner tt --at vdd=1.14 --at vddd=1.26 -j 1 --out build/crossings/vddd_high/int2_loop`, 2026-12-23.

```
int2_loop tt vdd=1.14 vddd=1.26: cm_err_mv=-4.2769, cm_err_swing_mv=-4.8727, cmc_minus_vbc_mv=-0.6294, x2_swing_v=0.49779, slew_v_us=7.6087, sat_margin_mv=7.2777, loop_gain_db=57.319, ugf_mhz=10.115, ugf_cm_mhz=19.061, ota_gain_db=61.803, ota_gain_swing_db=59.415, checks_failed=0, pm_p1_deg=79.846, pm_deg=81.931, pm_cm_deg=81.009
row int2_pm, met on the schematic: 81.9311 deg (at least 60) at tt vdd=1.14 vddd=1.26
row int2_cm_pm, met on the schematic: 81.0086 deg (at least 45) at tt vdd=1.14 vddd=1.26
row int2_gain_swing, met on the schematic: 59.415 dB (at least 50) at tt vdd=1.14 vddd=1.26
row int2_gain_swing_low_supply, met on the schematic: 59.415 dB (at least 50) at tt vdd=1.14 vddd=1.26
Not a sign-off. Schematic of bias, ota2, sc2; runs in build/crossings/vddd_high/int2_loop/spec
```

**int1_loop**: `signoff sim signoff/dsm.toml int1_loop --corner tt --at vdd=1.14 --at vddd=1.26 -j 1 --out build/crossings/vddd_high/int1_loop`, 2026-12-23.

```
int1_loop tt vdd=1.14 vddd=1.26: checks_failed=0, ocm_err_mv=-0.89424, loop_gain_db=70.829, ota_gain_db=77.927, ota_gain_swing_db=66.137, ugf_mhz=5.2946, ugf_p1_mhz=6.4042, ugf_cm_mhz=7.5837, pm_deg=86.621, pm_p1_deg=80.526, pm_cm_deg=88.576
row int1_pm, met on the schematic: 86.6205 deg (at least 60) at tt vdd=1.14 vddd=1.26
row int1_cm_pm, met on the schematic: 88.5755 deg (at least 45) at tt vdd=1.14 vddd=1.26
row int1_pm_p1, met on the schematic: 80.5263 deg (at least 60) at tt vdd=1.14 vddd=1.26
row int1_gain_swing, met on the schematic: 66.1366 dB (at least 60) at tt vdd=1.14 vddd=1.26
row int1_gain_swing_low_supply, met on the schematic: 66.1366 dB (at least 60) at tt vdd=1.14 vddd=1.26
Not a sign-off. Schematic of bias; runs in build/crossings/vddd_high/int1_loop/spec
```

**int1_settle**: `signoff sim signoff/dsm.toml int1_settle --corner tt --at vdd=1.14 --at vddd=1.26 -j 1 --out build/crossings/vddd_high/int1_settle`, 2026-12-23.

```
int1_settle tt vdd=1.14 vddd=1.26: tp2=2.9957e-06, x1_start=0.00033207, x1_09=-0.50082, dp_mid=1.26, dn_mid=1.4726e-07, p2_09=1.26, tp2_hold=2.9957e-06, x1_final=-0.50082, p2_final=1.26, checks_failed=0, x1_start_v=0.00033207, x1_09_v=-0.50082, x1_final_v=-0.50082, step_v=-0.50115, slew_v_us=3.5063, err_pct=0.00039908
row int1_settle, met on the schematic: 0.000399082 % (at most 0.05) at tt vdd=1.14 vddd=1.26
Not a sign-off. Schematic of bias, clkgen, quant; runs in build/crossings/vddd_high/int1_settle/spec
```

**bias_start**: `signoff sim signoff/dsm.toml bias_start --corner tt --at vdd=1.14 --at vddd=1.26 -j 1 --out build/crossings/vddd_high/bias_start`, 2026-12-23.

```
bias_start tt vdd=1.14 vddd=1.26: ib1_in_pulse_na=1.619, idd_pd_na=0.34689, idd_on_ua=4.2449, checks_failed=0, t_start_us=0.22971, i_out_ua=0.95655, t_bok_us=0.012136
row bias_start, met on the schematic: 0.229713 us (at most 10) at tt vdd=1.14 vddd=1.26
row bias_level, met on the schematic: 0.956554 uA (at least 0.1) at tt vdd=1.14 vddd=1.26
Not a sign-off. Schematic of bias; runs in build/crossings/vddd_high/bias_start/spec
```

**offset**: `signoff sim signoff/dsm.toml offset --corner tt --at vdd=1.14 --at vddd=1.26 --samples 0 -j 1 --out build/crossings/vddd_high/offset`, 2026-12-23.

```
offset tt vdd=1.14 vddd=1.26: x1_t0=-0.25021..0.25022, x1_t1=1.2477e-06..1.949e-05, x1_t9=-7.0712e-05..0.00017322, checks_failed=0, vos_a_uv=36.891, vos_b_uv=-35.98, res_uv=0.0252, vos_uv=36.891
Not a sign-off. Schematic of bias; runs in build/crossings/vddd_high/offset/spec
```

**ota1_noise**: `signoff sim signoff/dsm.toml ota1_noise --corner tt --at vdd=1.14 --at vddd=1.26 -j 1 --out build/crossings/vddd_high/ota1_noise`, 2026-12-23.

```
ota1_noise tt vdd=1.14 vddd=1.26: checks_failed=0, white_nv_rthz=43.432, flicker_corner_hz=44668, density_256k_nv_rthz=46.02, chopped_inband_v2=1.0589e-12, chopped_inband_uv=1.029
Not a sign-off. Schematic of bias; runs in build/crossings/vddd_high/ota1_noise/spec
```

**wake**: `signoff sim signoff/dsm.toml wake --corner tt --at vdd=1.14 --at vddd=1.26 -j 1 --out build/crossings/vddd_high/wake`, 2026-12-23.

```
wake tt vdd=1.14 vddd=1.26: wake_deck_done=1, t_bias_us_ramp=0, t_ready_us_ramp=8.5811, ib_final_ua_ramp=0.95645, t_bias_us_release1=0.23823, t_ready_us_release1=11.726, ib_final_ua_release1=0.95645, t_bias_us_release2=0.25945, t_ready_us_release2=11.711, ib_final_ua_release2=0.95645, t_bias_us_release3=0.25805, t_ready_us_release3=11.305, ib_final_ua_release3=0.95645, t_bias_us_release4=0.27315, t_ready_us_release4=10.705, ib_final_ua_release4=0.95645, t_bias_us=0.27315, t_ready_us=11.726, ready_after_bias_us=8.5811, ready_drop_ns=2.3694, p_active_uw=40.011, i_active_vdda_ua=33.559, i_pd_ua_window2=0.010233, i_pd_ua=0.010267
row power_active, met on the schematic: 40.011 uW (at most 130) at tt vdd=1.14 vddd=1.26
row pd_current, met on the schematic: 0.010267 uA (at most 1) at tt vdd=1.14 vddd=1.26
row pd_current_stretch, met on the schematic: 0.010267 uA (at most 0.2) at tt vdd=1.14 vddd=1.26
row wake_bias, met on the schematic: 0.27315 us (at most 20) at tt vdd=1.14 vddd=1.26
row wake_ready, met on the schematic: 11.726 us (at most 20) at tt vdd=1.14 vddd=1.26
row ready_after_bias, met on the schematic: 8.5811 us (at least 2) at tt vdd=1.14 vddd=1.26
Not a sign-off. Schematic of sg13g2_buf_1, bias, clkgen, sg13g2_buf_2, sg13g2_inv_2 and 4 more; runs in build/crossings/vddd_high/wake/spec
```

### ss_hot: ss, 85 C, VDDA = VDDD = 1.14 V

**int2_loop**: `signoff sim signoff/dsm.toml int2_loop --corner ss_cold --at temp=85 -j 1 --out build/crossings/ss_hot/int2_loop`, 2026-12-23.

```
int2_loop ss_cold temp=85.0: cm_err_mv=-5.7917, cm_err_swing_mv=-5.9654, cmc_minus_vbc_mv=-1.2562, x2_swing_v=0.49746, slew_v_us=7.1558, sat_margin_mv=30.647, loop_gain_db=54.614, ugf_mhz=8.435, ugf_cm_mhz=16.385, ota_gain_db=59.004, ota_gain_swing_db=50.097, checks_failed=0, pm_p1_deg=84.291, pm_deg=88.517, pm_cm_deg=81.269
int2_loop ss_cold temp=85.0 vdd=1.14: cm_err_mv=-5.7917, cm_err_swing_mv=-5.9654, cmc_minus_vbc_mv=-1.2562, x2_swing_v=0.49746, slew_v_us=7.1558, sat_margin_mv=30.647, loop_gain_db=54.614, ugf_mhz=8.435, ugf_cm_mhz=16.385, ota_gain_db=59.004, ota_gain_swing_db=50.097, checks_failed=0, pm_p1_deg=84.291, pm_deg=88.517, pm_cm_deg=81.269
row int2_pm, met on the schematic: 88.5166 deg (at least 60) at ss_cold temp=85.0
row int2_cm_pm, met on the schematic: 81.2692 deg (at least 45) at ss_cold temp=85.0
row int2_gain_swing, met on the schematic: 50.0975 dB (at least 50) at ss_cold temp=85.0
row int2_gain_swing_low_supply, met on the schematic: 50.0975 dB (at least 50) at ss_cold temp=85.0 vdd=1.14
Not a sign-off. Schematic of bias, ota2, sc2; runs in build/crossings/ss_hot/int2_loop/spec
```

**int1_loop**: `signoff sim signoff/dsm.toml int1_loop --corner ss_cold --at temp=85 -j 1 --out build/crossings/ss_hot/int1_loop`, 2026-12-23, and signoff sim exited non-zero.

```
int1_loop ss_cold temp=85.0: checks_failed=0, ocm_err_mv=-1.8026, loop_gain_db=68.636, ota_gain_db=75.054, ota_gain_swing_db=52.757, ugf_mhz=4.7115, ugf_p1_mhz=5.2065, ugf_cm_mhz=6.6527, pm_deg=89.513, pm_p1_deg=79.694, pm_cm_deg=88.01
int1_loop ss_cold temp=85.0 vdd=1.14: checks_failed=0, ocm_err_mv=-1.8026, loop_gain_db=68.636, ota_gain_db=75.054, ota_gain_swing_db=52.757, ugf_mhz=4.7115, ugf_p1_mhz=5.2065, ugf_cm_mhz=6.6527, pm_deg=89.513, pm_p1_deg=79.694, pm_cm_deg=88.01
row int1_pm, met on the schematic: 89.5129 deg (at least 60) at ss_cold temp=85.0
row int1_cm_pm, met on the schematic: 88.0095 deg (at least 45) at ss_cold temp=85.0
row int1_pm_p1, met on the schematic: 79.6938 deg (at least 60) at ss_cold temp=85.0
row int1_gain_swing, missed on the schematic: 52.7568 dB (at least 60) at ss_cold temp=85.0
row int1_gain_swing_low_supply, missed on the schematic: 52.7568 dB (at least 60) at ss_cold temp=85.0 vdd=1.14
Not a sign-off. Schematic of bias; runs in build/crossings/ss_hot/int1_loop/spec
```

**int1_settle**: `signoff sim signoff/dsm.toml int1_settle --corner ss_cold --at temp=85 -j 1 --out build/crossings/ss_hot/int1_settle`, 2026-12-23.

```
int1_settle ss_cold temp=85.0: tp2=3.0018e-06, x1_start=0.00031541, x1_09=-0.5005, dp_mid=1.14, dn_mid=1.0531e-07, p2_09=1.14, tp2_hold=3.0018e-06, x1_final=-0.50051, p2_final=1.14, checks_failed=0, x1_start_v=0.00031541, x1_09_v=-0.5005, x1_final_v=-0.5005, step_v=-0.50082, slew_v_us=3.4023, err_pct=0.001817
row int1_settle, met on the schematic: 0.00181702 % (at most 0.05) at ss_cold temp=85.0
Not a sign-off. Schematic of bias, clkgen, quant; runs in build/crossings/ss_hot/int1_settle/spec
```

**bias_start**: `signoff sim signoff/dsm.toml bias_start --corner ss_cold --at temp=85 -j 1 --out build/crossings/ss_hot/bias_start`, 2026-12-23.

```
bias_start ss_cold temp=85.0: ib1_in_pulse_na=1.6903, idd_pd_na=0.57609, idd_on_ua=4.4659, checks_failed=0, t_start_us=0.23623, i_out_ua=1.0045, t_bok_us=0.017324
row bias_start, met on the schematic: 0.236226 us (at most 10) at ss_cold temp=85.0
row bias_level, met on the schematic: 1.00451 uA (at least 0.1) at ss_cold temp=85.0
Not a sign-off. Schematic of bias; runs in build/crossings/ss_hot/bias_start/spec
```

**offset**: `signoff sim signoff/dsm.toml offset --corner ss_cold --at temp=85 --samples 0 -j 1 --out build/crossings/ss_hot/offset`, 2026-12-23.

```
offset ss_cold temp=85.0: x1_t0=-0.25015..0.25016, x1_t1=-9.578e-06..2.9766e-05, x1_t9=-9.873e-05..0.00020135, checks_failed=0, vos_a_uv=45.65, vos_b_uv=-44.576, res_uv=0.14328, vos_uv=45.65
Not a sign-off. Schematic of bias; runs in build/crossings/ss_hot/offset/spec
```

**ota1_noise**: `signoff sim signoff/dsm.toml ota1_noise --corner ss_cold --at temp=85 -j 1 --out build/crossings/ss_hot/ota1_noise`, 2026-12-23.

```
ota1_noise ss_cold temp=85.0: checks_failed=0, white_nv_rthz=57.169, flicker_corner_hz=35481, density_256k_nv_rthz=59.795, chopped_inband_v2=1.7877e-12, chopped_inband_uv=1.3371
Not a sign-off. Schematic of bias; runs in build/crossings/ss_hot/ota1_noise/spec
```

**wake**: `signoff sim signoff/dsm.toml wake --corner ss_cold --at temp=85 -j 1 --out build/crossings/ss_hot/wake`, 2026-12-23.

```
wake ss_cold temp=85.0: wake_deck_done=1, t_bias_us_ramp=0, t_ready_us_ramp=8.5812, ib_final_ua_ramp=1.0043, t_bias_us_release1=0.27496, t_ready_us_release1=11.726, ib_final_ua_release1=1.0043, t_bias_us_release2=0.28323, t_ready_us_release2=11.711, ib_final_ua_release2=1.0043, t_bias_us_release3=0.26569, t_ready_us_release3=11.305, ib_final_ua_release3=1.0043, t_bias_us_release4=0.25585, t_ready_us_release4=10.705, ib_final_ua_release4=1.0043, t_bias_us=0.28323, t_ready_us=11.726, ready_after_bias_us=8.5812, ready_drop_ns=2.5067, p_active_uw=40.87, i_active_vdda_ua=34.574, i_pd_ua_window2=0.012615, i_pd_ua=0.012912
row power_active, met on the schematic: 40.87 uW (at most 130) at ss_cold temp=85.0
row pd_current, met on the schematic: 0.012912 uA (at most 1) at ss_cold temp=85.0
row pd_current_stretch, met on the schematic: 0.012912 uA (at most 0.2) at ss_cold temp=85.0
row wake_bias, met on the schematic: 0.28323 us (at most 20) at ss_cold temp=85.0
row wake_ready, met on the schematic: 11.726 us (at most 20) at ss_cold temp=85.0
row ready_after_bias, met on the schematic: 8.5812 us (at least 2) at ss_cold temp=85.0
Not a sign-off. Schematic of sg13g2_buf_1, bias, clkgen, sg13g2_buf_2, sg13g2_inv_2 and 4 more; runs in build/crossings/ss_hot/wake/spec
```

### ss_high_supply: ss, 0 C, VDDA = VDDD = 1.26 V

**int2_loop**: `signoff sim signoff/dsm.toml int2_loop --corner ss_cold --at vdd=1.26 --at vddd=1.26 -j 1 --out build/crossings/ss_high_supply/int2_loop`, 2026-12-23.

```
int2_loop ss_cold vdd=1.26 vddd=1.26: cm_err_mv=-3.7487, cm_err_swing_mv=-3.9755, cmc_minus_vbc_mv=-0.5654, x2_swing_v=0.49796, slew_v_us=6.0624, sat_margin_mv=12.208, loop_gain_db=57.492, ugf_mhz=9.0175, ugf_cm_mhz=19.526, ota_gain_db=61.846, ota_gain_swing_db=61.38, checks_failed=0, pm_p1_deg=84.507, pm_deg=89.136, pm_cm_deg=80.991
row int2_pm, met on the schematic: 89.136 deg (at least 60) at ss_cold vdd=1.26 vddd=1.26
row int2_cm_pm, met on the schematic: 80.991 deg (at least 45) at ss_cold vdd=1.26 vddd=1.26
row int2_gain_swing, met on the schematic: 61.3797 dB (at least 50) at ss_cold vdd=1.26 vddd=1.26
row int2_gain_swing_low_supply, met on the schematic: 61.3797 dB (at least 50) at ss_cold vdd=1.26 vddd=1.26
Not a sign-off. Schematic of bias, ota2, sc2; runs in build/crossings/ss_high_supply/int2_loop/spec
```

**int1_loop**: `signoff sim signoff/dsm.toml int1_loop --corner ss_cold --at vdd=1.26 --at vddd=1.26 -j 1 --out build/crossings/ss_high_supply/int1_loop`, 2026-12-23.

```
int1_loop ss_cold vdd=1.26 vddd=1.26: checks_failed=0, ocm_err_mv=0.58759, loop_gain_db=71.05, ota_gain_db=79.894, ota_gain_swing_db=68.869, ugf_mhz=5.1066, ugf_p1_mhz=5.5819, ugf_cm_mhz=7.9224, pm_deg=88.606, pm_p1_deg=78.519, pm_cm_deg=88.612
row int1_pm, met on the schematic: 88.6065 deg (at least 60) at ss_cold vdd=1.26 vddd=1.26
row int1_cm_pm, met on the schematic: 88.6123 deg (at least 45) at ss_cold vdd=1.26 vddd=1.26
row int1_pm_p1, met on the schematic: 78.5191 deg (at least 60) at ss_cold vdd=1.26 vddd=1.26
row int1_gain_swing, met on the schematic: 68.8689 dB (at least 60) at ss_cold vdd=1.26 vddd=1.26
row int1_gain_swing_low_supply, met on the schematic: 68.8689 dB (at least 60) at ss_cold vdd=1.26 vddd=1.26
Not a sign-off. Schematic of bias; runs in build/crossings/ss_high_supply/int1_loop/spec
```

**int1_settle**: `signoff sim signoff/dsm.toml int1_settle --corner ss_cold --at vdd=1.26 --at vddd=1.26 -j 1 --out build/crossings/ss_high_supply/int1_settle`, 2026-12-23.

```
int1_settle ss_cold vdd=1.26 vddd=1.26: tp2=3.0012e-06, x1_start=0.00031341, x1_09=-0.50079, dp_mid=1.26, dn_mid=1.2977e-08, p2_09=1.26, tp2_hold=3.0012e-06, x1_final=-0.50079, p2_final=1.26, checks_failed=0, x1_start_v=0.00031341, x1_09_v=-0.50079, x1_final_v=-0.50079, step_v=-0.50111, slew_v_us=2.6881, err_pct=0.00081819
row int1_settle, met on the schematic: 0.000818191 % (at most 0.05) at ss_cold vdd=1.26 vddd=1.26
Not a sign-off. Schematic of bias, clkgen, quant; runs in build/crossings/ss_high_supply/int1_settle/spec
```

**bias_start**: `signoff sim signoff/dsm.toml bias_start --corner ss_cold --at vdd=1.26 --at vddd=1.26 -j 1 --out build/crossings/ss_high_supply/bias_start`, 2026-12-23.

```
bias_start ss_cold vdd=1.26 vddd=1.26: ib1_in_pulse_na=1.5126, idd_pd_na=0.04242, idd_on_ua=3.5051, checks_failed=0, t_start_us=0.25836, i_out_ua=0.78984, t_bok_us=0.012166
row bias_start, met on the schematic: 0.258356 us (at most 10) at ss_cold vdd=1.26 vddd=1.26
row bias_level, met on the schematic: 0.789838 uA (at least 0.1) at ss_cold vdd=1.26 vddd=1.26
Not a sign-off. Schematic of bias; runs in build/crossings/ss_high_supply/bias_start/spec
```

**offset**: `signoff sim signoff/dsm.toml offset --corner ss_cold --at vdd=1.26 --at vddd=1.26 --samples 0 -j 1 --out build/crossings/ss_high_supply/offset`, 2026-12-23.

```
offset ss_cold vdd=1.26 vddd=1.26: x1_t0=-0.2502..0.2502, x1_t1=-1.0241e-05..3.0748e-05, x1_t9=-6.0201e-05..0.00016342, checks_failed=0, vos_a_uv=25.877, vos_b_uv=-24.98, res_uv=0.45652, vos_uv=25.877
Not a sign-off. Schematic of bias; runs in build/crossings/ss_high_supply/offset/spec
```

**ota1_noise**: `signoff sim signoff/dsm.toml ota1_noise --corner ss_cold --at vdd=1.26 --at vddd=1.26 -j 1 --out build/crossings/ss_high_supply/ota1_noise`, 2026-12-23.

```
ota1_noise ss_cold vdd=1.26 vddd=1.26: checks_failed=0, white_nv_rthz=48.944, flicker_corner_hz=35481, density_256k_nv_rthz=51.195, chopped_inband_v2=1.3105e-12, chopped_inband_uv=1.1448
Not a sign-off. Schematic of bias; runs in build/crossings/ss_high_supply/ota1_noise/spec
```

**wake**: `signoff sim signoff/dsm.toml wake --corner ss_cold --at vdd=1.26 --at vddd=1.26 -j 1 --out build/crossings/ss_high_supply/wake`, 2026-12-23.

```
wake ss_cold vdd=1.26 vddd=1.26: wake_deck_done=1, t_bias_us_ramp=0, t_ready_us_ramp=8.5812, ib_final_ua_ramp=0.78966, t_bias_us_release1=0.26962, t_ready_us_release1=11.726, ib_final_ua_release1=0.78966, t_bias_us_release2=0.27462, t_ready_us_release2=11.711, ib_final_ua_release2=0.78966, t_bias_us_release3=0.28749, t_ready_us_release3=11.305, ib_final_ua_release3=0.78966, t_bias_us_release4=0.31057, t_ready_us_release4=10.705, ib_final_ua_release4=0.78966, t_bias_us=0.31057, t_ready_us=11.726, ready_after_bias_us=8.5812, ready_drop_ns=2.4462, p_active_uw=37.087, i_active_vdda_ua=28.027, i_pd_ua_window2=0.0033995, i_pd_ua=0.0034544
row power_active, met on the schematic: 37.087 uW (at most 130) at ss_cold vdd=1.26 vddd=1.26
row pd_current, met on the schematic: 0.0034544 uA (at most 1) at ss_cold vdd=1.26 vddd=1.26
row pd_current_stretch, met on the schematic: 0.0034544 uA (at most 0.2) at ss_cold vdd=1.26 vddd=1.26
row wake_bias, met on the schematic: 0.31057 us (at most 20) at ss_cold vdd=1.26 vddd=1.26
row wake_ready, met on the schematic: 11.726 us (at most 20) at ss_cold vdd=1.26 vddd=1.26
row ready_after_bias, met on the schematic: 8.5812 us (at least 2) at ss_cold vdd=1.26 vddd=1.26
Not a sign-off. Schematic of sg13g2_buf_1, bias, clkgen, sg13g2_buf_2, sg13g2_inv_2 and 4 more; runs in build/crossings/ss_high_supply/wake/spec
```

<!-- end of the copied runs -->
