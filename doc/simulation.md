# Simulating the whole circuit

The whole-circuit benches (dc, wake, overload) run every cell on transistors in ngspice 45, with
the kit's PSP103 and r3_cmc models compiled through OSDI and the sequencer in Icarus through
d_cosim. This note gives what was found about their "timestep too small" stops and their cost,
and what each run showed. All runs below were made on 2026-12-23 on the netlists of this commit
(ota1, cmfb and sc1 extracted, the other cells from their schematics), at tt unless a corner is
named, one thread a run, on the 8-core machine while up to 14 other runs shared it.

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

The dc bench's own input of +0.5 FS at tt stopped at 236.354 us, 2.4 ns after a CLK fall, with
both the 50 and the 45 ns ceilings in `bash .ci/run` on 2026-12-23 (commit 9887c23), and the 40 ns
retry ran past it. Copies of that deck run to 240 us at a 50 ns ceiling also ran past it with
KLU (1059 CPU-s) or with damped trapezoidal steps, xmu 0.4 (976 CPU-s). A stop is thus
a knife-edge event of one trajectory, and any change of the arithmetic moves it.

## Settings tried

| setting | runs | stopped | CPU a clock (loaded) | bits against the dense clock (100 clocks after reset) |
|---|---|---|---|---|
| dc bench: gear, reltol 1e-3, dense PWL clock, 50 ns ceiling | 3 (one a corner, 110 clocks) | 0 | 9.3 s | reference |
| gear, plain pulse clock, 20 ns ceiling, KLU | 31 (tt and ss_cold) | 25 | 4.4 s | tt: 6 bits differ; ff_hot: equal; ss_cold: stopped at 97 clocks |
| the same with chgtol 1e-13 | 9 | 7 | 3.9 s | 48 to 54 bits differ |
| gear, pulse clock, 50 ns ceiling | 6 (61 clocks) | 1 | 5.1 s | not compared |

The pulse clock halves the CPU of a clock but stops several times as often, and at ss_cold every
one of its 18 runs stopped (six inputs, each at 20, 17 and 14 ns ceilings). A clock of the whole
circuit at 3 CPU-seconds or less is therefore not reached: the best setting that finishes is the
dc bench's own, 5.5 to 7 CPU-seconds a clock in earlier runs and 9.3 in these, with the machine loaded.

## The dc bench now

The dc bench keeps its setting (gear, dense clock, 50 ns ceiling). signoff voids a run in whose
output ngspice reports an error, so a bench that reruns a stopped input with another setting
still loses the row: in the CI run of 2026-12-23 the +0.5 FS input stopped at the 50 and 45 ns
ceilings, its 40 ns rerun and the other inputs read 0.005 %FS, and signoff reported no value.
The bench therefore runs each input once, and at the first stop it ends the other inputs' runs,
prints the stop and fails. dc_typical, dc and model_agreement at tt are pending with that stop.
It prints the CPU seconds a clock of each run (`cpu_s_per_clock_*`).

## Six-input sweep

`make sweep C=tt` and `make sweep C=ss_cold` run the dc bench at -0.72, -0.5, -0.2, +0.05, +0.3
and +0.7 FS for 400 clocks. They were run once, with the pulse-clock setting of the table above
(`DSM_DC_INPUTS=-0.72,-0.5,-0.2,0.05,0.3,0.7 signoff sim signoff/dsm.toml dc --corner C`, a
version of tools/dc.py that was not committed). At tt, -0.5, +0.05 and +0.7 FS finished on the
first run and -0.72 FS on its first retry. +0.3 FS stopped at all three ceilings. The second
retry of -0.2 FS was stopped by hand so that CI could run. At ss_cold all six inputs stopped at
all three ceilings. The sweep with the dc bench's own setting has not been run; it takes about
45 CPU-minutes a run.
