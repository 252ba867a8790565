# Crossings

The locked corners pair slow devices with cold and low supply, and fast devices with hot and high supply. The crossings below run each block's shortest bench once at the other combinations that the specification's ranges allow, outside CI. They judge every figure against the limits of the rows in `signoff/dsm.limits.toml` and `signoff/dsm.toml`, including rows that bind only at other corners (the Binds column says where each row applies).

These results were made on 2026-12-22 by `python3 tools/crossings.py`, which runs two simulations at a time and rewrites this file.

## How each crossing was run

Four crossings are plain `signoff sim` runs of the bench at a locked corner, with the supplies and temperature overridden by `--at` where they differ. The two passive crossings are not available through `--at`, so we take the deck and netlist that `signoff sim` generated at the nearest locked corner, switch the two `.lib` lines of `cornerRES.lib` and `cornerCAP.lib` (and the deck's title line), and run ngspice on it again in a folder of its own with signoff's start-up file. Where the bench has a post script, it is run on that folder with the same `SIGNOFF_*` variables. The HBT section is left at the corner's, because the macro has no bipolar device. Rerun with nothing switched, this path gave exactly the figures of `signoff sim` for int1_settle and int2_loop at ss_cold.

| Crossing | Conditions | Run as |
|---|---|---|
| ss_cold | ss, 0 C, VDDA = VDDD = 1.14 V | `--corner ss_cold` |
| ff_low_supply | ff, 85 C, VDDA = VDDD = 1.14 V | `--corner ff_hot --at vdd=1.14 --at vddd=1.14` |
| ss_passives_bcs | MOS ss, resistors and capacitors bcs, 0 C, VDDA = VDDD = 1.14 V | the `--corner ss_cold` deck, rerun with `res_bcs` and `cap_bcs` |
| ff_passives_wcs | MOS ff, resistors and capacitors wcs, 85 C, VDDA = VDDD = 1.26 V | the `--corner ff_hot` deck, rerun with `res_wcs` and `cap_wcs` |
| vdda_high | tt, 27 C, VDDA 1.26 V, VDDD 1.14 V | `--corner tt --at vdd=1.26 --at vddd=1.14` |
| vddd_high | tt, 27 C, VDDA 1.14 V, VDDD 1.26 V | `--corner tt --at vdd=1.14 --at vddd=1.26` |

Note that ss_cold is the locked slow corner itself, so its table repeats what sign-off judges there. The offset bench runs with `--samples 0`, which gives one run without mismatch, so its figure is the systematic offset and not the row's 3-sigma statistic. Two further combinations were not run: slow devices hot (ss, 85 C, 1.14 V) and slow devices cold at the high supply (ss, 0 C, 1.26 V). The ota1_noise bench was not run at the crossings either.

## Netlists

The first integrator's cells (ota1, cmfb, sc1) are simulated from their extracted layouts, as in `signoff/dsm.toml`, and every other cell is simulated from its schematic. The table lists the netlists that signoff made for each bench.

| Bench | Block | Extracted | Schematic |
|---|---|---|---|
| bias_start | bias | none | bias |
| int1_loop | ota1, cmfb, sc1 | cmfb, ota1, sc1 | bias |
| int1_settle | ota1, cmfb, sc1 | cmfb, ota1, sc1 | bias, clkgen, quant |
| int2_loop | ota2, cmfb, sc2 | cmfb | bias, ota2, sc2 |
| offset | int1 | cmfb, ota1, sc1 | bias |
| wake | whole macro | cmfb, ota1, sc1 | bias, clkgen, ffsum, ota2, quant, sc2, sg13g2_buf_1, sg13g2_buf_2, sg13g2_inv_2 |

## Summary

34 of 36 runs completed and 2 failed. 1 figure missed a row that holds at every corner, and 6 missed or lacked a row that is set at other conditions.

| Crossing | Bench | Figure | Value | Limit | Row | Binds | Status |
|---|---|---|---|---|---|---|---|
| ff_low_supply | int1_loop | ota_gain_swing_db | 45.41 | >= 60 dB | int1_gain_swing | every corner | missed |
| ss_cold | wake | i_pd_ua | none | <= 1 uA | pd_current | ff_hot | not printed |
| ss_passives_bcs | wake | i_pd_ua | none | <= 1 uA | pd_current | ff_hot | not printed |
| ss_cold | offset | vos_uv | 999 | -100 to 100 uV | offset | tt, 3sigma of 30 samples | missed |
| ss_passives_bcs | offset | vos_uv | 999 | -100 to 100 uV | offset | tt, 3sigma of 30 samples | missed |
| ff_low_supply | offset | vos_uv | 138.1 | -100 to 100 uV | offset | tt, 3sigma of 30 samples | missed |
| ff_low_supply | int1_loop | ota_gain_swing_db | 45.41 | >= 60 dB | int1_gain_swing_low_supply | ff_hot at vdd 1.14 | missed |

Runs whose bench reported failed checks of its own (checks_failed above 0, the checks are listed under each crossing):

| Crossing | Bench | checks_failed |
|---|---|---|
| ss_cold | offset | 5 |
| ss_passives_bcs | offset | 5 |

Failed runs, with the reason that signoff or ngspice gave:

| Crossing | Bench | Reason |
|---|---|---|
| vddd_high | wake | ngspice: doAnalyses: TRAN:  Timestep too small; time = 4.10575e-05, timestep = 6.25e-20: cause unrecorded., tran simulation(s) aborted and 1 more; see build/crossings/vddd_high/wake/spec/wake/tt_vdd_1.14_vddd_1.26/run.log |
| vdda_high | int1_settle | ngspice: doAnalyses: TRAN:  Timestep too small; time = 3.95372e-06, timestep = 2.5e-20: trouble with node "vdda", tran simulation(s) aborted; see build/crossings/vdda_high/int1_settle/spec/int1_settle/tt_vdd_1.26_vddd_1.14/run.log |

## ss_cold: ss, 0 C, VDDA = VDDD = 1.14 V

| Bench | Figure | Value | Limit | Unit | Row | Binds | Status |
|---|---|---|---|---|---|---|---|
| bias_start | t_start_us | 0.259 | <= 10 | us | bias_start | every corner | met |
| bias_start | i_out_ua | 0.7464 | >= 0.1 | uA | bias_level | every corner | met |
| int1_loop | pm_p1_deg | 84.36 | >= 60 | deg | int1_pm_p1 | every corner | met |
| int1_loop | ota_gain_swing_db | 64.89 | >= 60 | dB | int1_gain_swing | every corner | met |
| int1_loop | ota_gain_swing_db | 64.89 | >= 60 | dB | int1_gain_swing_low_supply | ff_hot at vdd 1.14 | met |
| int1_loop | pm_deg | 90.88 | >= 60 | deg | int1_pm | every corner | met |
| int1_loop | pm_cm_deg | 89.97 | >= 45 | deg | int1_cm_pm | every corner | met |
| int1_settle | err_pct | 0.04893 | <= 0.05 | % | int1_settle | every corner | met |
| int2_loop | ota_gain_swing_db | 60.92 | >= 50 | dB | int2_gain_swing | every corner | met |
| int2_loop | ota_gain_swing_db | 60.92 | >= 50 | dB | int2_gain_swing_low_supply | ff_hot at vdd 1.14 | met |
| int2_loop | pm_deg | 95.34 | >= 60 | deg | int2_pm | every corner | met |
| int2_loop | pm_cm_deg | 81.53 | >= 45 | deg | int2_cm_pm | every corner | met |
| offset | vos_uv | 999 | -100 to 100 | uV | offset | tt, 3sigma of 30 samples | missed |
| wake | ready_after_bias_us | 8.581 | >= 2 | us | ready_after_bias | every corner | met |
| wake | p_active_uw | 29.5 | <= 130 | uW | power_active | tt | met |
| wake | i_pd_ua | none | <= 1 | uA | pd_current | ff_hot | not printed |
| wake | i_pd_ua | none | <= 0.2 | uA | pd_current_stretch | ff_hot | not printed (stretch) |
| wake | t_bias_us | 0.308 | <= 20 | us | wake_bias | every corner | met |
| wake | t_ready_us | 11.73 | <= 20 | us | wake_ready | every corner | met |

Figures without a row:

- bias_start: ib1_in_pulse_na 1.511, idd_pd_na 0.02872, idd_on_ua 3.321, checks_failed 0, t_bok_us 0.01434
- int1_loop: checks_failed 0, ocm_err_mv 0.7221, loop_gain_db 69.31, ota_gain_db 75.77, ugf_mhz 5.103, ugf_p1_mhz 4.913, ugf_cm_mhz 7.58
- int1_settle: tp2 3.002e-06, x1_start 0.0003215, x1_09 -0.5004, dp_mid 1.14, dn_mid 2.731e-08, p2_09 1.14, tp2_hold 3.002e-06, x1_final -0.5006, p2_final 1.14, checks_failed 0, x1_start_v 0.0003215, x1_09_v -0.5004, x1_final_v -0.5006, step_v -0.5009
- int2_loop: cm_err_mv -4.283, cm_err_swing_mv -4.222, cmc_minus_vbc_mv -0.5818, x2_swing_v 0.498, sat_margin_mv 9.643, loop_gain_db 57.88, ugf_mhz 10.1, ugf_cm_mhz 17.63, ota_gain_db 62.28, checks_failed 0, pm_p1_deg 90
- offset: x1_t0 -0.2501/0.2014/-0.2089, x1_t1 3.93e-05/-0.04874/0.04129, x1_t9 0.0002235/-0.04887/0.04151, checks_failed 5, vos_a_uv 92.1, vos_b_uv -65.55, res_uv 22.02
- wake: wake_deck_done 1, t_bias_us_ramp 0, t_ready_us_ramp 8.581, ib_final_ua_ramp 0.7462, t_bias_us_release1 0.2863, t_ready_us_release1 11.73, ib_final_ua_release1 0.7462, t_bias_us_release2 0.2794, t_ready_us_release2 11.71, ib_final_ua_release2 0.7462, t_bias_us_release3 0.308, t_ready_us_release3 11.3, ib_final_ua_release3 0.7462, t_bias_us_release4 0.2769, t_ready_us_release4 10.71, ib_final_ua_release4 0.7462, ready_drop_ns 2.505, i_active_vdda_ua 24.63, i_pd_ua_window2 0.0004695

Notes and checks that the benches printed:

- wake: note: i_pd_ua not printed: windows 0.0006 and 0.0005 uA differ by more than 5%; sequencer outputs known
- offset: check: x1 after transfer 0 of segment 1 is 0.201406 V, not 0.25 V
- offset: check: x1 after transfer 1 of segment 1 is -0.0487404 V, not 0
- offset: check: x1 after transfer 0 of segment 2 is -0.208868 V, not -0.25 V
- offset: check: x1 after transfer 1 of segment 2 is 0.0412889 V, not 0
- offset: check: 40 uV at the input reads 22.0249 uV off
- offset: check: 5 sanity checks failed
- int1_loop: note: saturation check not run, the extracted netlist renames the devices

## ff_low_supply: ff, 85 C, VDDA = VDDD = 1.14 V

| Bench | Figure | Value | Limit | Unit | Row | Binds | Status |
|---|---|---|---|---|---|---|---|
| bias_start | t_start_us | 0.1989 | <= 10 | us | bias_start | every corner | met |
| bias_start | i_out_ua | 1.346 | >= 0.1 | uA | bias_level | every corner | met |
| int1_loop | pm_p1_deg | 82.77 | >= 60 | deg | int1_pm_p1 | every corner | met |
| int1_loop | ota_gain_swing_db | 45.41 | >= 60 | dB | int1_gain_swing | every corner | missed |
| int1_loop | ota_gain_swing_db | 45.41 | >= 60 | dB | int1_gain_swing_low_supply | ff_hot at vdd 1.14 | missed |
| int1_loop | pm_deg | 87.26 | >= 60 | deg | int1_pm | every corner | met |
| int1_loop | pm_cm_deg | 88.85 | >= 45 | deg | int1_cm_pm | every corner | met |
| int1_settle | err_pct | 0.009252 | <= 0.05 | % | int1_settle | every corner | met |
| int2_loop | ota_gain_swing_db | 53.33 | >= 50 | dB | int2_gain_swing | every corner | met |
| int2_loop | ota_gain_swing_db | 53.33 | >= 50 | dB | int2_gain_swing_low_supply | ff_hot at vdd 1.14 | met |
| int2_loop | pm_deg | 79.83 | >= 60 | deg | int2_pm | every corner | met |
| int2_loop | pm_cm_deg | 81.03 | >= 45 | deg | int2_cm_pm | every corner | met |
| offset | vos_uv | 138.1 | -100 to 100 | uV | offset | tt, 3sigma of 30 samples | missed |
| wake | ready_after_bias_us | 6.628 | >= 2 | us | ready_after_bias | every corner | met |
| wake | p_active_uw | 54.27 | <= 130 | uW | power_active | tt | met |
| wake | i_pd_ua | 0.09664 | <= 1 | uA | pd_current | ff_hot | met |
| wake | i_pd_ua | 0.09664 | <= 0.2 | uA | pd_current_stretch | ff_hot | met (stretch) |
| wake | t_bias_us | 0.2385 | <= 20 | us | wake_bias | every corner | met |
| wake | t_ready_us | 11.73 | <= 20 | us | wake_ready | every corner | met |

Figures without a row:

- bias_start: ib1_in_pulse_na 0.3408, idd_pd_na 21.29, idd_on_ua 5.967, checks_failed 0, t_bok_us 0.01143
- int1_loop: checks_failed 0, ocm_err_mv -1.895, loop_gain_db 66.73, ota_gain_db 70.64, ugf_mhz 6.008, ugf_p1_mhz 7.234, ugf_cm_mhz 7.588
- int1_settle: tp2 2.992e-06, x1_start 0.0003657, x1_09 -0.5001, dp_mid 1.14, dn_mid 5.473e-06, p2_09 1.14, tp2_hold 2.992e-06, x1_final -0.5001, p2_final 1.14, checks_failed 0, x1_start_v 0.0003657, x1_09_v -0.5001, x1_final_v -0.5001, step_v -0.5004
- int2_loop: cm_err_mv -8.299, cm_err_swing_mv -8.98, cmc_minus_vbc_mv -2.179, x2_swing_v 0.4974, sat_margin_mv 10.05, loop_gain_db 55.68, ugf_mhz 12.2, ugf_cm_mhz 19.71, ota_gain_db 60.34, checks_failed 0, pm_p1_deg 78.19
- offset: x1_t0 -0.25/0.2502/-0.2502, x1_t1 7.3e-05/6.658e-05/-4.709e-05, x1_t9 0.0003491/-0.0002072/0.0003091, checks_failed 0, vos_a_uv 138.1, vos_b_uv -136.9, res_uv 0.01047
- wake: wake_deck_done 1, t_bias_us_ramp 0, t_ready_us_ramp 6.628, ib_final_ua_ramp 1.346, t_bias_us_release1 0.207, t_ready_us_release1 11.73, ib_final_ua_release1 1.346, t_bias_us_release2 0.2303, t_ready_us_release2 11.71, ib_final_ua_release2 1.346, t_bias_us_release3 0.2385, t_ready_us_release3 11.3, ib_final_ua_release3 1.346, t_bias_us_release4 0.237, t_ready_us_release4 10.71, ib_final_ua_release4 1.346, ready_drop_ns 2.376, i_active_vdda_ua 46.13, i_pd_ua_window2 0.09642

Notes and checks that the benches printed:

- int1_loop: note: saturation check not run, the extracted netlist renames the devices

## ss_passives_bcs: MOS ss, resistors and capacitors bcs, 0 C, VDDA = VDDD = 1.14 V

| Bench | Figure | Value | Limit | Unit | Row | Binds | Status |
|---|---|---|---|---|---|---|---|
| bias_start | t_start_us | 0.2167 | <= 10 | us | bias_start | every corner | met |
| bias_start | i_out_ua | 0.9227 | >= 0.1 | uA | bias_level | every corner | met |
| int1_loop | pm_p1_deg | 82.89 | >= 60 | deg | int1_pm_p1 | every corner | met |
| int1_loop | ota_gain_swing_db | 61.5 | >= 60 | dB | int1_gain_swing | every corner | met |
| int1_loop | ota_gain_swing_db | 61.5 | >= 60 | dB | int1_gain_swing_low_supply | ff_hot at vdd 1.14 | met |
| int1_loop | pm_deg | 88.15 | >= 60 | deg | int1_pm | every corner | met |
| int1_loop | pm_cm_deg | 89.42 | >= 45 | deg | int1_cm_pm | every corner | met |
| int1_settle | err_pct | 0.002893 | <= 0.05 | % | int1_settle | every corner | met |
| int2_loop | ota_gain_swing_db | 60.75 | >= 50 | dB | int2_gain_swing | every corner | met |
| int2_loop | ota_gain_swing_db | 60.75 | >= 50 | dB | int2_gain_swing_low_supply | ff_hot at vdd 1.14 | met |
| int2_loop | pm_deg | 92.08 | >= 60 | deg | int2_pm | every corner | met |
| int2_loop | pm_cm_deg | 81.86 | >= 45 | deg | int2_cm_pm | every corner | met |
| offset | vos_uv | 999 | -100 to 100 | uV | offset | tt, 3sigma of 30 samples | missed |
| wake | ready_after_bias_us | 8.581 | >= 2 | us | ready_after_bias | every corner | met |
| wake | p_active_uw | 35.33 | <= 130 | uW | power_active | tt | met |
| wake | i_pd_ua | none | <= 1 | uA | pd_current | ff_hot | not printed |
| wake | i_pd_ua | none | <= 0.2 | uA | pd_current_stretch | ff_hot | not printed (stretch) |
| wake | t_bias_us | 0.2667 | <= 20 | us | wake_bias | every corner | met |
| wake | t_ready_us | 11.73 | <= 20 | us | wake_ready | every corner | met |

Figures without a row:

- bias_start: ib1_in_pulse_na 1.516, idd_pd_na 0.02872, idd_on_ua 4.11, checks_failed 0, t_bok_us 0.01321
- int1_loop: checks_failed 0, ocm_err_mv -0.6108, loop_gain_db 69.73, ota_gain_db 75.06, ugf_mhz 6.523, ugf_p1_mhz 6.23, ugf_cm_mhz 7.933
- int1_settle: tp2 2.995e-06, x1_start 0.0003851, x1_09 -0.5007, dp_mid 1.14, dn_mid 8.841e-08, p2_09 1.14, tp2_hold 2.995e-06, x1_final -0.5008, p2_final 1.14, checks_failed 0, x1_start_v 0.0003851, x1_09_v -0.5007, x1_final_v -0.5008, step_v -0.5011
- int2_loop: cm_err_mv -4.972, cm_err_swing_mv -4.912, cmc_minus_vbc_mv -0.585, x2_swing_v 0.4977, sat_margin_mv 18.13, loop_gain_db 57.7, ugf_mhz 13.96, ugf_cm_mhz 19.59, ota_gain_db 62.23, checks_failed 0, pm_p1_deg 88.11
- offset: x1_t0 -0.2501/0.2056/-0.2118, x1_t1 4.654e-05/-0.04458/0.03842, x1_t9 0.0002345/-0.0447/0.03864, checks_failed 5, vos_a_uv 93.98, vos_b_uv -63.45, res_uv 25.38
- wake: wake_deck_done 1, t_bias_us_ramp 0, t_ready_us_ramp 8.581, ib_final_ua_ramp 0.9224, t_bias_us_release1 0.2591, t_ready_us_release1 11.73, ib_final_ua_release1 0.9224, t_bias_us_release2 0.2641, t_ready_us_release2 11.71, ib_final_ua_release2 0.9224, t_bias_us_release3 0.2344, t_ready_us_release3 11.3, ib_final_ua_release3 0.9224, t_bias_us_release4 0.2667, t_ready_us_release4 10.71, ib_final_ua_release4 0.9224, ready_drop_ns 2.505, i_active_vdda_ua 29.91, i_pd_ua_window2 0.0004715

Notes and checks that the benches printed:

- wake: note: i_pd_ua not printed: windows 0.0006 and 0.0005 uA differ by more than 5%; sequencer outputs known
- offset: check: x1 after transfer 0 of segment 1 is 0.205603 V, not 0.25 V
- offset: check: x1 after transfer 1 of segment 1 is -0.0445779 V, not 0
- offset: check: x1 after transfer 0 of segment 2 is -0.211766 V, not -0.25 V
- offset: check: x1 after transfer 1 of segment 2 is 0.0384246 V, not 0
- offset: check: 40 uV at the input reads 25.3782 uV off
- offset: check: 5 sanity checks failed
- int1_loop: note: saturation check not run, the extracted netlist renames the devices

## ff_passives_wcs: MOS ff, resistors and capacitors wcs, 85 C, VDDA = VDDD = 1.26 V

| Bench | Figure | Value | Limit | Unit | Row | Binds | Status |
|---|---|---|---|---|---|---|---|
| bias_start | t_start_us | 0.2463 | <= 10 | us | bias_start | every corner | met |
| bias_start | i_out_ua | 1.124 | >= 0.1 | uA | bias_level | every corner | met |
| int1_loop | pm_p1_deg | 83.71 | >= 60 | deg | int1_pm_p1 | every corner | met |
| int1_loop | ota_gain_swing_db | 69.8 | >= 60 | dB | int1_gain_swing | every corner | met |
| int1_loop | ota_gain_swing_db | 69.8 | >= 60 | dB | int1_gain_swing_low_supply | ff_hot at vdd 1.14 | met |
| int1_loop | pm_deg | 87.44 | >= 60 | deg | int1_pm | every corner | met |
| int1_loop | pm_cm_deg | 88.46 | >= 45 | deg | int1_cm_pm | every corner | met |
| int1_settle | err_pct | 0.0002196 | <= 0.05 | % | int1_settle | every corner | met |
| int2_loop | ota_gain_swing_db | 59.45 | >= 50 | dB | int2_gain_swing | every corner | met |
| int2_loop | ota_gain_swing_db | 59.45 | >= 50 | dB | int2_gain_swing_low_supply | ff_hot at vdd 1.14 | met |
| int2_loop | pm_deg | 81.31 | >= 60 | deg | int2_pm | every corner | met |
| int2_loop | pm_cm_deg | 80.62 | >= 45 | deg | int2_cm_pm | every corner | met |
| offset | vos_uv | 84.77 | -100 to 100 | uV | offset | tt, 3sigma of 30 samples | met |
| wake | ready_after_bias_us | 6.628 | >= 2 | us | ready_after_bias | every corner | met |
| wake | p_active_uw | 53.28 | <= 130 | uW | power_active | tt | met |
| wake | i_pd_ua | 0.1032 | <= 1 | uA | pd_current | ff_hot | met |
| wake | i_pd_ua | 0.1032 | <= 0.2 | uA | pd_current_stretch | ff_hot | met (stretch) |
| wake | t_bias_us | 0.2848 | <= 20 | us | wake_bias | every corner | met |
| wake | t_ready_us | 11.73 | <= 20 | us | wake_ready | every corner | met |

Figures without a row:

- bias_start: ib1_in_pulse_na 0.3438, idd_pd_na 22.88, idd_on_ua 4.969, checks_failed 0, t_bok_us 0.01075
- int1_loop: checks_failed 0, ocm_err_mv -2.12, loop_gain_db 68.04, ota_gain_db 73.47, ugf_mhz 4.906, ugf_p1_mhz 6.014, ugf_cm_mhz 7.636
- int1_settle: tp2 2.997e-06, x1_start 0.0003049, x1_09 -0.5006, dp_mid 1.26, dn_mid 5.425e-06, p2_09 1.26, tp2_hold 2.997e-06, x1_final -0.5006, p2_final 1.26, checks_failed 0, x1_start_v 0.0003049, x1_09_v -0.5006, x1_final_v -0.5006, step_v -0.5009
- int2_loop: cm_err_mv -7.056, cm_err_swing_mv -7.812, cmc_minus_vbc_mv -2.043, x2_swing_v 0.4978, sat_margin_mv 3.151, loop_gain_db 55.87, ugf_mhz 9.608, ugf_cm_mhz 19.05, ota_gain_db 60.31, checks_failed 0, pm_p1_deg 79.99
- offset: x1_t0 -0.2501/0.2502/-0.2501, x1_t1 4.186e-05/2.631e-05/-6.998e-06, x1_t9 0.0002114/-0.0001405/0.0002409, checks_failed 0, vos_a_uv 84.77, vos_b_uv -83.42, res_uv 0.8358
- wake: wake_deck_done 1, t_bias_us_ramp 0, t_ready_us_ramp 6.628, ib_final_ua_ramp 1.124, t_bias_us_release1 0.2659, t_ready_us_release1 11.73, ib_final_ua_release1 1.124, t_bias_us_release2 0.2848, t_ready_us_release2 11.71, ib_final_ua_release2 1.124, t_bias_us_release3 0.2678, t_ready_us_release3 11.3, ib_final_ua_release3 1.124, t_bias_us_release4 0.2598, t_ready_us_release4 10.71, ib_final_ua_release4 1.124, ready_drop_ns 2.328, i_active_vdda_ua 40.32, i_pd_ua_window2 0.103

Notes and checks that the benches printed:

- int1_loop: note: saturation check not run, the extracted netlist renames the devices

## vdda_high: tt, 27 C, VDDA 1.26 V, VDDD 1.14 V

| Bench | Figure | Value | Limit | Unit | Row | Binds | Status |
|---|---|---|---|---|---|---|---|
| bias_start | t_start_us | 0.2262 | <= 10 | us | bias_start | every corner | met |
| bias_start | i_out_ua | 1.002 | >= 0.1 | uA | bias_level | every corner | met |
| int1_loop | pm_p1_deg | 83.49 | >= 60 | deg | int1_pm_p1 | every corner | met |
| int1_loop | ota_gain_swing_db | 72.07 | >= 60 | dB | int1_gain_swing | every corner | met |
| int1_loop | ota_gain_swing_db | 72.07 | >= 60 | dB | int1_gain_swing_low_supply | ff_hot at vdd 1.14 | met |
| int1_loop | pm_deg | 91.67 | >= 60 | deg | int1_pm | every corner | met |
| int1_loop | pm_cm_deg | 88.94 | >= 45 | deg | int1_cm_pm | every corner | met |
| int1_settle | | | | | | | run failed |
| int2_loop | ota_gain_swing_db | 61.02 | >= 50 | dB | int2_gain_swing | every corner | met |
| int2_loop | ota_gain_swing_db | 61.02 | >= 50 | dB | int2_gain_swing_low_supply | ff_hot at vdd 1.14 | met |
| int2_loop | pm_deg | 85.77 | >= 60 | deg | int2_pm | every corner | met |
| int2_loop | pm_cm_deg | 80.93 | >= 45 | deg | int2_cm_pm | every corner | met |
| offset | vos_uv | -76.27 | -100 to 100 | uV | offset | tt, 3sigma of 30 samples | met |
| wake | ready_after_bias_us | 6.628 | >= 2 | us | ready_after_bias | every corner | met |
| wake | p_active_uw | 45.41 | <= 130 | uW | power_active | tt | met |
| wake | i_pd_ua | 0.003308 | <= 1 | uA | pd_current | ff_hot | met |
| wake | i_pd_ua | 0.003308 | <= 0.2 | uA | pd_current_stretch | ff_hot | met (stretch) |
| wake | t_bias_us | 0.2807 | <= 20 | us | wake_bias | every corner | met |
| wake | t_ready_us | 11.73 | <= 20 | us | wake_ready | every corner | met |

Figures without a row:

- bias_start: ib1_in_pulse_na 1.603, idd_pd_na 0.4185, idd_on_ua 4.438, checks_failed 0, t_bok_us 0.01084
- int1_loop: checks_failed 0, ocm_err_mv -0.9148, loop_gain_db 70.15, ota_gain_db 75.73, ugf_mhz 5.52, ugf_p1_mhz 6.294, ugf_cm_mhz 8.263
- int2_loop: cm_err_mv -4.443, cm_err_swing_mv -4.816, cmc_minus_vbc_mv -0.6176, x2_swing_v 0.4978, sat_margin_mv 9.731, loop_gain_db 57.08, ugf_mhz 10.91, ugf_cm_mhz 20.79, ota_gain_db 61.52, checks_failed 0, pm_p1_deg 82.09
- offset: x1_t0 -0.2501/0.2501/-0.2501, x1_t1 3.761e-05/-4.047e-05/6.046e-05, x1_t9 0.0001897/-0.000193/0.0002927, checks_failed 0, vos_a_uv 76.05, vos_b_uv -76.27, res_uv 0.07527
- wake: wake_deck_done 1, t_bias_us_ramp 0, t_ready_us_ramp 6.628, ib_final_ua_ramp 1.002, t_bias_us_release1 0.2676, t_ready_us_release1 11.73, ib_final_ua_release1 1.002, t_bias_us_release2 0.2771, t_ready_us_release2 11.71, ib_final_ua_release2 1.002, t_bias_us_release3 0.2686, t_ready_us_release3 11.3, ib_final_ua_release3 1.002, t_bias_us_release4 0.2807, t_ready_us_release4 10.71, ib_final_ua_release4 1.002, ready_drop_ns 2.44, i_active_vdda_ua 34.93, i_pd_ua_window2 0.003191

Notes and checks that the benches printed:

- int1_loop: note: saturation check not run, the extracted netlist renames the devices

## vddd_high: tt, 27 C, VDDA 1.14 V, VDDD 1.26 V

| Bench | Figure | Value | Limit | Unit | Row | Binds | Status |
|---|---|---|---|---|---|---|---|
| bias_start | t_start_us | 0.2297 | <= 10 | us | bias_start | every corner | met |
| bias_start | i_out_ua | 0.9566 | >= 0.1 | uA | bias_level | every corner | met |
| int1_loop | pm_p1_deg | 83.32 | >= 60 | deg | int1_pm_p1 | every corner | met |
| int1_loop | ota_gain_swing_db | 60.07 | >= 60 | dB | int1_gain_swing | every corner | met |
| int1_loop | ota_gain_swing_db | 60.07 | >= 60 | dB | int1_gain_swing_low_supply | ff_hot at vdd 1.14 | met |
| int1_loop | pm_deg | 88.53 | >= 60 | deg | int1_pm | every corner | met |
| int1_loop | pm_cm_deg | 88.75 | >= 45 | deg | int1_cm_pm | every corner | met |
| int1_settle | err_pct | 9.981e-05 | <= 0.05 | % | int1_settle | every corner | met |
| int2_loop | ota_gain_swing_db | 59.41 | >= 50 | dB | int2_gain_swing | every corner | met |
| int2_loop | ota_gain_swing_db | 59.41 | >= 50 | dB | int2_gain_swing_low_supply | ff_hot at vdd 1.14 | met |
| int2_loop | pm_deg | 81.93 | >= 60 | deg | int2_pm | every corner | met |
| int2_loop | pm_cm_deg | 81.01 | >= 45 | deg | int2_cm_pm | every corner | met |
| offset | vos_uv | 92.5 | -100 to 100 | uV | offset | tt, 3sigma of 30 samples | met |
| wake | | | | | | | run failed |

Figures without a row:

- bias_start: ib1_in_pulse_na 1.619, idd_pd_na 0.3469, idd_on_ua 4.245, checks_failed 0, t_bok_us 0.01214
- int1_loop: checks_failed 0, ocm_err_mv -1.181, loop_gain_db 68.98, ota_gain_db 73.94, ugf_mhz 4.951, ugf_p1_mhz 5.965, ugf_cm_mhz 7.758
- int1_settle: tp2 2.995e-06, x1_start 0.0003381, x1_09 -0.5006, dp_mid 1.26, dn_mid 1.158e-07, p2_09 1.26, tp2_hold 2.995e-06, x1_final -0.5006, p2_final 1.26, checks_failed 0, x1_start_v 0.0003381, x1_09_v -0.5006, x1_final_v -0.5006, step_v -0.501
- int2_loop: cm_err_mv -4.277, cm_err_swing_mv -4.873, cmc_minus_vbc_mv -0.6294, x2_swing_v 0.4978, sat_margin_mv 7.278, loop_gain_db 57.32, ugf_mhz 10.11, ugf_cm_mhz 19.06, ota_gain_db 61.8, checks_failed 0, pm_p1_deg 79.85
- offset: x1_t0 -0.2501/0.2501/-0.2501, x1_t1 4.649e-05/-3.219e-05/5.161e-05, x1_t9 0.0002315/-0.0002158/0.0003169, checks_failed 0, vos_a_uv 92.5, vos_b_uv -91.79, res_uv 0.1587

Notes and checks that the benches printed:

- int1_loop: note: saturation check not run, the extracted netlist renames the devices

## Commands

Each run's command lines, from the project's root. A passive crossing lists the `signoff sim` run that made its deck, then the rerun.

ss_cold:

```
signoff sim signoff/dsm.toml wake --corner ss_cold -j 1 --out build/crossings/ss_cold/wake
signoff sim signoff/dsm.toml int2_loop --corner ss_cold -j 1 --out build/crossings/ss_cold/int2_loop
signoff sim signoff/dsm.toml offset --corner ss_cold --samples 0 -j 1 --out build/crossings/ss_cold/offset
signoff sim signoff/dsm.toml int1_loop --corner ss_cold -j 1 --out build/crossings/ss_cold/int1_loop
signoff sim signoff/dsm.toml int1_settle --corner ss_cold -j 1 --out build/crossings/ss_cold/int1_settle
signoff sim signoff/dsm.toml bias_start --corner ss_cold -j 1 --out build/crossings/ss_cold/bias_start
```

ff_low_supply:

```
signoff sim signoff/dsm.toml wake --corner ff_hot --at vdd=1.14 --at vddd=1.14 -j 1 --out build/crossings/ff_low_supply/wake
signoff sim signoff/dsm.toml int2_loop --corner ff_hot --at vdd=1.14 --at vddd=1.14 -j 1 --out build/crossings/ff_low_supply/int2_loop
signoff sim signoff/dsm.toml offset --corner ff_hot --at vdd=1.14 --at vddd=1.14 --samples 0 -j 1 --out build/crossings/ff_low_supply/offset
signoff sim signoff/dsm.toml int1_loop --corner ff_hot --at vdd=1.14 --at vddd=1.14 -j 1 --out build/crossings/ff_low_supply/int1_loop
signoff sim signoff/dsm.toml int1_settle --corner ff_hot --at vdd=1.14 --at vddd=1.14 -j 1 --out build/crossings/ff_low_supply/int1_settle
signoff sim signoff/dsm.toml bias_start --corner ff_hot --at vdd=1.14 --at vddd=1.14 -j 1 --out build/crossings/ff_low_supply/bias_start
```

ss_passives_bcs:

```
signoff sim signoff/dsm.toml wake --corner ss_cold -j 1 --out build/crossings/ss_cold/wake
cd build/crossings/ss_passives_bcs/wake && SPICE_USERINIT_DIR=build/crossings/ss_cold/wake/spice ngspice -b run.sp
SIGNOFF_DIR=build/crossings/ss_passives_bcs/wake SIGNOFF_VDD=1.14 SIGNOFF_VDDD=1.14 python3 tools/wake_post.py
signoff sim signoff/dsm.toml int2_loop --corner ss_cold -j 1 --out build/crossings/ss_cold/int2_loop
cd build/crossings/ss_passives_bcs/int2_loop && SPICE_USERINIT_DIR=build/crossings/ss_cold/int2_loop/spice ngspice -b run.sp
signoff sim signoff/dsm.toml offset --corner ss_cold --samples 0 -j 1 --out build/crossings/ss_cold/offset
cd build/crossings/ss_passives_bcs/offset && SPICE_USERINIT_DIR=build/crossings/ss_cold/offset/spice ngspice -b run.sp
signoff sim signoff/dsm.toml int1_loop --corner ss_cold -j 1 --out build/crossings/ss_cold/int1_loop
cd build/crossings/ss_passives_bcs/int1_loop && SPICE_USERINIT_DIR=build/crossings/ss_cold/int1_loop/spice ngspice -b run.sp
signoff sim signoff/dsm.toml int1_settle --corner ss_cold -j 1 --out build/crossings/ss_cold/int1_settle
cd build/crossings/ss_passives_bcs/int1_settle && SPICE_USERINIT_DIR=build/crossings/ss_cold/int1_settle/spice ngspice -b run.sp
signoff sim signoff/dsm.toml bias_start --corner ss_cold -j 1 --out build/crossings/ss_cold/bias_start
cd build/crossings/ss_passives_bcs/bias_start && SPICE_USERINIT_DIR=build/crossings/ss_cold/bias_start/spice ngspice -b run.sp
```

ff_passives_wcs:

```
signoff sim signoff/dsm.toml wake --corner ff_hot -j 1 --out build/crossings/ff_hot/wake
cd build/crossings/ff_passives_wcs/wake && SPICE_USERINIT_DIR=build/crossings/ff_hot/wake/spice ngspice -b run.sp
SIGNOFF_DIR=build/crossings/ff_passives_wcs/wake SIGNOFF_VDD=1.26 SIGNOFF_VDDD=1.26 python3 tools/wake_post.py
signoff sim signoff/dsm.toml int2_loop --corner ff_hot -j 1 --out build/crossings/ff_hot/int2_loop
cd build/crossings/ff_passives_wcs/int2_loop && SPICE_USERINIT_DIR=build/crossings/ff_hot/int2_loop/spice ngspice -b run.sp
signoff sim signoff/dsm.toml offset --corner ff_hot --samples 0 -j 1 --out build/crossings/ff_hot/offset
cd build/crossings/ff_passives_wcs/offset && SPICE_USERINIT_DIR=build/crossings/ff_hot/offset/spice ngspice -b run.sp
signoff sim signoff/dsm.toml int1_loop --corner ff_hot -j 1 --out build/crossings/ff_hot/int1_loop
cd build/crossings/ff_passives_wcs/int1_loop && SPICE_USERINIT_DIR=build/crossings/ff_hot/int1_loop/spice ngspice -b run.sp
signoff sim signoff/dsm.toml int1_settle --corner ff_hot -j 1 --out build/crossings/ff_hot/int1_settle
cd build/crossings/ff_passives_wcs/int1_settle && SPICE_USERINIT_DIR=build/crossings/ff_hot/int1_settle/spice ngspice -b run.sp
signoff sim signoff/dsm.toml bias_start --corner ff_hot -j 1 --out build/crossings/ff_hot/bias_start
cd build/crossings/ff_passives_wcs/bias_start && SPICE_USERINIT_DIR=build/crossings/ff_hot/bias_start/spice ngspice -b run.sp
```

vdda_high:

```
signoff sim signoff/dsm.toml wake --corner tt --at vdd=1.26 --at vddd=1.14 -j 1 --out build/crossings/vdda_high/wake
signoff sim signoff/dsm.toml int2_loop --corner tt --at vdd=1.26 --at vddd=1.14 -j 1 --out build/crossings/vdda_high/int2_loop
signoff sim signoff/dsm.toml offset --corner tt --at vdd=1.26 --at vddd=1.14 --samples 0 -j 1 --out build/crossings/vdda_high/offset
signoff sim signoff/dsm.toml int1_loop --corner tt --at vdd=1.26 --at vddd=1.14 -j 1 --out build/crossings/vdda_high/int1_loop
signoff sim signoff/dsm.toml int1_settle --corner tt --at vdd=1.26 --at vddd=1.14 -j 1 --out build/crossings/vdda_high/int1_settle
signoff sim signoff/dsm.toml bias_start --corner tt --at vdd=1.26 --at vddd=1.14 -j 1 --out build/crossings/vdda_high/bias_start
```

vddd_high:

```
signoff sim signoff/dsm.toml wake --corner tt --at vdd=1.14 --at vddd=1.26 -j 1 --out build/crossings/vddd_high/wake
signoff sim signoff/dsm.toml int2_loop --corner tt --at vdd=1.14 --at vddd=1.26 -j 1 --out build/crossings/vddd_high/int2_loop
signoff sim signoff/dsm.toml offset --corner tt --at vdd=1.14 --at vddd=1.26 --samples 0 -j 1 --out build/crossings/vddd_high/offset
signoff sim signoff/dsm.toml int1_loop --corner tt --at vdd=1.14 --at vddd=1.26 -j 1 --out build/crossings/vddd_high/int1_loop
signoff sim signoff/dsm.toml int1_settle --corner tt --at vdd=1.14 --at vddd=1.26 -j 1 --out build/crossings/vddd_high/int1_settle
signoff sim signoff/dsm.toml bias_start --corner tt --at vdd=1.14 --at vddd=1.26 -j 1 --out build/crossings/vddd_high/bias_start
```
