Design review
=============

The plan was read before any circuit work by reviewers who saw only the
specification and the plan. Each finding below gives the failing case, its
severity, what we changed, and the run that covers it. The third column of the
last table says what the first cut showed; figures come from the schematic at
tt unless a corner is named, and every run is named so it can be repeated.

Findings on the first plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 28 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The resonator equation carried the wrong sign on the L-to-B term, which
       gives a real pole near +1.2e9 /s in a model written from it.
     - latent
     - Sign corrected (+(1 + f) G V_L into B). The circuit has one inversion in
       the loop: INT1 sinks current from L as B rises, the Z+ stages source
       current into B as L rises.
     - ``tuning`` and ``step`` benches ring and decay at every setting (no
       latch in the AC or transient runs). The model is not built yet, so its
       own check is pending.
   * - R2
     - hv PMOS mirror poles near 1 to 2 GHz take all the damping at 800 MHz.
     - blocking
     - Unit conveyor with direct outputs: the npn collector (ZN) and the PMOS
       drain (ZP) leave the cell with no mirror. INT1 drives L straight from
       its npn collector; the Z+ stage uses one sg13_lv mirror under an hv
       cascode and one npn mirror. Feedback weights are whole unit copies.
       Series rppd in each capacitor adds a lead.
     - ``make unit`` (bench ``unit``): Z/X phase at 200 and 800 MHz at three
       corners, recorded in doc/unit.md. The loop still lags too much at
       800 MHz; ``q_range`` and ``tuning_law`` stay pending.
   * - R3
     - A 30 GHz device rule did not meet the 0.2 rad loop budget.
     - costs margin
     - The budget is the loop's residual lag.
     - As R2.
   * - R4
     - At -40 dBm and |A| = 0 one Q slice carries 6x its bias and the core
       compresses.
     - blocking
     - CONV_IN has four quarter outputs, 1 + |A| of them into B.
     - ``channel`` at every setting and corner. Unmet at |A| = 0 (13.2 dB at
       tt): the core still compresses at -40 dBm. The -60 to -25 dBm sweep is
       not run yet.
   * - R5
     - R_X0 with practical PMOS sizes is 360 to 400 ohm, so f0(0) falls low.
     - blocking
     - C sized from the measured R_X0 and node loading.
     - ``make unit``: R_X0 and the loading of B and L at three corners
       (doc/unit.md); ``f0_base`` at every corner.
   * - R6
     - Weighted outputs copy their unit's noise coherently; total 11 to
       13.8 nV/rtHz.
     - blocking
     - Whole unit conveyors in the feedback conveyor.
     - ``noise`` at |A| = 3, every corner: 30.0 nV/rtHz at tt, unmet.
       Per-device contributions are not summed by block yet.
   * - R7
     - When an output half cuts off its collector rises toward VDD.
     - blocking
     - Every npn collector is tied to a node meant to sit below X + 1.5 V:
       the Z nodes, the X rail of its own conveyor, an hv NMOS cascode, or
       VCM_HI.
     - ``stress`` at every setting and corner. Unmet so far: at fast_hot a
       disabled Q slice's npn reaches 2.59 V, because its collector floats
       up under the cascode when the slice carries no current, and conv_in's
       lv mirror diode sees 2.34 V during the supply ramp.
   * - R8
     - Q slices with X on B balance at a different offset from INT1.
     - blocking
     - Q slices are unit conveyors wired like INT1 (Y on B, X on VCM_CORE)
       at the same device sizes, and their DC sink at B is mirrored from the
       slice's own current.
     - ``tuning`` at every corner. The DC run printing each Q slice's X
       current at ss/85 C and ff/-40 C was not done.
   * - R9
     - With no sg13_lv device the lv stress figure would be hollow.
     - blocking
     - The Z+ stages use sg13_lv mirrors, so the analog has lv devices. The
       stress lister fails on an empty lv list (tests/stress.test).
     - ``stress`` at every setting and corner.
   * - R10
     - Holding VCM_CORE below R_X0/50 needs 133 pF or 4.3 mA.
     - costs area or power
     - 199 pF of MIM on each rail, buffer current from the budget.
     - ``vcm_stability``: step and ringing on VCM_CORE and VCM_HI. The 1 mA
       injection run and the halved and doubled decoupling runs were not
       repeated on the final bias block and stay open.
   * - R11
     - The 4 us startup run at 2.4 GHz is too long.
     - costs CI time
     - Stimulus from 2.8 us, only measured nodes saved, minutes set.
     - The whole CI run took 43 minutes on 8 cores (README.md); each startup
       run at |A| = 3 took about 23 minutes, so the 30-minute aim is missed.

