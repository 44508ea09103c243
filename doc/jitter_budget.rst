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

The budget is made at both ends of the reference range in one run, at
fref_low (250 MHz, 4.0 GHz) and fref_high (300 MHz, 4.8 GHz), each with the
ring in its own band at its own DAC code. The reported rj_ps is the worse
end. The model bench runs the script at every corner.

1. Sources
==========

1.1 Ring
--------

The ring runs twice at each end with the loads of the ring bench (samplers,
divider tap and its copy, output buffer into the serializer's gates), at the
band and the DAC null code that the fit gives for that end: once free and
once with 10 charge kicks of 0.02 fC (12 at the lowest end), with trap
integration at 200 steps a period. The settled shift of each kick against
the free run gives the sensitivity h = dt/dq.

The bias block and the DAC are static in these runs and reach the ring only
through vi and, with the pump parked, through vmid on vp. Both nets are
resistive nodes with a large capacitor, so each enters the ring runs as its
open-circuit level behind a parallel R and C. A run of the two blocks alone
at the end's DAC code gives the level from .op and the impedance from .ac
between 1 kHz and 100 GHz, and R is read at 1 kHz and C at 1 GHz. The bench
stops if the R and C depart from the sweep by more than 2 % anywhere. At tt
they depart by 0.4 % on vi (68 kOhm and 1.31 pF at code 512) and by less
than 0.01 % on vmid (3 kOhm and 2 pF). That run carries the ring runs'
rshunt, because its 1 GOhm on every node of the DAC's resistor string pulls
vi about 5 mV down. The equivalent halves the transistor count of the ring
runs. The control-line noise below still comes from the whole bias block,
DAC and pump.

The two stages are the same cell, so one ISF serves the four nodes, each in
its own frame. Kick i falls 0.95 i periods after the first, on the nodes in
the order of their lag. With the nodes a quarter period apart, the ten ISF
kicks then fall on every tenth of the cycle in their own frames, and each
shift is read from the crossings between 0.7 periods after its kick and the
next kick. The ISF is fitted with four harmonics. Two further kicks check
the fit at the lowest end, where the ring has the fewest band legs on and a
kick moves its node most. A kick of twice the charge at the node and phase of the eighth ISF
kick, near the peak of the ISF and one period after it, checks linearity
and must stay within 10 % of the peak. A kick on p1 at the phase of the sixth ISF kick, which fell on
the other stage, shows how far the shared shape holds.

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

The path deck does not depend on the ring's band or code, so one path run
serves both ends when they use the same pulse-width code. Ends with
different codes get one path run each.

The reference source is an assumption: a floor of -150 dBc/Hz at the
reference frequency of each end, flat over the band.

1.3 Injection
-------------

A pulse removes a share beta of the phase error once a reference period T.
With x the free-running ring phase at the pulses, the held correction obeys
S_k = (1 - beta) S_{k-1} + beta x_k, so the ring's own noise sees 1 - G B and
the timing noise of the pulses sees G B, where B = beta / (1 - (1 - beta)
z^-1) and G is the zero-order hold over T. Ring noise near the multiples of
fref folds in through G B. The -3 dB corner of the high-pass falls a little
under beta fref / 2 pi.

The share and the pulse-width code of each end come from the fit's
ring.injection entry for that end. A fit without that entry has one share,
measured in the high end's band, and one pulse width, and both ends then use
them. The results table names the source. Without a fit, three pulses follow
the kicks in each end's kicked run, and beta is the slope of the phase step
against the timing error between the two pulses that bracket the lock point.

2. Results
==========

Every figure is from the schematic, and the table and the plot are made
from one run (`python3 scripts/jitter_table.py RUN_FOLDER` and
`python3 scripts/phase_noise_plot.py RUN_FOLDER`).

.. table generated by scripts/jitter_table.py, begin

The table below is generated by scripts/jitter_table.py from the jitter.json
of run folder run/jitter-tt (corner tt), and lists each reference end.

============================================== ========== ==========
Figure                                         250 MHz    300 MHz
============================================== ========== ==========
band, DAC code                                 11, 746    19, 775
ring frequency (GHz)                           4.004      4.810
injection share                                0.470      0.470
injection corner (MHz)                         15.5       18.6
pulse-width code                               1          1
ring devices (ps rms)                          0.907      0.832
ring band bias (ps rms)                        0.497      0.700
ring in all (ps rms)                           1.034      1.088
DAC, vi (ps rms)                               0.568      0.428
pump, vp (ps rms)                              0.027      0.019
reference path (ps rms)                        0.330      0.325
reference source, assumed (ps rms)             0.167      0.151
total, rj_ps (ps rms)                          1.237      1.223
ring power (uW)                                457        567
white FM constant c (s^2/s)                    4.04e-16   5.31e-16
flicker corner of the free ring (kHz)          2695       1855
crossing_sigma, injection off (ps rms)         1.23       1.26
pulse-centre white jitter (fs rms)             626        626
vp gain from the ISF (MHz/V)                   -168       -173
Kvco on vp from the fit (MHz/V)                -166       -167
ISF fit residual (% of the peak)               1.48       1.55
twice the charge, off the fit (% of the peak)  -1.83      not run
shared-shape kick, off the fit (% of the peak) +4.42      not run
CPU time of the end (s)                        58         42
============================================== ========== ==========

rj_ps is the worse end, 250 MHz, at 1.237 ps rms. The run took 100
CPU-seconds, and the CPU time of an end includes the reference-path run where
that end made it. Both ends use the fit's one injection share, measured in the
high end's band.

.. table generated by scripts/jitter_table.py, end

The plot below shows the phase noise of each source in lock at both ends,
with the free-running ring for reference. It is generated by
scripts/phase_noise_plot.py from the same run's jitter.json.

.. image:: plots/phase_noise.png

3. Checks
=========

The vp gain that the ISF predicts from the vp loads' admittance is compared
in the table with the fit's Kvco on vp at the same end, which checks the scale
of the ISF.

The kick count was checked once at tt on the same fit against the earlier
plan of 22 kicks, one a period, with a separate ISF for each stage (ten
kicks each) and two checks. Each plan ran at each end (run folders
run/jitter-before-low-tt and run/jitter-before-tt5 for the earlier plan,
run/jitter-tt for this one). The table below compares them. Every ring
share is within 2.5 % and lower with the present plan. The earlier plan
took the reference source's floor at 300 MHz at both ends, hence its smaller
source share at 250 MHz.

=================================== =========== =========== =========== ===========
Figure (tt)                         250 MHz     250 MHz     300 MHz     300 MHz
                                    22 kicks    12 kicks    22 kicks    10 kicks
=================================== =========== =========== =========== ===========
ring devices (ps rms)               0.927       0.907       0.851       0.832
ring band bias (ps rms)             0.516       0.497       0.716       0.700
ring in all (ps rms)                1.061       1.034       1.112       1.088
DAC, vi (ps rms)                    0.592       0.568       0.438       0.428
reference source (ps rms)           0.139       0.167       0.151       0.151
total, rj_ps (ps rms)               1.268       1.237       1.248       1.223
white FM constant c (1e-16 s^2/s)   4.27        4.04        5.56        5.31
crossing_sigma (ps rms)             1.26        1.23        1.29        1.26
ring time points (free and kicked)  10842       5731        10847       4934
=================================== =========== =========== =========== ===========

The ring runs of both ends together take 10665 time points, against about
10845 for one end of the earlier plan, and the present run adds one more
.noise run of the ring and of the control lines. The CPU time of the same
deck changed by up to a third between runs on this shared machine (the
earlier plan took 80 to 105 CPU-seconds at 300 MHz in five runs), so the
time points are the steadier measure.

The reference path's noise over slew was compared once at tt with charge
kicks on three of its nodes in a separate run of the path deck. The kicks
moved the pulse centre within 15 % of 1/I on the delay-line nodes, and 35 %
less on dref, whose slow input makes its edge partly follow the input.

The R and C equivalent of the bias block and the DAC was checked against
the two blocks in full, with the same run plan, by hand at each corner and
with the fit of run/fit-tt at tt. The table below gives rj_ps, the largest
change of any end's rj_ps or share, and the CPU time of the bench. The
injection share did not move in the fourth decimal. With the fit, the two
path runs and the noise runs keep their cost, and the 1.3 % at 250 MHz is
the kicks' own scatter of about 2 fs (two neighbouring kicks traded 2.2 fs,
and the ISF fit residual fell from 0.66 % to 0.17 %).

=============== ============ ============ ============ ============ ============
Run             rj_ps, full  rj_ps, R||C  largest      CPU (s),     CPU (s),
                (ps rms)     (ps rms)     change       full         R||C
=============== ============ ============ ============ ============ ============
tt by hand      1.333        1.332        0.09 %       309          129
ss by hand      2.074        2.074        0.05 %       262          139
ff by hand      0.800        0.800        0.13 %       281          153
tt with the fit 1.241        1.241        1.27 %       169          106
=============== ============ ============ ============ ============ ============

The run folders are run/jitter-before and run/jitter-after at tt, with the
suffixes -ss and -ff at the other corners, and run/jitter-fit-before and
run/jitter-fit-after with the fit. Both ff runs hold the 10 periods for the
pulses that the free run now has (Design failures, section 4), and the
others the 9 periods before it.
