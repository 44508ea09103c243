.. ===========================================================================
.. design_review.rst  findings against the plan and their cover
.. ===========================================================================

=========================
Design review of the plan
=========================

1. Findings of the first review
===============================

The plan was reviewed before design work by reading and hand arithmetic. The
table below gives each finding as the project keeps it: the failing case, its
severity, the fix taken into the design, and the test or run that covers it.
Where the covering part is not built yet, the row of signoff/pending that
stands for it is named.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Cover
   * - F1
     - The count runs on fb, so a 1024-cycle window reads 1024 in lock. A
       target of 16 x 1024 made BAND pick the top band and fired loss of lock
       every window.
     - serious
     - Target 1024, +-2 to leave ACQUIRE, +-4 for loss of lock.
     - Logic smoke bench (count at lock and 0.1 % off), and the logic
       bench's cold starts at 250 and 300 MHz on six parameter sets (row
       ``logic_bench``: no failure in the CI run).
   * - F2
     - With 4-8 ps rms of ring noise the delta-T walk never settled and
       CAL_DT had no timeout, so start-up could hang.
     - serious
     - Step on an up/down count of +-16, average the last 256 of 512 cycles,
       CAL_FAIL at a range end or after 4096 cycles.
     - Logic smoke bench (noiseless walk), and the logic bench's CAL_DT at
       0, 2 and 6 ps rms of crossing noise on six parameter sets (row
       ``logic_bench``). With the fine loads at 126 nm the slow extreme's
       fine step is 1.81 ps, so a calibration one step from the noiseless
       code stays within 2 ps (logic_slow: 1.81 ps by hand, run/logic-fine2).
   * - F3
     - The switch makes both p1/n1 crossings stable, and one sampler's sign
       inverts at the other one, so the FTL pushed the ring away after a wake.
     - serious
     - Two samplers and the XOR of their signs; wake to TRACK only from a
       reached TRACK with CAL_FAIL clear; INVERTED status.
     - Loop run at every corner (both samplers as transistors, XOR in the
       logic), and the model bench's relock over 16 wake phases (row
       ``relock``).
   * - F4
     - About 14 % of drift over temperature against 85 MHz of DAC headroom
       lost lock after about 23 C.
     - serious
     - DAC span 8-10 % and two band steps. The band hop in TRACK is taken
       out again by case S1 below.
     - Pending row ``track_drift``.
   * - F5
     - 700-1000 transistors in the loop deck took 39-60 minutes a corner.
     - serious
     - At most 500 transistors, fixed codes as DC levels, two-run form past
       30 minutes a corner.
     - The loop bench prints ``transistors`` (466) and ``cpu_s_per_cycle``
       (41 at tt, about 31 CPU-minutes a run, over the 12-23 planned); the
       whole CI was timed on a clean clone at 42 minutes and 142 CPU-minutes
       on 8 cores (README, section 5).
   * - F6
     - Six injection-off cycles are too few for the pump to settle, so
       inj_error reported the starting phase.
     - serious
     - Start in lock: DAC code bisected on the loaded transistor ring, .ic
       from a free-running snapshot, reference placed at the settled offset.
     - Two loop runs at tt with starting phases 20 ps apart gave 4.87 and
       5.54 ps, 0.67 ps apart (``make phase-check``).
   * - F7
     - The DAC dithered during CAL_DT and each step moved the phase by about
       8 ps.
     - serious
     - DAC held in CAL_DT, a whole fine step budgeted.
     - dtline bench prints the fine step (1.17-1.21 ps at tt, 1.66-1.69 ps
       at ss with the 126 nm fine loads), and the loop bench's
       ``injection_timing`` at every corner.
   * - F8
     - The FTL nulls the sampler, not the injection, so sampler offset and
       sampling instant leave a residual frequency error and a spur.
     - serious
     - Sampling instant within +-1 ps of the pulse centre, sampler offset at
       most 3 ps, injection share 0.3-0.5, FTL 1/64 LSB a cycle.
     - Pulser bench prints samp_offset_ps; the loop run prints spur_dbc.
   * - F9
     - A sign-driven integral path has amplitude-dependent gain, giving
       3.4-10 dB of peaking, and the Rp Cp pole spread took the bandwidth to
       4.1 MHz.
     - serious
     - Gain shifting down to 1/4096 LSB a cycle; Kvco 110-230 MHz/V.
     - Logic smoke bench (gain shifting); bandwidth and peaking need the
       model: pending rows ``pll:spec:bandwidth_low`` and ``peaking``.
   * - F10
     - The delta-T range at ff was 251 ps against a 250 ps period.
     - minor
     - With F3 the walk needs half a period: at least 250 ps at tt.
     - dtline bench prints range at tt, ss and ff.

