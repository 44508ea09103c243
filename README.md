# pumpringclock: 4.0-4.8 GHz injection-locked ring PLL

pumpringclock is a clock multiplier for the transmitter of an 8-9.6 Gb/s
half-rate serial link on the ASAP7 FinFET kit. It multiplies a 250-300 MHz
reference by exactly 16 and drives the serializer's differential clock input
at 4.0-4.8 GHz, from 0.7 V +-5 % and -40 to 125 C. A charge-pump loop with a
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
| sampler (x2) | 24 | input load 0.118 fF whatever samp does, offset 3.14 ps at 3 sigma over 20 seeds, resolves 0.25 ps |
| divider | 49 | divides by 16 up to 12 GHz (8.5 GHz at ss), clock to fb 79 ps |
| tapload | 4 | copy of the divider tap on n1 |
| pfd | 35 | reset pulse 40 ps, no dead zone down to 1 ps |
| cp | 16 | Icp 20.0 uA, up/down mismatch 2.1 % over vp 0.25-0.45 V, pole 10.6 MHz |
| dac | 166 | vi 0.550-0.153 V, LSB 0.388 mV, steps 0.46-1.14 LSB without mismatch, pole 1.75 MHz (1.23 MHz at ss) |
| bias | 16 | 9.95 uA to the pump, vmid 0.350 V, vi moves 0.001 LSB with vp 0.1 V either side of vmid, starts in 15 ns |
| outbuf | 16 | duty 49.9 %, 47.48-52.52 % over 20 mismatch seeds |

## 3. Results

The figures below come from `signoff run signoff/pll.toml` in the CI run on a
clean clone of this landing on a two-core machine (run folders
build/signoff/pll/spec/BENCH/CORNER). Every one is from the schematic with the
estimated wire load of 0.15 fF a net. The devices are longer than the models'
21 nm in most analog blocks, so Kvco, the DAC's gain and the pump's output
resistance rest on the models' extrapolation.

The loop bench measures the blocks at its corner (bench/fit.py), runs the
model's cold start through BAND, ACQUIRE, CAL_DT and TRACK on that fit, and
takes the delta-T code, the DAC code held in CAL_DT and the code at which the
model's FTL settles from it. It polishes the DAC null with two transistor
ring runs, then runs the whole transistor deck at fref = 300 MHz (4.8 GHz): 6
reference cycles with the pump on and injection off at the model's held
offset from the null, then 40 with injection on, the pump parked, the FTL's
code loaded on the edge that enables injection and a 30 ps reference step.

| Figure (transistors, loop bench) | tt | ss | ff | Limit | State |
|---|---|---|---|---|---|
| lock_ps (final 10 cycles) | 0.238 | 1.51 | 1.75 | at most 5 | met |
| inj_error_ps (injection off) | 4.21 | 8.94 | 2.85 | at most 10 | met |
| spur_dbc (serializer input) | -54.6 | -38.6 | -35.3 | at most -30 | met |
| power_mw (analog blocks) | 0.774 | 0.626 | 1.01 | at most 8 at tt | met |
| step_agree_pct (model against transistors) | 11.5 | 6.76 | 15.0 | at most 20 | met |
| drift with injection off (ps a cycle) | 0.828 | 0.552 | 0.355 | | printed |
| CPU-minutes of the loop bench | 22.0 | 20.5 | 26.1 | 25 planned | pending (ff over) |
| CPU-seconds of its block fit and model run | 254 | 250 | 253 | 300 planned for the fit | met |

The ring bench gave the band rows.

| Figure (transistors, ring bench) | tt | ss | ff | Limit | State |
|---|---|---|---|---|---|
| f_low_ghz | 2.82 | 2.11 | 3.68 | at most 4.0 | met |
| f_high_ghz | 6.32 | 6.00 | 6.81 | at least 4.8 | met |
| overlap_pct | 73.9 | 50.0 | 83.0 | at least 30 | met |

