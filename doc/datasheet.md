# fresh-wake datasheet

fresh-wake is a telemetry ADC macro on IHP SG13G2. It is a second-order CIFF delta-sigma modulator
(NTF (1 - z^-1)^2) clocked at 512 kHz with an oversampling ratio of 512, so its band is 500 Hz. It
digitises one die-sense or rail-current channel for the power manager, which keeps it powered down
and wakes it a few times a second. The first integrator is chopper-stabilised. Its fully
differential folded-cascode OTA (ota1) has input and output choppers that toggle at fs/2 inside the
non-overlap gap. The second integrator, the passive feedforward adder (weights 1 : 8 : 8), the
1-bit StrongARM quantizer, the constant-gm bias and the clock generator are plain.

The macro delivers a bitstream. Decimation is done outside it, and a sinc3 decimator on the macro
is later work. A small SystemVerilog sequencer (`rtl/seq.sv`) is its only logic. It starts the
bias on a power-down release, holds the integrators in reset until the bias is good, blanks a few
clocks and then raises READY.

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| VDDA | supply | | analog supply, 1.14 to 1.26 V |
| VDDD | supply | | supply of the clock generator, the quantizer's latch and the sequencer, 1.14 to 1.26 V, independent of VDDA |
| VSS | supply | | common ground |
| INP, INN | input | VDDA | differential input around 0.6 V, full scale (FS) 1 V differential peak, 0.1 to 1.1 V a side |
| VREFP, VREFN, VCM | input | VDDA | references 1.1 V, 0.1 V and 0.6 V, so FS = VREFP - VREFN |
| CLK | input | VDDD | conversion clock, 512 kHz, 50% duty |
| PD | input | VDDD | power-down, high = asleep, asynchronous. Hold it high until VDDA and VDDD are within range. |
| OUT | output | VDDD | bitstream, 1 = positive input, valid at CLK rising |
| READY | output | VDDD | high while OUT is a valid conversion |

The references and the clock come from outside the macro. The testbenches drive INP and INN
through 1 kOhm per side, the references through 50 Ohm with 100 nF to ground, and CLK and PD
through 50 Ohm with 2 ns edges. The macro has been verified with these sources only.

## Operating conditions

| condition | min | typ | max | unit |
|---|---|---|---|---|
| VDDA, VDDD | 1.14 | 1.2 | 1.26 | V |
| junction temperature | 0 | 27 | 85 | C |
| CLK frequency | | 512 | | kHz |
| input common mode | | 0.6 | | V |
| stable DC input (loop equations) | -0.77 | | 0.77 | FS |

The three sign-off corners are tt (1.2 V, 27 C), ss_cold (ss devices, 1.14 V, 0 C, worst-case
resistors, capacitors and HBTs) and ff_hot (ff devices, 1.26 V, 85 C, best-case passives). Slow
is cold because that leaves the least headroom. A further set of crossings (ss at 85 C or at
1.26 V, ff at 1.14 V, VDDA and VDDD at opposite ends, passives swapped against the process) is
recorded in `doc/crossings.md`.

## Normal operation

While READY is high, OUT carries one bit a clock. The comparator decides on the falling edge of
CLK, and the SR latch holds the bit until the next decision, so OUT is steady at the rising edge.
The mean of the bitstream, taken as -1 and +1, is the input in FS. For example, a DC input of
+0.1 FS (INP 0.65 V, INN 0.55 V) gives 55% ones, and the sinc2-weighted mean of 400 clocks after
reset reads it within 0.01 %FS on the transistors at tt.

The loop is stable up to 0.77 FS of DC, with both integrator states inside their 0.5 V differential
swing. The SNDR row is set at -6 dBFS, where the model reaches 90.2 to 91.1 dB over the three
corners. The spectrum below is the model's at tt, with its parameters taken from block runs at the
same corner (ota1, cmfb and sc1 extracted).

![Model spectrum at tt](model_spectrum.png)

From the model, run by `signoff sim signoff/dsm.toml model --corner tt --out
build/signoff/model_tt` on 2026-12-23 with 2^17 clocks, a -6 dBFS tone at 97.66 Hz, seed 1 and a
Hann window.

