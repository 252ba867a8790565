# Design failures

One short note for each design failure met while building the macro: what failed, its cause, and
the fix. Newest last.


## ota1 bias rested at zero current

In the whole circuit the first integrator did not integrate: its virtual-ground nodes followed
the outputs and x1 jumped at every phase. ota1 was off. Its PMOS bias diode vbp was fed through
an NMOS cascode gated from vcn, and vcn was fed from a PMOS mirror gated from vbp, so the two
lines held each other in the zero-current state after power-down. The cascode was removed: the
vbp mirror now hangs on IB alone (its L of 2 um keeps the channel-length error small).

## Integrator outputs ran to a rail during reset

During the integrator reset the clocks are stopped, the CMFB's CMC is pinned to VBC and Ci was
shorted, so the output common mode was set by the open-loop balance of source and sink currents:
x2's common mode sat near 0.94 V and needed several clocks of CM refresh after the release. sc1
and sc2 now hold both OTA outputs and both virtual grounds at VCM during reset (and with them
every Cs plate), so the CMFB's Cc charges to its working value and the loop starts settled. The
OTAs' power-down pull-downs on the outputs were removed with it, since they would have drawn
current from VCM through those switches.

## Whole-circuit transients stop with "timestep too small"

The whole macro stops within 5 to 150 clocks with "timestep too small", always within 30 ns
after a CLK edge: at the CLK threshold, at the comparator's decision or reset, at the RC delay of
the non-overlap generator, or as P2 closes. The cause is numerical. When a step is rejected for
its truncation error, ngspice starts the retry's Newton iteration from the rejected solution,
not from the last accepted point, and the kit's compiled PSP and r3_cmc models have no voltage
limiting. A latch (StrongARM, SR latch, clkgen's latches) then converges to the other decision,
or the NAND stacks after it cycle until a node overflows to NaN, and every further retry starts
from NaN. A run that finishes can therefore still carry a comparator decision that the
simulator flipped; the loop corrects such a flip, so the sinc2 mean is spoilt only by one near
the end of the window.

The fix that carried the whole macro through 400 clocks is ngspice's cshunt option, 1 fF from
every node to ground: without it a 3-clock run at +0.1 FS stopped after 10 clocks, with it three
inputs ran 98 clocks clean and then 400 clocks at tt and ff_hot. It is below the wiring load of
any real net. Trapezoidal steps still stopped on 2 of 6 full-length runs with it (about one
stop in 1,000 clocks, at a comparator decision or a clock edge), so the dc bench uses gear, which
finished every run tried.

Ruled out by runs: the co-simulated sequencer (runs fail with no XSPICE device), the chopper, the
kit capacitor model, the linear solver, the Newton iteration limit, gmin, bypass, trapezoidal
against gear at reltol 1e-3 to 3e-4, step ceilings of 10 to 50 ns, extra breakpoints after each
edge, and larger latch capacitances. Gear at reltol 1e-4 (about 540 time points and 8
CPU-seconds a clock) ran 128 clocks clean on one input but stopped after 12 clocks on another.
A clock source with dense time points along and after each edge (tools/clock.py) carries the
wake bench's 123 clocks at all three corners, which is how the wake bench runs now, but a dc run
still stopped after 10 clocks. Kept from this work: the bench's reference capacitors start
charged, the sequencer's input bridges have a 0.5 ns delay (with 1 ns the CLK event fell on the
pulse's own corner), 1 TOhm from every node to ground, and the dense clock.

## clkgen's chopper flop flipped on its own

The divider's jam latches were held only by 0.15u/1u feedback inverters, and at reltol 1e-3 the
closed slave latch flipped a few ns before P2, so the choppers were in state B during P2 and A
during P1. Both latches now hold through clocked feedback, with enables from P2 and x2 so they
are never open together. The flop is also cleared to state A while CHEN is low, so chopping
always starts in state A.

## ota1 output common mode off by 14 mV

VBC copied the IB diode's gate while the sinks carry the source current less half the tail, so
the CMC that balances the OTA differed from VBC and the output CM missed VCM by 14 mV at tt.
VBC now comes from a 1/7-width half-circuit replica (tail, input device, source, both cascodes,
and a sink diode-connected through its cascode). At ss_cold the replica's NMOS cascode still runs
close to triode and the error is -12 mV (int1_loop), so the row stays open.

## ota1 sources and sinks without headroom

With the folding sources raised to 9 IB (1.29 times the 7 IB tail), the PMOS sources sat only
21 mV over vdsat at tt: the vcp mirror was raised to 1 IB. At ff_hot the NMOS sinks were 4 mV
over vdsat because the regulating booster's Vgs shrinks when hot: the booster went from 2u/1u to
1u/2u.

## ota2 common mode off by 15 to 20 mV

ota2's VBC replica carried one source finger while each core sink carries three fingers less half
the tail, so mirror errors did not cancel. It is now a half-width half-circuit replica (source,
half tail, input devices on INP and INN so the tail sees the core's Vds, the core's cascodes, and
a diode-connected sink): CMC less VBC is -0.6 mV at tt.

## ota2 bias lines did not track the corners

A 6 um long vcp diode moved the PMOS source margin by about 110 mV between ss 0 C and ff 85 C,
and the NMOS sinks sat at vdsat. vcp now comes from a short 0.3u/2.5u diode with wider sources and
cascodes (spread about 25 mV), and vcn from a 0.15u/10u diode with 32u/1u cascodes and 4u/2u
sinks; the sinks keep 58 to 73 mV and the sources 55 to 80 mV over vdsat (int2_loop).

## Loop benches found their operating point at a wrong place

In int1_loop and int2_loop the DC operating point of the tied switched-capacitor network did not
converge, or converged on a point where the outputs sat at a rail: 1 TOhm ties lose against gate
and switch leakage, and a CMC tied to a fixed level leaves the CM loop open at DC. The ties are
trimmed from the clocked transient's own operating point (int1: 100 MOhm with CMC tied to the
output CM less the Cc voltage; int2: 10 GOhm with trimmed tie sources), with a nodeset at VCM,
and each deck fails its own check when the DC point lies more than 2 mV from the transient.

