* ============================================================================
* dac.sp  32-unit steered current DAC into a tapped load
* ============================================================================

* ngspice 45 reads a resistor on a port past the hundredth as a parameter, so
* the code ports are kept to 95 (dac_top31 and dac_dump are never needed).
.subckt dac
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
+ ibias vi vdd vss

* ----------------------------------------------------------------------------
* Reference diode
* ----------------------------------------------------------------------------
* 40 fins and 1/40 of a unit's degeneration, so every unit carries 1/40 of
* ibias. Each unit drops 60 mV on its resistor: that degeneration holds the
* unit's mismatch near 15 % where a bare rvt fin at 0.25 uA would be in
* weak inversion. The diode is drawn as eight instances of 5 fins because
* the threshold offset is drawn per instance, and one offset would scale
* every unit and the span with it.
Nreference0  ibias      ibias   refdeg0    vss  nmos_rvt  l=20n  nfin=5
Rreference0  refdeg0    vss     {48k*rscale}
Nreference1  ibias      ibias   refdeg1    vss  nmos_rvt  l=20n  nfin=5
Rreference1  refdeg1    vss     {48k*rscale}
Nreference2  ibias      ibias   refdeg2    vss  nmos_rvt  l=20n  nfin=5
Rreference2  refdeg2    vss     {48k*rscale}
Nreference3  ibias      ibias   refdeg3    vss  nmos_rvt  l=20n  nfin=5
Rreference3  refdeg3    vss     {48k*rscale}
Nreference4  ibias      ibias   refdeg4    vss  nmos_rvt  l=20n  nfin=5
Rreference4  refdeg4    vss     {48k*rscale}
Nreference5  ibias      ibias   refdeg5    vss  nmos_rvt  l=20n  nfin=5
Rreference5  refdeg5    vss     {48k*rscale}
Nreference6  ibias      ibias   refdeg6    vss  nmos_rvt  l=20n  nfin=5
Rreference6  refdeg6    vss     {48k*rscale}
Nreference7  ibias      ibias   refdeg7    vss  nmos_rvt  l=20n  nfin=5
Rreference7  refdeg7    vss     {48k*rscale}

* ----------------------------------------------------------------------------
* Load
* ----------------------------------------------------------------------------
* Every unit flows through Rbase whatever the code, so tap0 is the dump and
* vi at code 0 sits 32 unit currents times Rbase below vdd. A unit on tap j
* pulls vi down by j segments, a unit on the top by all 32, so every code step
* is one unit's current through one segment.
* Rbase sets how far vi sits above the units' floor. At 6 kohm, which gave
* every mismatch seed its headroom, the whole range of vi sat 80-100 mV
* higher and band 0 no longer oscillated at code 0 at ss (run/ringdac-ss).
Rbase       vdd        tap0    {18k*rscale}
Rstring0   tap0      tap1   {1.7k*rscale}
Rstring1   tap1      tap2   {1.7k*rscale}
Rstring2   tap2      tap3   {1.7k*rscale}
Rstring3   tap3      tap4   {1.7k*rscale}
Rstring4   tap4      tap5   {1.7k*rscale}
Rstring5   tap5      tap6   {1.7k*rscale}
Rstring6   tap6      tap7   {1.7k*rscale}
Rstring7   tap7      tap8   {1.7k*rscale}
Rstring8   tap8      tap9   {1.7k*rscale}
Rstring9   tap9      tap10  {1.7k*rscale}
Rstring10  tap10     tap11  {1.7k*rscale}
Rstring11  tap11     tap12  {1.7k*rscale}
Rstring12  tap12     tap13  {1.7k*rscale}
Rstring13  tap13     tap14  {1.7k*rscale}
Rstring14  tap14     tap15  {1.7k*rscale}
Rstring15  tap15     tap16  {1.7k*rscale}
Rstring16  tap16     tap17  {1.7k*rscale}
Rstring17  tap17     tap18  {1.7k*rscale}
Rstring18  tap18     tap19  {1.7k*rscale}
Rstring19  tap19     tap20  {1.7k*rscale}
Rstring20  tap20     tap21  {1.7k*rscale}
Rstring21  tap21     tap22  {1.7k*rscale}
Rstring22  tap22     tap23  {1.7k*rscale}
Rstring23  tap23     tap24  {1.7k*rscale}
Rstring24  tap24     tap25  {1.7k*rscale}
Rstring25  tap25     tap26  {1.7k*rscale}
Rstring26  tap26     tap27  {1.7k*rscale}
Rstring27  tap27     tap28  {1.7k*rscale}
Rstring28  tap28     tap29  {1.7k*rscale}
Rstring29  tap29     tap30  {1.7k*rscale}
Rstring30  tap30     tap31  {1.7k*rscale}
Rstring31   tap31      vi      {1.7k*rscale}
Cpole       vi         vss     {1.3p*cscale}

