.. ===========================================================================
.. jitter_budget.rst  random-jitter estimate of the ring PLL
.. ===========================================================================

======================
Random-jitter estimate
======================

The random jitter of the PLL is an estimate, not a measurement. ngspice has
no periodic noise analysis and its devices are silent in a transient, so
bench/jitter.py combines the impulse sensitivity function (ISF) of the
loaded transistor ring, found with charge kicks, with device noise from
.noise at frozen bias points. Each source then passes through the transfer
of the pulse injection and is integrated from 100 kHz to 125 MHz.

1. Sources
==========

1.1 Ring
--------

The ring runs twice with the loads of the ring bench (samplers, divider tap
and its copy, output buffer into the serializer's gates, DAC and bias), at
the band and DAC code nearest 16 x fref: once free and once with 22 charge
kicks of 0.02 fC, one a period, with trap integration at 200 steps a
period. The settled shift of each kick against the free run gives the
sensitivity h = dt/dq at ten phases a stage, taken alternately on the p and
n node in their own frames and fitted with four harmonics. A kick of twice
the charge checks linearity, and a kick on n1 at the phase of the one on p1
checks the p/n symmetry.

Every ring device is frozen alone at 16 points of the free run's last period,
and .noise (default solver) gives its drain noise, which is split into a white
and a flicker part. The white parts add as the cycle mean of
(h_source - h_drain)^2 S, and the flicker part of each device as the square
of the cycle mean of (h_source - h_drain) sign(I) sqrt(S_flicker). The slow
control lines (vp, vi and the band legs' gate lines) enter with gains from
the same ISF and the AC admittance of the devices that they drive, and with
their noise from .noise of the bias, DAC, parked pump and stopped ring.

1.2 Reference path and source
-----------------------------

One transient of the kit buffer, refbuf, the delay line at code 8/8 and the
pulser, with the switch, samplers and PFD as loads, gives every edge from the
reference source to both edges of inj. The path is traced back from inj
through the latest input of each channel-connected stage. The timing error
of an edge is the noise charge that its stage gathers from the start of the
swing to the mid-rail crossing, over the charging current at the crossing
(noise voltage over slew), with the stage frozen at three points of the ramp
and its stack nodes left free. The pulse centre takes half of each inj edge.

The reference source is an assumption: a floor of -150 dBc/Hz at 300 MHz,
flat over the band.

1.3 Injection
-------------

A pulse removes a share beta of the phase error once a reference period T.
With x the free-running ring phase at the pulses, the held correction obeys
S_k = (1 - beta) S_{k-1} + beta x_k, so the ring's own noise sees 1 - G B and
the timing noise of the pulses sees G B, where B = beta / (1 - (1 - beta)
z^-1) and G is the zero-order hold over T. Ring noise near the multiples of
fref folds in through G B. The -3 dB corner of the high-pass falls a little
under beta fref / 2 pi, at 17.8 MHz for beta = 0.445 and 300 MHz.

The injection share comes from the fit. Without a fit, three pulses follow
the kicks in the kicked run, and beta is the slope of the phase step against
the timing error between the two pulses that bracket the lock point.

2. Results
==========

The estimates below come from bench/jitter.py by hand without a fit, at
fref = 300 MHz with the DAC at mid code (run folders run/jitter-CORNER),
so the ring runs within 2 % of 4.8 GHz and the injection share is the
script's own. Every figure is from the schematic.

The table below lists the shares of each source and the figures that the
model and the logic take from the estimate.

========================================== =========== =========== ===========
Figure                                     tt          ss          ff
========================================== =========== =========== ===========
band, ring frequency (GHz)                 17, 4.887   21, 4.839   8, 4.773
injection share (three pulses)             0.445       0.136       0.691
injection corner (MHz)                     17.8        6.1         25.7
ring devices (ps rms)                      3.51        10.3        1.76
ring band bias (ps rms)                    6.53        20.5        1.84
ring in all (ps rms)                       7.41        22.9        2.55
DAC, vi (ps rms)                           0.17        0.38        0.10
pump, vp (ps rms)                          0.02        0.05        0.02
reference path (ps rms)                    0.32        0.30        0.24
reference source, assumed (ps rms)         0.15        0.08        0.19
total, rj_ps (ps rms)                      7.42        22.9        2.57
ring power (uW)                            35.7        30.0        40.7
white FM constant c (s^2/s)                2.33e-14    4.84e-14    4.96e-15
flicker corner of the free ring (kHz)      19          20          42
crossing_sigma, injection off (ps rms)     7.67        10.7        3.82
pulse-centre white jitter (fs rms)         632         1127        371
CPU time of the script (s)                 93          99          99
========================================== =========== =========== ===========

The specification bounds the total at 3.5 ps rms at tt, and the ring's part
of the budget is 1.5 ps, so neither is met. The ring's own band bias gives
most of it: the legs of all four nodes share the gate-line noise of one
select switch and one bias diode. At tt the ring would need about 24 times
its fins (0.87 mW) for 1.5 ps as it is, about 5.5 times with the gate lines
filtered, and about 4.5 times for a total of 3.5 ps. At ss the ring is twice
as noisy (c) and the weak injection (corner 6 MHz) passes more of its noise,
which gives three times the share at tt.

The script works at one end of the reference range, 300 MHz unless it is
given --fref low. At 250 MHz (4.04 GHz, band 10) the tt estimate is 5.1 ps
with an injection share of 0.547 (run/jitter-tt-low), so the high end is the
worse one at tt.

The plot below shows the phase noise of each source in lock at tt, with the
free-running ring for reference (doc/plots/phase_noise.png, made by
scripts/phase_noise_plot.py from run/jitter-tt).

.. image:: plots/phase_noise.png

3. Checks
=========

The vp gain that the ISF predicts from the vp loads' admittance agrees with
the ring's measured tuning gain, which checks the scale of the ISF.

The table below lists the checks at each corner. The ring's testbench gives
185 MHz/V on vp at band 16 (tt).

=========================================== =========== =========== ===========
Check                                       tt          ss          ff
=========================================== =========== =========== ===========
vp gain from the ISF (MHz/V)                -187        -124        -263
twice the charge on p1 (% of the peak)      +0.07       +0.85       -0.12
n1 against p1, own frame (% of the peak)    -5.2        +0.4        -5.5
=========================================== =========== =========== ===========

The reference path's noise over slew was compared once at tt with charge
kicks on three of its nodes in a separate run of the path deck. The kicks
moved the pulse centre within 15 % of 1/I on the delay-line nodes, and 35 %
less on dref, whose slow input makes its edge partly follow the input.