The model bench (bench/model.py) measures the blocks again at its own
corner, adds the jitter budget and runs the model at 250 and 300 MHz. The
model's ring follows the DAC's measured vi table and the ring's frequency
against vi, and it carries the free-running ring's phase walk, sized from the
jitter budget and drawn from fixed seeds. Bandwidth and peaking are taken
with injection off at the lowest ACQUIRE gain, with 3 ps and 30 ps
sinusoidal reference phase and with a tone as large as the loop's own
in-loop rms error, the worst of each. Every tone runs with the walk on, and
the response to the same walk without a tone is taken off it. The linear
bandwidth with the integral path held is printed beside them.

The standby limits are part of the datasheet. Standby may last any time in
which the temperature changes by at most 2 C and the supply by at most
3.5 mV either way. The bench runs the transistor ring at the corner and at
those limits, at each end's operating band and code, with the bias and DAC
at each condition. The wake error is the largest change of the ring's
frequency over the four pairs of signs. Relock is from standby with
injection straight on, worst over 16 wake phases at that error of either
sign and over the wakes that settle on the calibrated crossing. Wakes on the
other crossing are counted apart (inverted_wakes), and the logic's INVERTED
flag must agree with the model on every wake.

The table below gives this bench at tt, run by hand on the landed design
(run/model-tt-full, fit and jitter budget made in the same run). The CI
figures in the next table come from the earlier form of the bench.

| Figure (model, tt) | 250 MHz | 300 MHz | Limit |
|---|---|---|---|
| in-loop rms phase error (ps) | 5.66 | 5.79 | |
| -3 dB bandwidth over the three tones (MHz) | 1.949-1.960 | 1.960-1.963 | 1-4 |
| peaking, worst of the three tones (dB) | 0.02 | 0.11 | at most 2 |
| linear bandwidth, integral path held (MHz) | 1.958 | 1.979 | |
| wake error at the standby limits (%) | 0.577 | 0.375 | |
| relock on the calibrated crossing (ns) | over 2000 | 947 | at most 1000 |
| wakes on the other crossing, of 32 | 0 | 17 | |
| wakes whose INVERTED flag disagrees | 0 | 15 | none |

| Figure (model) | tt | ss | ff | Limit | State |
|---|---|---|---|---|---|
| bw_min_mhz | 1.91 | 1.55 | 2.45 | at least 1 | met |
| bw_max_mhz | 1.96 | 1.65 | 2.51 | at most 4 | met |
| peaking_db | 1.33 | 1.86 | 0.614 | at most 2 | met |
| relock_ns | 213 | 410 | 194 | at most 1000 | met |
| rj_ps (estimate, 100 kHz to 125 MHz) | 1.25 | 2.15 | 0.842 | at most 3.5 at tt | met |
| Kvco on vp at 300 MHz (MHz/V) | 167 | 141 | 204 | 110-230 planned | |

The random-jitter estimate at tt splits into 1.11 ps from the ring
(0.716 ps from its band-leg bias, 0.851 ps from its own devices),
0.438 ps from the DAC's vi, 0.325 ps from the reference path and
0.151 ps from the reference source, taken as a -150 dBc/Hz floor at
300 MHz (an assumption). The ring is scaled about twenty times in fins and
draws about 0.56 mW at 4.8 GHz (ring testbench at tt). The plot below gives
the phase noise by source at tt (doc/plots/phase_noise.png, made by
scripts/phase_noise_plot.py from the jitter run inside a model bench run by
hand at tt on the scaled ring, run/s7/model-tt, 1.24 ps in all).

![phase noise by source](doc/plots/phase_noise.png)

The DAC bench (bench/dac.py) steps the steered DAC through every code in one
transient for each of 20 fixed seeds of the kit's vt_sigma, drawn on the
DAC, the bias block that feeds it and the pump's mirror input, and reads vi
at the end of each 8 ns hold. Its figures, by hand in run/dac-CORNER, are
given in the table below against the project's own rows of at most 4 and
at least 0 LSB.

