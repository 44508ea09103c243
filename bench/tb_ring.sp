tb_ring loaded ring: tuning, band steps, injection and power
* ============================================================================
* tb_ring.sp  ring tuning, gains, injection share and power
* ============================================================================

.param vp_shift     = 0
.param vi_level     = 0.35
.param code         = 16
.param pulse_time   = 100n
.param pulse_width  = 55p
.param enable_time  = 1p
.param enable_start = {vdd}

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------
* The loads run from their own supply so that power counts the ring alone.
Vdd      vdd      0   {vdd}
Vdd_load vdd_load 0   {vdd}
Vss      vss      0   0
Vvp      vp       0   {vdd/2 + vp_shift}
Vvi      vi       0   {vi_level}

* band code as DC levels
Vband4   band4    0   {floor(code/16) % 2 * vdd}
Vband3   band3    0   {floor(code/8)  % 2 * vdd}
Vband2   band2    0   {floor(code/4)  % 2 * vdd}
Vband1   band1    0   {floor(code/2)  % 2 * vdd}
Vband0   band0    0   {code           % 2 * vdd}

* one injection pulse, 15 ps edges into a kit buffer
Vpulse   pulse_in 0   PULSE(0 {vdd} {pulse_time} 15p 15p {pulse_width - 15p} 1)
Xinj_buffer vss vdd pulse_in inj BUFx4_ASAP7_75t_R

* ring_en through a kit buffer, rising at enable_time in the stop run
Venable  enable_in 0  PWL(0 {enable_start} {enable_time} {enable_start} {enable_time + 20p} {vdd})
Xen_buffer vss vdd enable_in ring_en BUFx2_ASAP7_75t_R

* ----------------------------------------------------------------------------
* Ring and its loads
* ----------------------------------------------------------------------------
Xring vp vi band4 band3 band2 band1 band0 inj ring_en p1 n1 p2 n2 vdd vss ring

* samplers parked, divider held in reset, output buffer into the serializer
Vsamp    samp     0   0
Vdiv_en  div_en   0   0
Xsamp1 p1 n1 samp sign1 vdd_load vss sampler
Xsamp2 p2 n2 samp sign2 vdd_load vss sampler
Xdiv   p1 div_en fb vdd_load vss divider
Xtapn  n1 vdd_load vss tapload
Xout   p2 n2 clk_p clk_n vdd_load vss outbuf

* input of one INVx8_ASAP7_75t_R (8 x 3 fins a side) and 10 fF of wire
.subckt serializer_input in vdd vss
Ngate_n vss in vss vss nmos_rvt l=20n nfin=24
Ngate_p vdd in vdd vdd pmos_rvt l=20n nfin=24
Cwire   in  vss {10f*cscale}
.ends serializer_input

Xserp clk_p vdd_load vss serializer_input
Xsern clk_n vdd_load vss serializer_input

Cw_pulse_in  pulse_in  vss {cwire}
Cw_inj       inj       vss {cwire}
Cw_enable_in enable_in vss {cwire}
Cw_ring_en   ring_en   vss {cwire}

.ic v(p1)=0.7 v(n1)=0 v(p2)=0.35 v(n2)=0.35

.options method=trap klu rshunt=1e9

.control
* The crossing arithmetic below uses vector operations rather than meas,
* because every meas line would be read as a figure of the bench.

* ----------------------------------------------------------------------------
* Band sweep at vp = vi = 0.35 V
* ----------------------------------------------------------------------------
set codes = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 )
let f_band = vector(32) * 0
let p_band = vector(32) * 0
let failures = 0
let stop_time = 3.5n
let settle_time = 1n
let f_tune = vector(4) * 0
let shift = vector(4) * 0
let actual = vector(4) * 0
let offsets = vector(4) * 0
let offsets[1] = 15p
let offsets[3] = -15p
let width = 0
let delay = 20p
let start = 0
let crossing = 0
let t_free = 0
let near = 1e12
let p_near = 0
let f_near = 0
let band_near = 16
let near_low = 1e12
let band_low = 16
let stop_swing = 0
let stop_p1 = 0
let stop_n1 = 0
let first_edge = 0

foreach c $codes
  alterparam code = $c
  reset
  tran 1p $&stop_time
  linearize
  let swing = v(p1) - v(n1)
  let last = length(swing) - 1
  let before = swing[0,$&last - 1]
  let after = swing[1,$&last]
  let t_before = time[0,$&last - 1]
  let rising = (before lt 0) and (after ge 0) and (t_before gt settle_time)
  let t_cross = t_before - before * 1p / (after - before + 1e-12)
  let count = mean(rising) * length(rising)
  if count >= 3
    let first = vecmin(rising * t_cross + (1 - rising))
    let final = vecmax(rising * t_cross)
    let period = (final - first) / (count - 1)
    let window = (t_before ge first) and (t_before lt final)
    let supply = -i(vdd) * v(vdd)
    let power = supply[0,$&last - 1]
    let f_band[$c] = 1 / period
    let p_band[$c] = mean(window * power) / mean(window)
    let stop_time = 0.2n + 5 * period
    let settle_time = 0.2n + 1.5 * period
  else
    let failures = failures + 1
  end
  destroy all