* ----------------------------------------------------------------------------
* Tap switches
* ----------------------------------------------------------------------------
* The fine bus carries unit k alone and lands on tap j.
Ntap0      tap0      dac_tap0   fine  vss  nmos_lvt  l=20n  nfin=1
Ntap1      tap1      dac_tap1   fine  vss  nmos_lvt  l=20n  nfin=1
Ntap2      tap2      dac_tap2   fine  vss  nmos_lvt  l=20n  nfin=1
Ntap3      tap3      dac_tap3   fine  vss  nmos_lvt  l=20n  nfin=1
Ntap4      tap4      dac_tap4   fine  vss  nmos_lvt  l=20n  nfin=1
Ntap5      tap5      dac_tap5   fine  vss  nmos_lvt  l=20n  nfin=1
Ntap6      tap6      dac_tap6   fine  vss  nmos_lvt  l=20n  nfin=1
Ntap7      tap7      dac_tap7   fine  vss  nmos_lvt  l=20n  nfin=1
Ntap8      tap8      dac_tap8   fine  vss  nmos_lvt  l=20n  nfin=1
Ntap9      tap9      dac_tap9   fine  vss  nmos_lvt  l=20n  nfin=1
Ntap10     tap10     dac_tap10  fine  vss  nmos_lvt  l=20n  nfin=1
Ntap11     tap11     dac_tap11  fine  vss  nmos_lvt  l=20n  nfin=1
Ntap12     tap12     dac_tap12  fine  vss  nmos_lvt  l=20n  nfin=1
Ntap13     tap13     dac_tap13  fine  vss  nmos_lvt  l=20n  nfin=1
Ntap14     tap14     dac_tap14  fine  vss  nmos_lvt  l=20n  nfin=1
Ntap15     tap15     dac_tap15  fine  vss  nmos_lvt  l=20n  nfin=1
Ntap16     tap16     dac_tap16  fine  vss  nmos_lvt  l=20n  nfin=1
Ntap17     tap17     dac_tap17  fine  vss  nmos_lvt  l=20n  nfin=1
Ntap18     tap18     dac_tap18  fine  vss  nmos_lvt  l=20n  nfin=1
Ntap19     tap19     dac_tap19  fine  vss  nmos_lvt  l=20n  nfin=1
Ntap20     tap20     dac_tap20  fine  vss  nmos_lvt  l=20n  nfin=1
Ntap21     tap21     dac_tap21  fine  vss  nmos_lvt  l=20n  nfin=1
Ntap22     tap22     dac_tap22  fine  vss  nmos_lvt  l=20n  nfin=1
Ntap23     tap23     dac_tap23  fine  vss  nmos_lvt  l=20n  nfin=1
Ntap24     tap24     dac_tap24  fine  vss  nmos_lvt  l=20n  nfin=1
Ntap25     tap25     dac_tap25  fine  vss  nmos_lvt  l=20n  nfin=1
Ntap26     tap26     dac_tap26  fine  vss  nmos_lvt  l=20n  nfin=1
Ntap27     tap27     dac_tap27  fine  vss  nmos_lvt  l=20n  nfin=1
Ntap28     tap28     dac_tap28  fine  vss  nmos_lvt  l=20n  nfin=1
Ntap29     tap29     dac_tap29  fine  vss  nmos_lvt  l=20n  nfin=1
Ntap30     tap30     dac_tap30  fine  vss  nmos_lvt  l=20n  nfin=1
Ntap31     tap31     dac_tap31  fine  vss  nmos_lvt  l=20n  nfin=1

