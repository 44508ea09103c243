* ============================================================================
* sampler.sp  buffered StrongARM ring-crossing sampler with NAND hold latch
* ============================================================================
.subckt sampler inp inn samp sign vdd vss

* ----------------------------------------------------------------------------
* Input buffers
* ----------------------------------------------------------------------------
* The ring nodes drive only these inverters. The input pair's gate capacitance
* follows samp, and on the ring nodes it moved the ring period 8 % every
* reference half cycle.
Nbufpn   inp_b    inp    vss      vss  nmos_lvt  l=20n nfin=1
Nbufpp   inp_b    inp    vdd      vdd  pmos_lvt  l=20n nfin=1
Nbufnn   inn_b    inn    vss      vss  nmos_lvt  l=20n nfin=1
Nbufnp   inn_b    inn    vdd      vdd  pmos_lvt  l=20n nfin=1

* ----------------------------------------------------------------------------
* StrongARM latch
* ----------------------------------------------------------------------------
* tail, two 4-fin halves: averages the threshold that moves the sampling instant
Ntail1   tail     samp   vss      vss  nmos_lvt  l=20n nfin=4
Ntail2   tail     samp   vss      vss  nmos_lvt  l=20n nfin=4

* input pair, two 2-fin halves a side: sqrt(2) less offset
* The buffers invert, so the inp side of the pair takes inn_b.
Ninp1    xinp     inn_b  tail     vss  nmos_slvt l=20n nfin=2
Ninp2    xinp     inn_b  tail     vss  nmos_slvt l=20n nfin=2
Ninn1    xinn     inp_b  tail     vss  nmos_slvt l=20n nfin=2
Ninn2    xinn     inp_b  tail     vss  nmos_slvt l=20n nfin=2

* cross-coupled pair, 1 fin: light outputs for a short aperture
Nlatchn1 outn     outp   xinp     vss  nmos_lvt  l=20n nfin=1
Nlatchn2 outp     outn   xinn     vss  nmos_lvt  l=20n nfin=1
Nlatchp1 outn     outp   vdd      vdd  pmos_lvt  l=20n nfin=1
Nlatchp2 outp     outn   vdd      vdd  pmos_lvt  l=20n nfin=1

* output and inner reset, 1 fin: keeps the output load light
* Without the inner pair xinp and xinn sat a threshold below vdd in reset,
* held only by the latch nMOS in weak inversion, and a 4 ps time step
* stalled as samp rose on a near-zero input.
Nresetn  outn     samp   vdd      vdd  pmos_lvt  l=20n nfin=1
Nresetp  outp     samp   vdd      vdd  pmos_lvt  l=20n nfin=1
Ninnern  xinn     samp   vdd      vdd  pmos_lvt  l=20n nfin=1
Ninnerp  xinp     samp   vdd      vdd  pmos_lvt  l=20n nfin=1

* ----------------------------------------------------------------------------
* Hold latch
* ----------------------------------------------------------------------------
* outn and outp drive the bottom nMOS of each NAND. On the top device the
* held state changed their gate load and gave 0.55 ps of hysteresis.
Nsetp1   sign     outn   vdd      vdd  pmos_lvt  l=20n nfin=1
Nsetp2   sign     signb  vdd      vdd  pmos_lvt  l=20n nfin=1
Nsetn1   sign     signb  setmid   vss  nmos_lvt  l=20n nfin=1
Nsetn2   setmid   outn   vss      vss  nmos_lvt  l=20n nfin=1
Nclearp1 signb    outp   vdd      vdd  pmos_lvt  l=20n nfin=1
Nclearp2 signb    sign   vdd      vdd  pmos_lvt  l=20n nfin=1
Nclearn1 signb    sign   clearmid vss  nmos_lvt  l=20n nfin=1
Nclearn2 clearmid outp   vss      vss  nmos_lvt  l=20n nfin=1

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_inp_b    inp_b    vss  {cwire}
Cw_inn_b    inn_b    vss  {cwire}
* The tail net joins 16 fin terminals, about a third of the kit's extracted
* INVx8 output net (0.75 fF for 48), so its diffusion adds 0.25 fF. With the
* wire load alone samp kicked it 70 mV above vdd and the time step stalled
* there at ff.
Cw_tail     tail     vss  {cwire+0.25f}
Cw_xinp     xinp     vss  {cwire}
Cw_xinn     xinn     vss  {cwire}
Cw_outp     outp     vss  {cwire}
Cw_outn     outn     vss  {cwire}
Cw_setmid   setmid   vss  {cwire}
Cw_clearmid clearmid vss  {cwire}
Cw_signb    signb    vss  {cwire}
Cw_sign     sign     vss  {cwire}
.ends sampler