end

let f_mid = f_band[16]
let step_max = 0
let k = 0
while k < 31
  let step = (f_band[k + 1] - f_band[k]) / f_band[k] * 100
  if step > step_max
    let step_max = step
  end
  if abs(f_band[k] - 4.0e9) < near_low
    let near_low = abs(f_band[k] - 4.0e9)
    let band_low = k
  end
  if abs(f_band[k] - 4.8e9) < near
    let near = abs(f_band[k] - 4.8e9)
    let p_near = p_band[k]
    let f_near = f_band[k]
    let band_near = k
  end
  let k = k + 1
end

* ----------------------------------------------------------------------------
* vp and vi ends at band 16
* ----------------------------------------------------------------------------
alterparam code = 16
foreach setting 0 1 2 3
  if $setting = 0
    alterparam vp_shift = -0.05
  end
  if $setting = 1
    alterparam vp_shift = 0.05
  end
  if $setting = 2
    alterparam vp_shift = 0
    alterparam vi_level = 0.55
  end
  if $setting = 3
    alterparam vi_level = 0.15
  end
  reset
  tran 1p 2n
  linearize
  let swing = v(p1) - v(n1)
  let last = length(swing) - 1
  let before = swing[0,$&last - 1]
  let after = swing[1,$&last]
  let t_before = time[0,$&last - 1]
  let rising = (before lt 0) and (after ge 0) and (t_before gt 0.6n)
  let t_cross = t_before - before * 1p / (after - before + 1e-12)
  let count = mean(rising) * length(rising)
  if count >= 3
    let f_tune[$setting] = (count - 1) / (vecmax(rising * t_cross) - vecmin(rising * t_cross + (1 - rising)))
  else
    let failures = failures + 1
  end
  destroy all
end
alterparam vi_level = 0.35

let kvco = (f_tune[0] - f_tune[1]) / 0.1 / 1e6
let dac_span = (f_tune[3] - f_tune[2]) / f_mid * 100
let dac_steps = (f_tune[3] - f_tune[2]) / (f_band[17] - f_band[16])

* ----------------------------------------------------------------------------
* Kvco at vmid +- 20 mV in the bands nearest 4.0 and 4.8 GHz, DAC ends in
* the band nearest 4.8 GHz
* ----------------------------------------------------------------------------
let f_gain = vector(6) * 0
foreach setting 0 1 2 3 4 5
  if $setting = 0
    alterparam code = $&band_low
    alterparam vp_shift = -0.02
  end
  if $setting = 1
    alterparam vp_shift = 0.02
  end
  if $setting = 2
    alterparam code = $&band_near
    alterparam vp_shift = -0.02
  end
  if $setting = 3
    alterparam vp_shift = 0.02
  end
  if $setting = 4
    alterparam vp_shift = 0
    alterparam vi_level = 0.55
  end
  if $setting = 5
    alterparam vi_level = 0.15
  end
  reset
  tran 1p 2n
  linearize
  let swing = v(p1) - v(n1)
  let last = length(swing) - 1
  let before = swing[0,$&last - 1]
  let after = swing[1,$&last]
  let t_before = time[0,$&last - 1]
  let rising = (before lt 0) and (after ge 0) and (t_before gt 0.6n)
  let t_cross = t_before - before * 1p / (after - before + 1e-12)
  let count = mean(rising) * length(rising)
  if count >= 3
    let f_gain[$setting] = (count - 1) / (vecmax(rising * t_cross) - vecmin(rising * t_cross + (1 - rising)))
  else
    let failures = failures + 1
  end
  destroy all
end
alterparam vi_level = 0.35
let kvco_low = (f_gain[0] - f_gain[1]) / 0.04 / 1e6
let kvco_high = (f_gain[2] - f_gain[3]) / 0.04 / 1e6
let dac_span_near = (f_gain[5] - f_gain[4]) / f_near * 100
let dac_steps_near = (f_gain[5] - f_gain[4]) / (f_band[$&band_near + 1] - f_band[$&band_near])

