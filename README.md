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
together; the sequencer runs beside them in Icarus through d_cosim. The block benches run at
three corners in CI. The whole-circuit benches (dc, wake) and the offset bench are written but
not listed yet: their transients stop with "timestep too small" long before 400 clocks (see
doc/failures.md). Everything open is in `signoff/pending`, with its reason.

Figures on the schematic from `signoff run signoff/dsm.toml` in CI (`bash .ci/run` on a clean
clone, 2026-12-22, commit "Whole macro as first-cut transistors"):

| row | figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| bias_start (max 10 us) | t_start_us | 0.242 | 0.283 | 0.207 |
| bias_level (min 0.1 uA) | i_out_ua | 0.980 | 0.746 | 1.400 |
| int1_pm (min 60 deg) | pm_deg | 85.7 | 0, missed (36.8 measured, CM check fails) | 89.2 |
| int1_pm_p1, project (min 60 deg) | pm_p1_deg | 69.7 | 0, missed (53.4 measured) | 69.3 |
| int1_cm_pm (min 45 deg) | pm_cm_deg | 89.3 | 0, missed (89.5 measured) | 85.2 |
| int1_settle (max 0.05 %) | err_pct | 0.00008 | 0.0027 | 0.0084 |
| int2_pm (min 60 deg) | pm_deg | 85.9 | 98.0 | 81.4 |
| int2_cm_pm (min 45 deg) | pm_cm_deg | 76.5 | 77.3 | 76.3 |
| every other row | | not measured | | |

ota1_noise (schematic, an estimate from .noise, same run): input-referred white density 42.2 /
65.6 / 38.0 nV/rtHz and chopped in-band noise 1.05e-12 / 2.29e-12 / 0.90e-12 V^2 at tt /
ss_cold / ff_hot.

Loop equations (`make loop`, tools/loop.py, model of the equations only): stable DC range 0.77 FS
with both states inside the 0.5 V swing; longest run of equal bits 11 at that limit, 14 within it;
largest |x1| 0.44 V and |x2| 0.40 V at DC up to 0.6 FS.

Simulation cost of the whole circuit (442 MOS: 416 in the project's cells and 26 in kit cells),
at tt on one thread, from transients of 25 to 128 clocks run while building the dc bench: 1.9 to
2.5 CPU-seconds a clock with trapezoidal steps, trtol 7 and a 50 ns step ceiling (about 125 time
points a clock); 4.6 s a clock with the trtol of 1 that XSPICE imposes by default (345 points a
clock); 8.2 s a clock with gear at reltol 1e-4 (540 points a clock), the one setting that ran 128
clocks without stopping. A time point costs about 13 ms of CPU.

## How to run

- `make` builds what the benches need from source (the sequencer for d_cosim, build/seq.vvp).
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
- `tools/` loop equations, sinc2 mean, the dc bench's driver and the wake bench's figures
- `tests/` unit tests of every measurement; `tests/faults/` planted faults (patches)
- `signoff/` the configuration, the lock's copy of the limits, and the pending list
- `doc/design_review.rst` the review table; `doc/failures.md` design failures