Cases from the second read
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 28 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - No row could show that the VCM_CORE buffer is stable: it rides under
       the core, so RFOUT barely shows ringing, and the small-signal runs
       linearise about a point that may not be stable.
     - blocking
     - VCM_CORE keeps its OTA loop and gets gated rows of its own; VCM_HI is
       now an open-loop npn follower, so it has no loop to lose margin but
       its step response is gated too.
     - Bench ``vcm_stability`` at every corner with the DC load of |A| = 0
       and 3: rows ``vcm_phase_margin`` (at least 45 degrees),
       ``vcm_settling`` and ``vcmhi_settling`` (ringing 1 to 2 us after a
       2 us load step at most 0.1 of the first 200 ns).

Second cut
----------

The second cut was built on the review of the first cut (F1 to F11, G1 to G5). What was run on it is
run A of README.md, the design decks named in doc/failures.md and the design-review runs of
doc/runs.md.

- F1, F11, G1: the loop's inversion is made once, in INT1's diode stack and npn mirror; INT2 and the
  feedback units drive B straight from their npn collectors. The unit's Y-to-Z phase at 800 MHz is
  -9.3 to -11.7 deg over the corners (``make unit``, doc/unit.md). The tuning bench prints Q with its
  sign. On the schematic, run B gave Q from 3.77 to 6.19 at every setting and corner after three
  recorded attempts on the lead. On the extracted core the follower outputs' wiring added lag, and
  four more attempts (doc/failures.md, "Extracted core: Q at |A| = 3 against the tuning law") led
  to a lead on B in rsil, whose resistance follows the lag over temperature, and 10% more current
  in the Q slices. Its Q runs from 3.83 to 6.80 at every setting and corner (tuning runs of
  2026-12-23 22:46 to 22:50 UTC), all positive. Kicks at every setting and corner on the extracted
  core (``make kick-table``, doc/runs.md) decay, with pole Q 4.16 to 7.96, before the Q slices'
  current rose. The channel bench fails its run when the tone gain is more than 3 dB off the AC
  gain. On the extracted core before that rise, the channel run at slow_cold |A| = 0 failed that
  check (-3.00 dB); with it, the run gives -2.42 dB.
- F2: every feedback unit is the INT2 cell with its own slice bias and its own 50 uA B source, and no
  enable switch sits in a mirror source. The tuning law is met at every corner, at most 3.19% on the schematic (run B) and 5.78% on the extracted core (run H of README.md).
  The DC run (``make core-dc``, doc/runs.md) gives every enabled unit INT2's current (56.2 to
  56.8 uA at tt), but each unit delivers -1.2 uA net into B, and the L-to-B transconductance is 0.9
  to 4.2% under (1 + |A|)^2 with VCMH held, against 1%. In mismatch the tuning law misses 6% in 9 of
  48 runs on the schematic (run B) and 14 of 48 on the extracted core (run H), which points at the DC
  offsets into B (doc/failures.md).
- F3, F4: the Q slices damp with their npn outputs through a fold. The conductance at B grows 2.66,
  4.73 and 7.14 times for |A| = 1, 2, 3 at tt, against 1 + |A| within 3% (``make core-dc``). Noise
  is 14.4 to 16.9 nV/rtHz at |A| = 3 on the schematic (run B) and 13.4 to 15.6 on the extracted core
  (run H), unmet; by block (``make noise-split``) INT1 gives
  two thirds of it and the feedback units a quarter, so the output chain is no longer the problem.
