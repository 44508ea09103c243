cp testbench
* ============================================================================
* tb_cp.sp  charge pump currents, matching, leakage and filter pole
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vdd      vdd      0  {vdd}
Vss      vss      0  0
Vdd_pump vdd_pump 0  {vdd}

* ----------------------------------------------------------------------------
* Bias current and vmid
* ----------------------------------------------------------------------------
* pMOS mirror out of vdd, as the bias block delivers it
Iref       bias_gate 0         10u
Nbias_diode bias_gate bias_gate vdd vdd pmos_lvt l=60n nfin=8
Nbias_out  ibias     bias_gate vdd vdd pmos_lvt l=60n nfin=8

Vmid_src   vmid_src  0  dc 0.35 ac 1
Rmid       vmid_src  vmid  1k

* ----------------------------------------------------------------------------
* Switch drivers
* ----------------------------------------------------------------------------
* driver inputs, inverted at the pump pins, start idle and enabled
Vup_in    up_in    0  {vdd}
Vupb_in   upb_in   0  0
Vdn_in    dn_in    0  {vdd}
Vdnb_in   dnb_in   0  0
Ven_in    en_in    0  0

Xup_drive  vss vdd up_in  up  INVx2_ASAP7_75t_R
Xupb_drive vss vdd upb_in upb INVx2_ASAP7_75t_R
Xdn_drive  vss vdd dn_in  dn  INVx2_ASAP7_75t_R
Xdnb_drive vss vdd dnb_in dnb INVx2_ASAP7_75t_R
Xen_drive  vss vdd en_in  cp_en INVx1_ASAP7_75t_R

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
Xdut up upb dn dnb cp_en ibias vmid vp vdd_pump vss cp

* vp is held through Rhold for the DC sweeps and released for the AC run
Vhold  hold  0   0.35
Rhold  hold  vp  1m

* the ring's vp gates, ring stopped at band 16
Vring_en ring_en 0 0
Vvi      vi      0 {vdd/2}
Vinj     inj     0 0
Vband4   band4   0 {vdd}
Vband3   band3   0 0
Vband2   band2   0 0
Vband1   band1   0 0
Vband0   band0   0 0
Xring vp vi band4 band3 band2 band1 band0 inj ring_en p1 n1 p2 n2 vdd vss ring

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.control
option method=trap

* idle, both currents dumped
dc vhold 0.25 0.45 0.1
let current  = i(vhold)
let power_uw = -1e6 * i(vdd_pump) * v(vdd)
let supply   = v(vdd)[0]
set high     = $&supply

* up, pump sinks from vp
alter vup_in  0
alter vupb_in $high
dc vhold 0.25 0.45 0.1
let current = i(vhold)

* dn, pump sources into vp
alter vup_in  $high
alter vupb_in 0
alter vdn_in  0
alter vdnb_in $high
dc vhold 0.25 0.45 0.1
let current = i(vhold)

* disabled, up then dn switch on
alter ven_in $high
dc vhold 0.35 0.35 0.1
let current = i(vhold)
alter vup_in  0
alter vupb_in $high
alter vdn_in  $high
alter vdnb_in 0
dc vhold 0.35 0.35 0.1
let current = i(vhold)

* filter pole, vp released, pump idle
alter @rhold[resistance] = 1e12
alter ven_in  0
alter vup_in  $high
alter vupb_in 0
ac dec 50 100k 1g
let gain = mag(v(vp)/v(vmid))
meas ac pole_hz when gain=0.7071 fall=1

* figures
let i_up = 1e6 * (dc1.current - dc2.current)
let i_dn = 1e6 * (dc3.current - dc1.current)
let mean = (i_up + i_dn) / 2
let mismatch = 100 * abs(i_up - i_dn) / mean
let off_up = abs(dc4.current)
let off_dn = abs(dc5.current)
let i_off = off_up
if off_dn gt off_up
  let i_off = off_dn
end
let worst = mismatch[0]
if mismatch[1] gt worst
  let worst = mismatch[1]
end
if mismatch[2] gt worst
  let worst = mismatch[2]
end

let i_up_025_ua = i_up[0]
echo i_up_025_ua = $&i_up_025_ua
let i_up_035_ua = i_up[1]
echo i_up_035_ua = $&i_up_035_ua
let i_up_045_ua = i_up[2]
echo i_up_045_ua = $&i_up_045_ua
let i_dn_025_ua = i_dn[0]
echo i_dn_025_ua = $&i_dn_025_ua
let i_dn_035_ua = i_dn[1]
echo i_dn_035_ua = $&i_dn_035_ua
let i_dn_045_ua = i_dn[2]
echo i_dn_045_ua = $&i_dn_045_ua
let mismatch_max_pct = worst
echo mismatch_max_pct = $&mismatch_max_pct
let i_off_na = 1e9 * i_off
echo i_off_na = $&i_off_na
let pole_mhz = pole_hz / 1e6
echo pole_mhz = $&pole_mhz
let power = dc1.power_uw[1]
echo power_uw = $&power
.endc

.end
