tb_bias  bias currents, vmid, pump return, start-up and shutdown
* ============================================================================
* tb_bias.sp  bias currents, vmid, pump return, start-up and shutdown
* ============================================================================

.option reltol=1e-5 method=trap

* ----------------------------------------------------------------------------
* Supply and enable
* ----------------------------------------------------------------------------
* Cold start: vdd rises in 100 ps at 1 ns. bias_en is an INVx1 output on the
* same supply, low from 60 ns to 120 ns for the shutdown and wake figures.
vsupply   vdd    0      dc {vdd} pwl(0 0 1n 0 1.1n {vdd})
vinput    off    0      dc 0 pwl(0 0 60n 0 60.03n {vdd} 120n {vdd} 120.03n 0)
Xenable   0 vdd off bias_en INVx1_ASAP7_75t_R

* The DAC has its own supply source, so power_uw stays the bias block's.
vsupply_dac vdd_dac 0   dc {vdd} pwl(0 0 1n 0 1.1n {vdd})

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
Xbias     bias_en ibias_cp ibias_dac vmid vdd 0 bias

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* Pump input: its stacked diode, 16 fins at 40 nm over 4 fins at 60 nm
vsense_cp cp_in  ibias_cp  0
Ncp_upper ibias_cp_in  ibias_cp_in  cp_mid  0  nmos_lvt  l=40n  nfin=16
Ncp_lower cp_mid       ibias_cp_in  0       0  nmos_lvt  l=60n  nfin=4
Rcp_short cp_in ibias_cp_in 1m

* DAC at mid code (512)
vsense_dac dac_in ibias_dac 0
* code 512: units 0-15 on the top, unit 16 on tap 0 (dac_code.py's order)
vcode_on   code_on   0  dc {vdd} pwl(0 0 1n 0 1.1n {vdd})
vcode_off  code_off  0  dc 0
Xdac      code_off code_off code_off code_off code_off code_off
+         code_off code_off code_off code_off code_off code_off
+         code_off code_off code_off code_on code_on code_on
+         code_on code_on code_on code_on code_on code_on
+         code_on code_on code_on code_on code_on code_on
+         code_on code_off code_off code_off code_off code_off
+         code_off code_off code_off code_off code_off code_off
+         code_off code_off code_off code_off code_on code_off
+         code_off code_off code_off code_off code_off code_off
+         code_off code_off code_off code_off code_off code_off
+         code_off code_off code_off code_off code_off code_off
+         code_off code_off code_off code_off code_off code_off
+         code_off code_off code_off code_off code_off code_off
+         code_off code_off code_off code_off code_off code_off
+         code_off code_off code_off code_off code_off code_off
+         code_off code_off code_off code_off code_on
+         dac_in vi vdd_dac 0 dac

* Test current into vmid, zero except for the impedance figure
itest     vdd    vmid   0

* Pump return: Rp from vmid to a forced vp, open except for the vp figures
vclose    close  0      dc 0
Sreturn   vmid   rp_top close 0 return_switch
Rreturn   rp_top vp     {50k*rscale}
vforce    vp     0      dc 0
.model return_switch sw vt=0.5 vh=0 ron=1m roff=1e15

.control
set noaskquit

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------
* Each op opens a new plot, so values that later lines need are kept in
* variables.
op
let i_cp_ua = -i(vsense_cp) * 1e6
let i_dac_ua = -i(vsense_dac) * 1e6
let vmid_v = v(vmid)
let vi_v = v(vi)
let vdd_v = v(vdd)
let power_uw = -i(vsupply) * v(vdd) * 1e6
print i_cp_ua i_dac_ua vmid_v vi_v power_uw
set i_cp = "$&i_cp_ua"
set i_dac = "$&i_dac_ua"
set vmid = "$&vmid_v"
set vi = "$&vi_v"
set supply = "$&vdd_v"
alter itest dc = 10u
op
let vmid_ohm = (v(vmid) - $vmid) / 10u
print vmid_ohm
alter itest dc = 0

* ----------------------------------------------------------------------------
* DAC LSB from its end codes
* ----------------------------------------------------------------------------
alter vcode_msb dc = 0
op
let vi_code0 = v(vi)
set vi_code0 = "$&vi_code0"
alter vcode_msb dc = $supply
alter vcode_rest dc = $supply
op
let lsb_mv = ($vi_code0 - v(vi)) / 1023 * 1e3
print lsb_mv
set lsb = "$&lsb_mv"
alter vcode_rest dc = 0

* ----------------------------------------------------------------------------
* vp forced 0.1 V above and below vmid through Rp
* ----------------------------------------------------------------------------
alter vclose dc = 1
let vp_high = $vmid + 0.1
set vp_high = "$&vp_high"
alter vforce dc = $vp_high
op
let vmid_up_mv = (v(vmid) - $vmid) * 1e3
let dac_up_na = (-i(vsense_dac) * 1e6 - $i_dac) * 1e3
let cp_up_na = (-i(vsense_cp) * 1e6 - $i_cp) * 1e3
let vi_up_mv = (v(vi) - $vi) * 1e3
let vi_up_lsb = vi_up_mv / $lsb
print vmid_up_mv dac_up_na cp_up_na vi_up_mv vi_up_lsb
let vp_low = $vmid - 0.1
set vp_low = "$&vp_low"
alter vforce dc = $vp_low
op
let vmid_down_mv = (v(vmid) - $vmid) * 1e3
let dac_down_na = (-i(vsense_dac) * 1e6 - $i_dac) * 1e3
let cp_down_na = (-i(vsense_cp) * 1e6 - $i_cp) * 1e3
let vi_down_mv = (v(vi) - $vi) * 1e3
let vi_down_lsb = vi_down_mv / $lsb
print vmid_down_mv dac_down_na cp_down_na vi_down_mv vi_down_lsb
alter vclose dc = 0

* ----------------------------------------------------------------------------
* Cold start and shutdown
* ----------------------------------------------------------------------------
tran 1p 160n uic
meas tran cp_final find i(vsense_cp) at=55n
meas tran dac_final find i(vsense_dac) at=55n
meas tran cp_off find i(vsense_cp) at=119n
meas tran dac_off find i(vsense_dac) at=119n
* Times are the last moment the pump copy is below 90 % of its final value.
let settle = 0.9 * abs(cp_final)
let below = abs(i(vsense_cp)) lt settle
* Started means both copies within 2 % of their operating points, because
* the currents scale with rscale and a fixed 8 uA fails at ss.
let startup = (abs(cp_final) * 1e6 gt 0.98 * $i_cp) * (abs(dac_final) * 1e6 gt 0.98 * $i_dac)
let startup_ns = (vecmax(below * (time lt 55n) * time) - 1n) * 1e9
let wake_ns = (vecmax(below * (time gt 120n) * time) - 120n) * 1e9
let i_off_ua = (abs(cp_off) + abs(dac_off)) * 1e6
print startup startup_ns wake_ns i_off_ua

* ----------------------------------------------------------------------------
* Icp x Rp over resistor spread
* ----------------------------------------------------------------------------
* Last, because alterparam and reset leave rscale at the swept value.
alterparam rscale = 0.8
reset
op
let icp_rp_080_v = -i(vsense_cp) * 50k * 0.8
print icp_rp_080_v
alterparam rscale = 1.2
reset
op
let icp_rp_120_v = -i(vsense_cp) * 50k * 1.2
print icp_rp_120_v
alterparam rscale = 1.0
reset
op
let icp_rp_100_v = -i(vsense_cp) * 50k
print icp_rp_100_v
.endc

.end