* ----------------------------------------------------------------------------
* Injection share at the band nearest 4.8 GHz
* ----------------------------------------------------------------------------
* Free run first, with the pulse parked past the end of the run. Then, for
* pulses of 0.2, 0.25 and 0.3 of the period, one pulse centred 15 ps after,
* on and 15 ps before the rising crossing nearest 1.2 ns. Each run gives the
* inj centre, so the offset is taken from the switch gate, not from the
* source.
alterparam code = $&band_near
alterparam vi_level = 0.35
let period_near = 1 / f_near
let shares = vector(3) * 0
let index = 0
foreach fraction 0.20 0.25 0.30
  let pulse = period_near * $fraction
  foreach run 0 1 2 3
    if $run = 0
      alterparam pulse_time = 100n
    else
      let start = crossing + offsets[$run] - delay - pulse / 2 - 7.5p
      alterparam pulse_time = $&start
      alterparam pulse_width = $&pulse
    end
    if ($run > 0) or (index = 0)
      reset
      tran 1p 2.6n
      linearize
      let swing = v(p1) - v(n1)
      let last = length(swing) - 1
      let before = swing[0,$&last - 1]
      let after = swing[1,$&last]
      let t_before = time[0,$&last - 1]
      let t_cross = t_before - before * 1p / (after - before + 1e-12)
      let rising = (before lt 0) and (after ge 0)
      let probe = rising * (t_before gt 2.0n)
      let t_probe = vecmin(probe * t_cross + (1 - probe))
      if $run = 0
        let near_crossing = rising * (t_before gt 1.2n - period_near / 2) * (t_before le 1.2n + period_near / 2)
        let crossing = vecmax(near_crossing * t_cross)
        let t_free = t_probe
      else
        let gate = v(inj)[0,$&last - 1]
        let gate_next = v(inj)[1,$&last]
        let half = mean(v(vdd)) / 2
        let gate_rise = (gate lt half) and (gate_next ge half)
        let gate_fall = (gate ge half) and (gate_next lt half)
        let t_rise = vecmax(gate_rise * t_before)
        let t_fall = vecmax(gate_fall * t_before)
        let centre = (t_rise + t_fall) / 2
        let delay = centre - start - pulse / 2 - 7.5p
        let actual[$run] = centre - crossing
        let wrapped = t_probe - t_free
        if wrapped > period_near / 2
          let wrapped = wrapped - period_near
        end
        if wrapped < -period_near / 2
          let wrapped = wrapped + period_near
        end
        let shift[$run] = wrapped
        if index = 1
          let width = t_fall - t_rise
        end
      end
      destroy all
    end
  end
  let shares[$&index] = (shift[1] - shift[3]) / (actual[1] - actual[3])
  if index = 1
    let share = shares[1]
    let share_centred = shift[2] / 15p
    let null_offset = -shift[2] / share
  end
  let index = index + 1
end

* ----------------------------------------------------------------------------
* Stop state and release
* ----------------------------------------------------------------------------
alterparam pulse_time = 100n
alterparam enable_start = 0
alterparam enable_time = 1n
reset
tran 1p 2n
linearize
let swing = v(p1) - v(n1)
let last = length(swing) - 1
let t_all = time[0,$&last - 1]
let held = (t_all gt 0.5n) and (t_all lt 0.95n)
let stop_swing = (vecmax(held * swing[0,$&last - 1]) - vecmin(held * swing[0,$&last - 1] + (1 - held))) * 1e3
let stop_p1 = mean(held * v(p1)[0,$&last - 1]) / mean(held)
let stop_n1 = mean(held * v(n1)[0,$&last - 1]) / mean(held)
let before = swing[0,$&last - 1]
let after = swing[1,$&last]
let released = (t_all gt 1n) and (((before lt 0) and (after ge 0)) or ((before ge 0) and (after lt 0)))
let first_edge = vecmin(released * t_all + (1 - released)) - 1n
destroy all

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
if failures > 0
  echo "tb_ring: $&failures runs did not oscillate"
end
let f_mid_ghz = f_mid / 1e9
let f_low_band_ghz = f_band[0] / 1e9
let f_high_band_ghz = f_band[31] / 1e9
let width_ps = width * 1e12
let power_uw = p_near * 1e6
let power_f_ghz = f_near / 1e9
let release_ps = first_edge * 1e12
let null_offset_ps = null_offset * 1e12
echo "f_mid_ghz = $&f_mid_ghz"
echo "f_band0_ghz = $&f_low_band_ghz"
echo "f_band31_ghz = $&f_high_band_ghz"
echo "band_step_max_pct = $&step_max"
echo "kvco_vp_mhz_per_v = $&kvco"
let f_gain_ghz = f_band[$&band_low] / 1e9
echo "kvco_4g0_band = $&band_low"
echo "kvco_4g0_f_ghz = $&f_gain_ghz"
echo "kvco_4g0_mhz_per_v = $&kvco_low"
echo "kvco_4g8_band = $&band_near"
echo "kvco_4g8_mhz_per_v = $&kvco_high"
echo "dac_span_pct = $&dac_span"
echo "dac_span_band_steps = $&dac_steps"
echo "dac_span_4g8_pct = $&dac_span_near"
echo "dac_span_4g8_band_steps = $&dac_steps_near"
let share_narrow = shares[0]
let share_wide = shares[2]
echo "inj_band = $&band_near"
echo "inj_width_ps = $&width_ps"
echo "inj_share = $&share"
echo "inj_share_narrow = $&share_narrow"
echo "inj_share_wide = $&share_wide"
echo "inj_null_offset_ps = $&null_offset_ps"
echo "inj_share_centred = $&share_centred"
echo "power_uw = $&power_uw"
echo "power_f_ghz = $&power_f_ghz"
echo "stop_swing_mv = $&stop_swing"
echo "stop_p1_v = $&stop_p1"
echo "stop_n1_v = $&stop_n1"
echo "release_first_crossing_ps = $&release_ps"
.endc

.end
