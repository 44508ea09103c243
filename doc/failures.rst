.. ===========================================================================
.. failures.rst  design failures met, with cause and fix
.. ===========================================================================

===============
Design failures
===============

Each entry is a failure met while building the design, with its cause and the
fix that was taken. Entries whose fix is still open say so.

1. Blocks
=========

1.1 refbuf and outbuf
---------------------

False operating point next to kit cells
   With a second supply beside the kit cells, the default sparse solver gave
   NaN or a supply current of -7e6 A at the operating point. The benches use
   KLU.

Output stage imbalance
   Equal 12/12-fin output devices gave 48 % duty and 4 ps of skew. The output
   pMOS is 25 fins against 20 for the nMOS, which centres the duty at 49.9 %
   with the block bench's ideal pulse drive of p2 and n2.

Cross-coupled pair strength
   A 12-16 fin pair rejected input edge asymmetry better but widened the
   spread over mismatch seeds to 47.2-54.1 %, and a 2-fin pair left the duty
   off centre. Six fins was the best trade found.

Sensitivity to ring edge asymmetry (open)
   Duty moves about 0.12 % for each picosecond of difference between the p2/n2
   rise and fall times. With 54 ps rise against 41 ps fall at ss, the seeds
   spanned 49.3-54.0 %. The ring's edges at ss must stay within about 5 ps of
   each other, or the buffer needs a duty corrector. The ring's own p2 and
   n2, with all their real loads, sit above half the supply for well under
   half of each period, and the buffer passes most of that on (pending rows
   duty_low and duty_high).

1.2 dtline and pulser
---------------------

Kit source cells fail their operating point
   BUFx2_ASAP7_75t_R gave NaN at the operating point when it drove the delay
   line. The cause is the extracted sub-ohm source and drain resistors of the
   kit netlist. The OSDI copy made by scripts/kitcells.py raises them to
   1 ohm, which is negligible against a FinFET's on-resistance.

Fine steps shrank along the code
   The steps fell from 1.44 to 1.08 ps across the code because the driver was
   still turning on at the crossing. A weak one-fin driver with a fixed 6 fF
   load holds them within 4 %.

Last coarse section short
   The 7 to 8 step came out at 11 ps, because the last section had a weaker
   mux and end effects. Each section now has its own chain length (38-42 nm).

Combined code not monotonic
   With the fine range above 1.25 coarse steps, the delay must step back at
   every coarse boundary (-4.6 ps at tt). The calibration walk carries into
   the coarse code with FINE_PER_COARSE = 11 (12 since the fine step was cut
   to 126 nm gates), so it tolerates the overlap.

samp did not track the pulse width
   pMOS gate loads and nMOS-switched capacitors load rising and falling nodes
   unequally, so samp moved by a fifth to two thirds of half the width change.
   Every width load now sits on a rising node, with a half-load copy in the
   samp path.

Sampling instant against the pulse centre (open)
   On the pulser's own bench samp sits 2.7-3.6 ps after the pulse centre at
   every corner, against +-1 ps. With the real loads in the loop's reference
   path at tt it measures 0.8 ps. A gate-size trim of the samp path is still
   to be done and checked at ss and ff.

dtline bench at ff (open)
   The bench's operating point fails at ff on node ref, so the range and fine
   step at ff are not measured yet.

Sampling instant with the real switch
   With the stopped ring's switch as the bench load in place of a 4-fin
   stand-in, samp sat 1.6-2.0 ps after the pulse centre at tt and ss. Clag
   was trimmed from 2.05 to 1.76 fF.

1.3 pfd and cp
--------------

Enable devices at the foot
   With the cp_en devices at the sources of the mirror stacks, their 3 mV drop
   cut Icp by about 8 %. They now sit above the cascodes.

Down current collapsed at ss
   At 0.665 V and 125 C with vp at 0.45 V the pMOS side ran out of headroom
   and dn fell to 15.5 uA, a 20 % mismatch. Wider lower devices, l = 40 nm
   cascodes and wider switches bring the mismatch to 4.2 %.

Early flop missed a 20 ps lead
   Clocked by fb, the flop saw upb fall only about 10 ps before its clock. It
   is now clocked by dn, whose path matches the ref-to-upb path, so it
   decides at zero phase error.

Reset delay at ff
   At l = 60 nm the reset NOR gave 15.6 ps at ff, at the 15 ps floor. At
   l = 80 nm it gives 18.9 ps.

Complements led their signals
   With 2-fin pass gates upb and dnb led up and dn by 3.8 and 6.6 ps. One-fin
   pass gates and a 4-fin dn driver bring this to 1.2 and 2.9 ps.

PFD operating point at ff (open)
   The floating flop nodes make the operating point fail at ff. The PFD bench
   starts from zero with uic.

1.4 dac and bias
----------------

Source output conductance
   At l = 40 nm the DAC's slope varied by about 50 % over the codes and vi at
   code 1023 sat 24 mV high. The sources and diode are at l = 80 nm.

Switch leakage at 125 C
   Open pMOS switches leaked and lifted vi at code 1023 at ss. They are
   pmos_rvt at l = 40 nm, with fins in proportion so the leakage stays linear
   in the code.

Slow bias start-up
   A 1.7 uA tail slewing 200 fF took 52 ns. A 4.5 uA tail, 100 fF of gate
   capacitance and a kick device bring it to about 15 ns.

Thermometer segmentation (open)
   The DAC is binary-weighted, because a decoder for five thermometer bits does
   not fit the 40-transistor budget of the loop deck. It is monotonic at every
   major carry at tt, ss and ff without mismatch; a mismatch run is still to be
   made.

vi end points at ss (open)
   At ss the sources have about 90 mV of headroom at code 0, so vi spans
   0.578-0.183 V instead of 0.55-0.15 V.

1.5 ring
--------

Band legs fully on stalled the ring
   With the leg gates at vss, a few leg fins overpowered the input
   pull-downs. Each band bit now drives its gate line to vband, set by a
   4-fin pMOS diode with 165 kOhm, so every leg is a mirror.

Core too fast
   With 40 nm devices of 2-4 fins the ring ran at 8.5 GHz with the loads
   nearly off. The inputs and the latch are 80 nm with 1-2 fins.

Integral load too strong
   A 2-fin lvt vi device moved the frequency about 2.2 times too far. It is a
   1-fin rvt device at 200 nm.

Kvco too high
   A short vp device gave about 2 GHz/V. Degeneration turned it into a
   capacitive load and reversed the sign. A 340 nm rvt device gives
   185 MHz/V at band 16.

Injection overcorrected
   A 2-fin 20 nm lvt switch held the crossing until the pulse ended, a share
   of 1-2. A 1-fin rvt switch at 150 nm with a matching dummy gives 0.46.

Static shift of a centred pulse (open)
   A pulse centred on the p1/n1 crossing still delays the ring by about
   3.8 ps, so injection pulls towards a point about 8.5 ps before the
   crossing. For the spur this acts like a sampler offset of about 8 ps.

Top of the tuning range (open)
   The tt range is 2.70-6.50 GHz against the 2.8-7.0 GHz first-cut target.
   Going higher breaks the 4 % band step at band 0. Coverage of 4.0-4.8 GHz
   holds at ss (top 5.96 GHz) and ff (bottom 3.66 GHz) on the schematic, but
   at the kit notes' extraction factor of 0.8 the ss top would fall below
   4.8 GHz.

Scaled ring ran fast
   Scaling every ring device 16 times in fins moved band 0 from 2.85 to
   4.13 GHz and band 31 from 7.08 to 9.66 GHz at tt, because the samplers,
   taps and output buffer had been about a third of each node's load. The
   inputs are 40 fins at 120 nm, the latch 20 fins at 130 nm and the legs 12
   fins a unit, which brings the ring bench back to 2.81-6.30 GHz at tt.

Band step at band 0
   With the legs at 16 fins a unit the first band step was 5.4 % at tt. At
   12 fins a unit it is 3.4 %, with the bias diode and select switches
   scaled with the legs.

Kvco spread over corners and bands
   The 340 nm rvt vp loads at 16 fins gave 128-405 MHz/V from ss to ff and
   from 4.0 to 4.8 GHz, against 110-230 MHz/V. The device ran in weak
   inversion, which follows the corner, and its gain fell with the band. One
   slvt fin at 200 nm gives 137-205 MHz/V (tb_ring at tt, ss and ff).

Band bias noise after scaling
   With 12-fin select switches the band bias gave 1.61 ps of the ring's
   1.81 ps at tt (jitter estimate), most of it the switches' channel noise on
   the gate lines. A 1 pF capacitor on each gate line behind 1-fin switches
   raised it to 2.09 ps: the higher switch resistance raised the noise below
   the new pole, where the locked ring still integrates it. Instead the
   select switches are 96 fins and the diode is 16 leg units, four times the
   first cut's share, which gives 0.84 ps.

Injection share over corners (open)
   A 20-fin rvt switch at 150 nm corrected 0.66 of the error at tt. Sized
   for about 0.4 at tt, the rvt switch gave 0.25 at ss and 0.48 at ff and
   pulled the ring 6-9 ps off the crossing. A 3-fin slvt switch at 40 nm
   gives 0.25-0.30 at ss, 0.34-0.43 at tt and 0.36-0.51 at ff for pulses of
   0.2-0.3 of the period at 4.8 GHz, with the null within 3.5 ps of the
   crossing. The ss share stays under 0.3 and the ff share reaches 0.51 for
   the narrowest pulse, so the switch drive or the pulse width must still
   follow the corner.

1.6 sampler
-----------

Hysteresis in the hold latch
   With the StrongARM outputs on the top nMOS of each NAND, the held state
   changed their load and moved the balance point by 0.55 ps with the
   previous sign. They drive the bottom nMOS.

Single tail device
   One 8-fin tail moved the sampling instant 0.32 ps per 15 mV. Two 4-fin
   halves bring the offset down.

Ring load followed samp
   In the first closed loop at tt the ring ran 8 % slow (226.8 ps against
   208.6 ps periods) for exactly the half of each reference period in which
   samp was high. The input pair's gate capacitance rose 144 % when the tail
   turned on. Each input now has a 1-fin inverter buffer, and the load
   changes by 0.02 % with samp. The pulser was retrimmed for the new
   aperture (-3.15 ps at tt).

Offset after the buffers (open)
   The buffers' trip-point mismatch adds about 0.8 ps sigma, so the offset is
   3.14 ps at 3 sigma at tt against 3 ps, and 4.57 ps at ss.

1.7 divider
-----------

Operating point ran to NaN
   A PFD load nMOS with drain, source and body on ground gave NaN at tt, and
   the divider's dynamic nodes did so at ff. The bench sets a nodeset on
   div_en and the load nMOS drain sits on the load inverter's output.

fb floated
   The first cut took fb from the last TSPC output, which floats while its
   clock is low. The tap inverter and clock gate became one NAND, which freed
   the two devices of a static fb inverter.

2. Logic
========

ACQUIRE stalled
   The gain bounced between 1/64 and 1/128 LSB, because the first rule halved
   it only on tightly balanced blocks while DAC rounding keeps the sign
   one-sided for long stretches. A block now counts as balanced when each sign
   holds at least 32 of 256 cycles, and the gain is never doubled.

False count after reset
   The first window read 1019, because the fb-side counter leaves reset a few
   fb edges late. The first window after reset is discarded.

d_cosim output delay
   The d_cosim model delays its outputs by 1 ns unless its delay parameter is
   set. The loop deck sets it to 1 ps.

Wake on a count window boundary
   A wake whose entry into TRACK fell on the edge that closed the window
   over standby (count 1) was judged as loss of lock, so the loop went back
   to BAND and dropped its calibration. The window restart is registered and
   reaches the counter one edge after the entry, too late for that window.
   A window that closes on the edge of a state entry is no longer judged.
   The logic bench's boundary case fails without the fix (logic_tt at
   250 MHz, run/noguard) and passes with it.

Slow relock after a wake with a frequency error
   The wake boost of 1/8 LSB a cycle for 255 cycles left the phase outside
   5 ps for 2.8 us after a wake 0.35 % fast and 2.4 us after the wake back
   (logic_tt at 250 MHz, run/oldboost). The FTL now starts at 1/2 LSB a
   cycle and steps down.