- F5, G4: vce_stress and lv_stress are unmet, with the worst devices in conv_in during the supply
  ramp (run B). A precharge of the input port and a clamp on its input npn took conv_in's figures
  to 1.22 V and 1.03 V in design runs, but broke the operating point at tt |A| = 3, so they are not
  in this cut (doc/failures.md). Those runs also show INT1's mirror npn at 2.14 V.
- F6, G3: the level sweep (``make level-sweep``) meets the large-signal budget at |A| = 3 at
  -40 dBm, and misses it at |A| = 0 (1.4 to 2.1 dB of compression, HD3 -24.6 to -27.6 dBc).
- F7, F8, F9: no nodeset file is used. Where gmin and source stepping fail, the fixture falls back
  to ngspice's transient operating point with a supply ramp; signoff notes each bench where that
  happened. Every nominal run of run B has an operating point. The R10 injection (``make
  rail-inject``) shows VCM1 at 463 ohm and VCMH at 121 to 503 ohm at 1 MHz, and 2 to 9 ohm at f0;
  its effect on f0 and Q is not measured.
- F10: every bench includes benches/fixture.sp (the core bench benches/block_fixture.sp), and the
  peak and edges come from benches/peak.ngs, sourced by the benches and their tests.
- G2, G5: power is 24.2 mW at tt |A| = 3 on the schematic (run B) and 24.5 mW on the extracted core (run H). The startup bench compares the tone gain with the
  AC gain and checks that RFOUT is quiet before the stimulus. Startup is met at every run of run B
  on the schematic, and at settings 1 and 2 (``make startup-settings``, schematic) it gives 25.4 to
  30.0 dB at the three corners. On the extracted core (run H) it is met at every run but slow_cold
  |A| = 3, where RFOUT is not quiet before the stimulus (doc/failures.md).
- Drawn core: layout/core.tcl draws INT1, INT2, the feedback and Q conveyors, C_B and C_L in one
  cell, with each feedback slice's unity and weighted units on a common centroid and C_B and C_L in
  one common-centroid MIM array with dummies, and the bias cell in a cell of its own
  (doc/layout.md). Both pass DRC and LVS in signoff/polagil_core.toml, whose planted fault (a unit
  on the wrong slice's bias) LVS catches, and core_tuning_law holds there on both extractions at
  the three corners. signoff/polagil.toml simulates the extracted core in every bench.

Findings on the second cut
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 28 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - H3
     - Powered up at slow_cold |A| = 3, or moved from |A| = 0 to 3, the
       filter oscillates.
     - blocking
     - None yet; three attempts failed. Damping must grow with B's swing.
     - Rows startup, startup_settings, hop; doc/failures.md.
   * - H12
     - At the crossings of supply, temperature and passives, Q spans 2 to
       45, f0(0) reaches 248 MHz, and ss 85 C |A| = 3 powers up clamped.
     - blocking
     - None yet; three lead and lag attempts failed.
     - make crossings; crossing rows; doc/failures.md.
   * - Law85
     - Law at tt, 85 C, |A| = 3 from a power-up: 7.50% at 3.0 V, 6.97% at 3.6 V.
     - blocking
     - Feedback references at 0.92: 3.62% and 3.27%. S21 from a pulse where no operating
       point holds.
     - Rows crossing_tt_85_3v0_law, crossing_tt_85_3v6_law.
   * - Doc1
     - README claimed a channel and stability everywhere, with no level.
     - misleading
     - Claims narrowed to the operating point at three corners; -40 dBm
       stated, -30 dBm fails.
     - Channel runs named in README.
   * - Doc2
     - ff, -40 C, 3.0 V, |A| = 2 was called quiet; it oscillates.
     - misleading
     - The powerup bench's 0.5 ns Gear step damps it; README and pending corrected.
     - Row crossing_ff_m40_3v0_swing.