* ----------------------------------------------------------------------------
* Units
* ----------------------------------------------------------------------------
* nMOS sinks keep their current down to vi = 0.15 V, where pMOS sources would
* have had 0.11 V at ss with vi at 0.55 V. The top and fine switches are nMOS,
* whose source sits on the leg. The dump switch is a pMOS on the top select of
* the unit below, which is low exactly when u > k, and its source sits on tap0
* near 0.55 V. Unit 0 is never dumped and unit 31 never feeds the top.
Nsource0   leg0      ibias   deg0      vss  nmos_rvt  l=20n  nfin=1
Rdegen0    deg0      vss     {240k*rscale}
Ntop0      vi         dac_top0   leg0      vss  nmos_lvt  l=20n  nfin=1
Nfine0     fine       dac_fine0  leg0      vss  nmos_lvt  l=20n  nfin=1

Nsource1   leg1      ibias   deg1      vss  nmos_rvt  l=20n  nfin=1
Rdegen1    deg1      vss     {240k*rscale}
Ntop1      vi         dac_top1   leg1      vss  nmos_lvt  l=20n  nfin=1
Nfine1     fine       dac_fine1  leg1      vss  nmos_lvt  l=20n  nfin=1
Ndump1     leg1      dac_top0   tap0       vdd  pmos_lvt  l=20n  nfin=1

Nsource2   leg2      ibias   deg2      vss  nmos_rvt  l=20n  nfin=1
Rdegen2    deg2      vss     {240k*rscale}
Ntop2      vi         dac_top2   leg2      vss  nmos_lvt  l=20n  nfin=1
Nfine2     fine       dac_fine2  leg2      vss  nmos_lvt  l=20n  nfin=1
Ndump2     leg2      dac_top1   tap0       vdd  pmos_lvt  l=20n  nfin=1

Nsource3   leg3      ibias   deg3      vss  nmos_rvt  l=20n  nfin=1
Rdegen3    deg3      vss     {240k*rscale}
Ntop3      vi         dac_top3   leg3      vss  nmos_lvt  l=20n  nfin=1
Nfine3     fine       dac_fine3  leg3      vss  nmos_lvt  l=20n  nfin=1
Ndump3     leg3      dac_top2   tap0       vdd  pmos_lvt  l=20n  nfin=1

Nsource4   leg4      ibias   deg4      vss  nmos_rvt  l=20n  nfin=1
Rdegen4    deg4      vss     {240k*rscale}
Ntop4      vi         dac_top4   leg4      vss  nmos_lvt  l=20n  nfin=1
Nfine4     fine       dac_fine4  leg4      vss  nmos_lvt  l=20n  nfin=1
Ndump4     leg4      dac_top3   tap0       vdd  pmos_lvt  l=20n  nfin=1

Nsource5   leg5      ibias   deg5      vss  nmos_rvt  l=20n  nfin=1
Rdegen5    deg5      vss     {240k*rscale}
Ntop5      vi         dac_top5   leg5      vss  nmos_lvt  l=20n  nfin=1
Nfine5     fine       dac_fine5  leg5      vss  nmos_lvt  l=20n  nfin=1
Ndump5     leg5      dac_top4   tap0       vdd  pmos_lvt  l=20n  nfin=1

Nsource6   leg6      ibias   deg6      vss  nmos_rvt  l=20n  nfin=1
Rdegen6    deg6      vss     {240k*rscale}
Ntop6      vi         dac_top6   leg6      vss  nmos_lvt  l=20n  nfin=1
Nfine6     fine       dac_fine6  leg6      vss  nmos_lvt  l=20n  nfin=1
Ndump6     leg6      dac_top5   tap0       vdd  pmos_lvt  l=20n  nfin=1

Nsource7   leg7      ibias   deg7      vss  nmos_rvt  l=20n  nfin=1
Rdegen7    deg7      vss     {240k*rscale}
Ntop7      vi         dac_top7   leg7      vss  nmos_lvt  l=20n  nfin=1
Nfine7     fine       dac_fine7  leg7      vss  nmos_lvt  l=20n  nfin=1
Ndump7     leg7      dac_top6   tap0       vdd  pmos_lvt  l=20n  nfin=1