Wake gain stages of 1/2, 1/8 and 1/64 LSB
   With three stages the relock at the slow extreme (logic_slow) depended
   on where the 1/8 stage left the code. Its sign changes about 40 cycles
   after the null is crossed, behind the DAC's pole, so the stage ends up to
   5 LSB past the null, about 5 ps of static phase at an injection share of
   0.30, and 1/64 LSB a cycle takes over 300 cycles to return it. The same
   wake took 1.27 us in the full edge plan (run/logic-bench2) and 0.67 us
   after a shorter history (run/tune), and stage lengths of 80/80 and
   160/95 cycles gave 1.0-2.1 us (run/tune). A 1/32 stage of 64 cycles now
   follows the 1/8 stage. Over the five parameter sets, both reference
   ends and both wake directions the relock is then 260-684 ns
   (run/stage4, run/logic-bench4), and 553-672 ns at the slow extreme
   after the shorter history.

Forced injection enable in Icarus
   Forcing the model's inj_en port from the bench made Icarus reject the
   logic's continuous drive of that variable at elaboration. The lock window
   case forces the model's own pulse gate (inject_on) instead.

Calibration to one fine step at 6 ps of crossing noise (open)
   Against the model's mean crossing, the walk's decision instant ends 1.1
   to 1.7 ps away in six of 50 seeded calibrations at 6 ps rms of crossing
   noise. Five are in the sets whose fine step is 0.87-0.96 ps (logic_ff,
   logic_fast), and one is logic_ss at 300 MHz (1.67 ps against 1.65 ps). Each
   stays in the logic bench as a listed miss (run/logic-bench4).

3. Loop bench
=============

Kit buffer on the reference path
   The timing deck of the reference path (kit buffer, refbuf, dtline, pulser)
   failed its operating point with a singular matrix at the kit buffer's
   output, for the cause given under 1.2.

Dynamic nodes in the operating point
   The PFD's flop nodes and the divider's TSPC nodes have no DC path, so the
   operating point of the preset decks failed with singular matrices. Every
   loop deck sets rshunt = 1e9 (0.7 nA a node at most, against the 10 uA
   branch currents), and the reference-path deck starts from zero with ramped
   supplies.

DAC code absent at the operating point
   In the first loop run vi started at the code-0 level, because the logic's
   outputs are not driven yet when the operating point is found, and the
   1.7 MHz output pole then dragged the ring slow for the whole run. The DAC
   and vi now start from the free-running snapshot with the preset code.

Logic outputs absent at the operating point
   The d_cosim outputs have no value when the operating point is found, so
   the DAC bits started at zero and switched to the preset code within
   200 ps. The switches' charge kicked vi by 6.5 mV (about 16 LSB), and the
   ring then drifted 1.5 ps a cycle with injection off. The code nets and the
   inverter inputs now get .ic values at the logic's reset state, and vi
   holds within 0.03 mV.

PFD operating point at ff in the loop
   The whole loop deck failed its operating point at ff on the PFD's
   floating flop nodes. The free run that gives the snapshot now drives the
   PFD with fb on both inputs, so its nodes settle in the idle state, and
   every block of that run starts the loop from the snapshot.

Slow bands failed the preset measure
   At ss the first band tried ran at 3.9 GHz, too slow for the fixed window
   of crossings that the measure asked for, and the run aborted. The
   crossings are now counted by vector arithmetic over whatever the window
   holds.

Delta-T search at ss (fixed)
   The search bisects the coarse code with the fine code at mid range, then
   the fine code. At ss the fine range (28 ps) exceeds the coarse step
   (22 ps), so the combined code steps back at coarse boundaries and the
   search ended one coarse step short, with the sampler decision 11 ps before
   the crossing. The bench's own search is gone. The delta-T code now comes
   from the model's CAL_DT, whose walk steps through the coarse boundaries as
   the logic does, and at ss the fitted decision lands 2.3 ps from the free
   run's crossing (CI run on a clean clone, loop bench at ss).

Loop at ss slides (open)
   At ss the ring drifted 2.7 ps a cycle with injection off, and with
   injection on its phase kept sliding against the pulses for the whole run
   (lock_ps 24.6 ps). With the model's delta-T code the loop at ss now locks
   (lock_ps 1.77 ps, injection error 8.26 ps), but it still drifts 2.85 ps a
   cycle with injection off, and after the 30 ps step its phase slides about
   70 ps before it settles, under an injection share of 0.18 (CI run, loop
   bench at ss). The model holds its phase there, so model_agreement reads
   304 %.

Band search at the DAC's mid code (fixed)
   The vi loads barely conduct for codes under about 500, so codes 0-512 move
   the ring by 0.02 % while 512-1023 move it by 8 % (bench/fit.py at tt). A
   band search at code 512 sits at the bottom of the band's tuning range: on
   the tt fit the model chose band 17, whose lowest code could not reach
   4.8 GHz, and ACQUIRE ran the DAC to its rail and fell back to BAND five
   times. The band search now holds the DAC at code 768, near the middle of
   the ring's frequency span, and the model reaches TRACK at both reference
   ends at tt (band 16, held code 777.2 at 300 MHz).

Loop deck stall at ff (open)
   At ff with a 2 ps step the loop deck stopped with "timestep too small" at
   32.8 ns, 0.3 ns after a reference edge (loop bench by hand on the CI run's
   ff fit, run/loop-ff-fix). At 1.9 ps it stopped at 16.1 ns, and tighter
   tolerances (abstol 1e-14, vntol 1e-7, chgtol 1e-17) slowed the run so far
   that it was stopped after 60 ps. A stalled deck was then repeated once at
   1 ps. In the CI run on a clean clone the ff deck stalled again at 2 ps and
   its repeat ran through (lock 1.80 ps), but the ff loop bench took
   47.3 CPU-minutes against its 25. With the scaled ring the ff deck ran
   through at 2 ps (loop bench by hand, run/s7/loop-ff, 20.95 CPU-minutes,
   and the CI run of commit 7dfdd3e). With the 126 nm fine loads and the
   delta-T code 10/5 it stalled again at 9.4 ns, in the fourth cycle with
   injection off, where a sampler decides as p1 and n1 cross and samp rises
   (loop bench by hand, run/l10/ff). On that deck an iteration limit of 50,
   a gmin of 1e-11 and twice the truncation tolerance stalled at the same
   point or earlier; a 1.9 ps step and a trapezoidal damping of xmu 0.49
   ran through it (run/ffstall). The damping slows the ring, as xmu 0.4 did
   in the fit, so a stalled deck was repeated at 1.9 ps and then at 1 ps.
   With delta-T code 10/4 the deck stalled at 2 ps and again at 1.9 ps, at
   32.8 ns, where samp rose during a pulse as p1 and n1 crossed
   (run/l10/ff2). In the fit's injection run, which stalls the same way,
   the samplers with samp held low ran through, and so did a current
   tolerance of 100 pA in place of 1 pA, where a looser voltage or relative
   tolerance did not (run/injff). The ring's 40-fin devices carry about
   100 uA, and 1 pA was not met on p1 as a sampler regenerated. 100 pA is a
   hundredth of the DAC's LSB current; it moved the tt deck's crossings by
   0.04 ps over 4 ns (run/acct), and the ff injection run at 2 ps gave the
   share of the 1 ps run (0.527). The loop deck and the injection run now
   use it; a deck that still stalls is repeated at 1.9 ps, then at 1 ps.

Behavioural divider at mid-rail
   The behavioural fb started exactly at mid-rail (ring phase 0), which left
   the PFD flops without an operating point. The model phase starts a
   quarter fb period away.

Calibration after a wake (fixed)
   After a standby wake the divider restarts half a reference period away
   from the reference edge, which does no harm in TRACK with the pump
   parked. A warm restart from there opens CAL_DT while the pump is still
   pulling fb in, the walk reverses while the crossing moves, and the mean
   taken from that first reversal ended 2.0 to 3.7 ps short of the code of
   a settled start (logic bench, cases logic_tt, logic_ss and logic_slow at
   250 MHz). The walk now waits 512 cycles after CAL_DT entry before it
   votes. The same cases then end on the settled code at tt and ss, and one
   fine step (2.03 ps) away in logic_slow, whose fine step is itself over
   2 ps (python3 bench/logic.py --dir run/logic-bench).

Fine step over 2 ps in the slow extreme (fixed)
   After that fix the logic_slow set still ended one fine step from the
   noiseless code in three cases (CAL_DT at 2 and 6 ps noise and after a
   wake, -2.03 ps against 2 ps, CI run of commit 7dfdd3e). That set's fine
   step is the ss fit's 1.85 ps times 1.1, so a calibration that ends one
   step away cannot pass. The fine loads' gates are now 126 nm in place of
   142 nm (dtline bench: 1.17-1.21 ps a step at tt, 1.66-1.69 ps at ss,
   against 1.86-1.90 ps before), the parameter sets' fine tables are scaled
   by 0.89, and the logic's fine carry assumes 12 fine steps to a coarse
   step in place of 11, since the line now has 13.5 at ss and 11.5 at ff
   (block fits by hand, run/l10); with 12 the carry never steps back at
   the three corners (Control logic registers, section 5, says what it
   does at fast and hot and at slow and cold). The logic bench then
   passed every check (python3 bench/logic.py by hand,
   run/logic-fine2), logic_slow ending 1.81 ps from the noiseless code.
   The cost is at ss: the model's calibration kept delta-T code 9/6, whose
   pulse now sits about 1 ps later against the crossing, so the injection
   error there grew from 7.79 ps (CI run of commit 7dfdd3e) to 8.94 ps
   (CI run of commit 1d4f818; 9.05 ps by hand, run/l10/ss) against 10. Most of it is the samplers'
   decision 5 ps after the pulse centre at ss (sampling_instant, open).

Loop bench over its 25 CPU-minutes (open)
   The CI run of commit 7dfdd3e took 25.5 CPU-minutes at tt (24.3 at ss,
   22.1 at ff), and its block fit 321-394 CPU-s against 300. Four changes
   cut it, none of which touches a transistor deck's circuit: the delta-T
   table is measured at codes 0, 1, 2, 4, 8 and 15 of each half (12 edges in
   place of 32; the coarse codes are sums of their bits, the fine codes are
   interpolated in value, within 0.11 and 0.03 ps of that run's 32-edge
   tables); a band is measured over its second period alone (within 66 ppm
   of the second and third); the DAC null is polished with two ring runs in
   place of three; and the loop deck and the fit's injection run go
   straight to source stepping for their operating points, where both gmin
   stepping tries had failed at every corner (22 CPU-s of the tt deck, the
   same waveforms to the last bit; the 100 pA current tolerance that came
   with the stall at ff cut the iterations a further 2-7 %). With the three
   corners side by side on two cores (loop benches by hand, run/l10, before
   that tolerance) the fit took 252-289 CPU-s and
   the loop bench 22.8 (tt) and 20.0 (ss) CPU-minutes. In the CI run of
   commit 1d4f818 on two cores the fit took 245-247 CPU-s and the loop bench
   22.0, 20.5 and 26.1 CPU-minutes at tt, ss and ff. The ff bench ran last,
   beside the model benches, and its deck took 26.9 CPU-s a cycle, against
   19.6 in a run by hand with the other core mostly idle and the same
   figures to the last digit (run/l10/ff3). On two cores whatever runs
   beside a bench lengthened its CPU time by about a third, so the ff bench
   is over its 25 (pending row loop_budget). The next cuts in view: the
   0.74 reference period of free ring before the first reference edge, and
   the fit's operating point at 250 MHz, which the 300 MHz loop bench's
   model reads only for the bands nearer it than the 300 MHz band.

Injection on for a cycle with the bias off (fixed)
   bias_en followed the enable register directly, so writing enable low from
   TRACK dropped the bias one cycle before the state, and inj_en, left
   TRACK. The model's assertion counted that cycle in every main run of the
   logic bench. bias_en is now registered and falls on the edge that enters
   STANDBY.

Null placed inside the band-leg bias transient (fixed)
   The two polish runs read the ring over 1-3.2 ns of a run started from
   its operating point, while the band-leg bias was still recovering from
   the start, and placed the null about 1.4 MHz from where the loop deck's
   ring ran (L16 of the design review). The null now comes from one free
   run in the calibration setting (samplers and pulser clocked, injection
   gated, pump parked), read over whole reference periods from 3.5 ns on,
   and repeated at the code found when that lies more than a code away.

Slope of a coarse code table (fixed)
   The free run's frequency was turned into a null with the slope of the
   fit's table between codes 768 and 1023, 1.04 MHz a code, where the
   convex curve's slope at the null was about 0.7. The null then sat 0.4
   codes (0.3 MHz) off, and the loop deck at tt drifted 0.2 ps a cycle
   with injection off, heading for a settled error 7 ps from the start
   (run/loop16-2p). The slope now comes from the fitted curve of frequency
   against vi at the code itself, and the table holds codes 0, 512, 640,
   768, 896 and 1023.

A 4 ps time step (rejected)
   At 4 ps the ring ran 0.1 % slower than at 2 ps in the fit's operating
   run (run/step4), and the loop deck at tt stalled where a sampler
   decides, so the step stays at 2 ps.