SNDR follows the input level with a slope of 1 dB/dB down to -80 dBFS, so the dynamic range is
about 97 dB. The sweep below runs the model with the parameters printed by that model bench run.
At -6 dBFS it reads 91.05 dB against the bench's 91.07 dB because the printed parameters are
rounded to six digits.

![Model SNDR against input level](model_sndr_level.png)

From the model, run by `python3 tools/plots.py` with the parameters of the run above on 2026-12-23,
2^17 clocks for each level, seed 1.

| input level (dBFS) | -80 | -60 | -40 | -20 | -10 | -6 | -3 |
|---|---|---|---|---|---|---|---|
| SNDR (dB, model, tt) | 17.3 | 37.0 | 57.1 | 77.2 | 87.1 | 91.1 | 93.6 |

## Wake-up and READY

PD high puts the macro to sleep. bias_en is simply the inverse of PD, so the bias starts as soon
as PD falls. Every flop of the sequencer clears while PD is high or the bias-good flag BOK is low.
After the clear, the sequencer counts rising edges of CLK:

1. Two edges synchronise BOK.
2. The integrators stay in reset for N_BIAS clocks. Then int_rst falls and the chopper and the
   clock generator start.
3. READY rises N_BLANK clocks later.

| parameter | value | meaning |
|---|---|---|
| N_BIAS | 1 | clocks of integrator reset after the synchronised BOK |
| N_BLANK | 3 | clocks blanked after the reset ends |
| K | 20 | equal bits of OUT in a row that count as an overload |

The bias settles within 0.3 us, well inside the first clock, so READY comes (2 + N_BIAS + N_BLANK)
= 6 clocks after the release, about 11.7 us against the 20 us limit. READY must come at least 2 us
after the bias is within 2% of its final value, and the least margin seen is 6.6 us (ff_hot, CI run
of the results table). Because the flops clear asynchronously, a PD pulse of any length restarts
the count, and READY falls within a gate delay of PD rising. The power-on case works the same way.
BOK does not watch the supply level, so on a slow supply ramp with PD low READY can rise before VDDA
and VDDD reach 1.14 V. Hold PD high until both supplies are within range.
With PD low while the supplies ramp, BOK stays low until the bias has started.

![Wake bench at tt](wake.png)

![Wake-up after the first release](wake_release.png)

From the transistors, run by `signoff sim signoff/dsm.toml wake --corner tt --out
build/signoff/wake_tt` on 2026-12-23. The whole circuit is simulated with ota1, cmfb and sc1
extracted and the sequencer in Icarus (d_cosim), at an input of 0.1 FS. The record holds the supply
ramp with PD low (0 to 10 us), the active window (40 us), power-down (60 to 104.5 us), a release
5.6 ns before a CLK rise, a second power-down released 10 ns after a rise (157.3 us), and PD pulses
of 10 ns (185 us) and 1 us (210 us).

tools/wake_post.py gives these figures for each case of that run.

| case | PD released at | bias within 2% | READY high |
|---|---|---|---|
| supply ramp, PD low | 10 us (ramp end) | 0 us | 8.58 us |
| release before a CLK rise | 104.51 us | 0.262 us | 11.73 us |
| release after a CLK rise | 157.26 us | 0.277 us | 11.71 us |
| after a 10 ns PD pulse | 185.01 us | 0.244 us | 11.31 us |
| after a 1 us PD pulse | 211.0 us | 0.247 us | 10.71 us |

READY fell at most 2.4 ns after PD rose. In the ramp case the bias is already settled when the
supply reaches its final value. Both are counted from the end of the ramp there. The bias current
settles at 0.980 uA in every case.

**Overload.** A run of K = 20 equal bits means the loop has left its stable range. The sequencer
then resets the integrators for one clock and drops READY. READY returns N_BLANK clocks after the
reset ends, so it is low for N_BLANK + 1 = 4 clocks. Within the stable range the longest run is
14 bits, and 20 still trips on DC inputs above 0.86 to 0.88 FS. Note that a held input of 1.0 FS
trips the detector every 21 clocks, so READY is then low for 4 of every 21 clocks.

