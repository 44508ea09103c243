tb_dac  integral DAC levels, carries and pole
* ============================================================================
* tb_dac.sp  integral DAC levels, carries and pole
* ============================================================================

.option reltol=1e-5 method=trap

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
* The cells and the bias current have their own supplies, so vsupply carries
* the DAC alone.
vsupply   vdd    0      {vdd}
vcells    vddc   0      {vdd}
vbias     vddb   0      {vdd}
* The bias block delivers (vdd / 2) / (35k x rscale), so the current follows
* 1 / rscale here.
ibias     vddb   ibias  {10u/rscale}

* ----------------------------------------------------------------------------
* Code drivers
* ----------------------------------------------------------------------------
* Each select is a DC level, set for every code in the control loop below.
* vrise, vstep0 and vstep16 add the edges of the step from code 0 to 512 on
* the lines that move, and are at 0 V in the operating points.
Vtop30    dac_top30  0      0
Vtop29    dac_top29  0      0
Vtop28    dac_top28  0      0
Vtop27    dac_top27  0      0
Vtop26    dac_top26  0      0
Vtop25    dac_top25  0      0
Vtop24    dac_top24  0      0
Vtop23    dac_top23  0      0
Vtop22    dac_top22  0      0
Vtop21    dac_top21  0      0
Vtop20    dac_top20  0      0
Vtop19    dac_top19  0      0
Vtop18    dac_top18  0      0
Vtop17    dac_top17  0      0
Vtop16    dac_top16  0      0
Vtop15    dac_top15  rise      0
Vtop14    dac_top14  rise      0
Vtop13    dac_top13  rise      0
Vtop12    dac_top12  rise      0
Vtop11    dac_top11  rise      0
Vtop10    dac_top10  rise      0
Vtop9     dac_top9   rise      0
Vtop8     dac_top8   rise      0
Vtop7     dac_top7   rise      0
Vtop6     dac_top6   rise      0
Vtop5     dac_top5   rise      0
Vtop4     dac_top4   rise      0
Vtop3     dac_top3   rise      0
Vtop2     dac_top2   rise      0
Vtop1     dac_top1   rise      0
Vtop0     dac_top0   rise      0
Vfine31   dac_fine31 0      0
Vfine30   dac_fine30 0      0
Vfine29   dac_fine29 0      0
Vfine28   dac_fine28 0      0
Vfine27   dac_fine27 0      0
Vfine26   dac_fine26 0      0
Vfine25   dac_fine25 0      0
Vfine24   dac_fine24 0      0
Vfine23   dac_fine23 0      0
Vfine22   dac_fine22 0      0
Vfine21   dac_fine21 0      0
Vfine20   dac_fine20 0      0
Vfine19   dac_fine19 0      0
Vfine18   dac_fine18 0      0
Vfine17   dac_fine17 0      0
Vfine15   dac_fine15 0      0
Vfine14   dac_fine14 0      0
Vfine13   dac_fine13 0      0
Vfine12   dac_fine12 0      0
Vfine11   dac_fine11 0      0
Vfine10   dac_fine10 0      0
Vfine9    dac_fine9  0      0
Vfine8    dac_fine8  0      0
Vfine7    dac_fine7  0      0
Vfine6    dac_fine6  0      0
Vfine5    dac_fine5  0      0
Vfine4    dac_fine4  0      0
Vfine3    dac_fine3  0      0
Vfine2    dac_fine2  0      0
Vfine1    dac_fine1  0      0
Vtap31    dac_tap31  0      0
Vtap30    dac_tap30  0      0
Vtap29    dac_tap29  0      0
Vtap28    dac_tap28  0      0
Vtap27    dac_tap27  0      0
Vtap26    dac_tap26  0      0
Vtap25    dac_tap25  0      0
Vtap24    dac_tap24  0      0
Vtap23    dac_tap23  0      0
Vtap22    dac_tap22  0      0
Vtap21    dac_tap21  0      0
Vtap20    dac_tap20  0      0
Vtap19    dac_tap19  0      0
Vtap18    dac_tap18  0      0
Vtap17    dac_tap17  0      0
Vtap16    dac_tap16  0      0
Vtap15    dac_tap15  0      0
Vtap14    dac_tap14  0      0
Vtap13    dac_tap13  0      0
Vtap12    dac_tap12  0      0
Vtap11    dac_tap11  0      0
Vtap10    dac_tap10  0      0
Vtap9     dac_tap9   0      0
Vtap8     dac_tap8   0      0
Vtap7     dac_tap7   0      0
Vtap6     dac_tap6   0      0
Vtap5     dac_tap5   0      0
Vtap4     dac_tap4   0      0
Vtap3     dac_tap3   0      0
Vtap2     dac_tap2   0      0
Vtap1     dac_tap1   0      0
Vrise     rise       0      pulse(0 {vdd} 5n 20p 20p 1 2)
Vfine0    fine0h     0      0
Vstep0    dac_fine0  fine0h pulse(0 {-vdd} 5n 20p 20p 1 2)
Vfine16   fine16h    0      0
Vstep16   dac_fine16 fine16h pulse(0 {vdd} 5n 20p 20p 1 2)
Vtap0     dac_tap0   0      0

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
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
+ ibias vi vdd 0 dac