A 4 ps time step, second try (rejected)
   At 4 ps the tt free run at code 708 stalled at 4.01 ns even with the
   deck's 100 pA current tolerance (run/st4-T708), and ran through with the
   samplers or the reference path taken out (run/st4-T6, run/st4-T8): it
   stalls as a sampler decides on a crossing. Reset devices on the
   StrongARM's inner nodes let that run through (run/st4-S1), but the tt loop
   deck stalled at 6.19 ns at 4 ps (run/lp4-stall) and at 29.7 ns at 3 ps
   (run/lp3-tt). The ff free run at 4 ps stalled within 0.7 ns in every
   variant tried: Gear's method, trapezoidal damping, tighter or looser
   tolerances, gmin 1e-9, 200 iterations a point, another solver, 25 C
   (run/st4-G to run/st4-Y2). Taking blocks out, the unloaded output of the
   serializer's input gate stalled it on its own (run/st4-D1, run/st4-E1),
   and with 5 fF there and the inner reset it stalled in the divider's first
   TSPC stage as the ring clock fell (run/st4-SF3). At ss the loop deck ran
   at 4 ps in 24.6 CPU-s a cycle against 43.5 at 2 ps in the CI run of
   d55d669, but on that run's fit at 2 ps its step agreement read 16.9 %
   against 3.65 % (run/loop4p-ss). The step stays at 2 ps. The inner reset is
   not kept, because with it the ff deck at 2 ps stalled at 6.1 ns, against
   49.5 ns without it on the same presets (run/lp2ff-samp, run/loop2p-ff). A
   repeat after a stall now finds its presets again as well, since a free run
   can stall too.

A 4 ps time step, third try (taken at ss)
   The tt free run at code 693 stalled at 4.014 ns ("timestep too small",
   the step cut to 5e-24 s) as samp rose while p1 and n1 closed on their
   crossing. The node that ngspice names changes with the deck's node order
   (ref, then a static delta-T inverter output once the PFD took fb on both
   inputs), so it does not point at the cause. Reset devices on the
   StrongARM's inner nodes ran that deck through to 4.6 ns, and the sampler
   now has them (xinp and xinn otherwise sat a threshold below vdd, held
   only by the latch nMOS in weak inversion). The whole tt deck with them
   still stalled at 6.187 ns ("cause unrecorded"). It ran through with the
   serializer gate's output loaded by 2 fF and stalled at the same point
   with the bridges that read the samplers tied off, so the serializer
   gate, 24 fins on 0.15 fF, was the deck's stiffest node. That gate now
   drives the clock pins of four serializer flops (0.475 fF each in the
   kit's typical Liberty).

   The tt free run of the next fit stalled at 0.685 ns, again as samp rose.
   Taking the logic input flops out, the kit cells reduced to capacitance
   only (merged resistors), a reltol of 1e-4, 50 iterations a point, the
   default current tolerance, a shunt of 1e12 and a gmin of 1e-15 all
   stalled at the same point. A truncation tolerance of 1 (trtol=1) and a
   charge tolerance of 1e-18 ran through, the first in 105 CPU-s over the
   whole 9.6 ns against 170 CPU-s at 2 ps. With trtol=1 and the sampler's
   tail load below, the free run of the next tt loop run stalled at
   7.35 ns, at its third sampling edge (run/final4-tt), so tt keeps 2 ps.

   At ff the deck at 2 ps stalled at 1.10 ns as samp rose on the first
   reference edge, also with trtol=1 and at 2 ps with a larger load on the
   samplers' input buffers, and ran through at 1 ps (117 CPU-s a reference
   cycle, too slow for CI). As samp rose it kicked the sampler's tail net
   70 mV above vdd. With 0.5 fF on the tail net, or on the latch's four
   nodes, the deck ran through, and with 0.4 fF on the tail it ran to
   3.5 ns. The tail net joins 16 fin terminals, about a third of the kit's
   extracted INVx8 output net (0.75 fF for 48), so it now carries 0.25 fF
   of diffusion besides the wire load. ff runs at 2 ps.

   At ff a 4 ps free run found no solution within 17-593 ps whatever was
   taken out (serializer gates, samplers, divider, PFD, delta-T line and
   pulser, kit reference buffers, output buffer; each only moved the
   stall), with the kit cells reduced to capacitance only, with Gear's
   method, with abstol 1e-12, with vntol 1e-4, with trtol=1, with the
   sampler's tail load and without ngspice's HSPICE behaviour, and the
   default sparse solver found no start at all. The same ff free run ran
   3 ns at 2, 2.5 and 3 ps in 51, 47 and 45 CPU-s, so a larger step saves
   little there. ss ran its whole deck at 4 ps, before the logic input
   flops and the serializer flops' load, in 25.6 CPU-s a reference cycle
   (run/l4-ss of a copy of the tree), and runs at 4 ps. The block fit keeps 2 ps. At 4 ps, before the sampler's
   tail load, its tt injection run stalled at 4 and 3.8 ps, with Gear's
   method and with the tighter tolerances, and ran at 2 ps, and its ss
   sampler run stalled twice before it ran (run/fit4-tt, run/fit4-ss). Its
   tt reference-path run stalled at 0.518 ns with trtol=1 and ran through
   with the tail load. Each corner of the loop bench now runs from its
   start at its own step, with no repeat after a stall.

Injection-off window with its loop's modes (open)
   The window's settled value was fitted with the pump loop's two modes
   (its proportional gain with the Rp Cp pole) and the DAC's output pole.
   At ss the slow loop mode and the DAC's mode came out at 0.9633 and
   0.9630 a cycle, the fit could not tell them apart and put the settled
   error 14.6 ps from a window that had moved 0.3 ps, where the same
   presets held for 60 cycles stayed within -1.3 to -3.0 ps and ended at
   -2.55 ps (run/offwindow-ss, deck of commit 9e55994). The window is now
   fitted with the slowest mode alone, which projected -3.35 ps there. In
   that run the DAC started from the free run's state some codes from the
   deck's, and its output pole dragged the window by about 1.4 ps over 30
   cycles, so the DAC now starts from its own operating point at the
   deck's code. The windows of the CI run of commit 37d30fe still drift
   0.05-0.13 ps a cycle after 12 cycles at every corner, and the part
   still to come (1.6-2.3 ps) exceeds the bench's 1 ps bound, so the
   timing figure is withheld (pending row). The drift's source is not
   found yet.

Two-run form (not taken)
   The ring, divider and tap copy are 110 of the deck's 640 devices, so a
   settling run with them behavioural keeps about four fifths of the cost
   of a cycle, and it still needs the 12 injection-off and 20 injected
   cycles. With the ten transistor cycles beside it, the two runs would
   cost more than the one run at 2 ps. The closed loop stays one run on
   transistors.

More than 32 outputs of d_cosim (fixed)
   With the steered DAC's 128 select lines on the logic's output vector,
   ngspice stalled at time zero with no message. It ran with 32 output bits
   and stalled with 33. The logic's wrapper now hands out the DAC code, the
   enables and a window of 18 select lines (the top and fine lines of two
   units and 14 taps) chosen from the codes that the run plans to visit;
   the others are DC levels, and the bench stops when the logic's code
   leaves that span.

Injection-off loop still moving after 12 cycles (fixed)
   With the steered DAC and the null from the free run, the tt loop deck's
   injection-off errors rose from +1.50 to +2.18 ps over two cycles and then
   fell to +1.41 ps, 0.12 ps a cycle at the end (run/lt2). With the pump's
   time constant of 28.9 cycles that leaves -3.4 ps still to come and a
   settled error of -2.0 ps, so the bench withholds inj_error_ps. The drift
   is about 0.17 MHz of residual frequency, a quarter of a DAC code, beyond
   what one free run resolves. In the CI run of d55d669 only the tt deck
   held its window one code above the free run's whole code (700 against
   699), and its snapshot left the DAC's inner nodes at 699. A third free
   run on the held code (700) left the drift at -0.085 ps a cycle against
   -0.094, with -2.40 ps still to come (run/loop3pre-tt, on that run's tt
   fit and calibration), so that is not the cause, and the third run is not
   kept. The free run parked the pump, while the window runs it on the
   PFD's reset pulses. With the pump enabled in the free run as well (the
   PFD still compares fb with itself), the null moved 0.11 codes down, and
   on the tt fit and calibration of the CI run of 0776939 the window's
   drift fell to -0.018 ps a cycle, with -0.49 ps still to come, giving
   1.13 ps (lock 0.45 ps, spur -53.0 dBc, step agreement 3.0 %,
   run/loopcp-tt). The free run now runs the pump.

Deck at 1 ps on presets found at 2 ps (open)
   At ff the loop deck stalled at 2 ps and at 1.9 ps where a sampler
   decides, and ran at 1 ps, while the free run that placed its null and
   static phase ran at 2 ps. The trapezoidal rule's frequency error falls
   with the square of the step (the fit's ring read 0.1 % slow at 4 ps
   against 2 ps), so the ring at 1 ps ran about 1 MHz faster than its
   presets assumed. With injection off it drifted 0.71 ps a cycle; with
   injection on, at a TRACK code 3.7 codes above the held one, its phase
   slid from -14 to -78 ps over 20 cycles: lock 39.6 ps, step agreement
   295 % (CI run of commit 2f2014b, build/signoff/pll/spec/loop/ff). The
   deck took 99 CPU-s a cycle and the bench 64.7 CPU-minutes. The fix in
   view is to find the presets again at the step that the deck is repeated
   at.

