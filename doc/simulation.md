# Simulating the whole circuit

The whole-circuit benches (dc, wake, overload) run every cell on transistors in ngspice 45, with
the kit's PSP103 and r3_cmc models compiled through OSDI and the sequencer in Icarus through
d_cosim. This note gives the step control that these benches and the offset bench share, the
stop rate it was chosen on, what it costs, and what was found about the "timestep too small"
stops. Runs were made on 2026-12-23 and 2026-12-24 on the netlists named with them (ota1, cmfb
and sc1 extracted, the other cells from their schematics), one thread a run, on the 8-core
machine while up to 25 other runs shared it, so CPU times are those of a loaded machine.

## The setting

Every whole-circuit deck and the offset bench include `benches/step.inc`, which holds the setting
and the reason for each option: gear steps, reltol 1e-4, vntol 10 uV, abstol 0.1 nA, 1 TOhm and
1 fF from every node. The decks add the clock of tools/clock.py with extra time points along and
after each edge, a step ceiling and a truncation-error tolerance. Every bench takes the same
points (21 along each 2 ns edge and 29 after it), xtrtol 7, and a 50 ns ceiling (20 ns in the
offset bench, whose drift reads need it). The dc bench writes its decks from tools/dc.py, which
includes the same file. A cheaper set of clock points with a looser tolerance stopped a dc run
(section "A cheaper clock" below).

Before it, the benches ran gear at reltol 1e-3 (dc, overload) or damped trapezoidal steps at
reltol 1e-3 (wake, offset). These runs on copies of the CI decks of commit 4907a5a showed the
difference:

| deck and setting | runs | stopped | CPU |
|---|---|---|---|
| offset bench, trapezoidal xmu 0.4, reltol 1e-3, dense clock | 30 + 30 (two CI runs) | 3 + 3 | 1 (about 200 s a sample) |
| the same, dense points also from 2 to 8 ns after each edge | 16 | 1, and 1 failed check | 1.22 |
| the same, gear and reltol 1e-4 | 30 | 0 | 1.75 |
| dc deck, gear, reltol 1e-3, tt, +0.5 FS, to 240 us | 1 | 1, at 236.354 us as in CI | 1 |
| whole circuit at ss_cold, plain pulse clock, 20 ns ceiling, gear, reltol 1e-3, eight inputs | 8 | 8 | |
| the same, 5 ns ceiling | 7 | 1 | |
| the same, reltol 1e-4 (one run at tt) | 8 | 2 | |

The stops clustered 0 to 25 ns after a CLK fall, where P1 falls, P2 rises after clkgen's RC delay
and the DAC and the reference switch in. Runs as different as the whole circuit at ss_cold and the
mismatched offset bench at tt stopped at the same instant, 13.71 us. With gear and reltol 1e-4 the
offset bench's shift readings also fell within 0.78 uV, where the trapezoidal setting read up to
6.5 uV, so part of that check's spread was the step control's own error.


## Where a run stops

We traced four stops with diagnostic copies of the dc deck (never part of the design): a run
with a plain pulse clock at u = -0.3 FS, one at +0.1 FS with the bias cell's rppd swapped for
plain resistors, and a run with extra clock breakpoints. A library preloaded into ngspice read
the Newton iterate that ngspice hands to each OSDI evaluation and trapped the first floating-point
overflow and invalid operation. The library is not committed.

| run | stop | what the iterates showed |
|---|---|---|
| +0.1 FS, bias rppd swapped | 24.4375 us, a CLK rise | the first step after the rise's breakpoint was 5 ns, a tenth of the 50 ns step that reached it, across the whole 2 ns edge; clock lines went to -5 to -13 V, then ota1's input-pair drain (pa) to -1104 V, then 1e26 V; PSP103 overflowed and the iterate became NaN |
| -0.3 FS | 105.506 us, 13.8 ns after a CLK fall | steps had grown from 0.08 to 4.8 ns on clkgen's RC ramp; a 9.5 ns attempt across the P2 driver chain failed after 100 Newton iterations |
| -0.3 FS, breakpoints 8 ns before and 4, 12 and 28 ns after each edge | 37.135 us, 0.4 ns after a CLK fall | a run of rejected steps of 0.05 to 0.6 ns, 5 to 27 iterations each; the reference and DAC nodes then ran to 1e3 and 1e65 V |
| +0.1 FS, a smooth tanh clock | 9.785 us, before a CLK fall | a long step into the edge |

In every case the retries, down to steps of 2e-20 s, evaluated the devices at NaN from their first
iteration. ngspice's OSDI interface evaluates each model at the last Newton iterate, with no
prediction from the accepted points, so a retried step starts where the failed one ended, and
PSP103 and r3_cmc as compiled have no voltage limiting. One Newton iteration that runs away across
a switching event (a clock edge, the non-overlap release, the comparator and DAC) therefore ends
the run. r3_cmc's "V(i1,c) voltage is greater than specified by vmax" warning comes after the
iterate has left the supply range; the resistors are not where it starts, and the run with the
bias cell's resistors swapped still stopped.