Nsource8   leg8      ibias   deg8      vss  nmos_rvt  l=20n  nfin=1
Rdegen8    deg8      vss     {240k*rscale}
Ntop8      vi         dac_top8   leg8      vss  nmos_lvt  l=20n  nfin=1
Nfine8     fine       dac_fine8  leg8      vss  nmos_lvt  l=20n  nfin=1
Ndump8     leg8      dac_top7   tap0       vdd  pmos_lvt  l=20n  nfin=1

Nsource9   leg9      ibias   deg9      vss  nmos_rvt  l=20n  nfin=1
Rdegen9    deg9      vss     {240k*rscale}
Ntop9      vi         dac_top9   leg9      vss  nmos_lvt  l=20n  nfin=1
Nfine9     fine       dac_fine9  leg9      vss  nmos_lvt  l=20n  nfin=1
Ndump9     leg9      dac_top8   tap0       vdd  pmos_lvt  l=20n  nfin=1

Nsource10  leg10     ibias   deg10     vss  nmos_rvt  l=20n  nfin=1
Rdegen10   deg10     vss     {240k*rscale}
Ntop10     vi         dac_top10  leg10     vss  nmos_lvt  l=20n  nfin=1
Nfine10    fine       dac_fine10 leg10     vss  nmos_lvt  l=20n  nfin=1
Ndump10    leg10     dac_top9   tap0       vdd  pmos_lvt  l=20n  nfin=1

Nsource11  leg11     ibias   deg11     vss  nmos_rvt  l=20n  nfin=1
Rdegen11   deg11     vss     {240k*rscale}
Ntop11     vi         dac_top11  leg11     vss  nmos_lvt  l=20n  nfin=1
Nfine11    fine       dac_fine11 leg11     vss  nmos_lvt  l=20n  nfin=1
Ndump11    leg11     dac_top10  tap0       vdd  pmos_lvt  l=20n  nfin=1

Nsource12  leg12     ibias   deg12     vss  nmos_rvt  l=20n  nfin=1
Rdegen12   deg12     vss     {240k*rscale}
Ntop12     vi         dac_top12  leg12     vss  nmos_lvt  l=20n  nfin=1
Nfine12    fine       dac_fine12 leg12     vss  nmos_lvt  l=20n  nfin=1
Ndump12    leg12     dac_top11  tap0       vdd  pmos_lvt  l=20n  nfin=1

Nsource13  leg13     ibias   deg13     vss  nmos_rvt  l=20n  nfin=1
Rdegen13   deg13     vss     {240k*rscale}
Ntop13     vi         dac_top13  leg13     vss  nmos_lvt  l=20n  nfin=1
Nfine13    fine       dac_fine13 leg13     vss  nmos_lvt  l=20n  nfin=1
Ndump13    leg13     dac_top12  tap0       vdd  pmos_lvt  l=20n  nfin=1

Nsource14  leg14     ibias   deg14     vss  nmos_rvt  l=20n  nfin=1
Rdegen14   deg14     vss     {240k*rscale}
Ntop14     vi         dac_top14  leg14     vss  nmos_lvt  l=20n  nfin=1
Nfine14    fine       dac_fine14 leg14     vss  nmos_lvt  l=20n  nfin=1
Ndump14    leg14     dac_top13  tap0       vdd  pmos_lvt  l=20n  nfin=1

Nsource15  leg15     ibias   deg15     vss  nmos_rvt  l=20n  nfin=1
Rdegen15   deg15     vss     {240k*rscale}
Ntop15     vi         dac_top15  leg15     vss  nmos_lvt  l=20n  nfin=1
Nfine15    fine       dac_fine15 leg15     vss  nmos_lvt  l=20n  nfin=1
Ndump15    leg15     dac_top14  tap0       vdd  pmos_lvt  l=20n  nfin=1

Nsource16  leg16     ibias   deg16     vss  nmos_rvt  l=20n  nfin=1
Rdegen16   deg16     vss     {240k*rscale}
Ntop16     vi         dac_top16  leg16     vss  nmos_lvt  l=20n  nfin=1
Nfine16    fine       dac_fine16 leg16     vss  nmos_lvt  l=20n  nfin=1
Ndump16    leg16     dac_top15  tap0       vdd  pmos_lvt  l=20n  nfin=1