Trapezoidal stall at ff (fixed by a repeat with Gear's method)
   The ff injection run stalled at 3.22 ns with the trapezoidal rule at
   2 ps ("timestep too small", trouble with p1, the step cut to 2.5e-24 s),
   and again with a larger shunt, a tighter vntol, a tighter charge
   tolerance and a tighter reltol. Gear's method at 2 ps and the
   trapezoidal rule with xmu = 0.45 ran through, and xmu = 0.48 stalled at
   0.2 ns (run/ffstall2). The methods move the ring's frequency at 2 ps by
   about 0.2 % (4.6120 GHz with Gear, 4.6313 GHz with xmu = 0.45, 4.6215 GHz
   with the trapezoidal rule at 1 ps), so a repeat can't keep presets
   found with another method. The fit now tries Gear's method before its
   other repeats. In the ff loop deck Gear's method stalled as well, about
   eight cycles in, so a loop deck that stalls is repeated at 1 ps after
   new free runs at 1 ps. With presets found at its own step the ff deck
   gave lock 1.11 ps and a step agreement of 1.15 % (spur -42.2 dBc), and
   the bench took 67.6 CPU-minutes with both stalled tries
   (run/loopff-gear2).

Free run's operating point at ff (fixed)
   With the fit's injection table from Gear's method the ff calibration
   moved the delay code, and the free run's operating point failed with gmin
   stepping, source stepping and the transient start ("trouble with node
   ref"), with the loop deck's options, with other .ic sets and at codes
   776-779 (run/prerunop, run/loopff-gear2). The ring's band-leg bias line
   and its gates then start free. Setting them as well, from an operating
   point of the ring alone, let source stepping converge within 30 CPU-s,
   and the free run now does that.

4. Jitter budget
================

Ring share over its budget (fixed)
   The estimate at tt (bench/jitter.py by hand, run/jitter-tt, band 17 at
   4.89 GHz, DAC code 512) puts the ring's share of the random jitter at
   7.4 ps rms against 1.5 ps, and the total at 7.4 ps against the
   specification's 3.5 ps. The ring devices alone give 3.5 ps. The ring draws
   36 uW, and its noise power falls as 1/N when every device and node load is
   scaled N times in fins at the same frequency, so the devices alone need N
   of about 5.5 and the ring with its band bias as it is about 24 (0.87 mW).
   At ss the estimate is 23 ps (run/jitter-ss). The ring is now scaled about
   twenty times (section 1.5), and the model bench by hand gives 1.24 ps in
   all at tt, 1.16 ps of it from the ring (run/s7/model-tt), 2.15 ps at ss
   and 0.84 ps at ff.

Injection share outside 0.3-0.5 at ss and ff (open)
   Three pulses of a quarter period from a kit buffer after the kicks give a
   share of 0.445 at tt, 0.136 at ss and 0.691 at ff (run/jitter-CORNER),
   against 0.3-0.5. The injection corner at ss falls to 6 MHz, which passes
   three times the tt ring jitter. At ss a pulse 32 ps after the crossing
   moved the ring by less than 0.1 ps, so the pull range is also narrow
   there, which fits the sliding loop at ss. The switch's strength must track
   the corners, for example by sizing it from the ring's own bias.

Band bias noise reaches every leg (fixed)
   The band legs mirror vband through one 1-fin select switch a bit, so every
   leg of all four nodes sees the same gate-line noise, and it moves the
   frequency as the band code does. At band 17 it gives 6.5 ps of the 7.4 ps.
   Of its noise at 100 kHz, 56 % is the select switch's channel noise, 37 %
   the 4-fin bias diode and 6 % the 165 kOhm resistor, and Cbias (200 fF)
   leaves its pole above the injection corner (about 18 MHz). A capacitor of
   about 1 pF from each gate line to vdd and a larger Cbias would put both
   poles well below that corner. The capacitor raised the noise behind the
   switches' higher resistance instead (section 1.5), so the scaled ring's
   legs mirror a 16-unit diode through 96-fin switches, which gives the band
   bias 0.76 ps at tt (run/s7/model-tt).

Stacked devices counted in full (fixed)
   The first reference-path estimate froze every device of a stage on its
   own, so the enable devices of the delay-line multiplexers, in triode, added
   their whole channel noise (260 fs a stage). The inner nodes of each stack
   are now left free in the frozen circuit, which gives 70 fs a stage.

vp gain from the conductance alone (fixed)
   With the transconductance of the vp loads alone the ISF predicted
   -508 MHz/V, against -203 MHz/V from two ring runs at vp = vmid +- 10 mV
   (band 14). The long vp and vi loads change their gate-to-drain charge over
   the cycle. With that term, from an AC analysis of each frozen load, the
   prediction is -187 MHz/V at band 17, and the ring's testbench reports
   185 MHz/V at band 16.
Kicks closer than a period
   To run both reference ends in about the CPU time of one, the kicks were
   first placed 0.7 periods apart, each shift read from 0.4 periods after
   its kick. At tt the ISF from ten such kicks had a fit residual of
   2.9-3.5 % of the peak, and twice the charge read 6.1-8.5 % of the peak
   off the fit, near the 10 % limit (run/jitter-s07-tt). After some kicks
   the phase still moved by a few fs between 0.4 and 0.7 periods, so the
   short windows caught an unsettled shift. The shifts are read from 0.7
   periods after each kick again, and the kicks are 0.95 periods apart.

ISF samples bunched in phase
   With the kicks 1.1 periods apart on the nodes in order of their lag, the
   quarter-period lags of the nodes left the ten ISF samples 0.05-0.15 of a
   cycle apart, with wide gaps across the ISF's positive lobe. At 250 MHz a
   kick between two of them read 12 % of the peak off the fit
   (run/spacing-1.1), and the ring shares came out about 5 % under those of
   the earlier 22-kick plan. Kicks 0.95 periods apart, on p1 and then the other
   nodes in order of lag, land on every tenth of the cycle in each node's
   own frame, and the check kick at 250 MHz then reads 4.4 % of the peak
   off the fit at tt, 0.3 % at ss and 1.6 % at ff (run/jitter-tt,
   run/jitter-ss, run/jitter-ff).

Jitter budget too costly for CI (fixed)
   The budget took 187 CPU-seconds at tt in the CI run, and CI runs it six
   times. Its four ring runs took 146 of them, and half of every step went
   to the 166 transistors of the DAC and the 16 of the bias block, which
   sit still in those runs. The ring reads only vi and vmid from the two
   blocks, resistive nodes with 1.3 pF and 2 pF on them, so the ring runs now
   take each net as its open-circuit level behind the R and C measured on
   the two blocks alone (Random-jitter estimate, section 1.1). The kick plan,
   the steps, the solver options and every source are unchanged. By hand at
   tt the bench took 309 CPU-seconds before and 129 after (run/jitter-before,
   run/jitter-after), at ss 262 and 139 (run/jitter-before-ss,
   run/jitter-after-ss) and at ff 281 and 153 (run/jitter-before-ff,
   run/jitter-after-ff). With the fit of run/fit-tt, as in CI, it took 169
   and 106 (run/jitter-fit-before, run/jitter-fit-after). The cut is smaller
   there because the two path runs and the noise runs keep their cost. By
   hand every share at both ends stayed within 0.2 % at each corner and the
   injection share within 0.001. With the fit the 250 MHz ring devices moved
   1.3 %, which is the kicks' own scatter. Two neighbouring kicks traded
   2.2 fs, and the ISF fit residual fell from 0.66 % to 0.17 %.

   A first version ran the two blocks alone without the ring runs' rshunt.
   Its 1 GOhm on every node of the DAC's resistor string pulls vi 5 mV down,
   so vi sat 5 mV high, the ring ran 0.1 % slow and the ring devices' share
   at 250 MHz came out 3.5 % low. The blocks' run now carries the same
   rshunt.

Kick plan longer than the free run at ff by hand (fixed)
   Without a fit the free run was sized from the band probes' estimate of
   the period, with 9 periods for the three pulses. At ff the 250 MHz end
   fell in band 3, below the probed bands, and ran 1.5 % slower than the
   estimate. With its first kick late in the cycle the pulses needed 72 ps
   more than the free run held, and the bench stopped (run/jitter-ff-short).
   In the worst case the pulses need 9.2 periods beyond the kicks' part of
   the run, so the free run now adds 10 periods for them. That lengthens
   the free runs by hand by about 4 %, and at tt every share stayed within
   0.5 % of run/jitter-before (run/jitter-after-tail). Runs with a fit take
   the period from the fit and have no pulses, so they are unchanged.

5. Model bench
==============

Gain at small phase errors (fixed)
   With injection off at the lowest ACQUIRE gain, the sign-stepped integral
   path sits in a limit cycle one DAC code wide, and a 3 ps reference tone
   pulls that cycle along with it. One code moves the pump's static phase by
   6 to 20 ps, so the ring answered a 3 ps tone near 1 to 1.6 MHz with 4.3 to
   9.4 dB of gain, against at most 2.2 dB for a 30 ps tone (model bench,
   run/bench-model-CORNER on the hand-made parameter sets and
   run/bench-refit-CORNER on first fits at tt and ss). The DAC step at the
   null code must move the pump phase by less than the smallest stimulus. A
   first-order delta-sigma now carries the integral path's 12-bit fraction
   into the DAC's LSB, and the output pole averages it. On the hand-made tt
   set the worst peaking fell from 6.45 dB to 0.89 dB (python3
   bench/model.py --fit tests/cases/model_tt.json, run/model-dev-tt against
   run/model-dev2-tt).

Relock after a frequency change (fixed)
   A wake at the frequency held before standby is within 5 ps in 12 to
   47 ns over 16 wake phases. A ring that wakes 0.1 % off keeps a static
   error of (1/share - 1/2) times its drift a cycle under the injection,
   which at 250 MHz is 4.8 ps at an injection share of 0.59, 6.7 ps at 0.46
   and 18 ps at 0.20, until the FTL at 1/64 LSB a cycle has taken out enough
   of the frequency. That took 29 ns on the first fit at tt, 0.95 to 1.3 us
   on the hand-made sets and 3.1 us on the first fit at ss (model bench,
   run/bench-model-CORNER and run/bench-refit-CORNER). The FTL now steps
   8 times faster for 256 cycles after a wake, and the longest relock on the
   hand-made tt set fell to 255 ns (run/model-dev2-tt).

Peaking against the stimulus size (fixed)
   With white timing noise on fb and the samplers, the sign-driven integral
   path's gain rose as the tone shrank, and peaking read 0.12 dB at 30 ps,
   0.81 dB at 3 ps, 1.55 dB at 1 ps and 2.91 dB at 0.3 ps. The model now
   carries the free-running ring's phase walk, sized from the jitter budget
   (1.41 ps rms a cycle at 250 MHz and 1.29 ps at 300 MHz at tt), so the
   smallest tone that means anything is the loop's in-loop error of about
   5.3 ps rms. A tone read against that walk needed windows hundreds of
   times longer than a period for 0.1 dB, so each tone is run after a
   reference segment with the same walk and no tone, and the reference is
   taken off. At tt the three tones and the linear loop then agree within
   0.2 dB over the sweep (run/model-tt3).

Bandwidth below the sweep (fixed)
   With the planted pump filter capacitor a decade too large, the ss model
   bench stopped because one tone's gain was already below -3 dB at the
   sweep's lowest frequency (0.3 MHz), so the fault counted no catch (CI
   run of commit 2f2014b). Such a bandwidth now reads as that lowest
   frequency, an upper bound that lies below the 1 MHz floor of the
   bandwidth row, and the bench prints how many cases were bounded
   (bw_below_sweep).

Relock at the standby limits (fixed)
   A wake error typed in as 0.1 % stood for 2.7 C or 1.3 mV of change in
   standby. The transistor ring at the datasheet's limits (2 C, 3.5 mV)
   moves by 0.577 % at 250 MHz and 0.375 % at 300 MHz at tt, most of it
   from the supply (run/model-tt3/standby). With the logic's wake boost
   (1/8 LSB a cycle for 255 cycles) no wake at 250 MHz settles within
   2 us, and at 300 MHz the injection slips for several hundred cycles,
   17 of 32 wakes settle on the other crossing, and the INVERTED flag,
   checked a few cycles after the wake, disagrees with the crossing reached
   on 15 of them. At ss the limits give 0.346 % and 0.246 %, and again no
   wake at 250 MHz settles within 2 us, the longest at 300 MHz takes
   1.33 us, and the flag disagrees on 13 wakes (run/model-ss). A wake gain
   stepped down in stages or a ring with less supply pushing is needed.
   The stages alone did not reach it at ss and ff, and slip steps in the
   wake did (section 14).

6. Block fit
============

Band table above the loop's ring
   The ring bench and the fit's band table run with div_en low, as the
   ring bench has always done. With the divider counting, as in the loop, its
   tap loads p1 more and the ring runs about 1.6 % slower (tt, band 16, code
   512: 4.685 GHz against 4.760 GHz). The fit takes its operating points
   with the divider counting; the band table keeps div_en low.

Start transient of the band-leg bias
   A ring run started from its operating point kicks the band-leg bias,
   which then recovers over about 4 ns, so a 3 ns run reads a band up to
   0.15 % slow. Each band of the fit starts from the ring state of the band
   below, and each operating band runs its DAC codes and vp steps in one
   transient.

Delay line after a short low phase
   The fine node of the delay line is weakly driven and settles slowly after
   a fall. A rising reference edge 0.8 ns after a fall runs 7 ps early at ss
   (code 0/0), and the fine range reads 20 ps instead of 28 ps; at tt the
   fine range moves by 0.27 ps. At 250-300 MHz the low phase is 1.7-2 ns, so
   the loop sees the settled delay, but a timing run that packs edges about
   1 ns apart does not. The fit measures the fine range after 0.8 ns and
   after half a reference period of low, and takes its code table with the
   half period wherever the two differ by more than 0.5 ps (ss). Half a
   period of low before each of 32 edges makes that table the largest part
   of the fit's CPU time.

First edge after a delta-T code change
   The first rising edge after a code change runs off the steady delay: up
   to 2.7 ps for coarse changes that switch section 3, and 0.3 ps for a fine
   step of 5, while a pulse-width change moves nothing. A falling edge does
   not clear it; one rising edge does. The fit sends a priming edge after
   every code change. In the loop only the first cycle after each
   calibration step is affected.

Time step stalls in the reference-path runs
   Runs of the reference path stalled with "timestep too small" at a source
   corner after a long quiet spell, on a kit cell's inner node or a code
   source. The default charge tolerance (10 fC) is far above the charge on
   such a node. A stalled run is repeated once with abstol 1e-14, vntol 1e-7
   and chgtol 1e-17, and the delay-line run starts with them.

Pump operating points at ff
   Single operating points of the switched pump failed at ff. The fit sweeps
   vp over vmid +-0.1 V instead, which converges by continuation.

Operating band at the knee of the DAC (fixed)
   The fit first took the band whose table value at code 512 lay nearest
   the target. Below about code 500 the DAC's vi sits above the vi loads'
   threshold and moves the ring little, so with the scaled ring the 4.0 GHz
   target fell just below the chosen band's whole DAC range at ss
   (4.024-4.283 GHz) and at ff (4.007-4.508 GHz), and the fit stopped. The
   fit now picks the band nearest the target at code 768, estimated as the
   table value plus one band step, as the logic's band search counts there.
   The null then lies at code 783 (ss, 250 MHz) and 671 (ff, 250 MHz).

DAC operating points with KLU at ff (fixed)
   With the scaled ring on vi, one DAC code's operating point at ff went
   singular on a switch's inner node under KLU, and gmin and source stepping
   failed after it. The default sparse solver converges at every code, so
   the DC run of the fit uses it.

Injection of a large error (fixed)
   The model removed the fitted share of every error, so after a 30 ps
   reference step it corrected 16 ps in the first injected cycle where the
   transistor ring at ff corrected about 4, 9, 9 and 5 ps in its first four
   cycles (loop bench by hand at ff, run/s7/loop-ff, step_agree_pct 38.8).
   A crossing more than about half a pulse width from the pulse centre sits
   on the pulse's edge, and one pulse moves it much less than the share. The
   fit's injection run now adds pulses at about +22, -26 and +34 ps, and the
   model takes the shift from the measured curve, held at its end values.
   On the same transistor trace the model's response then differs by 2.8 %
   of the step (model rerun on the ff fit of run/s7/fit-ff).

Injection run stalled at ff
   With the scaled ring the injection run stalls on the first pulse at ff
   at the 2 ps step with both tolerances, and passes at 1 ps (155 CPU-s with
   the longer run, run/s7/fit-ff). A damped trapezoidal rule (xmu 0.4)
   passed at 2 ps (78 CPU-s by hand) but slowed the ring by about 0.3 %, so
   in the CI run on a clean clone the pulses missed their aim, the first
   two no longer bracketed the null, and the fit stopped at ff. The run is
   repeated at 1 ps as before. Gear integration at 2 ps also ran through,
   but its ring ran 0.1 % slower than the trapezoidal rule's over the first
   eight periods. A 1.9 ps step ran through the whole run (53 CPU-s by hand,
   run/injff, against 89 at 1 ps), so every fit run that stalls at 2 ps with
   both tolerances now tries 1.9 ps before 1 ps. The injection run itself
   now passes at 2 ps with a current tolerance of 100 pA (see the loop
   deck's stall at ff), with the share of the 1 ps run.

Injection share over the corners (open)
   With the real pulser at the width code nearest a quarter period of
   4.8 GHz and the ring running in the band for 300 MHz, one pulse removes
   0.51 (tt), 0.18 (ss) and 0.75 (ff) of a phase error about the point where
   it leaves no shift, against 0.3-0.5 planned. That point lies 3.9 ps before
   the crossing at tt, 2.3 ps after it at ss and 6.6 ps before it at ff. The
   ring bench's 0.46 came from a kit-buffer pulse at tt.

Sampler decision against the pulse centre (open)
   With the ring's own waveforms replayed onto their inputs, the samplers
   decide 5.1-5.9 ps before samp at tt, 2.1-2.3 ps at ss and 4.8-4.9 ps at
   ff, while samp follows the pulse centre by 7.3, 12.7 and 3.6 ps. The
   decision therefore lies 1.6 ps (tt), 10.4 ps (ss) and -1.2 ps (ff) from
   the pulse centre, against +-1 ps. The sampler bench's ramps put the
   decision 8.1 ps before samp at ss, where they swing only 0.04-0.52 V.

Injection run started at a crossing (fixed)
   The injection run starts from the operating run's settled state, band-leg
   bias nodes included. At ff the start just after a rising crossing left
   the first time point without a solution, whatever the tolerance, step or
   gmin stepping, while a start 20 ps later ran (operating run of the CI run
   of commit 83f741a, by hand). The run now starts a tenth of a period after
   the crossing, with its pulses aimed from there, and a run that still
   fails is repeated from the ring's four nodes alone. At ff the 300 MHz
   run then stalled at 2 ps and 1.9 ps and passed at 1 ps (84 CPU-s,
   run/fitff by hand).

Run time of the fit
   Nearly all of the fit's simulation time is device evaluation at the 2 ps
   step. The operating run of band 18 at tt spent 35 of its 39 CPU-seconds
   loading the matrix, and saving only the vectors that it writes changed
   its time by less than the spread between repeated runs (run/exp-save).
   A shorter fit therefore needs fewer simulated picoseconds or fewer
   trials. The cuts below leave every figure of fit.json at tt within its
   bound against the fit before them (run/fit-before against
   run/fit-after-tt2, compared by scripts/fit_compare.py). The band table,
   the operating runs, the widths and probe runs and the injection runs are
   unchanged, and so are their figures.

   * Sampler searches. The nominal search tries the low end of 1.25 to
     6.25 ps after its first guess and bisects that range in five steps,
     and each seed's search bisects +-6 ps about the nominal in five. Both
     ranges lie on the grid of the former searches over +-10 and +-12 ps,
     so a balance inside gives exactly their answer. An end that never
     moves sends the search over the full window as before, and the log
     counts such searches. The balance lay 4.1 to 5.4 ps after the guess
     at the three corners and the seeds within 4.7 ps of the nominal (ff).
     The run that finds the samp delay ends at 0.25 ns. The sampler runs
     at tt take 27 trials in place of 36. A trial ended 0.15 ns after the
     replayed crossing for a while instead of 0.25 ns, and in the loop
     bench's fit at ss of the two-core CI run of commit a64013b a trial
     near the balance of the falling crossing was still unresolved there,
     so the fit and the loop bench stopped. Trials end at 0.25 ns again.
   * Delta-T table. Code 8/0 is measured once and serves both halves. It
     repeated within 0.002 ps, and it follows 15/0 as the fine half's first
     edge did, so the fine table moved by at most 0.03 ps. The run holds 11
     code settings in place of 12.
   * The DAC's code 0 reads the first operating point of the DC run, and
     the PFD run ends 0.25 ns after its second edge pair instead of 0.5 ns.

   Three further cuts moved figures too far and were not taken. With the
   DAC-code segments of the operating runs settling one period less, the
   null code moved by 0.08 and 0.10 codes at tt, within 2e-4, but by 0.17
   codes at ss and 300 MHz, beyond it (run/fit-after-ss against
   run/fit-before-ss). The vp segments were left alone throughout, because
   a two-period reading there scatters by 10 to 20 ppm from one window to
   the next, several times the 7 ppm that 1 % of Kvp allows.
   Injection pulses 3 to 5 placed 5 ring periods apart instead of 7 gave
   their source edges about 0.4 ns less low time, and the weakly driven
   fine node of the delay line moved those pulses by up to 0.3 ps and the
   curve's errors by 0.33 ps at 300 MHz (run/fast2). A sampler replay with
   its crossing at 0.15 ns instead of 0.25 ns moved the decision by 0.63 ps
   and the offset sigma from 1.12 to 0.71 ps (run/fast3, next entry).

   The simulation CPU time that the fit prints is given below in seconds,
   for runs made by hand one after the other on the shared machine. Its
   load moved the time of the unchanged runs by up to 40 % between runs,
   so the table also gives the CPU time of the changed runs (DC, table,
   sampler and PFD runs) and of the others. Scaled by the time points that
   each run takes, the cut is worth 28 CPU-seconds of the 488 that the
   first fit at tt took (run/fit-before), 5.7 %, and 6.4 % at ss and about
   6 % at ff, where the injection runs stalled and were repeated with
   Gear's method before and after. The runs before are
   run/fit-before-tt2, run/fit-before-ss and run/fit-before-ff, those after
   run/fit-after-tt2, run/fit-after-ss2 and run/fit-after-ff2.

   ======  ======  ======  ==============  ==============
   Corner  Before  After   Changed runs    Other runs
   ======  ======  ======  ==============  ==============
   tt      418.0   350.2   118.8 to 94.4   299.2 to 255.8
   ss      458.7   356.9   160.6 to 105.6  298.1 to 251.3
   ff      522.6   546.5   157.5 to 138.7  365.1 to 407.8
   ======  ======  ======  ==============  ==============

   The cut falls far short of the 40 % that was looked for. The injection
   runs (about a third of the time), the operating runs and the band table are
   held by the bounds on the injection curve, Kvp, the null code and the
   band frequencies, and the reference-path runs by the settling of the
   fine node, so the fit stays over its budget of 300 CPU-seconds.

Sampler decision against the length of the replay (open)
   The sampler runs replay the ring's recorded waveforms from time zero,
   with the crossing at 0.25 ns, and each trial starts from the operating
   point at time zero. With the crossing at 0.15 ns, and so 0.1 ns less of
   the replay before it, the decision at tt moved 0.63 ps later against the
   pulse centre and the offset sigma fell from 1.12 to 0.71 ps over the same
   three seeds (run/fast3). The sampler thus remembers its start for longer
   than 0.1 ns, and it is not known whether 0.25 ns is enough. The fit keeps
   0.25 ns. A run with a longer replay would show how far the figures still
   move.

Run time of the fit, second cut
   The fit runs in the loop bench at one reference end and in the model
   bench at both, at every corner, and the fault on the pump filter runs the
   model bench again, so a CI runs it nine times. Nearly every time point of
   its transient runs is taken at the largest step (500 points a ns at
   2 ps), with about three Newton iterations a point, and the delay line's
   140 devices alone take 1.2 ms an iteration at tt. The cost of a run thus
   follows its simulated time and its device count. The cuts below leave
   every figure within the bounds of scripts/fit_compare.py against the fit
   before them: at tt against run/ref-tt-300 and run/ref-tt-both, and at ss
   and ff against the fits of the CI run of commit d55d669 (loop bench for
   one end, model bench for both).

   * DAC operating points. An operating point from scratch fails its first
     Newton try and goes through gmin stepping, 0.75 CPU-s a code at tt.
     The codes up to 768 now start from the nodesets of the operating point
     at code 768 and the others from those at code 1023, each found in a
     run of its own. Most codes then converge in a few Newton steps, and a
     code whose nodesets do not serve falls back to gmin stepping, so the
     answer is the same operating point. Against the fits before, vi moved
     by at most 4, 5 and 35 uV at tt, ss and ff (bound 100 uV), and the DC
     part took 7 to 13 CPU-s in place of 25 to 42.
   * Sampler trials. A trial now ends once its decision is made, by a stop
     condition on a source that is positive when the p1/n1 latch outputs
     lie at least 0.85 vdd apart and sign1 lies within a tenth of vdd of
     the rail that they give. A trial near the balance resolved about
     110 ps after samp and one 3 ps from it within 20 ps, where every trial
     ran 245 ps after samp. A trial whose sign1 does not follow the latch
     runs its full length and is judged as before. Every search gave the
     same edge to the last digit at tt (run/exp-samp), and the sampler runs
     take about 0.7 of their former time.
   * Sampler search range. The nominal search bisects 3.44 to 5.94 ps after
     its first guess in four steps instead of 1.25 to 6.25 ps in five, on
     the same grid. The balance lay 4.14 to 5.39 ps after the guess at the
     three corners of the CI run of commit d55d669.
   * Ring runs. Above a 2 ps step the band table and the operating runs
     take the 100 pA current tolerance that a free ring run at tt needed at
     4 ps. At 2 ps they keep the default (section 13).

   Six further changes were tried and not taken. A widths run that waited
   0.35 ns instead of 0.5 ns before each code change (the latest pulse
   ended 0.40 ns after its source edge, at ss) saved about 2 CPU-s and kept
   every figure at tt, ss and ff with one end within its bounds, but it
   moved the pulses' aim by 1 fs, and at ff the 250 MHz injection run then
   stalled with the trapezoidal rule and ran with Gear's method, which
   moved its curve by up to 2.9 ps (run/fin-ff-both, section 13). With the
   PFD's second edge pair 1 ns after the first instead of a reference
   period, the overlap moved by 0.22 ps (0.85 ps at 0.6 ns), because the
   pump's bias is still settling from the supply ramp. A sampler replay
   written as a B-source pwl function, which sets no breakpoints, took 274
   time points a trial instead of 533, but moved the nominal edge by 0.13
   ps. The default tolerances in the sampler runs moved it by 0.23 ps, and
   the tight charge tolerance alone keeps it. Source stepping in place of
   gmin stepping made the DC run no faster, and nodesets of the ring nodes
   alone did not let the DAC's operating points converge without gmin
   stepping.

   The simulation CPU time that the fit prints is given below in seconds.
   The runs were made on the shared machine, whose load moves the time of
   a fit by more than the last cuts are worth: run/new2-tt-300 and
   run/new3-tt-300, which differ only in the sampler trials, took 250.1 and
   283.9 CPU-s, and the final code took 286.0 at tt with one end under a
   heavier load (run/fin3-tt-300). The runs after were made with the
   0.35 ns wait of the widths run, apart from run/fin3-ff-both and
   run/fin3-tt-300. In run/fin-ss-300 the operating point for the sampler
   nodesets at a falling crossing stalled twice before it passed with the
   tighter tolerances (19 CPU-s). The runs before are the CI run of commit
   d55d669 (loop bench for one end, model bench for both) and
   run/ref-tt-300 and run/ref-tt-both of this machine.

   ======  ====  ==========  ==========  =========  ===================
   Corner  Ends  Before, CI  Before      After      Run after
   ======  ====  ==========  ==========  =========  ===================
   tt      one   284.7       313.2       269.3      run/fin-tt-300
   tt      both  439.5       446.8       361.9      run/fin-tt-both
   ss      one   278.5                   292.5      run/fin-ss-300
   ss      both  444.7                   349.4      run/fin-ss-both
   ff      one   351.8                   283.6      run/fin-ff-300
   ff      both  488.6                   366.7      run/fin3-ff-both
   ======  ====  ==========  ==========  =========  ===================

   Run side by side on the same machine, the fit before (the code of
   commit f90e675, run/old2-tt-300) took 269.1 CPU-s at tt with one end and
   the fit after (run/fin2-tt-300) 227.2, 16 % less, with every figure
   within its bound. Alone under a light load the fit before took 224.7
   (run/old-tt-300).

   The fit stays above 150 CPU-s a corner at 2 ps. The runs that are left
   are held by the bounds or by the settling that they measure: the
   operating run by its 3.5 ns start (L16 of the design review) and by the
   segment settling of the first cut, the band table by its frequencies,
   the code table and the probe by the settling of the delay line's fine
   node, the injection run by the low phase before each pulse, and the
   sampler runs by their replay length. A larger step shortens all of them
   (next entry).

Fit at a 4 ps step
   `bench/fit.py --step 4p` (fit.run with step="4p") runs every transient
   run of the fit at a largest step of 4 ps, and the stall repeats at
   3.8 ps and 2 ps. The fit at one end (300 MHz) then took the CPU time and
   the repeats below (at ff, until it stopped).

   ======  =====  =================================  ==================
   Corner  CPU-s  Repeats                            Run
   ======  =====  =================================  ==================
   tt      259.3  injection run ran at 2 ps          run/new3-tt-300-4p
   ss      187.9  sampler run with Gear's method     run/new3-ss-300-4p
   ff      182.5  widths run at 2 ps, fit stopped    run/fin-ff-300-4p
   ======  =====  =================================  ==================

   The repeats are described in section 13. Against the 2 ps fit of the
   same revision (run/fin-tt-300, run/fin-ss-300) the ring runs about 0.1 %
   slower at 4 ps in every band (0.13 % at tt and 0.11 % at ss at most), and
   75 and 73 of the 214 figures move beyond the bounds of
   scripts/fit_compare.py. The injection curve's errors move by up to
   4.7 ps at tt, because its pulses are aimed from the slower ring. The
   table gives the main figures.

   ===========================  ======  ======  ======  ======
   Figure                       tt 2p   tt 4p   ss 2p   ss 4p
   ===========================  ======  ======  ======  ======
   Null code                    843.02  849.24  760.64  768.16
   Kvp (MHz/V)                  -168.1  -159.8  -140.4  -142.5
   Injection share              0.485   0.483   0.329   0.328
   Coarse code 15 (ps)          240.18  240.89  336.25  338.07
   refbuf delay (ps)            28.47   28.96   35.27   35.59
   Decision minus centre (ps)   -0.21   -0.30   5.47    5.44
   Offset sigma (ps)            1.119   1.119   1.312   1.312
   ===========================  ======  ======  ======  ======

7. Integral DAC bench
=====================

Operating points of the code sweep (replaced, see section 9)
   The OSDI FinFETs have no Newton limiting. With a code line stepped rail
   to rail in one point, the leg node behind the switch was thrown far
   enough that the next point, gmin stepping and source stepping all failed
   at some codes (code 70 at tt without mismatch), and operating points
   solved from scratch failed at others. The DC sweep, with six to 24
   sub-steps a code, is replaced by one transient a seed (see the bench's
   cost below), which needs one operating point a seed, at code 0.

Seeds at ff without an operating point (fixed, see section 9)
   At ff seed 5 found no operating point at code 0 for the DC sweep. With
   the bias block's offsets in the transient bench, seeds 5, 13, 16 and 20
   find none at code 0 (gmin and source stepping and the transient
   operating point fail, with a singular matrix on the inner node of the
   bias block's tail), so the bench fails at ff (run/dac-ff). With
   rshunt = 1e9, as the ring and fit decks use, seeds 13 and 16 run and
   seed 5 still fails, on the bias block's reference node (run/diag/
   rshunt-ff). A start-up transient of the bias block before the first
   code would avoid the operating point.

Subcircuit with more than 100 ports
   The steered DAC with all four select groups had 132 ports. ngspice 45
   then read the vdd port of the load resistor as the parameter vdd, and
   the resistor hung from a floating node, so vi sat at 0 V. The limit was
   found at 100 ports. The block keeps 95 code ports: dac_top31 is never
   asserted, and each dump switch is a pMOS on the top select of the unit
   below, which is low exactly when that unit is dumped.

Cost of a code (replaced, see section 9)
   A DC point of the steered DAC took about 34 Newton iterations with its
   sub-steps, and a held code in the transient takes about 16 time points
   and 40 iterations. Each iteration loads about 200 BSIM-CMG instances at
   about 8 us each, 1.6 ms in all, and the OSDI devices have no bypass.
   After each code edge the step restarts at a tenth of the edge and can
   only double, so a held code cannot take much fewer points. Even one
   time point of two iterations a code would cost 21 x 1024 x 2 x 1.6 ms,
   about 70 CPU-seconds, most of the budget of 90 CPU-seconds a corner.
   The bench takes 1421 (tt), 1222 (ss) and 1173 (ff) CPU-seconds
   (run/dac-CORNER).

Gain compression at the low end of vi
   With single 20 nm rvt sources degenerated by 240 kohm, the code step at
   tt falls from 1.12 LSB at code 6 to 0.46 LSB at code 991 without
   mismatch (run/dac-tt). The sources at vi = 0.16 V keep 92 % of their
   current, but their output conductance, 31 units in parallel on vi,
   shunts the 70 kohm load.

Pole step of the block testbench (fixed)
   The transient of the code 0 to 512 step in bench/tb_dac.sp stopped at
   1.06 ns with a time step too small on the branch of vtap0, before the
   step. It ran with a step limit of 1 ps. With the default limit of 10 ps
   and 20 ps code edges it runs, and the pole is 1.75 MHz at tt and
   1.23 MHz at ss (run/block-dac-CORNER). The bias block in place of the
   ideal bias current found no operating point at ss in this testbench, so
   the testbench keeps the ideal current. At ff its first operating point
   fails, with ibias going to NaN, with or without a nodeset of 0.3 V on
   ibias, so the pole at ff is not measured yet (open). With the reference
   diode as one instance the same operating point is found by the
   transient operating point after gmin stepping fails (run/tbdac/oldff).

Reference diode as one instance (fixed)
   Seed 3 at tt spanned only 0.597-0.311 V, 28 % less than without
   mismatch, because the threshold offset of the reference diode, one
   40-fin instance, was +30.6 mV in that seed and scaled every unit's
   current by the same factor. The diode is now eight 5-fin instances,
   each with its own 48 kohm degeneration. The block testbench's operating
   point at ff has failed since (see the pole step above), and the fit and
   loop benches have not been run with it yet.

Holds too short for the bench (replaced, see section 9)
   With codes held 2 ns and reltol = 1e-3, vi at the end of a hold moved
   by up to 0.1 LSB with the time step, because the Newton tolerance left
   ibias up to 20 uV off. At reltol = 1e-5 the levels of codes 0-127 agree
   within 0.025 LSB between 2 and 8 ns holds at tt without mismatch, but
   with the bias block's offsets the carries settle slower: seed 2 at tt
   read steps of 1.43 and -0.09 LSB at codes 991 and 992 with 2 ns holds,
   and 0.60 and 0.54 LSB with 16 ns holds (run/probe). The bench holds each
   code 8 ns at reltol = 1e-5, with the output pole at 1 fF in place of
   1.3 pF. Against 16 ns holds (seeds 0, 1, 2 and 17 at tt, run/diag/
   hold16-tt) the levels agree to a median of 0.005-0.012 LSB and the
   rows' worst figures within 0.005 LSB (2.713 against 2.718 and -0.944
   against -0.947 LSB, seed 17), but single steps differ by up to 0.10 LSB
   in seeds 0, 2 and 17 and by up to 0.76 LSB in seed 1, whose DAC current
   is half the nominal one. The holds are therefore not yet long enough for
   every step of the slowest seeds (open).

DAC current set by the bias block's copy (fixed, see section 9)
   The bench draws the offsets on the bias block and the pump's mirror
   input as well as the DAC. Over the 20 seeds at tt the DAC's current
   ranges from 4.10 to 15.82 uA against 8.31 uA without mismatch, and it
   follows the offsets of Npass and Ncopy_dac, single 8-fin instances
   (seed 12: copy -35.7 mV, 4.46 uA; seed 17: pass -17.7 mV and copy
   +24.1 mV, 15.82 uA). With the offsets on the DAC's own devices alone,
   the four worst seeds (17, 5, 20 and 14) keep their smallest steps at
   0.066, 0.361, 0.438 and 0.285 LSB (run/diag/own-tt). Npass and
   Ncopy_dac must be drawn as parallel instances to bring the spread of the
   DAC's span down.

Headroom at the low end of vi (fixed, see section 9)
   Every seed at tt whose DAC current is 9.24 uA or more (vi at code 1023
   at or below 0.117 V) has a negative step, down to -0.94 LSB (seed 17,
   code 862), and every seed at 8.43 uA or less (0.147 V or more) keeps
   its steps at 0.087 LSB or more (run/dac-tt). With a high current the top
   switches and the sources run out of headroom, so when a unit joins the
   top, the units already there lose more current than it adds. The
   steps are positive by structure only while every unit stays in
   saturation. Besides the bias block's matching, the DAC needs a margin
   at the low end of vi, either a smaller span or a lower floor for its
   units, which trades against the ring's tuning range.

8. Bias block
=============

Pump return on the amplifier's reference (fixed)
   vmid was both the error amplifier's reference and the return of the
   pump's Rp, whose divider has a 3 kOhm source. With vp forced 0.1 V either
   side of vmid through Rp, vmid moved 5.66 mV and the DAC's bias current
   about 180 nA, so vi at mid code moved 5.7 mV (14.4 LSB) at tt. The
   amplifier and its tail now take their own 60 kOhm divider with 200 fF,
   and vmid only serves Rp. vi then moves by less than 0.001 mV at every
   corner. The copies' currents, vmid and the start-up time stay within
   0.1 % of their former values at tt, ss and ff, and the noise at vi
   integrated to 1 GHz rises by 0.7 % at tt.

Start-up flag and resistor spread in the bias bench (fixed)
   The resistor spread section left rscale at 1.0 through reset, so the
   start-up run that followed it ran at nominal resistors at ss and ff. With
   the spread moved to the end, the ss run has 7.8 uA copies, and the fixed
   8 uA test of the start-up flag failed although the block had started.
   The flag now asks for both copies within 2 % of their operating points.

9. Integral DAC bench, DC sweep
===============================

Transient bench over its budget (replaced)
   The transient through every code took 1173-1421 CPU-seconds a corner
   against 90, and a held code cannot take much fewer time points, because
   vi settles to 0.01 LSB only 10-15 ns after a code edge. The bench is
   now one DC sweep a seed, which starts each code from the solution of the
   code before it and needs no settling. It holds the codes around every
   carry (32k-2 to 32k+1, with 0, 1, 1022 and 1023), 128 of 1024, whose
   95 steps are the carries and the first and last steps of each segment.
   On the former circuit it reproduces the transient bench's worst steps
   at tt, 2.69 and -0.93 LSB (seed 17, codes 96 and 862) against 2.71 and
   -0.94 (run/dac-t1).

KLU on the code sweep (fixed)
   With KLU every opening of a tap switch in the sweep went singular on
   the fine bus, because KLU keeps its first pivot order, and each such
   point fell back to an operating point from scratch. The sweep runs on
   the default sparse solver, as the fit's DC run does.

Newton at the code edges (open)
   The OSDI FinFETs have no Newton limiting. A unit's leg and the fine bus
   sit as two source followers in series, with the same gate drive and the
   same current, so the switch between them runs at a few millivolts of
   drain voltage, and a code line that moves rail to rail in one point can
   throw Newton off. The sweep closes the switches that take a current over
   before it opens the others (two points a swap, three a carry, where the
   top lines move alone at the middle point because their pMOS dump
   switches take a leg over), and moves the two tap switches of a unit's
   long jump between taps at one point, because both closed would short the
   taps between them. Finer points, other orders, relaxed tolerances and
   the quasi-static transient did not help: some points still fall back to
   gmin stepping from scratch, about 380 iterations each, and they take
   most of the bench's time, as the table below gives for the final circuit
   (run/dac-CORNER). The bench stays over its budget of 90 CPU-seconds a
   corner (pending row dac_bench_budget). Every seed at ff now finds its
   operating point, including seeds 5, 13, 16 and 20.

   ======  ===================  ====================  =======
   Corner  Points to gmin       Newton iterations     CPU-s
           stepping (of 6006)   a sweep point
   ======  ===================  ====================  =======
   tt      567                  44.7                  403
   ss      98                   14.7                  158
   ff      903                  84.8                  769
   ======  ===================  ====================  =======

Choice of codes (open)
   A step inside segment k moves unit k by one tap. Along a segment vi, and
   with it the output conductance of the units on the top, moves one way,
   so that step changes monotonically with the tap apart from the threshold
   offsets of the tap switches, which move the fine bus by a few
   millivolts. A carry moves unit k from tap 31 to the top while unit k+1
   enters tap 0 from the dump, which sits on the same node. The largest
   and smallest steps are therefore among the carries and the first and
   last steps of each segment. `make dac-steps-full` sweeps every code of
   every seed as the check on this choice. Its first run at tt, over seeds
   0 to 2, stopped in each seed at the third point of a carry (code 864 to
   863 in seeds 0 and 1, 800 to 799 in seed 2), where gmin stepping, source
   stepping and the transient operating point all failed
   (run/dac-full-tt-seeds0-2), so the choice is not yet checked (open).

Span set by single devices in the bias block (fixed)
   Npass and Ncopy_dac, single 8-fin instances of 40 nm, set the DAC's
   current, which spread from 5.15 to 18.41 uA over the seeds at tt
   (run/dac-t1). As four stacks of two 20 nm gates each it spread from
   6.38 to 13.75 uA (run/dac-bias4). With 40 kohm to vdd under each stack
   it spreads from 8.43 to 11.65 uA (run/dac-tt). The pump's copy is drawn
   the same way, so its ratio to the pass device stays one. The error
   amplifier's single pair and load, and the reference diode against the
   units, still move the span by 3-5 % each.

Headroom of the unit on the lowest taps (fixed)
   With the copies fixed, seed 8, whose span is 14 % above nominal, kept a
   negative step at code 1022 with Rbase at 12 kohm (-0.34 LSB at tt, vi at
   code 1023 0.110 V, run/dac-rb12) and at 9 kohm (-0.10 LSB at tt and
   ss, run/dac-tt-rb9 and run/dac-ss-rb9). At the last taps the unit on the
   fine bus sees vi through two switches, so it leaves saturation before
   the units on the top. Rbase at 6 kohm lifted vi by 80-100 mV at tt, and
   seed 8 then kept its smallest step at 0.198 (tt), 0.133 (ss) and
   0.285 LSB (ff), at code 1022 (run/dac-CORNER).

Headroom bought with the ring's range (reverted, open)
   With Rbase at 6 kohm the ring bench lost band 0 at code 0 at ss, where
   vi sat at 0.613 V and one run did not oscillate, and the overlap fell
   from 74.0 to 45.0 % at tt and from 83.4 to 59.6 % at ff
   (run/ringdac-CORNER). Rbase is back at 18 kohm with the new copies.
   The bench then gives 1.72 (tt), 1.78 (ss) and 1.66 LSB (ff) as its
   largest step and -0.66, -0.58 and -0.82 LSB as its smallest, both at
   seed 8 (code 31 and code 959), in 134, 110 and 337 CPU-s
   (run/dac18-CORNER), and the ring bench at ss gives 2.11-6.06 GHz with
   59.5 % overlap (run/ring18-ss). Headroom for the unit on the fine bus
   has to come from the units' floor or the fine bus switches, not from a
   higher vi.

10. Logic bench
===============

Logic bench over its share of the CI time (open)
   The logic bench took 576 CPU-s in the CI run, and the fault on the
   pulse-width reset runs it a second time. Nearly all of it is vvp running
   the model's event loop, about 0.8 ms a reference cycle over 20,000 to
   38,000 cycles a run. The compile, the logging and the time precision cost
   too little to matter, and nothing in the bench steps through time by the
   femtosecond. Icarus reads a real variable through its VPI layer, with a
   dynamic cast and a string compare on every read, and runs every function
   call as a new thread. fb_count's Gray-to-binary function, called from a
   continuous assignment, ran as a thread on every clock edge.

   The event loop now does the work of advance, time_of_phase and the curve
   lookup in place, and keeps the state that every event reads in one-word
   arrays, which Icarus reads about twice as fast as a real variable. It
   keeps the curve segment of the last lookup, ends the Newton steps at a
   fixed point, and reads the DAC table and the injection curve in place.
   The Gray-to-binary conversion is one XOR assignment a bit, equal to the
   function on all 4096 codes, and integral_filter's DAC masks are written
   out in place of their function for the same reason. `make synth` and the
   reset test pass unchanged. The floating-point operations are the same and in the same
   order as before, so every run's log is the same byte for byte, apart from
   the source line in the model's error message of the skip_refused runs.

   Run side by side on this machine, the bench took 210.1 CPU-s
   (run/logic-after3) against 636.5 for the code of the CI run
   (run/logic-before3). Alone it took 202.6 (run/logic-final) against 575.6
   (run/logic-before), and the figure moves by several percent with the load
   from other jobs. Side by side the bench takes a third of its former time,
   but alone it stays above the 190 CPU-s that a third of the CI run's 576
   would give, so the entry stays open. What is left is spread over the loop's
   arithmetic (about half), the logic (about a tenth) and the handling of
   the events, and no single part of it is worth more than a few percent.

11. Ring bench
=======


Ring bench over its CPU budget (fixed)
   The ring bench took 409 (tt), 323 (ss) and 645 CPU-s (ff) on this
   machine, against a budget of 150 a corner (run/ring-before-CORNER).
   ngspice's statistics of single runs showed where the time went. The
   2 ps largest step set every time step, at 3.1 Newton iterations a point,
   and the device evaluation took nine tenths of the time. The operating
   point of each reset took about 500 iterations at tt, and about 2,500 at
   ff, where both gmin stepping methods failed before source stepping found
   it (run/exp/prof-tt, run/exp/prof-ff). The bias block and the pump's
   diode, of which the ring takes only vmid, were 38 of the deck's 216
   devices. Each run settled for
   0.2 ns and 1.5 periods and then read about 3.5 periods.

   The following changes were made, each checked against the reference
   band by band:

   - vmid enters as its Thevenin equivalent, measured in bench/ring_dac.sp
     as vi is. vmid is a resistive divider with its capacitor, and both
     bands of a single-run check gave the same frequency to six digits
     (run/exp/profth-tt).
   - The largest step is 4 ps. The trapezoidal rule's phase error then
     lowers the frequency by 0.04 % in band 0 and by 0.15 % (tt) and
     0.18 % (ff) in band 31 (run/exp/settle-tt, run/exp/prof-ff against
     run/exp/profth4-ff). No run stalled at any corner with the 100 pA
     current tolerance.
   - The operating point skips the direct solve, which never converged, and
     goes straight to source stepping, about 220 iterations a run at ff
     against 300 for gmin stepping (run/exp/instr-ff, run/exp/instrsrc-ff).
   - Each run settles for 0.1 ns and three quarters of a period, which is
     past the first rising crossing, and then runs two periods of the band
     below. The period comes from the rising and the falling spans
     together, each a whole number of periods. Started from the deck's
     initial state, the ring's period is within 0.17 % of its settled value
     from the first whole period on, and the rest decays with a time
     constant of about 1 ns (run/exp/settle-tt).
   - Only p1 and n1 are saved.
   - Every ac analysis solves its own operating point, and the DAC deck
     solved six with gmin stepping, 13.6 CPU-s at ss (run/exp/dac-ss).
     Each DAC end now takes one ac sweep, read at 1 kHz and 10 MHz, and
     source stepping finds the operating point in a tenth of the time,
     within 20 uV of the former vi (run/exp/dacsrc-CORNER).

   The table below gives the CPU time that the bench printed, in seconds,
   before the changes (run/ring-before-CORNER), with the ring deck's changes
   alone (run/ring-after-CORNER) and with all of them (run/ring-final-CORNER).

   ======  ======  ==================  =====
   Corner  Before  Ring deck changes   All
   ======  ======  ==================  =====
   tt      409.0   101.5               105.1
   ss      323.0   130.8               107.3
   ff      644.8   96.8                100.4
   ======  ======  ==================  =====

   The CPU time moves with the load from other jobs by up to a third. The
   same deck of an earlier step took 109 CPU-s at tt in one run
   (run/ring-b-tt) and 150 in another (run/ring-b2-tt), so the runs at tt
   and ff with all changes do not show the 1.5 to 2 CPU-s that the DAC deck
   saves there.

   Against the reference, every band moved by -0.04 to -0.14 % at tt, -0.01
   to -0.11 % at ss and -0.06 to -0.23 % at ff, and the figures by at most
   0.23 % (f_high_ghz at ff) and 0.26 points (overlap_pct at ss). The runs
   compare within bounds of 0.3 % on the band edges, 1 point on the overlap
   and 0.5 % on each band with `python3 scripts/ring_compare.py
   run/ring-before-CORNER run/ring-final-CORNER`.

Crossing count one short (fixed)
   With the windows cut to about three periods, bands 11 to 17 at code 0 and
   7 to 13 at code 1023 read no frequency at tt (run/ring-a-tt). The count
   of crossings was the mean of their flags times the vector length, which
   came out just under 3, so the test for three crossings failed. Each count
   is now rounded to the nearest integer. The reference runs had no such
   failure.

Start from the initial state without an operating point (rejected)
   With `uic`, and vi and vp given initial values as well, every other node
   starts at 0 V, the bias of the band legs among them. Band 31 at code 0
   then ran at 2.82 GHz, the frequency of band 0, against 5.91 GHz from the
   operating point at tt (run/exp/profuic-tt), so every run keeps its
   operating point. Changing the band sources with `alter` in place of a
   reset saved nothing, because every transient solves its operating point
   from the start (run/exp/profalter-tt). Source stepping in 4 or 10 fixed
   steps did not converge at ff (run/exp/psrc4-ff), and a relative
   tolerance of 2e-3 cut the Newton iterations by only 2 %
   (run/exp/prel-ff).
=======
12. Integral DAC, low end of vi and bench time
==============================================

Negative steps at the low end of vi (open)
   The unit on the fine bus sits above the units on the top, not below
   them. Its tap lies k unit currents times one segment above vi, so at
   seed 8 at tt its leg sat at 0.112 V on tap 31 against 0.102 V for the
   units on the top (code 959), and every step along the last taps and the
   carry to the top lowers its leg by about 10 mV (run/diag/op8). At a leg
   of 0.10 V the unit's source has 30-40 mV of drain voltage left behind its
   60-85 mV of degeneration, so its current follows the leg. The loss flows
   through Rbase and the string above the tap, about 41 segments, while the
   step is one segment of the same current, so a step stays positive only
   while the unit's output conductance over its current is below
   1 / (k I Rpath), about 1.7 /V at k = 29 to 31. A nominal unit gives
   2.9 /V at a leg of 0.10 V and 1.5 /V at 0.12 V (run/diag/unit/base-tt),
   and unit 29 of seed 8, which carries 348 nA against 268 nA, gave 5.6 /V.
   The seeds with a step at or below zero at tt (4, 8, 12 and 14) are the
   ones whose vi at code 1023 is at or below 0.112 V, and vi at code 1023
   ranges from 0.095 to 0.265 V over the seeds (run/base-tt). The three
   attempts below did not clear it, so row dac_step_min stays pending.

Attempt 1, wider fine and tap switches (rejected)
   With three fins on every fine and tap switch, the fine unit's leg rose
   from 0.112 to 0.115 V at code 959 of seed 8 at tt, and the step from
   959 to 960 fell from -0.3 to -0.4 mV (run/diag/op8-sw3). A lower drop on
   the fine path lifts the fine unit further above the top units, which is
   the wrong way.

Attempt 2, less degeneration (rejected)
   With 120 kohm and 80 kohm per unit (the reference diode's resistors in
   proportion), a nominal unit's output conductance at a leg of 0.10 V fell
   from 2.9 to 1.8 and 1.7 /V, and its current offset for 15 mV rose from
   12 % to 19 % and 23 % (run/diag/unit). The units then carried more than
   the reference, so vi at code 0 of seed 8 fell from 0.512 to 0.497 and
   0.487 V and the low end fell with it, and the steps from 958 to 959 and
   959 to 960 stayed at -0.2 and -0.3 mV (run/diag/op8-r120,
   run/diag/op8-r80). The headroom gained in the source is lost again in
   vi.

Attempt 3, slvt switches (rejected)
   With slvt fins in place of lvt on every tap, fine and top switch, the
   smallest step at ss fell from -0.58 to -1.12 LSB and the smallest step
   without mismatch from 0.335 to 0.118 LSB, with vi's ends unchanged to
   0.1 mV (run/slvt-ss). With slvt on the fine switches alone they fell to
   -1.40 and -0.025 LSB (run/slvtfine-ss). The idle switches leak at 125 C,
   and the leakage bypasses part of the string by an amount that changes
   at every carry.

Attempt 4, reference diode as 20 instances (rejected)
   With the reference diode as 20 instances of two fins, each with
   120 kohm, in place of eight of five fins, the DAC grows by 12 devices
   and keeps vi's ends to 0.1 mV without mismatch. vi at code 1023 then
   spans 0.111-0.251 V over the seeds at tt against 0.095-0.265 V, and the
   smallest step is 0.031 LSB at tt, -0.147 LSB at ss and 0.091 LSB at ff,
   all at seed 5, code 991, whose vi at code 1023 is 0.111 V at tt and
   0.114 V at ss (run/ref20-CORNER). The largest step is 1.66, 1.62 and
   1.65 LSB. The offsets of every device are drawn afresh when the
   device count changes, so the seeds are not the former ones. The
   diode's share of the spread is smaller, but the bias block's copy
   keeps most of it, and the DAC is then over its device budget.

What the low end needs
   A fine unit whose current does not follow its tap needs about 0.1 V more
   than vi's low end leaves, whether in the source or in a cascode on the
   fine bus. The other way is a narrower spread of the DAC's current over
   the seeds: for vi at code 1023 to stay at 0.12 V or more, the current may
   rise by at most about 7 % at the worst of 20 seeds, against 26 % at seed
   8 (14 % from the bias block's copy and 11 % from the DAC's reference
   diode). Eight more reference instances would cut the diode's part by
   about a third, within the DAC's device budget, but the copy's part is
   in the bias block.

Sweep points on pwl kinks (fixed)
   Each code line is a pwl of the sweep position, and its kinks sat exactly
   on the sweep points. The swap from code 769 to 768 fell back to gmin
   stepping in all 21 seeds at tt (run/w/ttall). With the same codes and
   every position shifted by 1000 it passed in seeds 0 and 8, and with
   three more points before the first code it still failed, so the failure
   follows the position's value, not the history of the sweep (run/w/A,
   run/w/B). Every line now moves between 0.25 of a point after one sweep
   point and 0.25 before the next, so each sweep point lies on a flat part
   of every line and applies the same code as before. The points that fall
   back to gmin stepping, including the first operating point of each of
   the 21 sweeps, fell as the table shows, and the bench's figures agree
   with the former ones within 0.002 LSB (run/base-CORNER against
   run/edge-CORNER).

   ======  =============  =============  ==============  ==============  ======  ======
   Corner  Fallbacks      Fallbacks      Iterations a    Iterations a    CPU-s   CPU-s
           before         after          point, before   point, after    before  after
   ======  =============  =============  ==============  ==============  ======  ======
   tt      86             47             13.5            11.6            142     126
   ss      55             21             10.1            9.1             97      99
   ff      312            268            36.8            33.3            309     322
   ======  =============  =============  ==============  ==============  ======  ======

   The CPU figures move by about 10 % with the load from other jobs on the
   machine, which is why ss and ff read higher after with fewer iterations.

