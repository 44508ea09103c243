pulser testbench
* ============================================================================
* tb_pulser.sp  injection pulse width and sampling instant
* ============================================================================

* ----------------------------------------------------------------------------
* Supply and delayed reference
* ----------------------------------------------------------------------------
* dref comes from an nfin=2 inverter, the output stage of the delay line
Vsupply vdd    0  {vdd}
Vsource drive  0  pulse(0 {vdd} 100p 30p 30p 1.6367n 3.3333n)
* The kit INVx2 cell fails its operating point at ff, so the source is drawn here.
Nsource_n driven drive 0   0   nmos_lvt l=20n nfin=2
Nsource_p driven drive vdd vdd pmos_lvt l=20n nfin=2
Nline_n dref driven 0   0   nmos_lvt l=20n nfin=2
Nline_p dref driven vdd vdd pmos_lvt l=20n nfin=2
Cw_driven driven 0 {cwire}
Cw_dref   dref   0 {cwire}

* ----------------------------------------------------------------------------
* Controls
* ----------------------------------------------------------------------------
Vpw1    pw1    0  0
Vpw0    pw0    0  0
Venable inj_en 0  {vdd}

* ----------------------------------------------------------------------------
* Pulser and its loads
* ----------------------------------------------------------------------------
Xpulser dref pw1 pw0 inj_en inj samp vdd 0 pulser

* the ring's switch, ring stopped, as in the loop's reference-path deck
Vring_en ring_en 0 0
Vvp      vp      0 {vdd/2}
Vvi      vi      0 {vdd/2}
Vband4   band4   0 {vdd}
Vband3   band3   0 0
Vband2   band2   0 0
Vband1   band1   0 0
Vband0   band0   0 0
Xring vp vi band4 band3 band2 band1 band0 inj ring_en p1 n1 p2 n2 vdd 0 ring
Cw_inj  inj 0 {cwire}

* two samplers on static inputs 20 mV apart
Vinput_p   input_p 0 {vdd/2+10m}
Vinput_n   input_n 0 {vdd/2-10m}
Xsampler1  input_p input_n samp sign1 vdd 0 sampler
Xsampler2  input_n input_p samp sign2 vdd 0 sampler
Xsync1     0 vdd sign1 sync1 INVx1_ASAP7_75t_R
Xsync2     0 vdd sign2 sync2 INVx1_ASAP7_75t_R
Cw_samp    samp    0 {cwire}

* ----------------------------------------------------------------------------
* Sampler aperture
* ----------------------------------------------------------------------------
* Sampling instant of the ring after samp crosses vdd/2, from the sampler
* testbench at tt, ss and ff. It is negative because the sampler input
* buffers delay the ring more than the latch delays samp. The corner is told
* apart by its supply.
.param aperture = {vdd < 0.69 ? -8.14 : (vdd > 0.72 ? -1.39 : -3.15)}
.csparam aperture = {aperture}

.options method=trap

* ----------------------------------------------------------------------------
* Width codes
* ----------------------------------------------------------------------------
.control
let supply = @vsupply[dc]
let half = supply / 2
let widths = vector(4)
let offsets = vector(4)

let code = 0
while code < 4
  let level = supply * floor(code / 2)
  alter vpw1 dc = $&level
  let level = supply * (code - 2 * floor(code / 2))
  alter vpw0 dc = $&level
  tran 0.5p 0.6n
  meas tran rising when v(inj)=$&half rise=1
  meas tran falling when v(inj)=$&half fall=1
  meas tran sample when v(samp)=$&half rise=1
  let width = 1e12 * (falling - rising)
  let offset = 1e12 * (sample - (rising + falling) / 2)
  let widths[code] = width
  let offsets[code] = offset
  destroy all
  let code = code + 1
end
let worst = vecmax(abs(offsets))
let sampled = offsets + aperture
let sampled_worst = vecmax(abs(sampled))
let value = widths[0]
echo "width_pw0_ps = $&value"
let value = widths[1]
echo "width_pw1_ps = $&value"
let value = widths[2]
echo "width_pw2_ps = $&value"
let value = widths[3]
echo "width_pw3_ps = $&value"
let value = offsets[0]
echo "samp_offset_pw0_ps = $&value"
let value = offsets[1]
echo "samp_offset_pw1_ps = $&value"
let value = offsets[2]
echo "samp_offset_pw2_ps = $&value"
let value = offsets[3]
echo "samp_offset_pw3_ps = $&value"
echo "samp_offset_max_ps = $&worst"
let value = sampled[0]
echo "sample_offset_pw0_ps = $&value"
let value = sampled[1]
echo "sample_offset_pw1_ps = $&value"
let value = sampled[2]
echo "sample_offset_pw2_ps = $&value"
let value = sampled[3]
echo "sample_offset_pw3_ps = $&value"
echo "sample_offset_max_ps = $&sampled_worst"

* injection disabled over a whole reference cycle
alter venable dc = 0
alter vpw1 dc = $&supply
alter vpw0 dc = $&supply
tran 1p 3.6n
meas tran inj_peak max v(inj)
meas tran samp_peak max v(samp)
echo "inj_off_max_v = $&inj_peak"
echo "samp_off_peak_v = $&samp_peak"
.endc

.end