2. Cases of the second review
=============================

A second reading of the plan raised five cases. Each was worked against the
design as built, and every one held. The table gives the state of each.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Cover
   * - S1
     - A band hop in TRACK moves the ring by up to 4 % at once while the
       compensating DAC step passes the 1-3 MHz output pole. Injection holds
       only about 0.8 %, so the ring slips 10-25 periods, and the count stays
       inside +-4.
     - serious
     - No band hop in TRACK. The drift that the hop was for must then fit in
       the DAC span, which is still open.
     - Pending row ``track_drift``.
   * - S2
     - The spur was taken with the DAC at the injection-off preset, while the
       FTL settles where the samplers balance, 4 LSB or more away for a 3 ps
       sampler offset, about 280 cycles later.
     - serious
     - Start the spur and lock windows from the code at which the samplers'
       XOR balances with injection on.
     - Still open. The case stands as the pending row
       ``spur_settled_point``.
   * - S3
     - CAL_DT counted its 512 cycles from entry, so a walk that starts 60 ps
       from the crossing was averaged 28 ps short of it.
     - serious
     - The 512-cycle count starts at the first reversal of the walk; the
       4096-cycle limit still counts from entry.
     - Logic smoke bench, case with the crossing 60 ps away.
   * - S4
     - After CAL_FAIL the integral path was held, so the pump alone (under
       0.6 % of range) had to follow drift.
     - serious
     - A CAL_FAIL state: injection off, pump on, integral path on the PFD's
       early flop at the lowest ACQUIRE gain.
     - Logic smoke bench, case with the crossing out of range.
   * - S5
     - With the DAC held the pump is proportional only, so a residual of one
       LSB needs about 10 ps of static phase, which the six-cycle run did not
       show.
     - serious
     - The loop run starts at the settled phase of the measured residual
       (fb leads by residual / Kvco x Tref / (Icp Rp)), and the delta-T code
       is placed on that phase.
     - Loop run at tt prints the residual, the offset and drift per cycle.
       The model's calibration part: pending row ``model``.

3. Review of the first landing
==============================

