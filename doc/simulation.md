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
1 fF from every node. The decks add the clock of tools/clock.py with its dense time points along
and after each edge, a 50 ns step ceiling (20 ns in the offset bench, whose drift reads need it)
and xtrtol 7. The dc bench writes its decks from tools/dc.py, which includes the same file.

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

BAR_TABLE

## Accuracy against a tighter setting

ACCURACY

## Cost

COST

