* step control of the whole-circuit benches (dc, wake, overload) and the offset bench
*
* gear: trapezoidal steps, damped or not, stopped with "timestep too small" on about one run in
*   three at a latch decision
* reltol 1e-4: at 1e-3 the offset bench stopped on 3 of its 30 samples in each of two runs and the
*   dc bench at +0.5 FS at tt. The kit's OSDI models retry a failed step from the failed Newton
*   iterate, so a step must not grow across an edge; the tighter tolerance holds the steps short
*   on clkgen's RC-delayed P2 ramp, where the stops clustered (doc/simulation.md has the runs)
* vntol 10 uV, abstol 0.1 nA: the tolerances of every earlier whole-circuit run
* rshunt 1 TOhm: holds the nodes that float in power-down and between switch phases
* cshunt 1 fF: no node is left without capacitance at a latch's decision
*
* Each deck adds the clock's time points along and after each edge (tools/clock.py), a step
* ceiling on its tran line and the truncation-error tolerance xtrtol in its control section:
* - dc, wake, overload: the edge set of points (5 along each edge, 4 after it), 50 ns, xtrtol 20.
*   Their figures are bits, times and currents; this costs about 0.6 times the drift set with
*   xtrtol 7 a clock. A tolerance of 50 with the edge set stopped the offset bench's first sample.
* - offset: the drift set (21 along each edge, 29 after it), 20 ns, xtrtol 7. Its figures are
*   drifts of a few uV, and the edge set with a tolerance of 20 moved its first sample by 1.1 uV from a
*   run at reltol 3e-5 and 10 ns, against 0.6 uV with the drift set.
* doc/simulation.md has the runs behind both.
.options method=gear reltol=1e-4 vntol=1e-5 abstol=1e-10 rshunt=1e12 cshunt=1e-15