The overload bench (`benches/overload.sp`, figures by `tools/overload_post.py`) wakes the whole
macro at 0.95 FS, above the stable range. The first trip comes at CLK rise 30 (59.6 us), with x2
run out past 1.1 V and x1 at 164 mV, and READY is back at rise 34. The restarted loop at 0.95 FS
winds up again, and the input returns to 0.5 FS at 95.75 us, eleven equal bits into that run,
with READY high. The post fails the run unless READY is high at the return and at least 8 equal
bits reach it. The mean is taken over the bits after READY is back and the input has returned,
and the loop's state term, the second difference of x2 over the window divided by c1 c2 and the
sum of the sinc2 weights, is added back, because a window this short would otherwise read the
states at its ends (0.36 %FS per volt of that second difference at 93 bits).

| figure | tt | ss_cold | ff_hot | row (limit) |
|---|---|---|---|---|
| trips while at 0.95 FS | 1 | 1 | 1 | overload_trip (min 1) |
| equal bits at the return | 11 | 11 | 11 | |
| READY back after the input returns (clocks) | 0 | 0 | 0 | overload_ready (max 24) |
| bits after the return | 77 | 77 | 77 | |
| sinc2-weighted mean, raw (FS) | 0.49507 | 0.49638 | 0.49507 | |
| state term (FS) | 0.00557 | 0.00429 | 0.00562 | |
| sinc2-weighted mean with the state term (FS) | 0.50064 | 0.50068 | 0.50069 | |
| error against 0.5 FS (%FS) | 0.064 | 0.068 | 0.069 | overload_recovery (max 0.5) |
| x1 at the trip, and after the reset clock (mV) | 163.9, 0.003 | 163.7, 3.65 | 164.8, 0.0004 | |

These come from the transistors (ota1, cmfb and sc1 extracted, the other cells from their
schematics, the sequencer in Icarus), run by `signoff sim signoff/dsm.toml overload --corner tt`
`--corner ss_cold` and `--corner ff_hot` on 2026-12-24 with `benches/step.inc` (ff_hot on commit
642a8a8). CI runs the tt case; the other two ran outside CI. The run at 0.95 FS reaches 19 equal bits after the return, one short of K, so the
detector does not trip again and READY stays high. The error that remains comes from ota2, which
clips x2 near 1.1 to 1.2 V in the window's first six clocks; windows that start after it read
0.49996 to 0.50004. If the input returns early in a run of equal bits that goes on to trip, READY
comes back up to K + N_BLANK + 1 = 24 clocks (47 us) after the return, and the overload_ready row
allows that much. That case is covered by the post's unit tests, not by a circuit run.

## Power

Awake, the macro draws 43.5 uW from VDDA and VDDD together at tt (the wake bench's p_active_uw,
averaged over 8 clocks at 40 us with READY high), of which VDDA carries 34.9 uA. Most of it is ota1
(23.4 uA at tt, 16.9 uA at ss_cold and 34.3 uA at ff_hot) and ota2 (about 5.7 uA). The co-simulated
sequencer draws nothing in ngspice, so its own power is taken from the flow. OpenROAD estimates
0.88 uW for the routed sequencer at the typical Liberty, with PD and BOK static and OUT toggling
every other clock (`signoff sim signoff/dsm.toml seq_flow --corner tt --out
build/signoff/seq_flow`, 2026-12-23). The total is then about 44.4 uW against the 130 uW row.

| figure | tt | ff_hot | limit | source |
|---|---|---|---|---|
| active power, VDDA and VDDD (uW) | 43.5 | | max 130 at tt | wake bench, transistors |
| sequencer power (uW) | 0.88 | | | ORFS flow estimate, typical Liberty |
| power-down current, VDDA (uA) | 0.013 | 0.177 | max 1 at ff_hot (stretch 0.2) | wake bench, transistors |

In power-down every gate is parked at a rail, and every VDDA-to-VSS path crosses an off device. The
power-down current is the VDDA current averaged over two windows of 8 clocks with CLK still
running at the pin, and it is printed only when the two agree within 5% and the sequencer's
outputs are low throughout. The tt figure is from the run above, and the ff_hot figure is from
the CI run of the results table below (commit b5641bf).

