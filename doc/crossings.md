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
The ss_hot crossing shows that the same headroom is short with slow devices at 85 C and 1.14 V,
where int2_loop also read 50.10 dB against its 50 dB row. The offset bench's own checks passed
at every crossing (checks_failed = 0), including ss at 0 C with either set of passives.

<!-- runs: copied by tools/crossings_doc.py from build/crossings -->

<!-- end of the copied runs -->