## ota1 phase margin 37 degrees at ss_cold

At ss 0 C the input chopper's NMOS is off at VCM and its 1 um PMOS is about 30 kOhm, which put a
pole near 25 MHz on the input gates, while sc1's top-plate switch (about 75 kOhm at ss_cold, the
PMOS alone) raised the loop gain above a few MHz: the crossover moved to 31 MHz and the margin
fell to 37 degrees in P2 and 53 in P1. The input chopper's PMOS is now 8 um (4.8 kOhm at ss_cold,
which also removed most of the ss_cold noise), and 0.3 pF across the outputs holds the crossover
at 11 to 13 MHz: 88 and 85 degrees at ss_cold.

## ota1 replica ran in triode at ss_cold

The VBC replica's NMOS cascode sat in triode (its drain is VBC, the sink's Vgs), and its 1 um tail
finger carried 16% less than 1/14 of the 2 um-finger tail (narrow-width effect): the output CM
missed VCM by 12 mV at ss_cold. The replica sink is now a plain diode and every copy of IB uses
the same 1u/2u finger: under 1 mV at every corner.

## Offset bench read the integrator's finite-gain leak as offset

With D alternating at fs/2 in step with the chopper, the offset bench read about 117 uV of
opposite sign in its two segments, with no mismatch, and we took it for a term that follows the
alignment of D to the chopper. It was not an offset. In segment 0 x1 swings between 0 and
-0.25 V, in segment 1 between 0 and +0.25 V, and with an OTA gain A every transfer loses about
c1 x1 / A, which the drift reads as an input offset of -mean(x1) / A. Its sign follows the mean
of x1, and a copy of the bench with the chopper started in the other state read like segment 0,
not like segment 1. In the running modulator x1 averages zero, so the leak makes no DC error.
The bench now takes the offset as the mean of two segments whose x1 means are opposite, prints
the leak apart, and fails when twice the x1 excursion moves the reading by more than 10 uV
(no mismatch, extracted cells at tt: offset 0.50 uV, leak 42.8 uV, shift 0.05 uV; `signoff sim
signoff/dsm.toml offset --corner tt --samples 0`, 2026-12-23). The leak's figure moves by about
13 uV between step settings (29.6 uV with gear steps and a pulse clock), while the offset stays
within 1.2 uV, because the two segments' numerical error cancels in their mean.

The three offset attempts below were judged on a figure that held this leak (the larger of the
two segments), so they chased it in part, and the "alignment term" they quote is the leak.

## ota1 and ota2 cascodes out of saturation at low supply