Bench over its budget (open)
   The bench still takes more than 90 CPU-s a corner. At ss nearly all of
   its time is the sweep points themselves (about 7.5 Newton iterations
   each) and the first operating point of each sweep (about 380), which
   ngspice solves from scratch whatever state the circuit holds. At ff the
   points that fall back to gmin stepping take about two thirds of the
   iterations. They fall at the top of vi's range (travels between taps,
   the last point of a carry and the opening of a tap switch), where the
   lvt switches, with about 0.2 V of gate drive, run in weak inversion as
   source followers. The following did not cut them (ff seeds 0-5 or tt
   seeds 0-4, run/o and run/w): a swap in one point, a swap of three points
   with the releasing line at half level, half steps of the sweep, the
   codes in rising order, the sweeps in alternating directions, other
   orders of the lines at a carry, a waypoint at tap 16 of each travel,
   itl2 of 20 to 400, itl1 = 5, gminsteps = 1, noopiter (every point then
   steps gmin), pivrel = 0.1, gmin = 1e-10 and rshunt = 1e12. slvt switches
   left 3 fallbacks in ff seeds 0-5 against 63 (run/w/ff6-slvt), but fail
   the steps at ss (attempt 3 above). Row dac_bench_budget stays pending.

Fallbacks to gmin stepping at ff, traced (fix on a branch)
   A logging pass-through around the kit's OSDI model traced one failing
   point at ff (seed 0, carry 160 to 159). The first Newton iteration took
   the line that releases the tap-0 switch its whole 0.735 V in one linear
   solve, and with the switch in weak inversion at the top of vi the
   extrapolated current came out about 27 times its value with the wrong
   sign. The fine bus fell from 0.512 to 0.026 V, the top units' legs
   swung to hundreds of volts and the point ended in NaN and gmin stepping
   from zero. Tolerances, nodesets (which ngspice 45 applies again at every
   DC point), KLU, half-level intermediate codes and other schedules did
   not help. With closing lines seen whole and releasing lines at 0.4 of
   their swing in a point's first iteration, and one point a swap except
   onto the dump tap, the ff bench took 77.7 CPU-s against 223.5 for the
   present one run beside it (54.7k against 177.6k iterations, 38 against
   268 fallbacks), and every step stayed within 0.005 LSB at tt, ss and ff
   (run/dacA-ff and run/dacA-ff-pair2-base). Only a share of 0.3 to 0.5
   works. The change sits on the branch dac-release and has not been
   through CI.