## First integrator loop

The first integrator's loop must settle the charge transfer to 0.05% within 0.9 us. The plot is
the differential loop gain of the extracted integrator in the transfer phase (P2, chopper state
A), broken at the OTA outputs by a Middlebrook probe. The extraction of int1 is flat, so the bench
(`tools/int1_loop.py`) first moves the OTA-side ends of the eight output chopper switches from
OUTP and OUTN onto two new ports (int1_open), and the deck's probe joins them back to the loads.
The output wiring stays on the load side of the break.

![int1 loop gain](int1_loop_gain.png)

From the extracted int1 and bias, run by `signoff sim signoff/int1.toml int1_loop --corner tt` on
2026-12-24. The bench printed pm_deg = 87.53 (crossover 4.95 MHz), pm_p1_deg = 80.95 and
pm_cm_deg = 89.43. The deck writes this state's .ac data to `int1_loop_ac.txt` in its run
folder.

## Residual offset

The first integrator is chopped at its input and inside ota1, so what remains of its offset is
switch charge that the choppers do not reach. The offset bench (`benches/offset.sp`) drives the
extracted integrator from clkgen, with the enables, the reset and the DAC select from kit cells,
and reads the drift of x1 over eight transfers in four segments. The offset is the mean of two
segments whose x1 means are opposite, so the integrator's finite-gain leak cancels, and the bench
prints the leak apart.

| figure (tt, int1 extracted) | no mismatch | 30 mismatch samples |
|---|---|---|
| offset, vos_uv (uV) | 0.86 | mean 6.3, sigma 26.1 |
| \|mean\| + 3 sigma (uV, row offset within 100) | | 84.5 |
| finite-gain leak at a mean x1 of 0.125 V (uV) | 33.0 | mean 31.9, sigma 2.7 |
| offset read at twice the x1 excursion, less the first (uV, check within 5) | 0.19 | largest 1.2 |

From `signoff sim signoff/dsm.toml offset --corner tt --samples 0` and the offset bench's 30
samples in CI (`bash .ci/run` on a clean clone of 06a90eb, 2026-12-24), with `benches/step.inc`
and int1 extracted whole. Every sample finished and passed the bench's checks. The leak is no
offset, because x1 averages zero in the running modulator.

## Layout

The first integrator is drawn as one cell, int1, by script from IHP's PCells (`layout/int1.py`,
`make gds`), and the bias as a cell of its own (`layout/bias.py`). int1 stacks cmfb, ota1 and sc1
on one axis. ota1 is mirrored, so that its virtual-ground and output sides fall on the same side
as sc1's. The port tracks of each cell run out to Metal4 trunks at the two sides of int1, p nets
on the left and n nets on the right, so that the wiring of vgp and vgn, and of OUTP and OUTN, is a
mirror image. The virtual ground and the output run innermost, each between VSS shields, and the
phase lines lie outside them. The cells' own VSS shields continue out to the inner VSS trunk on
both sides, because inside ota1 they end unevenly (the bias sits on one side). Cs1 is a
common-centroid cap_cmim array with its two sides interleaved inside the Ci1 units and one ring
of dummies.

In int1's extraction (`signoff extract signoff/int1.toml int1`, 2026-12-24) the wiring adds about
92 fF to VSS on each virtual ground (317 fF against 225 fF for the three cells extracted apart),
and the two sides agree within 0.4 fF. The coupling of every phase and chopper line to vgp equals
its coupling to vgn within 0.03 fF.

| cell | width (um) | height (um) | area (um2) |
|---|---|---|---|
| int1 (cmfb, ota1, sc1 placed and wired) | 288.3 | 249.7 | 71985 |
| ota1 | 237.1 | 69.2 | 16410 |
| sc1 | 97.3 | 141.9 | 13812 |
| cmfb | 35.6 | 28.5 | 1015 |
| bias | 56.2 | 82.7 | 4651 |

These are the bounding boxes of the cells in build/gds (`make gds`, 2026-12-24). They equal the
areas that `signoff run signoff/int1.toml --only drc,lvs` printed on 2026-12-24, in which every
cell passed DRC and LVS.