At ff, 85 C and VDDA 1.14 V the PMOS cascodes ran in triode at a 0.25 V swing a side, because
the 0.75u/8u vcp diode held vcp a fixed 0.69 V below VDDA and did not follow the devices' vdsat;
at tt and ss_cold the NMOS cascodes ran out of room at 0.35 V output, because the sink booster's
Vgs set the sinks' Vds near 0.3 V. vcp now comes from a narrow diode of the cascodes' length at
high current density, the sources and cascodes are wider, and the booster is 1.5u/2u. Three
attempts at ota1's ff 85 C 1.14 V case: 54.0, 59.7 and 45.4 dB at the swing edge on the
schematic; 59.7 dB needed sources at vdsat with no margin, so the margin was kept.

## Drawn integrator read 4 to 6 mV of offset

The first drawn int1 read +4263 and -6317 uV in the two chopper alignments (schematic: 57 uV).
The channel routing put ga next to OUTN (19 fF against 1.2 fF for gb to OUTP), gb next to VBC
and ga next to IB (30 fF each), and the virtual grounds next to unequal bottom-plate tracks, so
the swinging nets coupled unequal charge into the chopped inputs. Both halves of every cell are
now drawn as mirror images with VSS shields between the input tracks and nets that swing; the
worst p/n coupling difference fell to 0.01 fF in ota1 and the offset to 83 and -82 uV.

## Layout rule slips of the first drawn cells

The PMOS PCells' own pSD left notches between devices (pSD.b): one pSD now covers each row.
Minimum fingers left Metal1 and Metal2 under minimum area (M1.d, M2.d): the pads were enlarged.
The cmim PCell's TopMetal1 inset varies with size, so capacitors at the default gap broke TM1.b:
the gap is now 1.8 um between small units and 3.7 um in the Cs1/Ci1 array. A gate bar rounded to
the grid while the PCell truncated its finger left a 5 nm open gate: the script truncates too.

## Offset over mismatch ten times the limit

With its 30 mismatch samples the chopped first integrator read |mean| + 3 sigma = 1043 uV on the
extracted cells at tt, against 100 uV. Per sample, the two D-to-chopper alignments differed by a
steady 115 uV, while their common part, a true offset that the chopper should have removed,
varied with sigma about 220 uV.

Runs with the mismatch left on in one group of devices at a time (the kit's mm_ok switched off
elsewhere) found the cause: the PMOS cascodes and the NMOS cascodes with their boosters, which
sat outside the output chopper. A cascode's or booster's threshold sets the Vds of the current
source under it, and the sources run close to vdsat, so 2 mV on one booster moved the offset by
130 uV and 2 mV on one PMOS cascode by 225 uV. The input pair, the sources and the sinks, all
inside the choppers, added nothing.

Three attempts, each on the schematic with 6 samples first (6 samples, so only a guide):

1. Output chopper moved back to the OTA outputs (four TGs after both cascodes), so that every
   device is chopped: |mean| + 3 sigma 289 uV; common part sigma 46 uV; alignment term 48 uV.
2. Input pair cascoded (gate vbp): the alignment term fell to 16 uV. Common part sigma 45 uV,
   now from the input chopper's switches (sigma 20 uV, mismatch in them alone) and sc1's
   switches (about 15 uV).
3. Input chopper PMOS cut from 8u to 2u: 121 uV; common part sigma 14 uV, alignment 21 uV.
   A shorter (0.5u) or narrower (20u) input pair changed neither term.

The extracted cells with all three, and with the settling repair below
(`signoff sim signoff/dsm.toml offset --corner tt`, 30 samples), read 194 uV: common part mean
-1 uV and sigma 34 uV, alignment term 34 uV (34 and -33 uV with no mismatch). The row stays
pending with that figure. What is left is the input chopper's and sc1's switch mismatch, and the
alignment term, whose source was not found.

## int1 settling tail at ss 0 C

With the output chopper at the outputs, int1_settle read 0.055 % at ss 0 C on the extracted
cells (limit 0.05 %). After the slew the error fell with a single time constant of about 100 ns.
The extracted loop crossed over at 4.2 MHz against 9.7 MHz on the schematic: the outputs' wiring
to both sides of the mirrored cell adds to the 0.3 pF compensation. Boosters at 1 IB instead of
0.5 IB gave 0.052 %; the compensation cut to 0.15 pF gave 0.030 %, with a crossover of 5.2 MHz
and 83 degrees of margin at ss 0 C.

## Integrator reset too slow for one clock at ss_cold

