# fresh-wake: telemetry delta-sigma ADC macro on IHP SG13G2

A hard-macro telemetry ADC for an inference accelerator's power manager: a second-order CIFF
delta-sigma modulator (NTF (1 - z^-1)^2, fs 512 kHz, OSR 512, 500 Hz band) with a
chopper-stabilised first integrator, a power-down pin PD, a defined wake-up and a READY flag.
Circuits are hand-written SPICE on the IHP SG13G2 kit, simulated in ngspice; the wake-up
sequencer is SystemVerilog, co-simulated through d_cosim (Icarus).

```
 INP/INN --+--> int1 (ota1 chopped + cmfb + sc1) --x1--> int2 (ota2 + cmfb + sc2) --x2--+
           |            ^ DAC (DP/DN)                |                                 |
           +----------> ffsum  u + 8 x1 + 8 x2  <----+---------------------------------+
                              | SP/SN
                            quant (StrongARM, SR latch, DAC select) ----> OUT
 clkgen: P1/P2, early phases, chopper CHA/CHB, CMPCLK     bias: IB1, IB2, BOK
 seq (rtl/seq.sv): PD, BOK, CLK, OUT -> bias_en, int_rst, chop_en, clk_en, READY
```

## State and results

The whole modulator converts on transistors. Every leaf cell, the two integrator levels and the
top level simulate together in ngspice with the sequencer beside them in Icarus (d_cosim), and
the dc bench reads the bitstream mean within 0.01 %FS of the input at tt (`signoff sim`,
2026-12-22, int1 extracted); CI runs it at tt. The first
integrator (ota1, cmfb, sc1) and the bias are drawn by script (`layout/int1.py`,
`layout/bias.py`), pass DRC and LVS in `signoff/int1.toml`, and ota1, cmfb and sc1 are simulated
from their extraction in `signoff/dsm.toml`. The real-number model of milestone three
(`rtl/dsm_model.sv`) takes its parameters from block runs at each corner and meets the SNDR row at
all three. Open: the offset over mismatch, the dc bench at ss_cold and ff_hot in CI (and with it
the model's agreement row), ota1's gain at the swing edge at ff 85 C with VDDA at 1.14 V. Everything open is in `signoff/pending`, with its
reason.

Figures of the last CI run whose table is recorded here (`bash .ci/run` on a clean clone,
2026-12-22, commit "Wake bench listed", every cell from its schematic; the first integrator
was drawn after it):

| row | figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| bias_start (max 10 us) | t_start_us | 0.242 | 0.283 | 0.207 |
| bias_level (min 0.1 uA) | i_out_ua | 0.980 | 0.746 | 1.400 |
| int1_pm (min 60 deg) | pm_deg | 94.5 | 87.7 | 88.1 |
| int1_pm_p1, project (min 60 deg) | pm_p1_deg | 81.9 | 85.1 | 80.0 |
| int1_cm_pm (min 45 deg) | pm_cm_deg | 89.2 | 93.3 | 85.2 |
| int1_settle (max 0.05 %) | err_pct | 0.0003 | 0.0013 | 0.0077 |
| int2_pm (min 60 deg) | pm_deg | 85.9 | 98.0 | 81.4 |
| int2_cm_pm (min 45 deg) | pm_cm_deg | 76.5 | 77.3 | 76.3 |
| power_active (max 130 uW, tt) | p_active_uw | 41.5 | | |
| pd_current (max 1 uA, ff_hot; stretch 0.2) | i_pd_ua | | | 0.093 |
| wake_bias (max 20 us) | t_bias_us | 0.265 | 0.312 | 0.226 |
| wake_ready (max 20 us) | t_ready_us | 11.7 | 11.7 | 11.7 |
| ready_after_bias, project (min 2 us) | ready_after_bias_us | 8.58 | 8.58 | 6.63 |
| dc_typical, dc, offset, model and sequencer bench rows | | not measured | | |

The wake bench's active power excludes the co-simulated sequencer, which draws nothing in
ngspice.

The sequencer goes through the stock ORFS flow for ihp-sg13g2 (`make flow`, tools/seq_flow.py,
flow/seq; about 45 s on one thread). Routed, it has 37 cells (673 um2, 8 flops) on a 160 x 160 um
die with no detailed-route DRC, antenna or unrouted-net violation. With CLK at 512 kHz and a 5%
derate, the worst setup slack is 1171.5 ns (slow Liberty) and the worst hold slack 0.122 ns (fast
Liberty). OpenROAD's power estimate of the routed netlist is 0.30 uW at the typical Liberty, with
pd and bok static and d toggling every other clock (`signoff sim signoff/dsm.toml seq_flow
--corner tt`, rtl/seq.sv without the overload detector). The routed layout is
`doc/seq_layout.png` (`make plots`).

dc outside CI (`DSM_DC_ALL_CORNERS=1 signoff sim signoff/dsm.toml dc --corner ss_cold`,
2026-12-23, int1 extracted): -0.4, +0.1 and +0.5 FS read -0.40005, +0.10005 and +0.50005
(0.005 %FS). ff_hot has not been run at this netlist.

offset (`benches/offset.sp`, int1 extracted, tt): with no mismatch it reads 83 and -82 uV in the
two D-to-chopper alignments (schematic: 57 and -57 uV); over its 30 mismatch samples the common
part has a sigma of about 220 uV, so |mean| + 3 sigma is about 1 mV (doc/failures.md).

The drawn cells (`signoff run signoff/int1.toml`, extracted): ota1 15737 um2, sc1 13812 um2,
cmfb 1015 um2, bias 4651 um2, each with zero DRC errors and an LVS match; `signoff/dsm.toml`
simulates ota1, cmfb and sc1 from their extraction and the bias from its schematic; int1_pm_drawn
86.6 deg at tt (`signoff sim signoff/int1.toml int1_loop --corner tt`, 2026-12-22). The picture is `doc/int1_layout.png` (`make plots`).

ota1_noise has no row and is not run by `signoff run`; a `signoff sim --schematic` run at tt
(an estimate from .noise) gives an input-referred white density of 38.2 nV/rtHz, a flicker
corner of 56 kHz and chopped in-band noise of 8.3e-13 V^2.

The model bench (`signoff sim signoff/dsm.toml model --corner C`, 2026-12-23) runs the block
decks at the corner, then the model for 2^17 clocks on a -6 dBFS tone at 97.66 Hz (seed 1), and
reads the SNDR in the 500 Hz band (`tools/sndr.py`). Its noise is an estimate from .noise and the
kT/C of the netlist's Cs1 (sc1 extracted). The parameters and their sources are in
`doc/design.md`.

| figure (model) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Cs1 a side (pF, extracted) | 0.507 | 0.557 | 0.458 |
| ota1 white noise (nV/rtHz, .noise) | 39.0 | 43.9 | 37.9 |
| int1 loop crossover (MHz) | 5.19 | 5.10 | 6.27 |
| input noise a sample (uV rms) | 212 | 206 | 240 |
| SNR of the noise terms alone (dB) | 91.5 | 91.8 | 90.5 |
| sndr_db (row 84, stretch 88) | 91.40 | 91.60 | 90.44 |

Each corner costs about 2 CPU-minutes, two decks at a time. With the planted fault
`tests/faults/cs1_quarter_unit.patch` (the array's unit drawn at 1.6 um, Cs1 36 fF a side) the
same bench read 81.23 dB at tt on a scratch copy, so the sndr row fails. The model part of the dc
bench alone (`tools/dc.py --model-only` at tt) read -0.39990, +0.10010 and +0.50005 FS; against
the transistors' -0.4001, +0.10005 and +0.5001 of the last dc run at tt that is about 0.02 %FS. The dc bench itself has not been run with
the model yet.

Crossings of the corners (`make crossings`, outside CI, 2026-12-22) are recorded in
`doc/crossings.md`: 34 of 36 runs completed; ota1's swing-edge gain at ff 85 C 1.14 V and the
offset bench at ss 0 C miss.

Loop equations (`make loop`, tools/loop.py, model of the equations only): stable DC range 0.77 FS
with both states inside the 0.5 V swing; longest run of equal bits 11 at that limit, 14 within it;
largest |x1| 0.44 V and |x2| 0.40 V at DC up to 0.6 FS.

Simulation cost of the whole circuit (415 MOS in the project's cells, ota1, cmfb and sc1 with their
extracted wiring, and 26 in kit cells), at tt on one thread: the dc bench's setting (gear, reltol 1e-3, 1 fF
from every node, the clock's dense time points along and after each edge) takes about 630 time
points and 7 CPU-seconds a clock, so its three 400-clock runs took 145 CPU-minutes and 51 minutes
of wall time side by side (`signoff sim`, 2026-12-22). Trapezoidal steps cost about two thirds of
that but stopped with "timestep too small" on about one run in three; with a plain pulse clock
every setting stopped within 40 clocks (doc/failures.md).

## How to run

- `make` builds what the benches need from source: the sequencer for d_cosim (build/seq.vvp),
  the whole-circuit benches' clock (build/clock.inc, tools/clock.py) and the drawn cells' GDS
  (build/gds, `make gds`).
- `make run` runs the whole modulator at typical on one DC input (U=0.1 FS by default) through
  the dc bench and prints the bitstream's sinc2-weighted mean (about 50 CPU-minutes).
- `make test` is what CI runs (`bash .ci/run`): lint, unit tests, `signoff run` on each
  configuration in `signoff/`, then the pending list.
- `make bench B=bias_start C=ss_cold` runs one bench at one corner.
- `make flow` takes the sequencer through the stock ORFS flow in build/seq_flow and prints its
  violations, slack and power.
- `make bench B=model C=tt` runs the model bench at one corner (about 2 CPU-minutes), and
  `python3 tools/sndr.py BITS --tone HZ` reads the SNDR of any bitstream file.
- `make crossings` runs each block's bench at the crossings of the corners (doc/crossings.md),
  and `make plots` redraws the committed pictures; both stay outside CI.

The project needs the sign-off command `signoff` (installed on the machine, not part of this
repository), ngspice with d_cosim, Icarus Verilog, Verilator, KLayout, OpenROAD and Yosys with
OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with numpy, and the IHP SG13G2 kit under
`$PDK_ROOT`. `signoff run` prints a verdict as its last line: only a last line
of **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on
`signoff/pending`.

## Files

- `circuits/` leaf cells (one a file) and the levels above (`dsm_core.spice`)
- `benches/` ngspice decks; `benches/macro_tb.inc` is the bench around the whole macro;
  `seq_tb.sv` and `seq_reset_tb.sv` are the sequencer's Icarus benches (tools/seq_tb.py)
- `rtl/seq.sv` the sequencer with its overload detector (K = 20 equal bits of OUT); `rtl/seq_cosim.sv`
  its one-vector wrapper for d_cosim; `rtl/dsm_model.sv` the real-number model, run by
  `benches/model_tb.sv`
- `flow/seq/` the sequencer's ORFS configuration, constraints and routed checks
- `layout/` the drawing scripts of the first integrator and the bias (KLayout, IHP's PCells)
- `tools/` loop equations, sinc2 mean, SNDR, the model's parameters, runner and bench, the dc
  bench's driver, the wake bench's figures, the
  whole-circuit benches' clock, the crossing runs and the layout picture
- `tests/` unit tests of every measurement; `tests/faults/` planted faults (patches)
- `signoff/` the configurations (`dsm.toml` the macro, `int1.toml` the drawn cells), the lock's
  copies of the limits, and the pending list
- `doc/datasheet.md` the datasheet, with its plots from `make plots` (tools/plots.py) and its results
  table from `tools/results_table.py`; `doc/design_review.rst` the review table; `doc/failures.md` design failures; `doc/design.md`
  notes on the bias, the CMFB and the quantizer; `doc/crossings.md` the crossing runs
