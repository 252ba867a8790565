# rows and corners for tests/test_results_table.py
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.14
temp = 0

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.26
temp = 85

[[spec]]
name = "sndr"
figure = "model.sndr_db"
min = 84
unit = "dB"
about = "SNDR, -6 dBFS tone near 100 Hz, 500 Hz band, OSR 512 (model, block parameters from this corner)"

[[spec]]
name = "pd_current_stretch"
figure = "wake.i_pd_ua"
max = 0.2
unit = "uA"
corners = ["ff_hot"]
stretch = true
about = "power-down analog supply current stretch goal (whole circuit on transistors)"

[[spec]]
name = "offset"
figure = "offset.vos_uv"
min = -100
max = 100
unit = "uV"
samples = 30
statistic = "3sigma"
about = "residual input offset after chopping, untrimmed, |mean| + 3 sigma over mismatch (extracted first integrator)"

[[spec]]
name = "int1_pm"
figure = "int1_loop.pm_deg"
min = 60
unit = "deg"
about = "first-integrator differential loop phase margin, integration phase (extracted first integrator)"

[[spec]]
name = "int1_gain_swing_low_supply"
figure = "int1_loop.ota_gain_swing_db"
min = 60
unit = "dB"
corners = ["ff_hot"]
at = {vdd = 1.14}
about = "ota1 incremental gain at the 0.5 V differential swing edge, ff 85 C, VDDA 1.14 V (review R1)"