| Figure (DAC bench, 20 seeds) | tt | ss | ff |
|---|---|---|---|
| largest step (LSB) | 2.71 | 2.33 | 3.21 (16 seeds) |
| smallest step (LSB) | -0.94 | -0.89 | -1.06 (16 seeds) |
| CPU time (s) | 1421 | 1222 | 1173 |

At tt every negative step comes from a seed whose offsets raise the DAC's
current by 11 % or more, mostly through the bias block's copy, so that its
units run out of headroom at the low end of vi. At ff four seeds (5, 13, 16 and 20) find no operating point
at code 0, so the bench fails there. The bench takes about 15 times its
budget of 90 CPU-seconds a corner (Design failures, section 7).

The logic bench (bench/logic.py) closes the logic's loops around the model on
six parameter sets in tests/cases/ at 250 and 300 MHz. It reported
no failed check in the CI run: with the 126 nm fine loads the slow extreme's
fine step is 1.81 ps, so a calibration that ends one fine step from the
noiseless code stays within the 2 ps test. The reset test in Icarus leaves no
output unknown. Two faults are
planted by signoff: a pulse-width register left out of the reset, which the
reset test catches, and a pump filter capacitor a decade too large, which the
model's peaking catches.

The plot below shows vp, vi and the ring's phase against the reference grid
over a loop run at tt (doc/plots/lock_transient.png, made by scripts/plots.py
from the first landing's CI run).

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
`make ring`, `make fit` (the block fit alone), `make jitter`,
`make model-smoke` (cold starts of the model on the hand-made parameter sets),
`make logic-bench`, `make reset-test`, `make fault-logic` (the early-injection
slip on a copy of the tree), `make loop-behavioural` (the same loop with a
behavioural ring and divider), `make phase-check` (two loop starts 20 ps
apart), `make step-check` (the tt loop at a 2 ps and a 1 ps time step),
`make dac-steps` (every DAC code over 20 mismatch seeds), `make jitter-doc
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

The loop bench spends 250-254 CPU-seconds in the block fit and the model's
calibration, about 1 CPU-minute in the two ring runs that polish the DAC null
and the free run, and the rest in the 46-cycle deck at a 2 ps step
(21.8, 19.9 and 26.9 CPU-seconds a reference cycle at tt, ss and ff
in the CI run, against 41 at the first landing's 1 ps). The fit measures each
bit of the delta-T line alone and the full code of each half, and each band
over one period. The loop deck and the fit's injection run go straight to
source stepping for their operating points and hold currents to 100 pA in
place of 1 pA, which ran the ff decks through at 2 ps where they had stalled
(doc/failures.rst, sections 3 and 6). A deck that still stalls at 2 ps is
repeated at 1.9 ps, then at 1 ps; in the CI run none did. The ff deck ran
beside the model benches and took 26.9 CPU-seconds a cycle, against 19.6 in a
run by hand with the other core mostly idle (run/l10/ff3, the same figures to
the last digit), so the ff loop bench took 26.1 CPU-minutes against its 25.
`make step-check` ran the tt loop at both steps on the same fit and
calibration (run/step-2p-tt, run/step-1p-tt, before these changes): lock 0.70 against 0.57 ps, injection
error 4.47 against 5.29 ps, spur -45.9 against -47.0 dBc, and 24.9 against
41.3 CPU-seconds a reference cycle.

The CI run of this landing ran on a two-core machine (taskset -c 0,1) in
82.0 minutes of wall time and 143.0 CPU-minutes (user and system time of
`time bash .ci/run`). It ended SIGNOFF OPEN, with every failing row on the pending list, and both faults were caught (PASS faults, 2 of 2).
That run was made on commit 1d4f818; the commits after it change the README,
doc/ and signoff/pending, and make the loop bench build its deck heads with
bench/fit.py's head() in place of its own copy, which writes the same lines
(checked with `make test`, not with a CI run).

## 6. Tools

The machine image provides ngspice 45 with OSDI and d_cosim, Icarus Verilog 13,
Yosys with read_slang, the ASAP7 kit under $PDK_ROOT and `signoff`. CI installs
pytest, numpy and matplotlib (for the plot scripts) from PyPI.
