ring band coverage at vp = vmid, integral DAC at both ends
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
Vbiasen bias_en 0   {vdd}
Vdiven  div_en  0   0
Vsamp   samp    0   0

* band code as DC levels
Vband4  band4   0   {floor(code/16) % 2 * vdd}
Vband3  band3   0   {floor(code/8)  % 2 * vdd}
Vband2  band2   0   {floor(code/4)  % 2 * vdd}
Vband1  band1   0   {floor(code/2)  % 2 * vdd}
Vband0  band0   0   {code           % 2 * vdd}

* DAC at code 0 (dac_level 0: unit 0 on tap 0) or 1023 (dac_level 1: units 0-30
* on the top, unit 31 on tap 31)
Vdac_top30  dac_top30  0 {dac_level * vdd}
Vdac_top29  dac_top29  0 {dac_level * vdd}
Vdac_top28  dac_top28  0 {dac_level * vdd}
Vdac_top27  dac_top27  0 {dac_level * vdd}
Vdac_top26  dac_top26  0 {dac_level * vdd}
Vdac_top25  dac_top25  0 {dac_level * vdd}
Vdac_top24  dac_top24  0 {dac_level * vdd}
Vdac_top23  dac_top23  0 {dac_level * vdd}
Vdac_top22  dac_top22  0 {dac_level * vdd}
Vdac_top21  dac_top21  0 {dac_level * vdd}
Vdac_top20  dac_top20  0 {dac_level * vdd}
Vdac_top19  dac_top19  0 {dac_level * vdd}
Vdac_top18  dac_top18  0 {dac_level * vdd}
Vdac_top17  dac_top17  0 {dac_level * vdd}
Vdac_top16  dac_top16  0 {dac_level * vdd}
Vdac_top15  dac_top15  0 {dac_level * vdd}
Vdac_top14  dac_top14  0 {dac_level * vdd}
Vdac_top13  dac_top13  0 {dac_level * vdd}
Vdac_top12  dac_top12  0 {dac_level * vdd}
Vdac_top11  dac_top11  0 {dac_level * vdd}
Vdac_top10  dac_top10  0 {dac_level * vdd}
Vdac_top9   dac_top9   0 {dac_level * vdd}
Vdac_top8   dac_top8   0 {dac_level * vdd}
Vdac_top7   dac_top7   0 {dac_level * vdd}
Vdac_top6   dac_top6   0 {dac_level * vdd}
Vdac_top5   dac_top5   0 {dac_level * vdd}
Vdac_top4   dac_top4   0 {dac_level * vdd}
Vdac_top3   dac_top3   0 {dac_level * vdd}
Vdac_top2   dac_top2   0 {dac_level * vdd}
Vdac_top1   dac_top1   0 {dac_level * vdd}
Vdac_top0   dac_top0   0 {dac_level * vdd}
Vdac_fine31  dac_fine31  0 {dac_level * vdd}
Vdac_fine30  dac_fine30  0 0
Vdac_fine29  dac_fine29  0 0
Vdac_fine28  dac_fine28  0 0
Vdac_fine27  dac_fine27  0 0
Vdac_fine26  dac_fine26  0 0
Vdac_fine25  dac_fine25  0 0
Vdac_fine24  dac_fine24  0 0
Vdac_fine23  dac_fine23  0 0
Vdac_fine22  dac_fine22  0 0
Vdac_fine21  dac_fine21  0 0
Vdac_fine20  dac_fine20  0 0
Vdac_fine19  dac_fine19  0 0
Vdac_fine18  dac_fine18  0 0
Vdac_fine17  dac_fine17  0 0
Vdac_fine16  dac_fine16  0 0
Vdac_fine15  dac_fine15  0 0
Vdac_fine14  dac_fine14  0 0
Vdac_fine13  dac_fine13  0 0
Vdac_fine12  dac_fine12  0 0
Vdac_fine11  dac_fine11  0 0
Vdac_fine10  dac_fine10  0 0
Vdac_fine9   dac_fine9   0 0
Vdac_fine8   dac_fine8   0 0
Vdac_fine7   dac_fine7   0 0
Vdac_fine6   dac_fine6   0 0
Vdac_fine5   dac_fine5   0 0
Vdac_fine4   dac_fine4   0 0
Vdac_fine3   dac_fine3   0 0
Vdac_fine2   dac_fine2   0 0
Vdac_fine1   dac_fine1   0 0
Vdac_fine0   dac_fine0   0 {(1 - dac_level) * vdd}
Vdac_tap31  dac_tap31  0 {dac_level * vdd}
Vdac_tap30  dac_tap30  0 0
Vdac_tap29  dac_tap29  0 0
Vdac_tap28  dac_tap28  0 0
Vdac_tap27  dac_tap27  0 0
Vdac_tap26  dac_tap26  0 0
Vdac_tap25  dac_tap25  0 0
Vdac_tap24  dac_tap24  0 0
Vdac_tap23  dac_tap23  0 0
Vdac_tap22  dac_tap22  0 0
Vdac_tap21  dac_tap21  0 0
Vdac_tap20  dac_tap20  0 0
Vdac_tap19  dac_tap19  0 0
Vdac_tap18  dac_tap18  0 0
Vdac_tap17  dac_tap17  0 0
Vdac_tap16  dac_tap16  0 0
Vdac_tap15  dac_tap15  0 0
Vdac_tap14  dac_tap14  0 0
Vdac_tap13  dac_tap13  0 0
Vdac_tap12  dac_tap12  0 0
Vdac_tap11  dac_tap11  0 0
Vdac_tap10  dac_tap10  0 0
Vdac_tap9   dac_tap9   0 0
Vdac_tap8   dac_tap8   0 0
Vdac_tap7   dac_tap7   0 0
Vdac_tap6   dac_tap6   0 0
Vdac_tap5   dac_tap5   0 0
Vdac_tap4   dac_tap4   0 0
Vdac_tap3   dac_tap3   0 0
Vdac_tap2   dac_tap2   0 0
Vdac_tap1   dac_tap1   0 0
Vdac_tap0   dac_tap0   0 {(1 - dac_level) * vdd}