Nsource17  leg17     ibias   deg17     vss  nmos_rvt  l=20n  nfin=1
Rdegen17   deg17     vss     {240k*rscale}
Ntop17     vi         dac_top17  leg17     vss  nmos_lvt  l=20n  nfin=1
Nfine17    fine       dac_fine17 leg17     vss  nmos_lvt  l=20n  nfin=1
Ndump17    leg17     dac_top16  tap0       vdd  pmos_lvt  l=20n  nfin=1

Nsource18  leg18     ibias   deg18     vss  nmos_rvt  l=20n  nfin=1
Rdegen18   deg18     vss     {240k*rscale}
Ntop18     vi         dac_top18  leg18     vss  nmos_lvt  l=20n  nfin=1
Nfine18    fine       dac_fine18 leg18     vss  nmos_lvt  l=20n  nfin=1
Ndump18    leg18     dac_top17  tap0       vdd  pmos_lvt  l=20n  nfin=1

Nsource19  leg19     ibias   deg19     vss  nmos_rvt  l=20n  nfin=1
Rdegen19   deg19     vss     {240k*rscale}
Ntop19     vi         dac_top19  leg19     vss  nmos_lvt  l=20n  nfin=1
Nfine19    fine       dac_fine19 leg19     vss  nmos_lvt  l=20n  nfin=1
Ndump19    leg19     dac_top18  tap0       vdd  pmos_lvt  l=20n  nfin=1

Nsource20  leg20     ibias   deg20     vss  nmos_rvt  l=20n  nfin=1
Rdegen20   deg20     vss     {240k*rscale}
Ntop20     vi         dac_top20  leg20     vss  nmos_lvt  l=20n  nfin=1
Nfine20    fine       dac_fine20 leg20     vss  nmos_lvt  l=20n  nfin=1
Ndump20    leg20     dac_top19  tap0       vdd  pmos_lvt  l=20n  nfin=1

Nsource21  leg21     ibias   deg21     vss  nmos_rvt  l=20n  nfin=1
Rdegen21   deg21     vss     {240k*rscale}
Ntop21     vi         dac_top21  leg21     vss  nmos_lvt  l=20n  nfin=1
Nfine21    fine       dac_fine21 leg21     vss  nmos_lvt  l=20n  nfin=1
Ndump21    leg21     dac_top20  tap0       vdd  pmos_lvt  l=20n  nfin=1

Nsource22  leg22     ibias   deg22     vss  nmos_rvt  l=20n  nfin=1
Rdegen22   deg22     vss     {240k*rscale}
Ntop22     vi         dac_top22  leg22     vss  nmos_lvt  l=20n  nfin=1
Nfine22    fine       dac_fine22 leg22     vss  nmos_lvt  l=20n  nfin=1
Ndump22    leg22     dac_top21  tap0       vdd  pmos_lvt  l=20n  nfin=1

Nsource23  leg23     ibias   deg23     vss  nmos_rvt  l=20n  nfin=1
Rdegen23   deg23     vss     {240k*rscale}
Ntop23     vi         dac_top23  leg23     vss  nmos_lvt  l=20n  nfin=1
Nfine23    fine       dac_fine23 leg23     vss  nmos_lvt  l=20n  nfin=1
Ndump23    leg23     dac_top22  tap0       vdd  pmos_lvt  l=20n  nfin=1

Nsource24  leg24     ibias   deg24     vss  nmos_rvt  l=20n  nfin=1
Rdegen24   deg24     vss     {240k*rscale}
Ntop24     vi         dac_top24  leg24     vss  nmos_lvt  l=20n  nfin=1
Nfine24    fine       dac_fine24 leg24     vss  nmos_lvt  l=20n  nfin=1
Ndump24    leg24     dac_top23  tap0       vdd  pmos_lvt  l=20n  nfin=1

Nsource25  leg25     ibias   deg25     vss  nmos_rvt  l=20n  nfin=1
Rdegen25   deg25     vss     {240k*rscale}
Ntop25     vi         dac_top25  leg25     vss  nmos_lvt  l=20n  nfin=1
Nfine25    fine       dac_fine25 leg25     vss  nmos_lvt  l=20n  nfin=1
Ndump25    leg25     dac_top24  tap0       vdd  pmos_lvt  l=20n  nfin=1