The offset bench failed its step checks at ss 0 C 1.14 V: after one clock of reset between its
segments x1 still held about a fifth of its last value (-49 mV of -0.25 V), so the next segment
stepped from there. The reset switches of sc1 take Ci1's charge to VCM with a time constant of
about 1.2 us at that corner, where both devices of a TG at VCM barely conduct. The bench now
resets for three clocks (2.3 mV left), and with it the offset deck passes at ss_cold. Not fixed in
the circuit. In the whole macro at ss_cold the overload bench's one reset clock took x1 from
164 mV to 3.6 mV, and the loop that restarted from there read 0.5 FS within 0.20 %FS, so the
sequencer's one-clock reset stands.

## Quantizer decisions near zero went either way

`benches/quant_offset.sp` ramps SP - SN through the comparator's trip point. With trapezoidal
steps, or gear at reltol 1e-3, decisions at a few millivolts came out on the wrong side at random
and once stopped with "timestep too small", the latch numerics of the whole-circuit runs again.
Gear at reltol 1e-4 with 1 fF on every node gave one clean step, between -40 uV and 0 at tt.

## A faster clock setting for the whole circuit stopped more often

A plain pulse clock with a 20 ns step ceiling and KLU took about half the CPU of a clock of the
dense clock (4.4 against 9.3 CPU-seconds on the loaded machine), and chgtol 1e-13 saved another
tenth. Both stopped with "timestep too small" far more often: 25 of 31 runs with the first and 7 of
9 with the second, and every run at ss_cold. Traced iterates showed the cause (doc/simulation.md):
a retried step starts from the failed Newton iterate, and the kit's OSDI models, which have no
voltage limiting, run away to NaN across a switching event. The dc bench keeps the dense clock
and now reruns an input that stops at a lower step ceiling.

## clkgen-driven offset bench stopped or ran with a flipped chopper

Driven by clkgen, the offset bench stopped with "timestep too small" after CLK edges with gear
steps and a pulse clock at 5 and 20 ns ceilings. At 10 ns, one mismatch sample ran with the
chopper flop one clock out of step and read -1.2 mV. A retried step had converged to the flop's
other state, with the latch's inputs at rest (doc/simulation.md). The bench now uses the wake
bench's setting (dense clock, damped trapezoidal steps) and checks the chopper's state in every
phase. 3 of its 30 samples still stop, and the row stays pending.

## dc bench reruns could not keep the row

The dc bench reran a stopped input with lower step ceilings, and the 40 ns rerun of +0.5 FS
finished at 0.005 %FS. signoff still voided the run, because the command's output held
ngspice's stop. The bench now runs each input once, and at the first stop it ends the others
and fails. The dc rows at tt are pending with that stop.

## The overload bench returned the input inside the blanking

The overload bench stepped the input back to 0.5 FS at 64.5 us, between the first trip (CLK
rise 30) and READY's return (rise 34). overload_ready therefore read the blanking count, 2 clocks,
whatever the loop did, and the detector never met a wound-up loop with READY high. The input now
returns at 95.75 us, eleven bits into the run of equal bits that the restarted loop builds, and
tools/overload_post.py fails the run unless READY is high at the return and a run of at least 8
equal bits reaches it.

## The recovery mean read the loop's states at the window's ends

A sinc2 mean over 93 bits carries a term of about Δ²x2 / (c1 c2 Σw), 0.36 %FS per volt of x2's
second difference, so the overload bench read 0.50113 at tt and 0.50204 at ss_cold against the
dc bench's 0.50005 over 400 bits. The post now adds that term back from x2, read before each
deciding CLK fall, and fails the run when c1 or c2 fitted from the window's states is more than
10 % off nominal.

## The group tool dropped failed runs

tools/mismatch_groups.py left failed runs out of its statistics and printed the root-sum-square
over the groups that had two readings or more, and the design notes then ranked groups whose
sigmas rested on 1 to 8 samples. The tool now counts every failure by kind, names the rows read
on fewer samples than were run, labels the root-sum-square a lower bound with the groups left out,
and ranks only pairs that a two-sided F-test at 95 % separates.

## Offset bench misread under trapezoidal steps

