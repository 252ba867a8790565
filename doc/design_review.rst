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
     - ``int1_loop``, ``int2_loop``, ``ota1_noise``: run. int2 meets its rows at three corners;
       int1 misses at ss_cold (open).
   * - O2
     - int1_settle had no final value to settle to.
     - serious
     - Second run of the deck holds the same P2 state 20 us.
     - ``int1_settle``, largest DAC step: run, met at three corners.
   * - O3
     - The differential loop was only checked in P2; P1 (Ci1 alone) is the hardest state.
     - normal
     - Project row ``int1_pm_p1``.
     - ``int1_loop`` prints pm_p1_deg: run, misses at ss_cold (open).
   * - L1
     - A counted release can raise READY before a slow-corner bias has settled.
     - serious
     - Bias-good detector BOK in the bias cell; the sequencer starts counting at the
       synchronised BOK.
     - ``wake`` prints ready_after_bias_us (project row ``ready_after_bias``): written, the
       whole-circuit transient does not complete yet (open).
   * - L2
     - No power-on reset: the sequencer's flops start anywhere on a supply ramp.
     - serious
     - Every flop cleared while PD or not BOK.
     - ``bias_start`` ramps the supply in 10 us and 10 ms: run, met. ``wake`` ramp case: open.
   * - L3
     - A PD pulse shorter than a clock is lost or leaves the sequence stale.
     - serious
     - Asynchronous clear of every flop by PD.
     - ``bias_start`` 10 ns, 200 ns and 1 us pulses: run, met. ``wake`` and ``seq_tb``: open.
   * - L4
     - Power-down current read in a wrong state.
     - serious
     - ``wake`` averages VDDA over 8 clocks after 20 us of PD, checks a second window within
       5 % and known sequencer outputs (tools/wake_post.py, with tests).
     - Open with the wake bench.
   * - L5
     - An input of 0.6 to 1.0 FS can drive the loop unstable with no recovery.
     - serious
     - Loop equations give the stable range (0.77 FS) and run lengths; overload detector in the
       sequencer (milestone three).
     - ``make loop``: run. Detector, model clipping and the 0.9 FS transistor run: open.
   * - B1
     - OTA1 slew: a 2 uA tail cannot settle a 0.5 V virtual-ground step at ss_cold.
     - serious
     - Tail 7 IB (5.2 uA at ss_cold), folding sources 9 IB.
     - ``int1_settle`` at ss_cold with the largest step: run, met.
   * - B2
     - Charge injection of the sampling switches is not chopped and becomes offset.
     - serious
     - Top-plate switches near minimum; offset budget 60 uV injection, 25 uV chopper residue.
     - ``offset``: written; its transient does not complete yet, and partial runs read 100 to
       180 uV following the chopper alignment (output chopper at floating nodes, being mended).
       Open.
   * - B3
     - The whole-circuit dc bench may take 48 minutes a corner.
     - serious
     - Three inputs as single-thread runs side by side; time step free between edges.
     - 20-clock timing in the README. The whole-circuit transient does not complete at the fast
       settings yet (open).
   * - R1
     - OTA cascodes leave the PMOS sources short of headroom at ff 85 C 1.14 V; gain at the
       swing edge 55 and 45 dB (ota1), 50 and 42 dB (ota2).
     - serious
     - ota2: wider sources and cascodes, short vcp diode (48.2 dB at the swing edge at
       ff 85 C 1.14 V). ota1: open.
     - Loop benches print ota_gain_swing_db. Open (milestone two).
   * - R2
     - OTA1 folding sources below the tail at ss_cold.
     - serious
     - Tail 7 IB, sources 9 IB (1.29 times the tail by ratio).
     - ``int1_settle`` at ss_cold: run, met.
   * - R3
     - CMFB reference VBC does not track the sinks: output CM misses VCM by up to 17.5 mV.
     - normal
     - VBC from half-circuit replicas in ota1 and ota2.
     - Loop benches' 10 mV CM check: met for int2 at three corners; int1 misses at ss_cold
       (-12.1 mV, open).
   * - R4
     - The chopper flop keeps its state through reset, so chopping may start in state B.
     - normal
     - clkgen clears the flop to state A while CHEN is low.
     - ``offset`` start case (open with the offset bench).
   * - Case 1
     - The overload detector's K equal to a normal run length resets valid inputs near the
       stable limit (``tools/loop.py``: ``++-+++++++-`` at 0.7 FS from rest).
     - normal
     - K above the longest run within the stable range (14) with margin.
     - Known-answer test in ``tests/test_loop.py``; seq_tb check in milestone three (open).
