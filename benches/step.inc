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
* Each deck adds the clock's dense time points (build/clock.inc, or a copy by tools/clock.py),
* a step ceiling on its tran line (50 ns; 20 ns in the offset bench) and xtrtol 7 in its control
* section, as every earlier whole-circuit run had.
.options method=gear reltol=1e-4 vntol=1e-5 abstol=1e-10 rshunt=1e12 cshunt=1e-15