Neither cause is in the project's files: both are in the simulator and in the kit's compiled
models. What the benches can set is the step control and the clock.

## A retried step can also land on the wrong state

The same retry from a failed iterate can converge instead of stopping, and in a bistable circuit
it can converge to the other state. The offset bench, driven by clkgen, showed it: in one mismatch
sample (seed 7, gear steps, plain pulse clock, 10 ns ceiling) the slave latch of clkgen's chopper
flop went from 1.20 V to 0.09 V within 1.5 ns, 11 ns after its clock closed it, while its data,
its clocks and its keeper's inputs were all at rest. From then on the chopper ran one clock out
of step, and each segment read about -1.2 mV. The same sample with a 5 ns ceiling, with reltol
1e-4, or with chgtol 1e-16 kept the flop right. A run can therefore be wrong without stopping,
and a bench that depends on a latch must check the latch's state. The offset bench now checks
the chopper's state in both phases of every clock, and that sample fails the check.

With the earlier setting (gear, reltol 1e-3) the dc bench's input of +0.5 FS at tt stopped at
236.354 us, 2.4 ns after a CLK fall, with both the 50 and the 45 ns ceilings in `bash .ci/run` on 2026-12-23 (commit 9887c23), and the 40 ns
retry ran past it. Copies of that deck run to 240 us at a 50 ns ceiling also ran past it with
KLU (1059 CPU-s) or with damped trapezoidal steps, xmu 0.4 (976 CPU-s). A stop is thus
a knife-edge event of one trajectory, and any change of the arithmetic moves it.

## Stop rate of the setting

The bar for the setting was the offset bench's 30 mismatch samples at tt and the dc deck at six
DC inputs (-0.7, -0.4, -0.1, +0.1, +0.5 and +0.7 FS, across the stable range of 0.77 FS) at tt,
ss_cold and ff_hot, 160 clocks after the reset release each, with no stop. The whole-circuit
benches of CI count as well. Every run below used `benches/step.inc` on the netlists of commit
9570335 or later (the circuits did not change after it).

| runs (2026-12-24) | corner | clocks | runs | stopped | CPU a clock | figures |
|---|---|---|---|---|---|---|
| offset bench, 30 mismatch samples (`signoff sim signoff/dsm.toml offset --corner tt`) | tt | 56 | 30 | 0 | 7.4 s (412 s a sample) | no failed check, largest shift 1.0 uV |
| offset bench, 30 mismatch samples in CI (`bash .ci/run`, commit c79fec7, the same decks) | tt | 56 | 30 | 0 | | 75.6 uV as \|mean\| + 3 sigma, as outside CI |
| dc deck at -0.4, +0.1, +0.5 FS (`DSM_DC_ALL_CORNERS=1 DSM_DC_INPUTS=-0.4,0.1,0.5 signoff sim signoff/dsm.toml dc --corner tt`) | tt | 400 | 3 | 0 | 11.6 s | -0.40010, +0.10005, +0.50010 over 400 bits; -0.4, +0.1, +0.5 over the first 160 |
| dc deck at -0.7, -0.1, +0.7 FS | tt | 160 | 3 of 3 finished | 0 | 12.9 to 13.2 s | -0.70000, -0.10000, +0.70000 |
| dc deck at -0.7, -0.4, -0.1, +0.1, +0.5, +0.7 FS | ss_cold | 160 | 6 of 6 finished | 0 | 13.4 to 13.8 s | -0.70000, -0.40000, -0.10000, +0.10000, +0.50000, +0.70000 |
| dc deck at -0.7, -0.4, -0.1, +0.1, +0.5, +0.7 FS | ff_hot | 160 | 6 of 6 finished | 0 | 12.9 to 13.2 s | -0.70062, -0.40000, -0.10000, +0.10000, +0.50000, +0.70062 |
| dc deck at -0.4, +0.1, +0.5 FS, after the bar (`DSM_DC_ALL_CORNERS=1 signoff sim signoff/dsm.toml dc --corner C`, commit 642a8a8) | all three | 400 | 9 | 0 | 10.4 to 13.4 s | tt -0.40010, +0.10005, +0.50010; ss_cold -0.40005, +0.10000, +0.50005; ff_hot -0.40010, +0.10005, +0.50000 (as signoff printed them) |
| wake (`signoff sim signoff/dsm.toml wake --corner tt,ss_cold,ff_hot`) | all three | 123 | 3 | 0 | 9.9 s | every wake row met |
| wake in CI (commit c79fec7) | all three | 123 | 3 | 0 | | every wake row met |
| wake at ff, 85 C, VDDA = VDDD = 1.14 V (`make build/crossings/ff_low_supply/wake.txt`) | crossing | 123 | 1 | 0 | | every wake row met; this run had stopped with the earlier setting |
| overload (`signoff sim signoff/dsm.toml overload`, twice at tt, once at ss_cold, once at ff_hot on commit 642a8a8) | all three | 128 | 4 | 0 | | every overload row met |
| overload in CI (commit c79fec7) | tt | 128 | 1 | 0 | | every overload row met |

