# pumpringclock: 4.0-4.8 GHz injection-locked ring PLL

pumpringclock is a clock multiplier for the transmitter of an 8-9.6 Gb/s
half-rate serial link on the ASAP7 FinFET kit. It multiplies a 250-300 MHz
reference by exactly 16 and drives the serializer's clock input, clk_p and
clk_n, each into its own INVx8_ASAP7_75t_R gate, at 4.0-4.8 GHz, from 0.7 V
+-5 % and -40 to 125 C. A charge-pump loop with a
digital integral path finds the frequency, a calibrated pulse injection sets
the phase, and two sampling flops keep it there. The design is pre-layout, on
the kit's predictive BSIM-CMG models.

## 1. Design

A two-stage pseudo-differential ring of inverter-latch cells is tuned by three
parallel pMOS loads on each output: the proportional control vp, the integral
DAC output vi and five binary-weighted band legs. Once per reference cycle a
rail-to-rail pulse turns on an nMOS switch across the first stage's outputs.
The delay line (delta-T) places that pulse on a crossing of the ring, so the
injection removes the phase error that the ring gathered during the cycle.
Two StrongARM samplers read the ring at the pulse centre, one on each stage,
and the exclusive-OR of their signs is an early/late sign at either crossing.
In lock the pump is parked and the digital integral path (the frequency
tracking loop) keeps the ring on 16 x fref from that sign.

The signal flow is shown below.

```
ref_in -> refbuf -> ref ------------------------------------> pfd <-- fb <-- divider (/16) <-- p1
                     |                                         | up/dn, early
                     +--> dtline --> pulser --inj--> ring       v
                     |                 | samp        ^  ^      cp (Rp to vmid, Cp) --> vp
                     |                 v             |  |
                     |    sampler x2 (p1/n1, p2/n2)  |  +-- vi <-- dac <-- code
                     |          | sign1, sign2       +-- band legs
                     +--> logic (clk) <-- early, fb          p2/n2 --> outbuf --> clk_p/clk_n
                            --> band, dac, delta-T, pulse width, enables    bias --> ibias, vmid
```

Every analog block is one hand-written SPICE subcircuit in spice/. The control
logic is synthesisable SystemVerilog in rtl/, clocked by the buffered
reference. Its registers are listed in doc/registers.rst. The integral path
keeps a 12-bit fraction below the DAC's LSB, and a first-order delta-sigma
carries it into the LSB, so the DAC's output pole holds vi between codes. The
band search holds the DAC at code 768, near the middle of the ring's span on
the DAC.

The integral DAC steers 32 equal current units, which are never switched
off. For code 32k + j, units 0 to k-1 feed the top of a 32-segment resistor
load, unit k feeds its tap j, and the others go to a dump. Every code step
therefore rests on one unit's current over 32, whatever the mismatch, and the
DAC is monotonic by its structure. The logic decodes the code into the
select lines and registers them, so no line leaves it through a gate.