13. Block fit at a 4 ps step
============================

Injection run stalled at a 4 ps step (open)
   At tt the injection run stalled 0.27 ns into the run, where a sampler
   decides on the first reference edge as p1 and n1 cross, with the ring's
   p1 node named and a singular matrix on the inner drain node of the
   serializer input's stand-in gate. The repeats with Gear's method, the
   tighter tolerances and a 3.8 ps step stalled too, and the run passed at
   2 ps (run/new3-tt-300-4p). By hand, a current tolerance of 1 nA stalled at
   the same point, and trtol=1 passed it and stalled at 3.2 ns
   (run/new1-tt-300-4p). At ss the sampler run at a rising crossing stalled
   at 4 ps and passed with Gear's method (run/new3-ss-300-4p). The loop deck
   holds the same ring, loads and samplers, so it is likely to meet the
   same stall at 4 ps.

Injection run without a start at ff (open)
   The injection run starts from the operating run's state through .ic,
   and at ff its first time point found no solution from some states
   whatever the step, tolerance or stepping method. With the 100 pA current
   tolerance on the ring runs at 2 ps the start moved by about 50 uV, and
   both the start with the band-leg bias nodes and the one from the ring
   nodes alone failed (run/new3-ff-300), where the same deck without it ran
   after one repeat with Gear's method (run/fin-ff-300, and the CI run of
   commit d55d669). So the ring runs keep the default tolerance at 2 ps. At
   4 ps the fit at ff stopped there, with the start 25 ps after a crossing
   and with a second start 78 ps after one (run/fin-ff-300-4p), and an
   operating point with gmin stepping failed as well (run/new3-ff-300-4p,
   by hand). A run that finds no solution at its first time point is no
   longer repeated at other steps, and the injection run now tries the
   second start before it stops. A start that does not rest on a
   constrained operating point of the whole deck is still needed.