![Drawn first integrator](int1_layout.png)

The drawn int1, from `make plots` (tools/plot_layout.py on build/gds/int1.gds).

The other blocks (ota2, sc2, ffsum, quant, clkgen) are schematics with estimated wire loads. The
sequencer, overload detector included, goes through the stock ORFS flow (`make flow`). In the
seq_flow run of 2026-12-23 it routes with no DRC, antenna or unrouted-net violation, OpenROAD
reports a design area of 1325 um2, and the worst slacks at a 5% derate are 585.0 ns for setup (slow
Liberty) and 0.123 ns for hold (fast Liberty).

## Results

Every row of the specification and the project's own rows, at each corner. "Schematic" in the
status means that some cell of the bench was simulated from its schematic; the first
integrator's rows use its extracted layout (int1). CI does not run the dc bench, so dc_typical, dc and
model_agreement are empty here; their figures from outside CI follow the table.

<!-- results table: generated by tools/results_table.py, bash .ci/run on a clean clone, 2026-12-24, commit 06a90eb -->

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| sndr | min 84 dB | 91.19 | 90.86 | 90.3 | met on the schematic |
| sndr_stretch (stretch) | min 88 dB | 91.19 | 90.86 | 90.3 | met on the schematic (stretch) |
| power_active | max 130 uW | 44.16 |  |  | met on the schematic |
| pd_current | max 1 uA |  |  | 0.1766 | met on the schematic |
| pd_current_stretch (stretch) | max 0.2 uA |  |  | 0.1766 | met on the schematic (stretch) |
| wake_bias | max 20 us | 0.2403 | 0.2905 | 0.2145 | met on the schematic |
| wake_ready | max 20 us | 11.73 | 11.73 | 11.73 | met on the schematic |
| offset | -100 to 100 uV | -72 / 84.49 (3sigma of 30 samples) |  |  | met on the schematic |
| int1_pm | min 60 deg | 87.53 | 84.99 | 85.14 | met on the schematic |
| int1_settle | max 0.05 % | 0.0006986 | 0.03192 | 0.0005787 | met on the schematic |
| int1_cm_pm | min 45 deg | 89.43 | 87.76 | 89.81 | met on the schematic |
| int2_pm | min 60 deg | 83.53 | 95.34 | 79.22 | met on the schematic |
| int2_cm_pm | min 45 deg | 80.98 | 81.53 | 80.81 | met on the schematic |
| bias_start | max 10 us | 0.2306 | 0.259 | 0.1983 | met on the schematic |
| bias_level | min 0.1 uA | 0.9801 | 0.7464 | 1.4 | met on the schematic |
| dc_typical | max 0.5 %FS |  |  |  | not measured |
| dc | max 0.5 %FS |  |  |  | not measured |
| model_agreement | max 0.5 %FS |  |  |  | not measured |
| seq_bench | max 0 | 0 |  |  | met |
| seq_reset | max 0 | 0 |  |  | met |
| seq_route | max 0 | 0 |  |  | met |
| seq_setup | min 0 ns | 585 |  |  | met |
| seq_hold | min 0 ns | 0.1227 |  |  | met |
| int1_pm_p1 | min 60 deg | 80.95 | 78.04 | 81.37 | met on the schematic |
| ready_after_bias | min 2 us | 8.581 | 10.43 | 6.628 | met on the schematic |
| chop_start_state | min 1 | 1 | 1 | 1 | met on the schematic |
| int1_gain_swing | min 60 dB | 73.69 | 67.21 | 73.11 | met on the schematic |
| int1_gain_swing_low_supply | min 60 dB |  |  | 53.64 (vdd=1.14) | missed on the schematic |
| int2_gain_swing | min 50 dB | 60.92 | 60.92 | 59.02 | met on the schematic |
| int2_gain_swing_low_supply | min 50 dB |  |  | 53.35 (vdd=1.14) | met on the schematic |
| overload_trip | min 1 | 1 |  |  | met on the schematic |
| overload_ready | max 24 clocks | 0 |  |  | met on the schematic |
| overload_recovery | max 0.5 %FS | 0.06331 |  |  | met on the schematic |

