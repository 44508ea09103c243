* ============================================================================
* ring.sp  two-stage inverter-latch ring oscillator
* ============================================================================

.subckt ring vp vi band4 band3 band2 band1 band0 inj ring_en p1 n1 p2 n2 vdd vss

* ----------------------------------------------------------------------------
* Stage 1, inputs crossed from stage 2
* ----------------------------------------------------------------------------
* 40 fins, twenty times the first cut: the ring's own noise falls with its
* current while the samplers, taps and buffer stay as they are. At 120n the
* added gate load puts band 0 near 2.8 GHz.
Nin1p   p1  n2  vss vss nmos_lvt  l=120n nfin=40
Nin1n   n1  p2  vss vss nmos_lvt  l=120n nfin=40

* 20 fins at 130n: the latch pMOS sets band 0, 3.65 GHz at ff
Nlatch1pn p1 n1 vss vss nmos_lvt l=130n nfin=20
Nlatch1pp p1 n1 vdd vdd pmos_lvt l=130n nfin=20
Nlatch1nn n1 p1 vss vss nmos_lvt l=130n nfin=20
Nlatch1np n1 p1 vdd vdd pmos_lvt l=130n nfin=20

* ----------------------------------------------------------------------------
* Stage 2
* ----------------------------------------------------------------------------
Nin2p   p2  p1  vss vss nmos_lvt  l=120n nfin=40
Nin2n   n2  n1  vss vss nmos_lvt  l=120n nfin=40

Nlatch2pn p2 n2 vss vss nmos_lvt l=130n nfin=20
Nlatch2pp p2 n2 vdd vdd pmos_lvt l=130n nfin=20
Nlatch2nn n2 p2 vss vss nmos_lvt l=130n nfin=20
Nlatch2np n2 p2 vdd vdd pmos_lvt l=130n nfin=20

* ----------------------------------------------------------------------------
* Proportional and integral loads
* ----------------------------------------------------------------------------
* The small gains come from long channels. The kit models are fitted near
* minimum length, so both gains are taken from the testbench, not from hand
* estimates, and change steeply with l.

* One slvt fin at 200n gives 137-205 MHz/V at tt, ss and ff from 4.0 to
* 4.8 GHz. Scaled 340n rvt loads spread it over 128-405 MHz/V, because their
* weak inversion follows the corner and their gain fell with the band.
Nvp1p   p1  vp  vdd vdd pmos_slvt l=200n nfin=1
Nvp1n   n1  vp  vdd vdd pmos_slvt l=200n nfin=1
Nvp2p   p2  vp  vdd vdd pmos_slvt l=200n nfin=1
Nvp2n   n2  vp  vdd vdd pmos_slvt l=200n nfin=1

* rvt at 200n, 14 fins: vi from 0.55 V to 0.15 V spans 9 % at band 16
Nvi1p   p1  vi  vdd vdd pmos_rvt  l=200n nfin=14
Nvi1n   n1  vi  vdd vdd pmos_rvt  l=200n nfin=14
Nvi2p   p2  vi  vdd vdd pmos_rvt  l=200n nfin=14
Nvi2n   n2  vi  vdd vdd pmos_rvt  l=200n nfin=14

* ----------------------------------------------------------------------------
* Band leg bias
* ----------------------------------------------------------------------------
* 192 fins and 3.45k, about 116 uA: every leg of the four nodes mirrors
* this node, so its noise moves the frequency as the band code does. The
* diode is 16 leg units at the legs' current per fin, four times the first
* cut's share, which cuts that noise power by four. Cbias filters it at the
* ring frequency and its images.
Nbias   vband vband vdd vdd pmos_lvt l=80n nfin=192
Rbias   vband vss {3.45k*rscale}
Cbias   vband vdd {2.4p*cscale}

* ----------------------------------------------------------------------------
* Band gate drivers
* ----------------------------------------------------------------------------
* An asserted bit pulls its gate line to vband, not to vss, so each leg is a
* mirror of the bias diode. A leg switched fully on would stall the ring.
* 96-fin nMOS: its channel noise reaches every leg of its bit, and at 12
* fins it gave more than half of the gate-line noise power. The pMOS only
* holds an idle line at vdd.
Nsel4p  gate4 band4 vdd   vdd pmos_lvt l=20n nfin=12
Nsel4n  gate4 band4 vband vss nmos_lvt l=20n nfin=96
Nsel3p  gate3 band3 vdd   vdd pmos_lvt l=20n nfin=12
Nsel3n  gate3 band3 vband vss nmos_lvt l=20n nfin=96
Nsel2p  gate2 band2 vdd   vdd pmos_lvt l=20n nfin=12
Nsel2n  gate2 band2 vband vss nmos_lvt l=20n nfin=96
Nsel1p  gate1 band1 vdd   vdd pmos_lvt l=20n nfin=12
Nsel1n  gate1 band1 vband vss nmos_lvt l=20n nfin=96
Nsel0p  gate0 band0 vdd   vdd pmos_lvt l=20n nfin=12
Nsel0n  gate0 band0 vband vss nmos_lvt l=20n nfin=96