Injection run at ff between two integration methods (open)
   At ff the injection runs stall with the trapezoidal rule or not
   depending on details far below any bound. The widths run's wait of
   0.35 ns instead of 0.5 ns moved the pulses' aim by 1 fs, and the
   250 MHz run, which ran with the trapezoidal rule in the CI run of commit
   d55d669, stalled and ran with Gear's method (run/fin-ff-both). Gear's
   method slows the ring by about 0.1 %, and the curve's errors moved by up
   to 2.9 ps, the shifts by up to 1.1 ps and the pulse centre by 0.63 ps. The
   300 MHz run takes Gear's method in both. The widths run waits 0.5 ns
   again, which gives the same decks as before, but the ff figures of the
   injection run rest on which method passes.

Widths run stalled at ff at a 4 ps step (open)
   At ff and 4 ps the widths run stalled with the default tolerances, with
   the low phases 37 ps longer, with Gear's method, the tighter tolerances
   and 3.8 ps, and passed at 2 ps (run/fin-ff-300-4p). The five stalled
   tries took 34.7 CPU-s before the 19.3 of the run that passed.

14. Relock after a wake
=======================

The runs below are the model bench's relock runs on the fits and jitter
budgets of the CI run named in the README, with the wake errors that its
standby ring runs gave (0.630 and 0.426 % at tt, 0.413 and 0.341 % at ss,
0.912 and 0.628 % at ff, at 250 and 300 MHz). Each figure is the worst,
at one reference end, over those of its 32 wakes that settle on the
calibrated crossing.