<!-- end of the generated results table -->

The model rows come from the model bench, run at each corner on the current netlist
(`signoff sim signoff/dsm.toml model --corner C --out build/signoff/model_C`, 2026-12-23, ota1,
cmfb and sc1 extracted). Its noise is an estimate from .noise and the kT/C of the netlist's Cs1,
because devices are silent in an ngspice transient.

| figure (model bench) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Cs1 a side (pF, extracted) | 0.507 | 0.557 | 0.458 |
| ota1 white noise (nV/rtHz, .noise) | 44.0 | 58.3 | 41.0 |
| int1 loop crossover (MHz) | 5.61 | 5.18 | 6.77 |
| input noise a sample (uV rms) | 223 | 234 | 247 |
| SNR of the noise terms alone (dB) | 91.09 | 90.68 | 90.20 |
| sndr_db (row min 84, stretch 88) | 91.07 | 90.53 | 90.15 |

The model bench also runs at ff, 85 C with VDDA at 1.14 V, the low-supply case of ota1's gain at
the swing edge. signoff sets vdd in the header that every block deck of the bench includes, so
the int1_loop run inside the model bench reads the gain at that supply (53.68 dB at a 0.4998 V
output, GAIN1_SWING = 483). With it the model reads 89.04 dB, against 90.15 dB at ff_hot with
VDDA at 1.26 V. The SNR of the noise terms alone is 90.23 dB there and 90.20 dB at 1.26 V, so
the SNDR falls 1.19 dB short of it here against 0.05 dB there, and we put that difference down
to the lower gain at the swing edge. This is from the model, run by `signoff sim signoff/dsm.toml
model --corner ff_hot --at vdd=1.14 --out build/signoff/model_ff_hot_vdd_1.14` on 2026-12-23
(ota1, cmfb and sc1 extracted).

## Open items

The items below are listed in `signoff/pending`, each with its reason.

- **ota1 gain at low supply.** At ff, 85 C with VDDA at 1.14 V, ota1's gain at the 0.5 V swing
  edge is 53.7 dB on the extracted integrator, against 60 dB (73.1 dB at 1.26 V). At the high
  output (0.85 V) 0.29 V is left, and the sources (vdsat 0.156 V) and the PMOS cascode (vdsat
  0.134 V) need 0.39 V with 50 mV of margin each, so the cascode runs in triode. The model's
  SNDR with this gain is 89.04 dB against the 84 dB row.
- **DC accuracy and model agreement.** CI does not run the dc bench. A 400-clock run of the
  whole circuit takes about 5,000 CPU-seconds, and signoff reaches the bench only after the offset
  bench's 30 samples, so CI would take about 115 to 125 minutes (2026-12-24). Outside CI, 400 clocks after
  reset on transistors, with no stop (2026-12-24): at tt -0.40010, +0.10005 and +0.50010 FS
  (0.01 %FS), at ss_cold -0.40005, +0.10000 and +0.50005 FS (0.005 %FS) and at ff_hot -0.40010,
  +0.10005 and +0.50000 FS (0.01 %FS), as `DSM_DC_ALL_CORNERS=1 signoff sim signoff/dsm.toml dc
  --corner C` printed them (commit 642a8a8). The model reads -0.40005, +0.10000 and +0.50000 FS at
  each corner: model_agreement 0.01 %FS at tt and 0.005 %FS at ss_cold and ff_hot. The limit of all three rows is 0.5 %FS.
- **Supply currents above budget.** ota1 draws 23.4 uA at tt against its 12 uA budget, and ota2
  about 5.7 uA against 5 uA. The active power stays well inside its row.
- **Crossings.** ota1's gain at the swing edge also misses 60 dB at the ss 85 C 1.14 V
  crossing (52.8 dB) and, at VDDA 1.14 V, with ff devices and wcs passives (57.3 dB). The other
  rows are met at all eight crossings (`doc/crossings.md`, 2026-12-23). The wake run at ff 85 C
  with both supplies at 1.14 V, which had stopped with "timestep too small", finishes with the
  present step control and meets its rows (`make build/crossings/ff_low_supply/wake.txt`,
  2026-12-24).
