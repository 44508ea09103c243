* ============================================================================
* bias.sp  supply-ratio current reference and vmid divider
* ============================================================================

.subckt bias bias_en ibias_cp ibias_dac vmid vdd vss

* ----------------------------------------------------------------------------
* Mid-supply divider
* ----------------------------------------------------------------------------
* The divider stays on with bias_en low, so vp stays parked at vmid through
* standby and the loop wakes without a long Rp-Cp settling.
Rupper        vdd        vmid       {6k*rscale}
Rlower        vmid       vss        {6k*rscale}
* 2 pF: absorbs the pump's current pulses into Rp
Cmid          vmid       vss        {2p*cscale}

* ----------------------------------------------------------------------------
* Amplifier reference divider
* ----------------------------------------------------------------------------
* The amplifier has its own divider because the pump's current through Rp
* returns into vmid and would move the bias currents with vp.
Rref_upper    vdd        reference  {60k*rscale}
Rref_lower    reference  vss        {60k*rscale}
Cref          reference  vss        {200f*cscale}

* ----------------------------------------------------------------------------
* Error amplifier
* ----------------------------------------------------------------------------
* The reference divider also biases the tail, so the amplifier runs as soon
* as vdd is up. Pair and tail are two 20 nm gates in series for matching and
* output resistance.
Nsense_upper  load       sense      sense_mid  vss  nmos_lvt  l=20n  nfin=4
Nsense_lower  sense_mid  sense      tail       vss  nmos_lvt  l=20n  nfin=4
Nref_upper    gate       reference  ref_mid    vss  nmos_lvt  l=20n  nfin=4
Nref_lower    ref_mid    reference  tail       vss  nmos_lvt  l=20n  nfin=4
Nload         load       load       vdd        vdd  pmos_lvt  l=40n  nfin=4
Nmirror       gate       load       vdd        vdd  pmos_lvt  l=40n  nfin=4
Ntail_upper   tail       reference  tail_mid   vss  nmos_rvt  l=20n  nfin=8
Ntail_lower   tail_mid   reference  foot       vss  nmos_rvt  l=20n  nfin=8
Nenable       foot       bias_en    vss        vss  nmos_lvt  l=20n  nfin=4
* 100 fF to vdd sets the dominant pole and holds the outputs off while vdd rises
Cgate         vdd        gate       {100f*cscale}

* ----------------------------------------------------------------------------
* Reference leg
* ----------------------------------------------------------------------------
* The loop holds sense at the reference tap, so 10 uA = (vdd / 2) / Rset.
Npass         sense      gate       vdd        vdd  pmos_lvt  l=40n  nfin=8
Rset          sense      vss        {35k*rscale}

* ----------------------------------------------------------------------------
* Output copies
* ----------------------------------------------------------------------------
Ncopy_cp      ibias_cp   gate       vdd        vdd  pmos_lvt  l=40n  nfin=8
Ncopy_dac     ibias_dac  gate       vdd        vdd  pmos_lvt  l=40n  nfin=8

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* While sense is low the kick device pulls the gate down. Its source is the
* enabled foot, so it cannot fight the pull-up with bias_en low.
Ndetect_p     kick       sense      vdd        vdd  pmos_rvt  l=80n  nfin=1
Ndetect_n     kick       sense      vss        vss  nmos_slvt l=20n  nfin=4
Nkick         gate       kick       foot       vss  nmos_lvt  l=20n  nfin=1

* ----------------------------------------------------------------------------
* Shutdown
* ----------------------------------------------------------------------------
Npullup       gate       bias_en    vdd        vdd  pmos_lvt  l=20n  nfin=2

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_vmid       vmid       vss        {cwire}
Cw_reference  reference  vss        {cwire}
Cw_sense_mid  sense_mid  vss        {cwire}
Cw_ref_mid    ref_mid    vss        {cwire}
Cw_tail_mid   tail_mid   vss        {cwire}
Cw_sense      sense      vss        {cwire}
Cw_load       load       vss        {cwire}
Cw_gate       gate       vss        {cwire}
Cw_tail       tail       vss        {cwire}
Cw_foot       foot       vss        {cwire}
Cw_kick       kick       vss        {cwire}
Cw_ibias_cp   ibias_cp   vss        {cwire}
Cw_ibias_dac  ibias_dac  vss        {cwire}

.ends bias