The first landing was reviewed with four runs of its own: a clean-clone CI,
the ring's supply at 4.7 GHz, the DAC at its major carries over 20 mismatch
seeds, and the loop at tt with the step reversed. Its findings and a second
reading of the revised plan (V1 to V5) are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R1
     - The binary DAC's sources ran at about 10 nA a fin in weak inversion,
       and the step at code 511 to 512 ranged from -612 to +593 LSB over 20
       seeds.
     - serious
     - Five thermometer and five binary bits whose fine bits divide the
       next unit's current, so every step rests on one unit.
     - The DAC bench (bench/dac.py) sweeps every code over 20 fixed seeds of
       the kit's vt_sigma at every corner, and the project's own rows
       ``dac_step_max`` (at most 4 LSB) and ``dac_step_min`` (at least 0)
       hold it. The landed binary DAC gives 576 and -616 LSB at tt and 462
       and -497 LSB at ss (signoff sim, by hand), and the bench stops at ff
       on a seed without an operating point at code 0. The segmented DAC is
       not in the product yet (pending rows ``dac_segmented``,
       ``pll:spec:dac_step_max`` and ``pll:spec:dac_step_min``).
   * - R2
     - The ring drew 35 uW, so its share of the random jitter was far over
       its 1.5 ps budget.
     - serious
     - Jitter budget from the ring's impulse sensitivity and device noise,
       then the ring scaled in fins and its band bias made quieter.
     - The ring is scaled about twenty times in fins (about 0.56 mW at
       4.8 GHz), and its band legs mirror a diode of 16 leg units through
       96-fin select switches. The model bench prints ``rj_ps`` and each
       source's share: 1.25 ps at tt in the CI run, of which the ring gives
       1.11 ps (0.716 ps band bias, 0.851 ps devices). The phase noise by
       source is plotted.
   * - R3
     - The loop bench placed delta-T from a typed-in sampler aperture and
       injection share.
     - serious
     - The model's CAL_DT on parameters fitted in the same run gives the
       delta-T code, and the model's FTL gives the DAC offset.
     - Loop bench at every corner; ``model_agreement``.
   * - R4
     - With three corners side by side the loop bench passed its
       60-minute limit.
     - serious
     - 2 ps time step, presets from the fitted ring table polished by two
       ring runs, a shorter free run, the delta-T table from each bit, one
       period a band, and the operating points of the loop deck and the
       injection run straight by source stepping with a 100 pA current
       tolerance; CI at most 180 CPU-minutes.
     - ``make step-check`` compares 2 ps with 1 ps (see V3). The loop bench
       prints ``loop_cpu_min``: 22.0, 20.5 and 26.1 at tt, ss and ff in
       the CI run on a clean clone on two cores, which took 143.0
       CPU-minutes and 82.0 minutes of wall time (README, section 5). The
       ff bench ran beside the model benches and is over its 25; pending
       row ``loop_budget``.
   * - R5
     - The loop bench set the FTL polarity from the ring each run, so a
       polarity error could never show.
     - minor
     - The polarity is a constant of the logic (0), which the loop bench
       checks against the transistor ring and the model against the fit.
     - Loop bench and model at every corner.
   * - R6
     - At ss the delta-T search stopped one coarse step short and the ring
       drifted 2.7 ps a cycle.
     - serious
     - Delta-T from the model's calibration.
     - Rows ``lock`` and ``injection_timing`` at ss and ff. In the CI run
       lock was 0.238, 1.51 and 1.75 ps and the injection error 4.21,
       8.94 and 2.85 ps at tt, ss and ff.
   * - R7
     - Most analog devices are longer than the models' 21 nm, so the gains
       rest on the models' extrapolation.
     - minor
     - Stated in the README.
     - README, section 3.
   * - R8
     - Kvco on vp was 88 MHz/V at ss and 259 at ff against 110-230.
     - serious
     - One slvt fin at 200 nm as the vp load of each node, whose gain
       follows the corners less than the weak-inversion rvt load did.
     - Model bench at every corner and both reference ends in the CI run:
       Kvco on vp at 300 MHz 167, 141 and 204 MHz/V, bandwidth
       1.91-1.96, 1.55-1.65 and 2.45-2.51 MHz at tt, ss and ff.
   * - R9
     - The pulser's width codes span 63-118 ps at ss and 26-44 ps at ff.
     - serious
     - Open: a width that tracks the ring's period, or a wider trim chosen
       by calibration.
     - Pending row ``pulse_width_corners``.
   * - V1
     - The model calibrated with the DAC 0-1 LSB from its null while the
       transistor run started at the S2 code, so the two static phases
       differed by up to 13.5 ps.
     - serious
     - The transistor run copies the model's calibration state: the DAC at
       the transistor null plus the model's held offset, including its
       fraction, and the TRACK code loaded on the edge that enables
       injection. The delta-sigma on the DAC's LSB leaves the held offset
       near zero.
     - Loop bench prints the held residual and the fb lead.
   * - V2
     - No source matches better than about 10 % at this headroom, so a
       5+5 DAC's carry is negative 39 % of the time.
     - serious
     - Each step rests on one unit.
     - DAC bench over 20 seeds at every corner (see R1); pending row
       ``dac_segmented``.
   * - V3
     - A 1 ps comparison run inside CI used up the loop bench's budget.
     - serious
     - The comparison is ``make step-check``, outside CI.
     - ``make step-check`` at tt (run/step-2p-tt and run/step-1p-tt, the
       1 ps run on the 2 ps run's fit and calibration): lock 0.70 against
       0.57 ps, injection error 4.47 against 5.29 ps, spur -45.9 against
       -47.0 dBc, power 0.774 mW in both, step agreement 17.6 against
       13.9 % (a model still without the injection curve), 24.9 against
       41.3 CPU-seconds a reference cycle.
   * - V4
     - Scaling the ring adds vp gate capacitance that pulls the Rp-Cp pole
       under 4 fc.
     - minor
     - Cp counts the added gate capacitance.
     - Model bench prints ``pole_mhz`` and ``fc_mhz``.
   * - V5
     - The TRACK row still held the band hop that S1 removed.
     - minor
     - No band hop. Drift is carried by the DAC span.
     - Pending row ``track_drift``.

4. Review of the second landing
===============================

The second landing (model, fit, jitter budget, logic bench and scaled ring)
was reviewed with a clean-clone CI and runs of its own, and the revised plan
was read once more (P1 to P5). The table below gives each finding with its
fix and cover. Figures of the cover are those of the CI run that the README
names, unless a run folder is given.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Cover
   * - L1
     - The swapped-port test of the filter fit passed or failed on LAPACK's
       rounding of a pure conductance.
     - serious
     - The fit rejects a shunt that is not capacitive (real part over 1 % of
       the imaginary) and a series element that is not resistive.
     - ``tests/test_fit_measure.py``; the CI run on a clean clone.
   * - L2
     - The fit took 434-446 CPU-seconds a corner on a slower machine, so CI
       passed 120 minutes on two cores.
     - serious
     - Five bands measured and the rest from a cubic, the loop bench's fit
       at its own reference end, a 2 ps ring bench of four periods a band,
       12 injection-off and 20 injected cycles in the loop deck. The ring
       bench and the jitter budget's ring runs take the static DAC and bias
       block as the R and C of their outputs, the logic bench's model loop
       is written for Icarus, the sampler searches are narrowed, and a
       stalled loop deck is repeated at 1 ps once, not at 1.9 ps first.
     - CI timed on a clean clone (README, section 5); pending row
       ``ci_budget`` while it is over.
   * - L3
     - 127 devices are longer than the kit's only gate length.
     - serious
     - Every gate 20 nm. The new DAC and the bias block's new devices are
       20 nm; the other blocks are not yet.
     - Pending row ``corners``.
   * - L4
     - The binary DAC's carry at 511 to 512 spans -616 to +576 LSB, and the
       delta-sigma toggles across it through an adder after the flops.
     - serious
     - 32 steered units on a 32-tap load, unit k on tap j for code 32k + j,
       and every select line from a flop in the logic.
     - DAC bench over 20 seeds (rows ``dac_step_max``, ``dac_step_min``);
       the synthesis check that every DAC line leaves a flop.
   * - L5
     - Relock rested on a typed-in wake error of 0.1 %, and wakes on the
       other crossing were counted as relocked.
     - serious
     - Standby limits in the datasheet (2 C, 3.5 mV), the wake error from
       transistor ring runs at those limits in the model bench, inverted
       wakes counted apart, the wake gain stepped down in stages, and a
       4 LSB integral step against each slip that the samplers show while
       the wake gain runs.
     - Model bench ``relock_ns``, ``inverted_wakes``; logic bench wake
       cases.
   * - L6
     - Peaking depended on the stimulus, and the loop's noise was white
       timing noise.
     - serious
     - The free-running ring's phase walk sized from the jitter budget,
       stimuli down to the in-loop error, each tone read against a
       reference segment with the same walk, ``bw_linear_mhz`` beside.
     - Model bench ``peaking_db``, ``bw_min_mhz``, ``bw_max_mhz``.
   * - L7
     - vmid was both the bias amplifier's reference and Rp's return, so vp
       moved vi by 14 LSB for 0.1 V.
     - serious
     - The bias amplifier takes its own reference divider.
     - ``make block-bias``: vi moves under 0.001 mV for vp +-0.1 V at tt,
       ss and ff.
   * - L8
     - The injection, the width code and the jitter budget were measured at
       300 MHz alone.
     - serious
     - The fit measures the injection and picks the width code at each
       reference end; the jitter budget runs at both, and ``rj_ps`` is the
       worse.
     - Model bench ``rj_ps_250``, ``rj_ps_300``; pending row
       ``injection_share_corners``.
   * - L9
     - A wake on a count-window boundary fell back to BAND, ``locked``
       followed the state, and skip_cal was accepted everywhere.
     - serious
     - The window that closes on a state entry is not judged, ``locked``
       returns after the wake check and one window, and a calibrated flag.
     - Logic bench cases: window-boundary wake, locked across a wake,
       skip_cal allowed and refused.
   * - L10
     - The buffer bench fed the buffer an ideal pulse.
     - serious
     - The buffer bench drives it from the loaded ring.
     - Pending rows ``duty_low``, ``duty_high``.
   * - L11
     - The ring runs from the raw supply at 3.5 GHz/V.
     - serious
     - Open.
     - Pending row ``track_drift``.
   * - L12
     - Nothing closes the loop on transistors at 4.0 GHz.
     - serious
     - Open.
     - Pending row ``corners``.
   * - L13
     - The samplers' offset is 3.14 ps at 3 sigma, and the pulser bench
       typed in their aperture.
     - serious
     - Open.
     - Pending row ``sampling_instant``.
   * - L14
     - The jitter document and plot were not from a CI run.
     - minor
     - ``scripts/jitter_table.py`` and ``scripts/phase_noise_plot.py``
       generate them from a run's jitter.json.
     - ``doc/jitter_budget.rst``.
   * - L15
     - CAL_DT was checked against its own noiseless run only, and the lock
       window's edges, a rail and a failed synthesis went unchecked.
     - minor
     - CAL_DT against the model's mean crossing over 5 seeds at both ends,
       cases at 0.3 % and 0.5 % and at a rail, ``.DELETE_ON_ERROR``.
     - Logic bench; its misses are listed in
       ``tests/cases/misses_logic.json``.
   * - L16
     - The transistor ring drifted from the model's pulse in the six
       injection-off cycles, and held for 30 it reached 19 ps.
     - serious
     - The free run that places the null is taken in the calibration
       setting and read from 3.5 ns on, its slope comes from the fitted
       curve at the code, and the injection error is the error after 12
       cycles plus the part still to come; the bench withholds the figure
       when that part exceeds 1 ps.
     - Loop bench ``inj_error_ps``, ``inj_projection_ps``.
   * - P1
     - A divided or thermometer DAC kept neither headroom nor the timing
       budget.
     - serious
     - The steered DAC of L4.
     - As L4.
   * - P2
     - A replica-timed pulse with a gate-timed sampling clock misplaces the
       decision.
     - serious
     - Open, with R9.
     - Pending rows ``pulse_width_corners``, ``sampling_instant``.
   * - P3
     - Settling the injection-off window takes 122 cycles, and the null was
       bisected with the samplers parked.
     - serious
     - The 12-cycle window with its projection, and the free run in the
       calibration setting, as L16.
     - As L16.
   * - P4
     - The wake boost gave 1.1-1.9 us at a 0.35 % wake error.
     - serious
     - Wake gain of 1/2, 1/8 and 1/32 LSB a cycle before the TRACK gain of
       1/64; three stages left the slow extreme at 1.27 us.
     - Model bench ``relock_ns``; logic bench wake cases (260-684 ns over
       the parameter sets, run/logic-bench4 of the logic branch).
   * - P5
     - One device per 20 nm of gate doubles the loop deck.
     - serious
     - Open, with L3.
     - Pending row ``corners``.

5. Review of the third landing
==============================

The third landing was reviewed with a clean-clone CI, the tt and ss loops
held for 30 injection-off cycles, and short decks that timed the loop's
cost against its solver options (T1 to T14). The table below gives each
finding with its fix and cover. Rows whose part is not built yet name
their pending row.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Cover
   * - T1
     - CI took 187-226 CPU-minutes and 119 minutes on two cores, against
       120 CPU-minutes and 80 minutes. The loop decks took 148 of them,
       with a stalled ff try thrown away before a repeat at 1 ps, and the
       pump-filter fault reran the model bench at every corner.
     - serious
     - No repeat after a stall. Each corner runs from its start at the
       step that runs through (2 ps at tt and ss, 1 ps at ff), because
       4 ps stalled at tt and ff (Design failures, section 3). The
       sampler's inner nodes are reset. One free run a corner, with the
       fit's operating run in the band that the model picks. The fault
       names a project row that holds peaking at tt alone.
     - Pending row ``ci_budget`` with the CI run's figures.
   * - T2
     - The step response was compared over 20 cycles, each response about
       its own last cycles.
     - serious
     - 40 injected cycles; both responses about the transistors' settled
       phase. Lock, spur and power come from the last cycles of the same
       run.
     - Row ``model_agreement`` at every corner.
   * - T3
     - Half the wakes settle on the other crossing and stay there.
     - serious
     - Open.
     - Pending row ``wake_crossing``.
   * - T4
     - The CAL_DT walk's carry leaves the mean of positions a fine step
       late.
     - serious
     - Open.
     - Pending row ``cal_dt_walk``.
   * - T5
     - The slip detector does not run in TRACK.
     - serious
     - Open.
     - Pending row ``track_slip``.
   * - T6
     - The DAC's units lose headroom at the top codes, so the smallest step
       goes negative.
     - serious
     - Open.
     - Pending row ``pll:spec:dac_step_min``.
   * - T7
     - Every load bias of the ring follows the raw supply.
     - serious
     - Open.
     - Pending row ``supply_pushing``.
   * - T8
     - The injection-off projection used one first-order time constant
       from the last 4 cycles.
     - minor
     - The whole 12-cycle window is fitted with the slowest of the loop's
       two modes (the pump's proportional gain with its Rp Cp pole) and the
       DAC's output pole; with all three the near-equal ratios left the fit
       undetermined. The DAC starts from its own operating point at the
       deck's code. ``make offwindow`` holds the presets for 60 cycles.
     - One 60-cycle run at ss of an earlier revision (Design failures,
       section 3); tt and ff not run. Pending row
       ``pll:spec:injection_timing``.
   * - T9
     - The bias block's start-up was not run again after its stacks, and
       its bench alters sources that the deck no longer has.
     - minor
     - Open.
     - Pending row ``bias_bench``.
   * - T10
     - The logic bench runs hand-made sets with a typed wake error.
     - minor
     - Open.
     - Pending row ``logic_bench_sets``.
   * - T11
     - The reset test samples the outputs twice.
     - minor
     - Open.
     - Pending row ``reset_test_span``.
   * - T12
     - Documents lag the design.
     - minor
     - Open.
     - Pending row ``documents``.
   * - T13
     - fb, early, sign1, sign2 and the logic clock carry no gate load in
       the deck, and a 1 GOhm shunt sits on every node.
     - minor
     - A kit flip-flop (DFFHQNx1) on each of fb, early, sign1 and sign2,
       clocked by the logic clock, in the free run and the deck.
       ``make shunt-check`` runs the tt deck with the shunt at 1e12 (the
       free run's operating point found no solution at 1e12).
     - Loop bench. The shunt check was not run to its end (pending row
       ``shunt_check``).
   * - T14
     - The pump's up/down mismatch is 4.17 % at ss and its dump nodes sit a
       Vgs from the rails.
     - minor
     - Open.
     - Pending row ``pump_dump``.

6. Statements corrected
=======================

.. list-table::
   :header-rows: 1
   :widths: 5 60 35

   * - ID
     - What the documents left unsaid
     - Now
   * - D1
     - Buffer duty came from an ideal drive, the spur from before the
       integral path settles, the delta-T carry held only at the corners;
       the ring's top bands stop at the passives crossing.
     - Stated in words.
