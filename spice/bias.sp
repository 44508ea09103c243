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
* The pass device and both copies are each four stacks of two 20 nm gates
* (40 nm of channel, as the kit allows no longer gate), each stack with
* 40 kohm to vdd. The copy ratio sets the DAC's span, and single devices
* without degeneration spread the DAC's current from 5.2 to 18.4 uA over
* the seeds at tt. The stacks average the per-instance threshold offsets,
* and the 100 mV on each resistor cuts their effect on the current.
Npass0_upper      pass0      gate  passdeg0   vdd  pmos_lvt  l=20n  nfin=2
Npass0_lower      sense      gate  pass0      vdd  pmos_lvt  l=20n  nfin=2
Npass1_upper      pass1      gate  passdeg1   vdd  pmos_lvt  l=20n  nfin=2
Npass1_lower      sense      gate  pass1      vdd  pmos_lvt  l=20n  nfin=2
Npass2_upper      pass2      gate  passdeg2   vdd  pmos_lvt  l=20n  nfin=2
Npass2_lower      sense      gate  pass2      vdd  pmos_lvt  l=20n  nfin=2
Npass3_upper      pass3      gate  passdeg3   vdd  pmos_lvt  l=20n  nfin=2
Npass3_lower      sense      gate  pass3      vdd  pmos_lvt  l=20n  nfin=2
Rpassdeg0         vdd        passdeg0         {40k*rscale}
Rpassdeg1         vdd        passdeg1         {40k*rscale}
Rpassdeg2         vdd        passdeg2         {40k*rscale}
Rpassdeg3         vdd        passdeg3         {40k*rscale}
Rset              sense      vss              {35k*rscale}

* ----------------------------------------------------------------------------
* Output copies
* ----------------------------------------------------------------------------
Ncopy_cp0_upper   copy_cp0   gate  cpdeg0     vdd  pmos_lvt  l=20n  nfin=2
Ncopy_cp0_lower   ibias_cp   gate  copy_cp0   vdd  pmos_lvt  l=20n  nfin=2
Ncopy_cp1_upper   copy_cp1   gate  cpdeg1     vdd  pmos_lvt  l=20n  nfin=2
Ncopy_cp1_lower   ibias_cp   gate  copy_cp1   vdd  pmos_lvt  l=20n  nfin=2
Ncopy_cp2_upper   copy_cp2   gate  cpdeg2     vdd  pmos_lvt  l=20n  nfin=2
Ncopy_cp2_lower   ibias_cp   gate  copy_cp2   vdd  pmos_lvt  l=20n  nfin=2
Ncopy_cp3_upper   copy_cp3   gate  cpdeg3     vdd  pmos_lvt  l=20n  nfin=2
Ncopy_cp3_lower   ibias_cp   gate  copy_cp3   vdd  pmos_lvt  l=20n  nfin=2
Rcpdeg0           vdd        cpdeg0           {40k*rscale}
Rcpdeg1           vdd        cpdeg1           {40k*rscale}
Rcpdeg2           vdd        cpdeg2           {40k*rscale}
Rcpdeg3           vdd        cpdeg3           {40k*rscale}
Ncopy_dac0_upper  copy_dac0  gate  dacdeg0    vdd  pmos_lvt  l=20n  nfin=2
Ncopy_dac0_lower  ibias_dac  gate  copy_dac0  vdd  pmos_lvt  l=20n  nfin=2
Ncopy_dac1_upper  copy_dac1  gate  dacdeg1    vdd  pmos_lvt  l=20n  nfin=2
Ncopy_dac1_lower  ibias_dac  gate  copy_dac1  vdd  pmos_lvt  l=20n  nfin=2
Ncopy_dac2_upper  copy_dac2  gate  dacdeg2    vdd  pmos_lvt  l=20n  nfin=2
Ncopy_dac2_lower  ibias_dac  gate  copy_dac2  vdd  pmos_lvt  l=20n  nfin=2
Ncopy_dac3_upper  copy_dac3  gate  dacdeg3    vdd  pmos_lvt  l=20n  nfin=2
Ncopy_dac3_lower  ibias_dac  gate  copy_dac3  vdd  pmos_lvt  l=20n  nfin=2
Rdacdeg0          vdd        dacdeg0          {40k*rscale}
Rdacdeg1          vdd        dacdeg1          {40k*rscale}
Rdacdeg2          vdd        dacdeg2          {40k*rscale}
Rdacdeg3          vdd        dacdeg3          {40k*rscale}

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
Cw_pass0      pass0      vss        {cwire}
Cw_pass1      pass1      vss        {cwire}
Cw_pass2      pass2      vss        {cwire}
Cw_pass3      pass3      vss        {cwire}
Cw_copy_cp0   copy_cp0   vss        {cwire}
Cw_copy_cp1   copy_cp1   vss        {cwire}
Cw_copy_cp2   copy_cp2   vss        {cwire}
Cw_copy_cp3   copy_cp3   vss        {cwire}
Cw_copy_dac0  copy_dac0  vss        {cwire}
Cw_copy_dac1  copy_dac1  vss        {cwire}
Cw_copy_dac2  copy_dac2  vss        {cwire}
Cw_copy_dac3  copy_dac3  vss        {cwire}
Cw_passdeg0   passdeg0   vss        {cwire}
Cw_passdeg1   passdeg1   vss        {cwire}
Cw_passdeg2   passdeg2   vss        {cwire}
Cw_passdeg3   passdeg3   vss        {cwire}
Cw_cpdeg0     cpdeg0     vss        {cwire}
Cw_cpdeg1     cpdeg1     vss        {cwire}
Cw_cpdeg2     cpdeg2     vss        {cwire}
Cw_cpdeg3     cpdeg3     vss        {cwire}
Cw_dacdeg0    dacdeg0    vss        {cwire}
Cw_dacdeg1    dacdeg1    vss        {cwire}
Cw_dacdeg2    dacdeg2    vss        {cwire}
Cw_dacdeg3    dacdeg3    vss        {cwire}

.ends bias