Nsource26  leg26     ibias   deg26     vss  nmos_rvt  l=20n  nfin=1
Rdegen26   deg26     vss     {240k*rscale}
Ntop26     vi         dac_top26  leg26     vss  nmos_lvt  l=20n  nfin=1
Nfine26    fine       dac_fine26 leg26     vss  nmos_lvt  l=20n  nfin=1
Ndump26    leg26     dac_top25  tap0       vdd  pmos_lvt  l=20n  nfin=1

Nsource27  leg27     ibias   deg27     vss  nmos_rvt  l=20n  nfin=1
Rdegen27   deg27     vss     {240k*rscale}
Ntop27     vi         dac_top27  leg27     vss  nmos_lvt  l=20n  nfin=1
Nfine27    fine       dac_fine27 leg27     vss  nmos_lvt  l=20n  nfin=1
Ndump27    leg27     dac_top26  tap0       vdd  pmos_lvt  l=20n  nfin=1

Nsource28  leg28     ibias   deg28     vss  nmos_rvt  l=20n  nfin=1
Rdegen28   deg28     vss     {240k*rscale}
Ntop28     vi         dac_top28  leg28     vss  nmos_lvt  l=20n  nfin=1
Nfine28    fine       dac_fine28 leg28     vss  nmos_lvt  l=20n  nfin=1
Ndump28    leg28     dac_top27  tap0       vdd  pmos_lvt  l=20n  nfin=1

Nsource29  leg29     ibias   deg29     vss  nmos_rvt  l=20n  nfin=1
Rdegen29   deg29     vss     {240k*rscale}
Ntop29     vi         dac_top29  leg29     vss  nmos_lvt  l=20n  nfin=1
Nfine29    fine       dac_fine29 leg29     vss  nmos_lvt  l=20n  nfin=1
Ndump29    leg29     dac_top28  tap0       vdd  pmos_lvt  l=20n  nfin=1

Nsource30  leg30     ibias   deg30     vss  nmos_rvt  l=20n  nfin=1
Rdegen30   deg30     vss     {240k*rscale}
Ntop30     vi         dac_top30  leg30     vss  nmos_lvt  l=20n  nfin=1
Nfine30    fine       dac_fine30 leg30     vss  nmos_lvt  l=20n  nfin=1
Ndump30    leg30     dac_top29  tap0       vdd  pmos_lvt  l=20n  nfin=1