Wake gain stages blind to a slipping ring
   At ss and 300 MHz the ring drifts 11.3 ps a reference cycle at 0.341 %,
   while the largest correction of one pulse in the fitted injection curve
   is about 5 ps, so the injection holds no more than about 0.15 %. The
   ring slips, and the XOR sign averages out. At ff and 250 MHz the drift
   is 31 ps a cycle, a quarter of the half period, so the XOR sign reads
   late, late, early, early over and over. On the wake 0.912 % slow the DAC
   code stayed within 1 LSB of 729 for 2 us, through the 1/2 LSB stage
   (run/dbg/ff250). 16 wakes at ss and 32 at ff did not settle within
   2 us (run/base-ss, run/base-ff).

Slip steps with a first stage of 1/2 LSB
   A slip crosses the midpoint between two crossings, where the stage-2
   sign turns while the stage-1 sign holds, and the XOR sign after it
   tells whether the ring ran ahead or behind. The logic now steps the
   integral by 4 LSB against each slip while the wake gain runs. Every wake
   then settled, but the 1/2 LSB stage carried the code past the null behind
   the DAC's pole by more than the injection holds at ss and 300 MHz, and
   the ring slipped again: 486 and 824 ns at ss, 383 and 506 ns at ff, 635
   and 336 ns at tt (run/r1-CORNER). The same step with a first stage of
   1/4 LSB gave 436 and 514 ns at ss, 382 and 290 ns at ff, 364 and 313 ns
   at tt (run/r4-CORNER). Steps of 2 and 8 LSB with that stage gave a worst
   of 584 and 487 ns (run/k13-CORNER, run/k15-CORNER). The 4 LSB step was
   kept, because it holds the wake error down at a gain the DAC's pole
   damps better.

First stage of 1/4 LSB too slow where the injection holds
   With 1/4 LSB the logic bench's wake of 0.35 % failed on the hand-made
   sets logic_tt, logic_ss and logic_slow, at 1.3 to 4.2 us
   (run/logic-1). There the injection holds the whole wake error at a
   static phase near 30 ps, no slip is seen, and 1/4 LSB a cycle takes the
   code down too slowly behind those sets' slow DAC pole. The first stage
   is now 1/2 LSB a cycle and drops to 1/4 LSB from the first slip on, so
   a ring whose injection does not hold the wake error never gets the gain
   that overshoots it.

   The model bench then gave 358 and 304 ns at tt, 412 and 622 ns at ss
   and 394 and 315 ns at ff, every wake settled, and the INVERTED flag
   agreed with the crossing on every wake (run/m-CORNER-3). Bandwidth and
   peaking read as in that CI run. The logic bench had no failure and the
   reset test no unknown bit (run/logic-4), and its wake cases gave the same
   times as before. At 1.3 times the wake errors the worst was 664 ns
   (run/bx-CORNER), and at 0.1 % (0.2 % at tt) 565 ns (run/bs-CORNER).
   With the ring's phase walk and the crossing noise on, which the relock
   runs leave off, every wake stayed within 12 ps from 440 ns on, so the
   noise makes no false slips that matter (run/dbg/noisy-CORNER-FREF).

Wakes on the other crossing (open)
   31 to 33 of the 64 wakes at each corner settle on the other crossing
   (run/m-CORNER-3), against 34 at tt before. The injection captures the
   ring at whichever crossing is nearest when its slips stop, so the wake
   phase decides it. A ring release timed to land on the calibrated crossing, or
   a deliberate slip of half a period when the wake check finds the other
   crossing, is not built.
