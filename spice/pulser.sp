* ============================================================================
* pulser.sp  injection pulse and centred sampling clock
* ============================================================================

.subckt pulser dref pw1 pw0 inj_en inj samp vdd vss

* ----------------------------------------------------------------------------
* Width delay
* ----------------------------------------------------------------------------
Nmid_n    middle    dref      vss       vss  nmos_lvt  l=20n     nfin=2
Nmid_p    middle    dref      vdd       vdd  pmos_lvt  l=20n     nfin=2

Nlate_n   late      middle    vss       vss  nmos_lvt  l=20n  nfin=1
Nlate_p   late      middle    vdd       vdd  pmos_lvt  l=20n  nfin=1
Nwide1    late      pw1       wide1     vss  nmos_lvt  l=20n     nfin=2
Nwide0    late      pw0       wide0     vss  nmos_lvt  l=20n     nfin=1
Clate     late      vss       {1.6f*cscale}
Cwide1    wide1     vss       {1.9f*cscale}
Cwide0    wide0     vss       {0.95f*cscale}

Nend_n    late_b    late      vss       vss  nmos_lvt  l=20n     nfin=1
Nend_p    late_b    late      vdd       vdd  pmos_lvt  l=20n     nfin=1

* ----------------------------------------------------------------------------
* Gated AND
* ----------------------------------------------------------------------------
Nand_na   pulse_b   dref      stack1    vss  nmos_lvt  l=20n     nfin=2
Nand_nb   stack1    late_b    stack2    vss  nmos_lvt  l=20n     nfin=2
Nand_ne   stack2    inj_en    vss       vss  nmos_lvt  l=20n     nfin=2
Nand_pa   pulse_b   dref      vdd       vdd  pmos_lvt  l=20n     nfin=1
Nand_pb   pulse_b   late_b    vdd       vdd  pmos_lvt  l=20n     nfin=1
Nand_pe   pulse_b   inj_en    vdd       vdd  pmos_lvt  l=20n     nfin=1

Ninj_n    inj       pulse_b   vss       vss  nmos_lvt  l=20n     nfin=1
Ninj_p    inj       pulse_b   vdd       vdd  pmos_lvt  l=20n     nfin=1

* ----------------------------------------------------------------------------
* Sampling clock
* ----------------------------------------------------------------------------
* The samplers' input buffers delay the ring more than their latch delays
* samp, so they read the ring a few ps before samp crosses vdd/2. Samp
* therefore lags the pulse centre by that much, set by Clag on sample2.

* width copy: twice the late stage drive with twice its switches over the
* half load, so samp moves by half the width step
* The narrow caps sit 13 % under twice the width caps because Clag makes the
* next stage slower on the slower sample1 edges of the wider codes.
Nhalf_n   sample1   middle    vss       vss  nmos_lvt  l=20n     nfin=1
Nhalf_p   sample1   middle    vdd       vdd  pmos_lvt  l=20n     nfin=2
Nnarrow1  sample1   pw1       narrow1   vss  nmos_lvt  l=20n     nfin=4
Nnarrow0  sample1   pw0       narrow0   vss  nmos_lvt  l=20n     nfin=2
Chalf     sample1   vss       {1.62f*cscale}
Cnarrow1  narrow1   vss       {1.52f*cscale}
Cnarrow0  narrow0   vss       {0.76f*cscale}

* 3 fins: drives Clag, light on sample1
Ncopy_n   sample2   sample1   vss       vss  nmos_lvt  l=20n     nfin=3
Ncopy_p   sample2   sample1   vdd       vdd  pmos_lvt  l=20n     nfin=3

* The lag is a capacitor rather than a smaller copy nMOS because its delay
* grows more from tt to ss, as the sampler buffer delay does.
Clag      sample2   vss       {1.76f*cscale}

* 8-fin pull-up: the sampler-bench edge, 4 fins a sampler
* 4-fin pull-down: lighter sample2, only the rising edge is timed
Nsamp_n   samp      sample2   vss       vss  nmos_lvt  l=20n     nfin=4
Nsamp_p   samp      sample2   vdd       vdd  pmos_lvt  l=20n     nfin=8

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_middle   middle   vss  {cwire}
Cw_late     late     vss  {cwire}
Cw_wide1    wide1    vss  {cwire}
Cw_wide0    wide0    vss  {cwire}
Cw_late_b   late_b   vss  {cwire}
Cw_stack1   stack1   vss  {cwire}
Cw_stack2   stack2   vss  {cwire}
Cw_pulse_b  pulse_b  vss  {cwire}
Cw_inj      inj      vss  {cwire}
Cw_sample1  sample1  vss  {cwire}
Cw_narrow1  narrow1  vss  {cwire}
Cw_narrow0  narrow0  vss  {cwire}
Cw_sample2  sample2  vss  {cwire}
Cw_samp     samp     vss  {cwire}

.ends pulser