Nsource31  leg31     ibias   deg31     vss  nmos_rvt  l=20n  nfin=1
Rdegen31   deg31     vss     {240k*rscale}
Nfine31    fine       dac_fine31 leg31     vss  nmos_lvt  l=20n  nfin=1
Ndump31    leg31     dac_top30  tap0       vdd  pmos_lvt  l=20n  nfin=1

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_ibias    ibias      vss     {cwire}
Cw_refdeg0  refdeg0    vss     {cwire}
Cw_refdeg1  refdeg1    vss     {cwire}
Cw_refdeg2  refdeg2    vss     {cwire}
Cw_refdeg3  refdeg3    vss     {cwire}
Cw_refdeg4  refdeg4    vss     {cwire}
Cw_refdeg5  refdeg5    vss     {cwire}
Cw_refdeg6  refdeg6    vss     {cwire}
Cw_refdeg7  refdeg7    vss     {cwire}
Cw_vi       vi         vss     {cwire}
Cw_fine     fine       vss     {cwire}
Cw_tap0     tap0       vss     {cwire}
Cw_tap1     tap1       vss     {cwire}
Cw_tap2     tap2       vss     {cwire}
Cw_tap3     tap3       vss     {cwire}
Cw_tap4     tap4       vss     {cwire}
Cw_tap5     tap5       vss     {cwire}
Cw_tap6     tap6       vss     {cwire}
Cw_tap7     tap7       vss     {cwire}
Cw_tap8     tap8       vss     {cwire}
Cw_tap9     tap9       vss     {cwire}
Cw_tap10    tap10      vss     {cwire}
Cw_tap11    tap11      vss     {cwire}
Cw_tap12    tap12      vss     {cwire}
Cw_tap13    tap13      vss     {cwire}
Cw_tap14    tap14      vss     {cwire}
Cw_tap15    tap15      vss     {cwire}
Cw_tap16    tap16      vss     {cwire}
Cw_tap17    tap17      vss     {cwire}
Cw_tap18    tap18      vss     {cwire}
Cw_tap19    tap19      vss     {cwire}
Cw_tap20    tap20      vss     {cwire}
Cw_tap21    tap21      vss     {cwire}
Cw_tap22    tap22      vss     {cwire}
Cw_tap23    tap23      vss     {cwire}
Cw_tap24    tap24      vss     {cwire}
Cw_tap25    tap25      vss     {cwire}
Cw_tap26    tap26      vss     {cwire}
Cw_tap27    tap27      vss     {cwire}
Cw_tap28    tap28      vss     {cwire}
Cw_tap29    tap29      vss     {cwire}
Cw_tap30    tap30      vss     {cwire}
Cw_tap31    tap31      vss     {cwire}
Cw_leg0     leg0       vss     {cwire}
Cw_leg1     leg1       vss     {cwire}
Cw_leg2     leg2       vss     {cwire}
Cw_leg3     leg3       vss     {cwire}
Cw_leg4     leg4       vss     {cwire}
Cw_leg5     leg5       vss     {cwire}
Cw_leg6     leg6       vss     {cwire}
Cw_leg7     leg7       vss     {cwire}
Cw_leg8     leg8       vss     {cwire}
Cw_leg9     leg9       vss     {cwire}
Cw_leg10    leg10      vss     {cwire}
Cw_leg11    leg11      vss     {cwire}
Cw_leg12    leg12      vss     {cwire}
Cw_leg13    leg13      vss     {cwire}
Cw_leg14    leg14      vss     {cwire}
Cw_leg15    leg15      vss     {cwire}
Cw_leg16    leg16      vss     {cwire}
Cw_leg17    leg17      vss     {cwire}
Cw_leg18    leg18      vss     {cwire}
Cw_leg19    leg19      vss     {cwire}
Cw_leg20    leg20      vss     {cwire}
Cw_leg21    leg21      vss     {cwire}
Cw_leg22    leg22      vss     {cwire}
Cw_leg23    leg23      vss     {cwire}
Cw_leg24    leg24      vss     {cwire}
Cw_leg25    leg25      vss     {cwire}
Cw_leg26    leg26      vss     {cwire}
Cw_leg27    leg27      vss     {cwire}
Cw_leg28    leg28      vss     {cwire}
Cw_leg29    leg29      vss     {cwire}
Cw_leg30    leg30      vss     {cwire}
Cw_leg31    leg31      vss     {cwire}
Cw_deg0     deg0       vss     {cwire}
Cw_deg1     deg1       vss     {cwire}
Cw_deg2     deg2       vss     {cwire}
Cw_deg3     deg3       vss     {cwire}
Cw_deg4     deg4       vss     {cwire}
Cw_deg5     deg5       vss     {cwire}
Cw_deg6     deg6       vss     {cwire}
Cw_deg7     deg7       vss     {cwire}
Cw_deg8     deg8       vss     {cwire}
Cw_deg9     deg9       vss     {cwire}
Cw_deg10    deg10      vss     {cwire}
Cw_deg11    deg11      vss     {cwire}
Cw_deg12    deg12      vss     {cwire}
Cw_deg13    deg13      vss     {cwire}
Cw_deg14    deg14      vss     {cwire}
Cw_deg15    deg15      vss     {cwire}
Cw_deg16    deg16      vss     {cwire}
Cw_deg17    deg17      vss     {cwire}
Cw_deg18    deg18      vss     {cwire}
Cw_deg19    deg19      vss     {cwire}
Cw_deg20    deg20      vss     {cwire}
Cw_deg21    deg21      vss     {cwire}
Cw_deg22    deg22      vss     {cwire}
Cw_deg23    deg23      vss     {cwire}
Cw_deg24    deg24      vss     {cwire}
Cw_deg25    deg25      vss     {cwire}
Cw_deg26    deg26      vss     {cwire}
Cw_deg27    deg27      vss     {cwire}
Cw_deg28    deg28      vss     {cwire}
Cw_deg29    deg29      vss     {cwire}
Cw_deg30    deg30      vss     {cwire}
Cw_deg31    deg31      vss     {cwire}

.ends dac
