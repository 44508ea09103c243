ring band coverage at vp = vmid, integral DAC output at both ends
* ============================================================================
* ring.sp  band coverage and overlap of the loaded ring
* ============================================================================

.param dac_level = 0
.param code      = 0

* ----------------------------------------------------------------------------
* Supplies and fixed controls
* ----------------------------------------------------------------------------
Vdd     vdd     0   {vdd}
Vss     vss     0   0
Vinj    inj     0   0
Ven     ring_en 0   {vdd}
Vdiven  div_en  0   0
Vsamp   samp    0   0

* band code as DC levels
Vband4  band4   0   {floor(code/16) % 2 * vdd}
Vband3  band3   0   {floor(code/8)  % 2 * vdd}
Vband2  band2   0   {floor(code/4)  % 2 * vdd}
Vband1  band1   0   {floor(code/2)  % 2 * vdd}
Vband0  band0   0   {code           % 2 * vdd}

* DAC output at code 0 (dac_level 0) or 1023 (dac_level 1) as its Thevenin
* equivalent, from bench/ring_dac.sp in the same run. The DAC is static here
* and its 166 devices took about half of each time step. The resistance keeps
* the shift of vi by the ring's gate leakage, the capacitance its filtering.
Vvi     vi_open 0   {vi_low + dac_level * (vi_high - vi_low)}
Rvi     vi_open vi  {rout_low + dac_level * (rout_high - rout_low)}
Cvi     vi      0   {cout_low + dac_level * (cout_high - cout_low)}

* ----------------------------------------------------------------------------
* Ring, its controls and its loads
* ----------------------------------------------------------------------------
* vp parked at vmid, again as the Thevenin equivalent from bench/ring_dac.sp.
* The ring takes nothing else from the bias block, whose 38 devices with the
* pump's diode cost about a fifth of each time step.
Vvp     vp_open 0   {vmid}
Rvp     vp_open vp  {rmid}
Cvp     vp      0   {cmid}

Xring vp vi band4 band3 band2 band1 band0 inj ring_en p1 n1 p2 n2 vdd vss ring

* samplers parked, divider in reset, output buffer into the serializer's gate
Xsamp1 p1 n1 samp sign1 vdd vss sampler
Xsamp2 p2 n2 samp sign2 vdd vss sampler
Xdiv   p1 div_en fb vdd vss divider
Xtapn  n1 vdd vss tapload
Xout   p2 n2 clk_p clk_n vdd vss outbuf

* input of one INVx8_ASAP7_75t_R (8 x 3 fins a side) and 10 fF of wire
.subckt serializer_input in vdd vss
Ngate_n vss in vss vss nmos_rvt l=20n nfin=24
Ngate_p vdd in vdd vdd pmos_rvt l=20n nfin=24
Cwire   in  vss {10f*cscale}
.ends serializer_input

Xserp clk_p vdd vss serializer_input
Xsern clk_n vdd vss serializer_input

* Start on the limit cycle so that a few periods settle it.
.ic v(p1)=0.7 v(n1)=0 v(p2)=0.35 v(n2)=0.35

* The steered DAC's code lines stalled the step on their sources' branch
* currents at the default 1 pA; 100 pA is a thousandth of a unit current.
* The direct solve of the held start state never converges, so the operating
* point goes straight to source stepping, about 220 iterations a run at ff
* against 300 for gmin stepping.
.options method=trap klu rshunt=1e9 abstol=1e-10 noopiter gminsteps=0
.save v(p1) v(n1)

* ----------------------------------------------------------------------------
* Sweep every band at both DAC ends
* ----------------------------------------------------------------------------
.control
* Crossings come from vector arithmetic, not meas, because every meas line
* would be read as a figure of the deck.
set codes = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 )
let f_slow = vector(32) * 0
let f_fast = vector(32) * 0
let failures = 0
let period_first = 0.8n

* Each run settles for 0.1 ns and three quarters of a period, past the first
* rising crossing, then reads two periods' time. The window is sized from the
* band below, which is slower, and the first band at code 1023 takes it from
* band 0 at code 0. A window of two periods holds at least two crossings of
* each direction, so the period comes from the rising and the falling spans
* together, each a whole number of periods.
foreach level 0 1
  alterparam dac_level = $level
  if $level = 0
    let settle_time = 1n
    let stop_time = 2.2n
  else
    let settle_time = 0.1n + 0.75 * period_first
    let stop_time = settle_time + 2 * period_first + 8p
  end
  foreach c $codes
    alterparam code = $c
    reset
    * The trapezoidal rule's phase error at 4 ps lowers the top band by
    * 0.15 % at tt and 0.18 % at ff against 2 ps, at half the points.
    tran 4p $&stop_time 0 4p

    * crossings of p1 - n1 after the settling time, interpolated
    let swing = v(p1) - v(n1)
    let last = length(swing) - 1
    let before = swing[0,$&last - 1]
    let after = swing[1,$&last]
    let t_before = time[0,$&last - 1]
    let t_after = time[1,$&last]
    let rising = (before lt 0) and (after ge 0) and (t_before gt settle_time)
    let falling = (before ge 0) and (after lt 0) and (t_before gt settle_time)
    let t_cross = t_before - before * (t_after - t_before) / (after - before + 1e-12)
    * rounded, because the mean times the length can fall just short of an integer
    let count_rising = floor(mean(rising) * length(rising) + 0.5)
    let count_falling = floor(mean(falling) * length(falling) + 0.5)
    if (count_rising >= 2) and (count_falling >= 2)
      let span_rising = vecmax(rising * t_cross) - vecmin(rising * t_cross + (1 - rising))
      let span_falling = vecmax(falling * t_cross) - vecmin(falling * t_cross + (1 - falling))
      let period = (span_rising + span_falling) / (count_rising + count_falling - 2)
      let frequency = 1 / period / 1e9
      let settle_time = 0.1n + 0.75 * period
      let stop_time = settle_time + 2 * period + 8p
      if $c = 0
        let period_first = period
      end
    else
      let frequency = 0
      let failures = failures + 1
    end
    echo "band $c dac $level frequency $&frequency GHz"
    if $level = 0
      let f_slow[$c] = frequency
    else
      let f_fast[$c] = frequency
    end
    destroy tran1
  end
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
let f_low  = vecmin(f_slow)
let f_high = vecmax(f_fast)
let overlap = 1e9
let k = 0
while k < 31
  let overlap_k = (f_fast[k] - f_slow[k + 1]) / (f_fast[k] - f_slow[k]) * 100
  if overlap_k < overlap
    let overlap = overlap_k
  end
  let k = k + 1
end
if failures > 0
  echo "ring: $&failures runs did not oscillate"
  let overlap = -1e3
end
echo "f_low_ghz = $&f_low"
echo "f_high_ghz = $&f_high"
echo "overlap_pct = $&overlap"
.endc

.end