* ----------------------------------------------------------------------------
* Ring load
* ----------------------------------------------------------------------------
* The vi gates of the ring's four pMOS loads, drains held at a low ring output
Nring1    0      vi     vddc   vddc   pmos_rvt  l=20n  nfin=14
Nring2    0      vi     vddc   vddc   pmos_rvt  l=20n  nfin=14
Nring3    0      vi     vddc   vddc   pmos_rvt  l=20n  nfin=14
Nring4    0      vi     vddc   vddc   pmos_rvt  l=20n  nfin=14

.control
set noaskquit

* ----------------------------------------------------------------------------
* Static levels
* ----------------------------------------------------------------------------
* Every code gets its own operating point.
op
let supply = v(vdd)
let power = -i(vsupply) * supply * 1e6
set supply = "$&supply"
set power = "$&power"
setplot const
let supply = $supply
let power_uw = $power
let codes = vector(31)
compose codes values 0 1 2 3 4 7 8 15 16 31 32 63 64 127 128 255 256 383 384 511 512 639 640 767 768 895 896 1021 1022 1023 1023
let levels = vector(31)
let index = 0
while index < 30
  let unit = floor(codes[index] / 32)
  let tap = codes[index] - 32 * unit
  let line = 0
  while line < 32
    if line < 31
      let level = supply * (line lt unit)
      alter vtop$&line dc = $&level
    end
    let level = supply * (line eq unit)
    alter vfine$&line dc = $&level
    let level = supply * (line eq tap)
    alter vtap$&line dc = $&level
    let line = line + 1
  end
  op
  let now = v(vi)
  set now = "$&now"
  setplot const
  let levels[index] = $now
  let index = index + 1
end

* ----------------------------------------------------------------------------
* Linearity figures
* ----------------------------------------------------------------------------
let lsb = (levels[0] - levels[29]) / 1023
let worst = 0
let monotonic = 1
let index = 0
while index < 29
  if levels[index + 1] >= levels[index]
    let monotonic = 0
  end
  if codes[index + 1] - codes[index] = 1
    let dnl = (levels[index] - levels[index + 1]) / lsb - 1
    if abs(dnl) > worst
      let worst = abs(dnl)
    end
  end
  let index = index + 1
end
let vi_code0_v = levels[0]
let vi_code512_v = levels[20]
let vi_code1023_v = levels[29]
let lsb_mv = lsb * 1000
let dnl_max_lsb = worst
let dnl_carry_lsb = (levels[19] - levels[20]) / lsb - 1
print vi_code0_v vi_code512_v vi_code1023_v lsb_mv
print dnl_max_lsb dnl_carry_lsb monotonic power_uw
print codes levels
let target = vi_code0_v - 0.25 * (vi_code0_v - vi_code512_v)
set target = "$&target"

* ----------------------------------------------------------------------------
* Step of the top bit
* ----------------------------------------------------------------------------
* Code 0 to 512 at 5 ns through 20 ps edges: unit 0 leaves fine and units
* 0-15 go to the top, unit 16 takes tap 0. The time constant comes from the
* time to 25 % of the step, counted from the middle of the edges.
let line = 0
while line < 32
  if line < 31
    alter vtop$&line dc = 0
  end
  let level = supply * (line eq 0)
  alter vfine$&line dc = $&level
  alter vtap$&line dc = 0
  let line = line + 1
end
alter vfine16 dc = 0
alter vtap0 dc = $&supply
* The levels' tolerance would stall the transient. A 1 ps step limit
* stalled it too, with a time step too small on vtap0's branch, so it runs
* with the default limit of 10 ps.
option reltol=1e-3
tran 10p 55n
meas tran quarter when v(vi)=$target fall=1
if quarter > 5.1n
  let pole_mhz = 1e-6 * 0.287682 / (2 * 3.14159265 * (quarter - 5.01n))
  print pole_mhz
else
  echo "Error: vi crossed 25 % of the step before the edges ended"
end
.endc

.end
