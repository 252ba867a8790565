Design review table
===================

Every serious finding of the reviews of the plan and of the first circuits, with the case that
fails, what was done about it, and the bench or run that covers it. "Run" means
``signoff run signoff/dsm.toml`` at tt, ss_cold and ff_hot unless said otherwise; the figures
are in the README.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and state
   * - O1
     - Loop and noise benches have no DC operating point: the switched-capacitor nodes float.
     - serious
     - Each loop deck first runs a clocked transient of its own, then ties the floating nodes
       with trimmed bench-only resistors (int1: 100 MOhm, int2: 10 GOhm; 1 TOhm lost against
       gate and switch leakage) and fails its own checks when the DC point lies more than 2 mV
       from the transient, the output CM more than 10 mV from VCM, or a core device within
       50 mV of vdsat.
     - ``int1_loop``, ``int2_loop``, ``ota1_noise``: run, every check passes at three corners
       (int1 on its extracted cells). Closed.
   * - O2
     - int1_settle had no final value to settle to.
     - serious
     - Second run of the deck holds the same P2 state 20 us.
     - ``int1_settle``, largest DAC step: run, met at three corners.
   * - O3
     - The differential loop was only checked in P2; P1 (Ci1 alone) is the hardest state.
     - normal
     - Project row ``int1_pm_p1``.
     - ``int1_loop`` prints pm_p1_deg: run, met at three corners on the extracted cells. Closed.
   * - L1
     - A counted release can raise READY before a slow-corner bias has settled.
     - serious
     - Bias-good detector BOK in the bias cell; the sequencer starts counting at the
       synchronised BOK.
     - ``wake`` prints ready_after_bias_us (project row ``ready_after_bias``): run, met at three
       corners. Closed.
   * - L2
     - No power-on reset: the sequencer's flops start anywhere on a supply ramp.
     - serious
     - Every flop cleared while PD or not BOK.
     - ``bias_start`` ramps the supply in 10 us and 10 ms: run, met. ``wake`` ramp case: run, met.
       Closed.
   * - L3
     - A PD pulse shorter than a clock is lost or leaves the sequence stale.
     - serious
     - Asynchronous clear of every flop by PD.
     - ``bias_start`` 10 ns, 200 ns and 1 us pulses: run, met. ``wake`` 10 ns and 1 us pulses:
       run, met. ``seq_tb``, pulses at six points of the clock period while running and while
       waking: run with the loop equations standing in for the model, met.
   * - L4
     - Power-down current read in a wrong state.
     - serious
     - ``wake`` averages VDDA over 8 clocks after 20 us of PD, checks a second window within
       5 % and known sequencer outputs (tools/wake_post.py, with tests).
     - ``wake``: run, pd_current met at ff_hot, stretch row too. Closed.
   * - L5
     - An input of 0.6 to 1.0 FS can drive the loop unstable with no recovery.
     - serious
     - Loop equations give the stable range (0.77 FS) and run lengths; overload detector in the
       sequencer (milestone three).
     - ``make loop``: run. Detector in ``rtl/seq.sv`` (K = 20): ``seq_tb`` sees it trip at 1.0 FS
       of each sign and READY return at half scale, met. The model clips each integrator at the
       swing its loop bench holds (``rtl/dsm_model.sv``). ``overload`` wakes the whole circuit at
       0.95 FS and returns it to 0.5 FS: one trip, READY back 2 clocks after the return, mean
       within 0.11 %FS at tt (rows ``overload_*``, CI) and 0.20 %FS at ss_cold (outside CI).
       Closed; ff_hot not run.
   * - B1
     - OTA1 slew: a 2 uA tail cannot settle a 0.5 V virtual-ground step at ss_cold.
     - serious
     - Tail 7 IB (5.2 uA at ss_cold), folding sources 9 IB.
     - ``int1_settle`` at ss_cold with the largest step: run, met.
   * - B2
     - Charge injection of the sampling switches is not chopped and becomes offset.
     - serious
     - Top-plate switches near minimum; offset budget 60 uV injection, 25 uV chopper residue.
     - ``offset``, 30 samples on the extracted int1: 1043 uV as mean plus three sigma while the
       cascodes and boosters sat outside the output chopper; 194 uV with the output chopper after
       the cascodes, a cascoded input pair and 2u input chopper switches (doc/failures.md). Open.
   * - B3
     - The whole-circuit dc bench may take 48 minutes a corner.
     - serious
     - Three inputs as single-thread runs side by side; time step free between edges.
     - ``dc`` outside CI at every corner: with ``benches/step.inc`` a corner costs about 4
       CPU-hours, and signoff reaches the bench about 40 minutes into CI. Open.
   * - R1
     - OTA cascodes leave the PMOS sources short of headroom at ff 85 C 1.14 V; gain at the
       swing edge 55 and 45 dB (ota1), 50 and 42 dB (ota2).
     - serious
     - vcp from a narrow diode of the cascodes' length, so it follows their vdsat; wider sources
       and cascodes; ota1's sink booster 1.5u/2u.
     - Project rows ``int1_gain_swing``, ``int2_gain_swing`` and their ``_low_supply`` cases at
       ff 85 C 1.14 V: met at three corners; the README gives the low-supply figures.
   * - R2
     - OTA1 folding sources below the tail at ss_cold.
     - serious
     - Tail 7 IB, sources 9 IB (1.29 times the tail by ratio).
     - ``int1_settle`` at ss_cold: run, met. Closed.
   * - R3
     - CMFB reference VBC does not track the sinks: output CM misses VCM by up to 17.5 mV.
     - normal
     - VBC from half-circuit replicas in ota1 and ota2.
     - Loop benches' 10 mV CM check: met at three corners for both (within 2 mV for int1,
       8.2 mV for int2). Closed.
   * - R4
     - The chopper flop keeps its state through reset, so chopping may start in state B.
     - normal
     - clkgen clears the flop to state A while CHEN is low.
     - ``chop_start`` (clkgen with the sequencer's enables, a stop in state B): project row
       ``chop_start_state`` met at three corners; with the clear devices taken out it reads 0.
       Closed.
   * - Case 1
     - The overload detector's K equal to a normal run length resets valid inputs near the
       stable limit (``tools/loop.py``: ``++-+++++++-`` at 0.7 FS from rest).
     - normal
     - K above the longest run within the stable range (14) with margin.
     - Known-answer test in ``tests/test_loop.py``. ``seq_tb`` holds +0.77 and -0.77 FS for
       20,000 clocks each and steps between them and 0 with no reset (longest run 11): met.
   * - Case 2
     - The drawn int1 read 4 to 6 mV of offset: its routing coupled OUTN, IB and VBC onto one
       input gate and not the other.
     - serious
     - Mirror-image halves with VSS shields between the input tracks and nets that swing.
     - ``offset`` and the coupling of the extraction: 83 and -82 uV then, as on the schematic
       within 26 uV; 34 and -33 uV with no mismatch after the ota1 redesign (signoff sim
       --samples 0, 2026-12-23). Closed.
   * - Case 3
     - The whole-circuit transient stops with "timestep too small" at a latch decision.
     - serious
     - 1 fF from every node (cshunt) and dense time points along each clock edge; the dc bench
       also uses gear steps.
     - ``wake`` at three corners and ``dc`` at tt: run. Reopened as S1, because the stops went on
       at about one run in ten.
   * - Case 4
     - sc1's reset TGs clear Ci1 with a time constant of about 1.2 us at ss 0 C, so the
       overload detector's one-clock reset leaves about a fifth of x1.
     - normal
     - None needed: the loop restarts from what one clock leaves. The offset bench resets for
       three clocks between its segments, because its step checks need x1 at zero.
     - ``overload`` at ss_cold outside CI (``signoff sim signoff/dsm.toml overload --corner
       ss_cold``, 2026-12-23): the trip came with x1 at 164 mV, the reset clock left 3.6 mV and
       cleared x2, and the 93 bits after READY read 0.50204 at 0.5 FS (0.20 %FS). Closed.
   * - R6
     - The offset bench read the first integrator's finite-gain leak as offset: x1 swung between
       0 and -0.25 V in one segment and 0 and +0.25 V in the other, each transfer lost about
       c1 x1 / A, and the row took the larger segment (194 uV over 30 samples at tt).
     - serious
     - The offset is the mean of two segments with opposite x1 means, and the leak is printed
       as ``leak_uv``. Two more segments at twice the excursion, with 40 uV at the input, must
       read the same offset within 5 uV (``shift_uv``), or the deck fails.
     - ``offset`` with no mismatch: offset 0.50 uV, leak 42.8 uV, shift 0.05 uV. Over the 27 of
       30 mismatch samples that finished: mean 2.1 uV, sigma 34.8 uV, 106 uV as |mean| +
       3 sigma, leak 30.8 uV (``signoff sim signoff/dsm.toml offset --corner tt``,
       2026-12-23). With ``benches/step.inc`` and the select logic from kit cells: offset -0.12 uV,
       leak 29.9 uV with no mismatch, and over all 30 samples mean 2.0 uV, sigma 24.5 uV,
       75.6 uV as |mean| + 3 sigma, largest shift 1.0 uV (``signoff sim signoff/dsm.toml offset
       --corner tt``, 2026-12-24). Met.
   * - Case 5
     - The offset bench drove the first integrator from behavioural phase and chopper sources,
       while the residual offset is set by clkgen's edges and the chopper's break-before-make gap.
     - normal
     - The bench runs clkgen with the sequencer's enables, builds the enables, the reset lines and
       the DAC select from kit cells (no behavioural source between blocks), and checks the
       chopper's state in both phases of every clock (a retried simulator step flipped the chopper flop in one mismatch
       sample, doc/simulation.md).
     - ``offset``: the chopper check passes in every sample that finished and fails the flipped
       one (seed 7 with gear steps and a 10 ns ceiling). Closed.
   * - R7
     - The overload bench returned the input at 64.5 us, between the first trip (CLK rise 30)
       and READY's return (rise 34), so ``ready_back_clocks`` read the blanking count whatever
       the loop did, and the detector never met a wound-up loop with READY high.
     - serious
     - The input returns at 95.75 us, eleven bits into the run of equal bits that the restarted
       loop builds. ``tools/overload_post.py`` fails the run unless READY is high at the return
       and a run of at least 8 equal bits reaches it.
     - ``overload`` at tt (CI) and ss_cold (``signoff sim signoff/dsm.toml overload --corner
       ss_cold``, 2026-12-24): 11 equal bits at the return, the run ends at 19 bits, one short
       of K = 20, so READY stays high (``ready_back_clocks`` 0). A second trip is exercised only
       by the post's unit tests. Closed; ff_hot not run.
   * - R8
     - The recovery mean over 93 bits carried the loop's state term, about 0.36 %FS per volt of
       x2's second difference, and read 0.50113 (tt) and 0.50204 (ss_cold) at 0.5 FS.
     - normal
     - The post adds the state term back from x2, read before each deciding CLK fall, and fails
       the run when c1 or c2 fitted from the window's states is more than 10 % off nominal.
     - Unit tests on the loop equations (exact to 1e-6 of a sinc2 step; a wrong sign, a factor
       of 2 or a clock's shift fails). ``overload``: 0.50064 at tt and 0.50068 at ss_cold over
       77 bits (raw 0.49507 and 0.49638), the rest from ota2 clipping in the window's first six
       clocks. Closed.
   * - R9
     - ``tools/mismatch_groups.py`` dropped failed runs, and the group table printed a
       root-sum-square over the groups that had two readings or more as if it were the whole.
     - normal
     - Failed runs are counted by kind (stop, ngspice error, failed checks, missing figure),
       rows read on fewer samples than were run are named, the root-sum-square is printed as a
       lower bound with the groups left out, and groups are ranked only in pairs that a
       two-sided F-test at 95 % separates. The ranking in doc/design.md is withdrawn.
     - Unit tests in ``tests/test_mismatch_groups.py``. The table itself is still the earlier
       bench's (25 of 80 runs failed) and is to be rerun on the present bench. Open.
   * - S1
     - Whole-circuit runs and the clkgen-driven offset bench still stopped with "timestep too
       small" after Case 3's fixes: the dc bench's +0.5 FS input at tt, and 3 of the offset
       bench's 30 samples in each of two CI runs, so their rows got no value.
     - serious
     - One step control for every whole-circuit bench and the offset bench, ``benches/step.inc``
       (gear, reltol 1e-4, the dense clock), chosen on its stop rate over many runs
       (doc/simulation.md).
     - doc/simulation.md, 2026-12-24: the offset bench's 30 samples (outside CI and again in CI),
       the dc deck at six inputs from -0.7 to +0.7 FS at tt, ss_cold and ff_hot (18 runs of 160
       clocks or more), wake at three corners and at the ff 85 C 1.14 V crossing, and overload
       at tt and ss_cold, with no stop. Against runs at reltol 3e-5 and a 20 ns ceiling, the
       +0.1 FS sinc2 mean over 160 bits read the same at all three corners and the offset
       bench's first sample moved 0.60 uV (bar: one step and 1 uV). CI on commit 1b15828: no
       run stopped. Closed.
   * - S2
     - The dc bench does not fit in CI. With S1's setting a 400-clock run of the whole circuit
       takes 70 to 90 minutes on one core, and signoff reaches the bench about 37 minutes into
       CI, after the offset bench's 30 samples, so CI would take about 115 to 125 minutes.
     - serious
     - A cheaper clock (5 time points along each edge where there were 50, and xtrtol 20, 0.61
       times the CPU) was tried and withdrawn: in its bar the dc run at ss_cold and +0.1 FS
       stopped at 39.10 us. dc_typical, dc and model_agreement stay in ``signoff/pending`` and
       run outside CI with ``signoff sim``.
     - doc/simulation.md, "A cheaper clock, tried and withdrawn"; the dc bench at ss_cold and
       ff_hot outside CI (``DSM_DC_ALL_CORNERS=1 signoff sim signoff/dsm.toml dc --corner C``,
       2026-12-24): dc 0.01, 0.005 and 0.01 %FS and model_agreement 0.01, 0.005 and 0.005 %FS at
       tt, ss_cold and ff_hot, no stop. Open while the bench is outside CI.
   * - D1
     - int1 had no layout of its own: benches joined three extracted cells by ideal nets.
     - serious
     - int1 drawn whole, mirrored, shielded trunks (``layout/int1.py``).
     - ``signoff/int1.toml`` DRC, LVS, planted fault; rows on the extracted int1. Closed.