* ----------------------------------------------------------------------------
* Band legs, binary weighted
* ----------------------------------------------------------------------------
* 12 fins a unit at 80n: one unit moves band 0 by about 3.4 % at tt
Nleg4p1 p1 gate4 vdd vdd pmos_lvt l=80n nfin=192
Nleg4n1 n1 gate4 vdd vdd pmos_lvt l=80n nfin=192
Nleg4p2 p2 gate4 vdd vdd pmos_lvt l=80n nfin=192
Nleg4n2 n2 gate4 vdd vdd pmos_lvt l=80n nfin=192

Nleg3p1 p1 gate3 vdd vdd pmos_lvt l=80n nfin=96
Nleg3n1 n1 gate3 vdd vdd pmos_lvt l=80n nfin=96
Nleg3p2 p2 gate3 vdd vdd pmos_lvt l=80n nfin=96
Nleg3n2 n2 gate3 vdd vdd pmos_lvt l=80n nfin=96

Nleg2p1 p1 gate2 vdd vdd pmos_lvt l=80n nfin=48
Nleg2n1 n1 gate2 vdd vdd pmos_lvt l=80n nfin=48
Nleg2p2 p2 gate2 vdd vdd pmos_lvt l=80n nfin=48
Nleg2n2 n2 gate2 vdd vdd pmos_lvt l=80n nfin=48

Nleg1p1 p1 gate1 vdd vdd pmos_lvt l=80n nfin=24
Nleg1n1 n1 gate1 vdd vdd pmos_lvt l=80n nfin=24
Nleg1p2 p2 gate1 vdd vdd pmos_lvt l=80n nfin=24
Nleg1n2 n2 gate1 vdd vdd pmos_lvt l=80n nfin=24

Nleg0p1 p1 gate0 vdd vdd pmos_lvt l=80n nfin=12
Nleg0n1 n1 gate0 vdd vdd pmos_lvt l=80n nfin=12
Nleg0p2 p2 gate0 vdd vdd pmos_lvt l=80n nfin=12
Nleg0n2 n2 gate0 vdd vdd pmos_lvt l=80n nfin=12

* ----------------------------------------------------------------------------
* Injection switch and dummy
* ----------------------------------------------------------------------------
* slvt at 40n, 3 fins: a quarter-period pulse at 4.8 GHz corrects 0.41 of
* the phase error at tt, 0.30 at ss and 0.44 at ff, and the null sits within
* 3.5 ps of the crossing. An rvt switch at 150n, near its threshold at
* mid-rail, spread the share twice as wide and held the null 6-9 ps early.
Ninj    p1  inj  n1  vss nmos_slvt l=40n  nfin=3
Ndummy  p2  vss  n2  vss nmos_slvt l=40n  nfin=3

* ----------------------------------------------------------------------------
* Stop clamp and dummies
* ----------------------------------------------------------------------------
* ring_en low pulls p1 up and parks the ring near p1 n1 p2 n2 = 1 0 0 1.
* 40 fins, as the input device that it overrides
Nstop   p1  ring_en vdd vdd pmos_lvt l=20n nfin=40
Nstopn1 n1  vdd     vdd vdd pmos_lvt l=20n nfin=40
Nstopp2 p2  vdd     vdd vdd pmos_lvt l=20n nfin=40
Nstopn2 n2  vdd     vdd vdd pmos_lvt l=20n nfin=40

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_p1    p1    vss {cwire}
Cw_n1    n1    vss {cwire}
Cw_p2    p2    vss {cwire}
Cw_n2    n2    vss {cwire}
Cw_vband vband vss {cwire}
Cw_gate4 gate4 vss {cwire}
Cw_gate3 gate3 vss {cwire}
Cw_gate2 gate2 vss {cwire}
Cw_gate1 gate1 vss {cwire}
Cw_gate0 gate0 vss {cwire}

.ends ring