The dc rows other than the first were plain ngspice runs of the decks that tools/dc.py wrote into
the folders of `DSM_DC_ALL_CORNERS=1 DSM_DC_INPUTS=... DSM_DC_CLOCKS=160 signoff sim
signoff/dsm.toml dc --corner C` (and of its 400-clock runs, cut to 160 clocks), because on the
loaded machine signoff's 115-minute bench time-out ended those commands before their runs could
finish. The sinc2 means over the first 160 bits were read from their waves with tools/dc.py's own
functions, and the CPU is the user time of each run. With the first row that makes 18 dc runs at
six inputs and three corners and 30 offset samples with no stop, so the stop-rate part of the bar
is met.

Runs that were ended by a time-out, not by a stop, are not counted above: six 400-clock dc runs
at ss_cold and ff_hot (at about 1,600 CPU-seconds, some 140 clocks), nine 160-clock dc runs
started through signoff sim (at about 400 CPU-seconds), and three wake runs ended by the bench's
earlier 30-minute time-out. None of their logs shows a stop.

## Accuracy against a tighter setting

The bar's accuracy part compares the setting with a tighter one at each corner: the sinc2 mean of
the first 160 bits within one step (2 / sum of the weights, 3.09e-4 FS at 160 bits), and an offset
sample within 1 uV. The tighter runs are copies of the decks with reltol 3e-5 and the ceiling at
20 ns (10 ns in the offset bench), the same clock points and xtrtol 7, one thread each
(2026-12-24). The setting's runs are those of the bar above: the +0.1 FS dc decks of 160 clocks
at ss_cold and ff_hot, the first 160 bits of the 400-clock +0.1 FS run at tt, and the offset
bench's first sample in CI (commit c79fec7).

| run | corner | setting | tighter | difference | bits that differ | tighter run's cost |
|---|---|---|---|---|---|---|
| dc deck, +0.1 FS, 160 bits | tt | +0.100000 | +0.100000 | 0 | none of 160 | 2,789 CPU-s, 194,577 accepted points |
| dc deck, +0.1 FS, 160 bits | ss_cold | +0.100000 | +0.100000 | 0 | 6, from bit 151 on | 2,897 CPU-s, 199,113 |
| dc deck, +0.1 FS, 160 bits | ff_hot | +0.100000 | +0.100000 | 0 | none of 160 | 2,743 CPU-s, 188,986 |
| offset bench, sample 1 | tt | -10.04 uV | -9.444 uV | 0.60 uV | | 564 CPU-s |

Every reading is within the bar, so its accuracy part is met. The tighter dc runs took about 17
CPU-seconds (user time) and 1,140 accepted points a clock, 1.3 times the setting's 880 points.

## Cost

With `benches/step.inc` a clock of the whole circuit takes about 870 accepted and 160 rejected
time points at tt, against about 630 accepted with the earlier gear setting at reltol 1e-3. The
CPU times below are those of the loaded machine, one thread a run.

| bench and run | clocks | CPU |
|---|---|---|
| dc deck at tt, one input (three runs, `signoff sim ... dc --corner tt`, 2026-12-24) | 413 | about 4,800 s each, 11.6 s a clock |
| wake at tt, ss_cold and ff_hot (`signoff sim ... wake`, 2026-12-24) | 123 each | 3,646 s for the three, 9.9 s a clock |
| overload at tt and ss_cold (`signoff sim ... overload`, 2026-12-24) | 128 | 1,384 to 1,524 s of ngspice's analysis time |
| offset, 30 samples at tt (`signoff sim ... offset --corner tt`, 2026-12-24) | 56 each | 412 s a sample on average, 194 CPU-minutes in all |

In the same batch on an idle machine the earlier setting took 161 CPU-s and gear at reltol 1e-4
took 233 CPU-s for the dc deck's first 22 clocks at tt (1.45 times), and KLU brought the latter
to 220 CPU-s. KLU was not put through the bar, so the benches keep the default solver.