With damped trapezoidal steps at reltol 1e-3 the offset bench's shift reading reached 6.5 uV in
four mismatch samples, so its limit had been raised to 10 uV, and 3 of 30 samples stopped with
"timestep too small". The setting also misread the offset itself. Without mismatch the kit-cell
deck read an offset of 5.24 uV and a leak of 39.5 uV with those steps, against -0.12 and 29.9 uV
with gear steps at reltol 1e-4 (plain ngspice runs of copies of the deck, tt, 2026-12-24). The
bench now takes benches/step.inc and the shift limit is back at 5 uV. Over its 30 samples at tt
every run finished and the largest shift reading was 1.0 uV (`signoff sim signoff/dsm.toml
offset --corner tt`, 2026-12-24, int1 extracted).

## Whole-circuit runs still stopped at reltol 1e-3

With gear or damped trapezoidal steps at reltol 1e-3 and the dense clock, the dc bench's +0.5 FS
input at tt stopped at 236.354 us, and 3 of the offset bench's 30 samples stopped in each of two
CI runs. The cause is the retry from the failed Newton iterate of the kit's OSDI models
(doc/simulation.md), on which a step that grows across clkgen's RC-delayed P2 edge can run away.
Every whole-circuit bench and the offset bench now include `benches/step.inc` (gear, reltol
1e-4). The 30 offset samples and 18 dc runs at six inputs and three corners then finished with
no stop (2026-12-24).

## The dc bench no longer fits in CI

The tighter step control costs about 1.5 times as much a clock, so a 400-clock dc run takes
about 80 minutes. signoff reaches the dc bench only after the offset bench's 30 samples, about
40 minutes into CI, so CI with the dc bench would take about 125 minutes against its 100. The
bench now runs only outside CI, and dc_typical, dc and model_agreement are pending. No fix yet:
a clock about twice as cheap would be needed.

A cheaper clock was tried (2026-12-24): 5 points along each edge and 4 in the 2 ns after it,
where there were 50 an edge, with xtrtol 20, at about 0.6 times the CPU a clock
(doc/simulation.md). In its bar, the dc run at ss_cold and +0.1 FS stopped with "timestep too
small" at 39.1038 us, 13.6 ns after a CLK fall, so it was withdrawn. On the offset bench's first mismatch
sample the same points with a tolerance of 50 stopped at 37.15 us, and with 20 read 1.14 uV away from a run at reltol 3e-5
and a 10 ns ceiling, against 0.60 uV with the landed setting. No fix yet: the bench stays out of
CI.

## The sequencer lost in a worktree with capitals

A batch of dc runs from a worktree at a path with a capital letter ran for about 12 minutes
without its sequencer: ngspice reads a deck in lower case, d_cosim's path to build/seq.vvp was
lowered with it, and Icarus found no file ("Unable to open input file"). The runs would have
failed on the missing reset release. tools/dc.py now stops at once on such a path; the wake and
overload decks fail on their missing figures. Every run since was made from lower-case paths.

## The first integrator's wiring was never drawn

ota1, cmfb and sc1 were drawn and checked as three cells, and every bench joined their
extractions with the ideal nets of circuits/int1.spice. The virtual ground, the outputs, cmc,
vbc, the phases and the supplies between them had no layout, so no extracted figure carried
their capacitance or coupling. int1 is now one drawn cell (layout/int1.py) with its own DRC and
LVS in signoff/int1.toml, and the benches simulate it whole.

The first wiring left the two virtual grounds 17 fF apart in their capacitance to VSS (292 fF
against 275 fF), and the outputs likewise. The port tracks of ota1 run out through the cell, and
the VSS shields beside them end at the bias on one side and at the jumpers on the other. The
offset bench read 26.4 uV with no mismatch, against -0.12 uV before. The shields now continue out
to the inner VSS trunk on both sides, and the two sides agree within 0.4 fF. The offset bench
then read 0.86 uV with no mismatch (`signoff sim signoff/dsm.toml offset --corner tt --samples 0`,
2026-12-24).

## ota1's input pair at the edge of saturation at VDDA 1.14 V (open)

The int1_loop deck checks that every core device of ota1 is at least 50 mV above vdsat, but it
can name the devices only in a schematic run, and the configurations used to skip the check on
every run. On the schematic at tt with VDDA 1.14 V the input pair sits 0.006 to 0.76 mV above
vdsat, so the check fails and the deck zeroes its phase margins (`signoff sim
signoff/dsm.toml int1_loop --corner tt --at vdd=1.14 --schematic`, 2026-12-24). At 1.2 V the
least margin is 50.3 mV. The extracted runs that gate the rows still leave the check out. No
fix yet.
