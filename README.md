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
 seq (rtl/seq.sv): PD, BOK, CLK -> bias_en, int_rst, chop_en, clk_en, READY
```

## State and results

Milestone one (the whole modulator on transistors at typical) is in progress. Every leaf cell,
the two integrator levels and the top level exist as first-cut transistors and simulate
together, with the sequencer beside them in Icarus through d_cosim. The block benches and the
whole-circuit wake bench run at three corners in CI. The dc bench (the bitstream mean over 400
clocks) and the offset bench are written but not listed: their long transients still stop with
"timestep too small" (doc/failures.md), so the main function is not yet shown on transistors.
Everything open is in `signoff/pending`, with its reason.

Figures on the schematic from `signoff run signoff/dsm.toml` in CI (`bash .ci/run` on a clean
clone, 2026-12-22, commit "Wake bench listed"):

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
| dc_typical, dc, offset, model and sequencer rows | | not measured | | |

Outside CI, `python3 tools/dc.py` at tt (schematic, 2026-12-22, the settings now in the dc
driver) carried two of the three inputs through 400 clocks after the reset release: -0.4 FS read
-0.40005 and +0.5 FS read +0.50005 as sinc2-weighted means (0.005 %FS each); the +0.1 FS run
stopped at 21.5 us with "timestep too small".

The wake bench's active power excludes the co-simulated sequencer, which draws nothing in
ngspice. Other figures of the same run: ota1's output CM within 0.83 mV of VCM and its gain at
the 0.5 V differential swing edge 54.9 / 50.8 / 46.6 dB (int1_loop); READY falls 2.3 to 2.5 ns
after PD rises. ota1_noise has no row and is not run by `signoff run`; `signoff sim` runs of it
(schematic, an estimate from .noise) give an input-referred white density of 35.8 / 40.8 / 34.7
nV/rtHz and chopped in-band noise of 7.7e-13 / 9.5e-13 / 7.7e-13 V^2 at tt / ss_cold / ff_hot.

Loop equations (`make loop`, tools/loop.py, model of the equations only): stable DC range 0.77 FS
with both states inside the 0.5 V swing; longest run of equal bits 11 at that limit, 14 within it;
largest |x1| 0.44 V and |x2| 0.40 V at DC up to 0.6 FS.

Simulation cost of the whole circuit (411 MOS in the project's cells and 26 in kit cells), at tt
on one thread, from the transients run while building the whole-circuit benches: 1.9 to 2.5
CPU-seconds a clock with damped trapezoidal steps, trtol 7 and a 50 ns step ceiling (about 125
time points a clock); 4.6 s a clock with the trtol of 1 that XSPICE imposes by default (345
points a clock); 3.9 s a clock with the same steps and a clock source carrying dense time points
along and after each edge (about 540 points a clock), the setting of the wake bench, whose 123
clocks complete at every corner; 6.4 to 8.2 s a clock with gear at reltol 1e-4 (540 points a
clock). A time point costs about 7 to 13 ms of CPU. No setting tried has yet carried all three
dc inputs through 400 clocks.

## How to run

- `make` builds what the benches need from source: the sequencer for d_cosim (build/seq.vvp)
  and the whole-circuit benches' clock (build/clock.inc, tools/clock.py).
- `make run` runs the whole modulator at typical on one DC input (U=0.1 FS by default) through
  the dc bench and prints the bitstream's sinc2-weighted mean. The dc bench is not listed in
  `signoff/dsm.toml` while its transient stops early, so `make run` stops with an error for now.
- `make test` is what CI runs (`bash .ci/run`): lint, unit tests, `signoff run` on each
  configuration in `signoff/`, then the pending list.
- `make bench B=bias_start C=ss_cold` runs one bench at one corner.

The project needs the sign-off command `signoff` (installed on the machine, not part of this
repository), ngspice with d_cosim, Icarus Verilog, Verilator, Python 3 with numpy, and the IHP
SG13G2 kit under `$PDK_ROOT`. `signoff run` prints a verdict as its last line: only a last line
of **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on
`signoff/pending`.

## Files

- `circuits/` leaf cells (one a file) and the levels above (`dsm_core.spice`)
- `benches/` ngspice decks; `benches/macro_tb.inc` is the bench around the whole macro
- `rtl/seq.sv` the sequencer; `rtl/seq_cosim.sv` its one-vector wrapper for d_cosim
- `tools/` loop equations, sinc2 mean, the dc bench's driver, the wake bench's figures and the
  whole-circuit benches' clock
- `tests/` unit tests of every measurement; `tests/faults/` planted faults (patches)
- `signoff/` the configuration, the lock's copy of the limits, and the pending list
- `doc/design_review.rst` the review table; `doc/failures.md` design failures