* ----------------------------------------------------------------------------
* Ring, its controls and its loads
* ----------------------------------------------------------------------------
Xbias bias_en ibias_cp ibias_dac vmid vdd vss bias
Xdac
+ dac_top30 dac_top29 dac_top28 dac_top27 dac_top26 dac_top25 dac_top24 dac_top23
+ dac_top22 dac_top21 dac_top20 dac_top19 dac_top18 dac_top17 dac_top16 dac_top15
+ dac_top14 dac_top13 dac_top12 dac_top11 dac_top10 dac_top9 dac_top8 dac_top7
+ dac_top6 dac_top5 dac_top4 dac_top3 dac_top2 dac_top1 dac_top0 dac_fine31
+ dac_fine30 dac_fine29 dac_fine28 dac_fine27 dac_fine26 dac_fine25 dac_fine24 dac_fine23
+ dac_fine22 dac_fine21 dac_fine20 dac_fine19 dac_fine18 dac_fine17 dac_fine16 dac_fine15
+ dac_fine14 dac_fine13 dac_fine12 dac_fine11 dac_fine10 dac_fine9 dac_fine8 dac_fine7
+ dac_fine6 dac_fine5 dac_fine4 dac_fine3 dac_fine2 dac_fine1 dac_fine0 dac_tap31
+ dac_tap30 dac_tap29 dac_tap28 dac_tap27 dac_tap26 dac_tap25 dac_tap24 dac_tap23
+ dac_tap22 dac_tap21 dac_tap20 dac_tap19 dac_tap18 dac_tap17 dac_tap16 dac_tap15
+ dac_tap14 dac_tap13 dac_tap12 dac_tap11 dac_tap10 dac_tap9 dac_tap8 dac_tap7
+ dac_tap6 dac_tap5 dac_tap4 dac_tap3 dac_tap2 dac_tap1 dac_tap0
+ ibias_dac vi vdd vss dac
* the pump's diode takes the bias copy; vp sits at vmid with the pump parked
Ndiode ibias_cp ibias_cp vss vss nmos_lvt l=40n nfin=4
Vpark vp vmid 0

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

.options method=trap klu rshunt=1e9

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

foreach level 0 1
  alterparam dac_level = $level
  let stop_time = 3.5n
  let settle_time = 1n
  foreach c $codes
    alterparam code = $c
    reset
    tran 2p $&stop_time 0 2p

    * rising crossings of p1 - n1 after the settling time, interpolated
    let swing = v(p1) - v(n1)
    let last = length(swing) - 1
    let before = swing[0,$&last - 1]
    let after = swing[1,$&last]
    let t_before = time[0,$&last - 1]
    let t_after = time[1,$&last]
    let rising = (before lt 0) and (after ge 0) and (t_before gt settle_time)
    let t_cross = t_before - before * (t_after - t_before) / (after - before + 1e-12)
    let count = mean(rising) * length(rising)
    if count >= 3
      let first = vecmin(rising * t_cross + (1 - rising))
      let final = vecmax(rising * t_cross)
      let period = (final - first) / (count - 1)
      let frequency = 1 / period / 1e9
      let stop_time = 0.2n + 5 * period
      let settle_time = 0.2n + 1.5 * period
    else
      let frequency = 0
      let failures = failures + 1
    end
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