With that setting the dc bench could not run in CI. signoff runs a configuration's rows in their
order, so it reaches the dc bench only after the offset bench's 30 samples, the wake bench and
the loop benches, about 40 minutes into CI on 8 cores, and a 400-clock run then took about 80
minutes. A CI run with the dc bench at tt was stopped at 11 minutes, when the dc bench had not
started yet.

## A cheaper clock, tried and withdrawn

Where a clock's time points go (dc deck at tt, +0.1 FS, gear, reltol 1e-4, the dense clock,
xtrtol 7; its wave holds every accepted point): of about 880 accepted points a clock, about 390
fall within 35 ns after each CLK edge (117 in the edge's 2 ns, 103 from 2 to 10 ns, 171 from 10 to
35 ns) and about 60 in the rest of each half period. Every PWL corner of the clock is a
breakpoint, after which ngspice restarts the step short and at first order, and the clock had 50
of them an edge: 21 along the 2 ns edge and 29 after it, one a nanosecond from 8 to 32 ns.

Copies of that deck that change one thing each, run to 64.97 us (33 clock periods; the reset is
released at 6.862 us, so 20 bits), one thread each, with four to eight other runs on the 8 cores
(2026-12-24). xtrtol sets the truncation-error tolerance of the whole circuit here: with XSPICE
devices in the deck, ngspice puts it in place of trtol ("Override trtol to 7 for xspice 'A'
devices").

| copy | CPU | accepted | rejected | the 20 bits |
|---|---|---|---|---|
| A: as landed | 404 s (1) | 28,164 | 5,055 | 10011100101101010110 |
| B: A with KLU | 398 s (0.99) | 28,164 | 5,054 | the same |
| C: A with xtrtol 20 | 324 s (0.80) | 23,974 | 3,372 | the same |
| D: A without the points from 8 to 32 ns after each edge | 365 s (0.90) | 22,225 | 5,514 | the same |
| E: A with 5 points along each edge, 0.5 ns apart | 390 s (0.97) | 24,415 | 5,739 | the same |
| F: E with xtrtol 20 | 294 s (0.73) | 19,839 | 3,920 | the same |
| H: A with 11 points along each edge and xtrtol 20 | 313 s (0.78) | 21,326 | 3,569 | the same |
| I: D with xtrtol 20 | 279 s (0.69) | 17,835 | 3,696 | the same |
| G: D and E with xtrtol 20 | 248 s (0.61) | 13,683 | 4,166 | the same |
| K: G with xtrtol 50 | 187 s (0.46) | 9,895 | 2,712 | the same |

The same changes on the offset bench's first mismatch sample (the deck of the CI run of commit
c79fec7, with the clock and the tolerance changed; the bench has no XSPICE device, so the
tolerance is trtol there), against a tighter run of the same deck at reltol 3e-5 and a 10 ns
ceiling with the dense clock:

| offset sample 1 | CPU | vos_uv | from the tighter run |
|---|---|---|---|
| reltol 3e-5, 10 ns ceiling, dense clock, trtol 7 | 564 s | -9.444 | |
| as landed (dense clock, trtol 7; CI, commit c79fec7) | | -10.04 | 0.60 uV |
| G's clock and trtol 20 | 232 s | -10.588 | 1.14 uV |
| G's clock and trtol 50 | | stopped at 37.15 us, "timestep too small" | |

G was then put to the bar, on commit 5c09bb3: its clock points (5 along each edge, 4 in the 2 ns
after it) and xtrtol 20 in the dc, wake and overload decks, the offset bench on the landed
setting. `DSM_DC_EXTREME_CORNERS=1 signoff sim
signoff/dsm.toml dc` ran the three inputs of the specification for 400 clocks at ss_cold and
ff_hot and -0.7, -0.1 and +0.7 FS for 160 clocks at all three corners, 15 runs side by side. The
run at ss_cold and +0.1 FS stopped with "timestep too small" at 39.1038 us, 13.6 ns after a CLK
fall, where the stops of the earlier settings clustered; the others were ended then, short of
their clocks. One stop fails the bar, so G was withdrawn (commit 642a8a8) and every bench keeps
the landed setting: the dense clock (21 points along each edge, 29 after it) and xtrtol 7. K was not put
to the bar after its stop above, and KLU's 1 % was not worth a change of solver.

CI on commit 1b15828 (a clean clone, empty HOME, 2026-12-24) finished with rc 0 in 4890 s and 320 CPU-minutes while the dc bench's tt runs shared the machine, and none of its runs stopped.

The dc bench therefore stays out of CI (dc_typical, dc and model_agreement in
`signoff/pending`). A CI run's rows before the dc bench take about 300 CPU-minutes, so signoff
reaches it about 37 minutes in on 8 cores, and a 400-clock run then takes 70 to 90 minutes on one
core; the tt runs alone would take CI to about 110 to 125 minutes, past the 100 that CI is
allowed and near or past its hard 120.