A real-number SystemVerilog model (model/) runs around the same logic. Its
parameters come from bench/fit.py, which measures the blocks on transistors at
the corner of the run: the DAC's transfer, the ring's band table (five bands
measured, the rest from a cubic through them), its frequency against vi and
Kvco on vp at each reference end after the start-up transient of its
band-leg bias, the shift that one injection pulse leaves against its error at
each end (the share about the null and the falling shift of errors near the
pulse's edge), the delay line's
code table (each bit alone and the full code of each half, the coarse codes
as sums of their bits and the fine codes interpolated in value), the pulser,
the samplers' decision instant, the pump, the PFD, the divider and the
reference buffer.
bench/jitter.py turns the ring's impulse sensitivity from charge kicks and the
devices' .noise at the cycle's bias points into a random-jitter estimate.

## 2. Blocks

The key figures below come from each block's own testbench at the typical
corner, run with bench/sim.py (`make block-NAME` repeats it in run/NAME-tt).
The ring's row is from the scaled ring and the dtline's from its 126 nm fine
loads (the same bench, also run at ss for the figure in brackets); the others
are from the first cut. The transistor counts are the N devices of each
subcircuit.

| Block | Transistors | Key figures at tt |
|---|---|---|
| refbuf | 4 | edges 5.2/4.5 ps, delay 10.2 ps |
| dtline | 108 | range 257.4 ps, coarse step 15.5-16.1 ps, fine step 1.17-1.21 ps (1.66-1.69 ps at ss) |
| pulser | 24 | width 40-72 ps in four steps, samplers' decision within 0.52 ps of the pulse centre |
| ring | 57 | 2.86-5.94 GHz over 32 bands with its real loads, band step <= 3.38 %, Kvco 166-169 MHz/V near 4.0 and 4.8 GHz, injection share 0.41 with a 55 ps pulse, 565 uW at 4.81 GHz |
| sampler (x2) | 26 | input load 0.118 fF whatever samp does, offset 3.10 ps at 3 sigma over 20 seeds, resolves 0.25 ps (run/sampler-tt, with the inner reset and the tail's diffusion) |
| divider | 49 | divides by 16 up to 12 GHz (8.5 GHz at ss), clock to fb 79 ps |
| tapload | 4 | copy of the divider tap on n1 |
| pfd | 35 | reset pulse 40 ps, no dead zone down to 1 ps |
| cp | 16 | Icp 20.0 uA, up/down mismatch 2.1 % over vp 0.25-0.45 V, pole 10.6 MHz |
| dac | 166 | vi 0.649-0.230 V, LSB 0.410 mV, steps 0.71-1.07 LSB without mismatch, pole 2.03 MHz (run/dac-tt by hand, tt only since Rbase became 6 kohm) |
| bias | 37 | 9.95 uA to the pump, vmid 0.350 V, vi moves 0.001 LSB with vp 0.1 V either side of vmid, starts in 15 ns (with the single pass device and copies; not rerun since they became degenerated stacks) |
| outbuf | 16 | no duty figure: its block bench drives p2 and n2 from ideal pulses, and driven by the ring the buffer fails the specification's 53 % at ff (duty read at half the supply on each output into its INVx8) |

## 3. Results

The figures below come from `signoff run signoff/pll.toml` in a run of
`.ci/run` on a clean clone of commit fa6e656 on six cores of this machine
(`taskset -c 2-7`, empty HOME, run folders build/signoff/pll/spec/BENCH/CORNER).
Its spec check met 17 of 27 items. The injection timing was withheld at
every corner and relock missed at ss (both on the pending list with their
figures), and the other misses are rows not built yet. Every figure
is from the schematic with the estimated wire load of 0.15 fF a net. Most analog blocks still use devices longer than the
kit's 20 nm gate, so Kvco, the band table and the pump's output resistance
rest on the models' extrapolation; the DAC and the bias block's current
copies are 20 nm.

The loop bench measures the blocks at its corner and at its own reference
end (bench/fit.py), runs the model's cold start through BAND, ACQUIRE,
CAL_DT and TRACK on that fit, and takes the delta-T code, the DAC code held
in CAL_DT and the code at which the model's FTL settles. The fit measures
the ring's operating run in the band that the model's band search picks,
so that band's curve is a measured one. One free run of the transistor
ring in the calibration setting (samplers and pulser clocked by the
reference, injection gated, the pump running on the PFD's reset pulses as
in the injection-off window) at the model's code, read over whole
reference periods from 3.5 ns on, places the null on transistors with the
slope of the fitted curve at that code. The whole transistor deck then
starts a quarter of a reference period before the first fb edge and runs
at fref = 300 MHz (4.8 GHz): 12 reference cycles with the pump on and
injection off at the model's held offset from the null, then 40 with
injection on, the pump parked, the FTL's code loaded on the edge that
enables injection and a 30 ps reference step. The logic drives the DAC
select lines that the run's codes can move, the others are DC levels, and
the bench reads the logic's code back at every reference edge. fb, early,
sign1 and sign2 each drive the D input of a kit flip-flop (DFFHQNx1)
clocked by the logic clock, and the serializer's input gate drives the
clock pins of four serializer flops.

The free run and the deck run from their start at 2 ps at tt and ff and at
4 ps at ss, with no repeat after a stall. A 4 ps step stalled at tt and ff
where a sampler decides, and at ff from the first nanosecond on (Design
failures, section 3).

The injection timing error is the error after the 12th injection-off cycle
plus the part still to come. That part comes from a fit of the whole window
with the loop's own modes: the two of the pump's proportional path with its
Rp Cp pole, and the DAC's output pole (`inj_projection_ps`). Where it
exceeds 1 ps the loop had not settled, and the bench withholds
`inj_error_ps` (it prints `inj_error_unsettled_ps` instead), so the row
fails. The step response is compared over the 40 injected cycles, model
and transistors both about the transistors' settled phase of their last
four cycles, so a different settled phase counts in full. Lock, spur and
power come from the last cycles of the same run.

The table below gives the loop bench's figures.

| Figure (transistors, loop bench) | tt | ss | ff | Limit | State |
|---|---|---|---|---|---|
| lock_ps (final 10 cycles) | 0.541 | 2.08 | 0.477 | at most 5 | met |
| inj_error_ps (settled, injection off) | withheld (-0.84) | withheld (+7.96) | withheld (+6.50) | at most 10 | pending |
| error after 12 cycles and part still to come (ps) | +1.40, -2.24 | +6.39, +1.57 | +4.21, +2.29 | | printed |
| spur_dbc (serializer input, read before the integral path settles) | -48.5 | -36.4 | -47.5 | at most -30 | met as read; the settled spur at ff is worse |
| power_mw (analog blocks) | 0.778 | 0.629 | 1.02 | at most 8 at tt | met |
| step_agree_pct (model against transistors, 40 cycles) | 4.20 | 6.70 | 19.4 | at most 20 | met |
| time step (ps) | 2 | 4 | 2 | | |
| CPU-seconds a reference cycle of the deck | 49.9 | 28.3 | 52.2 | | |
| CPU-minutes of the loop bench | 50.3 | 30.7 | 52.5 | 20 planned | over |

The injection-off window still drifts 0.05-0.13 ps a cycle after its 12
cycles at every corner, so the part still to come exceeds 1 ps and the
bench withholds the timing error. Its source is not found yet (Design
failures, section 3). At ff the step agreement of 19.4 % leaves little
margin: the model's response is 5.8 ps from the transistors' at the step.

The ring bench (bench/ring.py) reads the DAC's output at codes 0 and 1023
from an operating point and the output impedance of the DAC and bias block
(bench/ring_dac.sp), then runs the ring in each of its 32 bands at both ends
with that output as a Thevenin source, since the DAC is static there. Its
figures moved by less than 3e-6 against the deck with the whole DAC at tt,
for half the CPU time (run/ringsrc3-tt against run/ringtime-tt). It gave
the band rows. vp enters in the same way as the Thevenin equivalent of
vmid, and each band runs at a 4 ps largest step for 0.1 ns and three
quarters of a period of settling and two periods of reading. Against the
bench of the CI run of d55d669 at 2 ps this lowers every band by
0.01-0.23 % (Design failures, section 11).

| Figure (transistors, ring bench) | tt | ss | ff | Limit | State |
|---|---|---|---|---|---|
| f_low_ghz | 2.82 | 2.11 | 3.68 | at most 4.0 | met |
| f_high_ghz | 6.30 | 6.05 | 6.79 | at least 4.8 | met |
| overlap_pct | 73.3 | 59.2 | 82.7 | at least 30 | met |

The model bench (bench/model.py) measures the blocks again at its own
corner and at both reference ends, adds the jitter budget and runs the
model at 250 and 300 MHz. The model's ring follows the DAC's measured vi
table and the ring's frequency against vi, and it carries the free-running
ring's phase walk, sized from the jitter budget and drawn from fixed seeds.
Bandwidth and peaking are taken with injection off at the lowest ACQUIRE
gain, with 3 ps and 30 ps sinusoidal reference phase and with a tone as
large as the loop's own in-loop rms error, the worst of each. Every tone
runs with the walk on, and the response to the same walk without a tone is
taken off it. The linear bandwidth with the integral path held is printed
beside them.

The standby limits are part of the datasheet. Standby may last any time in
which the temperature changes by at most 2 C and the supply by at most
3.5 mV either way. The bench runs the transistor ring at the corner and at
those limits, at each end's operating band and code, with the bias and DAC
at each condition. The wake error is the largest change of the ring's
frequency. Relock is from standby with injection straight on, worst over 16
wake phases at that error of either sign and over the wakes that settle on
the calibrated crossing. Wakes on the other crossing are counted apart
(inverted_wakes), and the logic's INVERTED flag, which it sets as its last
wake gain stage ends, must agree with the model on every wake (the
project's own row inverted_flag).

| Figure (model) | tt | ss | ff | Limit | State |
|---|---|---|---|---|---|
| bw_min_mhz | 1.94 | 1.49 | 2.44 | at least 1 | met |
| bw_max_mhz | 1.99 | 1.58 | 2.48 | at most 4 | met |
| peaking_db | 0.117 | 0.018 | 0.160 | at most 2 | met |
| bw_linear_mhz (integral path held) | 1.97 | 1.56 | 2.44 | | printed |
| wake error at the standby limits, 250 / 300 MHz (%) | 0.630 / 0.379 | 0.414 / 0.341 | 0.916 / 0.628 | | printed |
| relock_ns | 422 | 1036 | 357 | at most 1000 | missed at ss (pending) |
| wakes that did not settle within 2 us, of 64 | 0 | 0 | 0 | | printed |
| inverted_wakes, of 64 | 34 | 32 | 30 | | printed |
| inverted_flag_disagreements | 0 | 0 | 0 | 0 (own row) | met |
| rj_ps (estimate, worse end) | 1.20 | 2.16 | 0.800 | at most 3.5 at tt | met |
| rj_ps at 250 / 300 MHz | 1.11 / 1.20 | 1.74 / 2.16 | 0.727 / 0.800 | | printed |
| Kvco on vp at 300 MHz (MHz/V) | 168 | 140 | 202 | 110-230 planned | |

At these wake errors the injection can't hold the ring at first, so it
slips until the integral path has taken out enough of the error. While the
wake gain runs, the logic steps the integral by 4 LSB against every slip
that the samplers show, and it lowers the first wake gain once a slip has
been seen (Design failures, section 14). The injection then captures the
ring at whichever crossing is nearest, so about half of the wakes land on
the other crossing. Most of the wake error comes from the ring's supply
pushing.

The random-jitter estimate at tt and 300 MHz, the worse end, splits as
doc/jitter_budget.rst gives it, whose table and plot are generated from a
run's jitter.json by scripts/jitter_table.py and scripts/phase_noise_plot.py
(`make jitter-doc`). The plot below gives the phase noise by source at both
ends, generated from a jitter run by hand at tt (run/jitter-tt of the
jitter budget's branch, 1.237 ps at 250 MHz and 1.223 ps at 300 MHz).

![phase noise by source](doc/plots/phase_noise.png)

The DAC bench (bench/dac.py) runs one DC sweep of the steered DAC for each of
20 fixed seeds of the kit's vt_sigma, drawn on the DAC, the bias block that
feeds it and the pump's mirror input, and for the circuit without mismatch.
The sweep holds the 128 codes around every carry (32k-2 to 32k+1), whose 95
steps are the carries and the first and last steps of each segment, where a
seed's largest and smallest steps lie (Design failures, section 9). Its
figures in the CI run are given in the table below against the project's
own rows of at most 4 and at least 0 LSB.

| Figure (DAC bench, 20 seeds) | tt | ss | ff |
|---|---|---|---|
| largest step (LSB) | 1.72 (seed 8, code 31) | 1.78 (seed 8, code 31) | 1.66 (seed 8, code 31) |
| smallest step (LSB) | -0.66 (seed 8, code 959) | -0.58 (seed 8, code 959) | -0.82 (seed 8, code 959) |
| vi at codes 0 and 1023 without mismatch (V) | 0.552-0.157 | 0.523-0.153 | 0.579-0.162 |
| DAC bias current without mismatch, over the seeds (uA) | 9.91, 8.43-11.65 | 7.85, 6.76-9.20 | 13.01, 10.99-15.31 |
| CPU time (s) | 110 | 87 | 241 |

The bias block's pass device and copies are now degenerated stacks of 20 nm
gates, which narrows the spread of the DAC's current over the seeds at tt
from 5.15-18.41 uA to 8.43-11.65 uA. Seed 8, whose span is 14 % above
nominal, still loses its smallest steps at the low end of vi (pending row
pll:spec:dac_step_min). There the unit on the fine bus sits about 10 mV
above the units on the top, and at a leg near 0.10 V its current follows
the leg, so the current it loses along the last taps outweighs its step of
one segment. Wider or slvt switches, less degeneration, a higher vi and a
reference diode of 20 instances were tried and missed (Design failures,
sections 9 and 12). The code lines now move between sweep points rather
than on them, which took most fallbacks to an operating point from scratch
out of the sweep, and the bench keeps to its budget of 90 CPU-seconds a
corner at tt and ss but not at ff (pending row dac_bench_budget). `make dac-steps-full` sweeps every
code of every seed by hand as the check on the choice of codes. Its first
run at tt, over seeds 0 to 2 on the 6 kohm DAC, stopped in each seed at a
carry where no operating point was found (run/dac-full-tt-seeds0-2), so the
choice is not yet checked.

The logic bench (bench/logic.py) closes the logic's loops around the model on
the parameter sets in tests/cases/ at 250 and 300 MHz. Besides the cold
starts, calibration failures, standby cases and the DAC rail, it holds a wake
whose standby ends on a count-window boundary (it must stay in TRACK),
locked across a wake, skip_cal where the bench allows it and where it does
not, CAL_DT against the model's mean crossing to one fine step over 5 noise
seeds at both ends, and frequency errors of 0.3 % (lock holds) and 0.5 %
(lock is lost). In the CI run it reported no failed checks and 6 listed misses in 125.4 CPU-seconds, the CAL_DT cases of
tests/cases/misses_logic.json that end 1.08-1.67 ps from the mean crossing
against fine steps of 0.87-1.65 ps. The reset test in Icarus leaves no
output unknown. Two faults are planted by signoff: a pulse-width register
left out of the reset, which the reset test catches, and a pump filter
capacitor a decade too large, which the model's peaking at tt catches. In the CI run both were caught.
A bandwidth below the model bench's sweep now reads as the sweep's lowest
frequency, an upper bound under the row's 1 MHz floor; at ss the fault took
peaking to 8.64 dB by hand (run/cpfault-ss), where the earlier bench had
stopped.

The plot below shows vp, vi and the ring's phase against the reference grid
over a loop bench run by hand at tt on this design (doc/plots/lock_transient.png,
made by scripts/plots.py from run/lt2).

![lock transient](doc/plots/lock_transient.png)

Rows that are not met, and parts not built yet, are listed with their reasons
in signoff/pending.

## 4. Use

Two commands do all the set-up and work on a fresh machine with the tools of
section 6:

| Command | What it does |
|---|---|
| `make loop` | runs the closed loop at the typical corner on transistors and prints its figures |
| `make test` | builds the kit cell copy and the logic, and runs the measurement and logic tests |

Other targets run one bench at one corner: `make block-NAME CORNER=ss`,
`make ring`, `make fit` (the block fit alone at both reference ends; `bench/fit.py --fref 300e6 --step 4p` fits one end at another largest time step), `make jitter`,
`make model-smoke` (cold starts of the model on the hand-made parameter sets),
`make logic-bench`, `make reset-test`, `make fault-logic` (the early-injection
slip on a copy of the tree), `make loop-behavioural` (the same loop with a
behavioural ring and divider), `make phase-check` (two loop starts 20 ps
apart), `make step-check FROM=FOLDER` (the ss loop at 2 ps with ngspice's
default tolerances on the fit and calibration of an ss loop run at its own
step of 4 ps), `make offwindow CORNER=ss FROM=FOLDER` (the loop's presets held for
60 injection-off cycles), `make shunt-check FROM=FOLDER` (the tt loop with the
node shunt at 1e12), `make dac-steps` (the DAC's codes around every carry over 20 mismatch seeds), `make dac-steps-full` (every DAC code), `make jitter-doc
JITTER=FOLDER` (the jitter document's table and plot from a run's
jitter.json) and `make signoff`.

## 5. Sign-off

`signoff` is a tool that the project needs. `signoff run signoff/pll.toml`
runs every bench at the typical, slow and fast corners and holds each figure
to the specification. Its last line is the verdict, and only SIGNOFF PASS is
signed off. What is not met yet is listed, with its reason, in signoff/pending,
which CI prints.

CI (`.ci/run`) installs what it uses, runs `make test` and then the whole of
`signoff run`.

The CPU time of the benches in the CI run named in section 3 is given in
the table below, in CPU-minutes (user and system time that each bench
prints or its ngspice children took).

| Bench | tt | ss | ff |
|---|---|---|---|
| loop (fit, one free run and the 52-cycle deck) | 50.3 | 30.7 | 52.5 |
| model (fit, jitter budget, standby ring runs, model) | 9.6 | 9.1 | 9.8 |
| ring | 1.4 | 1.4 | 1.3 |
| DAC | 1.8 | 1.4 | 4.0 |
| logic (once) | 2.7 | | |

The loop deck takes 50-52 CPU-seconds a reference cycle at 2 ps with its
736-752 transistors (the logic input flops add 96) and 28 at 4 ps at ss.
The planted pump-filter fault names a row that holds peaking at tt alone,
so it runs the model bench once (faults 575 s in all in the two-core run).

A run of `.ci/run` on a clean clone of commit 7f67521, which differs from
the one of section 3 only in the pending list, on two cores
(`taskset -c 0,1`, empty HOME) took 203.2 CPU-minutes (user 202.2 and
system 1.0 of `time`) and 108.2 minutes, and gave the same figures. That is
over the budget of 120 CPU-minutes and 80 minutes on two cores (pending
row ci_budget). The three loop benches take 133 CPU-minutes of it, because
the deck now holds 40 injected cycles and only ss runs at 4 ps (Design
failures, section 3).

## 6. Tools

The machine image provides ngspice 45 with OSDI and d_cosim, Icarus Verilog 13,
Yosys with read_slang, the ASAP7 kit under $PDK_ROOT and `signoff`. CI installs
pytest, numpy and matplotlib (for the plot scripts) from PyPI.
