* ============================================================================
* dtline.sp  coarse and fine injection delay line
* ============================================================================

.subckt dtline ref dtc3 dtc2 dtc1 dtc0 dtf3 dtf2 dtf1 dtf0 dref vdd vss

* ----------------------------------------------------------------------------
* Input and select inverters
* ----------------------------------------------------------------------------
Nin_n     stage0     ref       vss        vss  nmos_lvt  l=20n   nfin=2
Nin_p     stage0     ref       vdd        vdd  pmos_lvt  l=20n   nfin=2

Nsel0_n   dtc0_b     dtc0      vss        vss  nmos_lvt  l=20n   nfin=1
Nsel0_p   dtc0_b     dtc0      vdd        vdd  pmos_lvt  l=20n   nfin=1

Nsel1_n   dtc1_b     dtc1      vss        vss  nmos_lvt  l=20n   nfin=1
Nsel1_p   dtc1_b     dtc1      vdd        vdd  pmos_lvt  l=20n   nfin=1

Nsel2_n   dtc2_b     dtc2      vss        vss  nmos_lvt  l=20n   nfin=1
Nsel2_p   dtc2_b     dtc2      vdd        vdd  pmos_lvt  l=20n   nfin=1

Nsel3_n   dtc3_b     dtc3      vss        vss  nmos_lvt  l=20n   nfin=1
Nsel3_p   dtc3_b     dtc3      vdd        vdd  pmos_lvt  l=20n   nfin=1

* ----------------------------------------------------------------------------
* Section 0, 1 inverter pair
* ----------------------------------------------------------------------------
* Chain lengths differ by section (38n to 42n) so that every section is an
* exact multiple of 16 ps once its mux and end loads are counted. The long
* gates also lower flicker noise.
Nc0_1n    chain0_1   stage0    vss        vss  nmos_lvt  l=38n   nfin=1
Nc0_1p    chain0_1   stage0    vdd        vdd  pmos_lvt  l=38n   nfin=1
Nc0_2n    late0      chain0_1  vss        vss  nmos_lvt  l=38n   nfin=1
Nc0_2p    late0      chain0_1  vdd        vdd  pmos_lvt  l=38n   nfin=1

* bypass and delayed tristates
Nb0_pd    bypass0_p  stage0    vdd        vdd  pmos_lvt  l=20n   nfin=2
Nb0_pe    stage1     dtc0      bypass0_p  vdd  pmos_lvt  l=20n   nfin=2
Nb0_ne    stage1     dtc0_b    bypass0_n  vss  nmos_lvt  l=20n   nfin=2
Nb0_nd    bypass0_n  stage0    vss        vss  nmos_lvt  l=20n   nfin=2
Nd0_pd    delay0_p   late0     vdd        vdd  pmos_lvt  l=20n   nfin=2
Nd0_pe    stage1     dtc0_b    delay0_p   vdd  pmos_lvt  l=20n   nfin=2
Nd0_ne    stage1     dtc0      delay0_n   vss  nmos_lvt  l=20n   nfin=2
Nd0_nd    delay0_n   late0     vss        vss  nmos_lvt  l=20n   nfin=2

* ----------------------------------------------------------------------------
* Section 1, 2 inverter pairs
* ----------------------------------------------------------------------------
Nc1_1n    chain1_1   stage1    vss        vss  nmos_lvt  l=40n   nfin=1
Nc1_1p    chain1_1   stage1    vdd        vdd  pmos_lvt  l=40n   nfin=1
Nc1_2n    chain1_2   chain1_1  vss        vss  nmos_lvt  l=40n   nfin=1
Nc1_2p    chain1_2   chain1_1  vdd        vdd  pmos_lvt  l=40n   nfin=1
Nc1_3n    chain1_3   chain1_2  vss        vss  nmos_lvt  l=40n   nfin=1
Nc1_3p    chain1_3   chain1_2  vdd        vdd  pmos_lvt  l=40n   nfin=1
Nc1_4n    late1      chain1_3  vss        vss  nmos_lvt  l=40n   nfin=1
Nc1_4p    late1      chain1_3  vdd        vdd  pmos_lvt  l=40n   nfin=1

* bypass and delayed tristates
Nb1_pd    bypass1_p  stage1    vdd        vdd  pmos_lvt  l=20n   nfin=2
Nb1_pe    stage2     dtc1      bypass1_p  vdd  pmos_lvt  l=20n   nfin=2
Nb1_ne    stage2     dtc1_b    bypass1_n  vss  nmos_lvt  l=20n   nfin=2
Nb1_nd    bypass1_n  stage1    vss        vss  nmos_lvt  l=20n   nfin=2
Nd1_pd    delay1_p   late1     vdd        vdd  pmos_lvt  l=20n   nfin=2
Nd1_pe    stage2     dtc1_b    delay1_p   vdd  pmos_lvt  l=20n   nfin=2
Nd1_ne    stage2     dtc1      delay1_n   vss  nmos_lvt  l=20n   nfin=2
Nd1_nd    delay1_n   late1     vss        vss  nmos_lvt  l=20n   nfin=2

* ----------------------------------------------------------------------------
* Section 2, 4 inverter pairs
* ----------------------------------------------------------------------------
Nc2_1n    chain2_1   stage2    vss        vss  nmos_lvt  l=40n   nfin=1
Nc2_1p    chain2_1   stage2    vdd        vdd  pmos_lvt  l=40n   nfin=1
Nc2_2n    chain2_2   chain2_1  vss        vss  nmos_lvt  l=40n   nfin=1
Nc2_2p    chain2_2   chain2_1  vdd        vdd  pmos_lvt  l=40n   nfin=1
Nc2_3n    chain2_3   chain2_2  vss        vss  nmos_lvt  l=40n   nfin=1
Nc2_3p    chain2_3   chain2_2  vdd        vdd  pmos_lvt  l=40n   nfin=1
Nc2_4n    chain2_4   chain2_3  vss        vss  nmos_lvt  l=40n   nfin=1
Nc2_4p    chain2_4   chain2_3  vdd        vdd  pmos_lvt  l=40n   nfin=1
Nc2_5n    chain2_5   chain2_4  vss        vss  nmos_lvt  l=40n   nfin=1
Nc2_5p    chain2_5   chain2_4  vdd        vdd  pmos_lvt  l=40n   nfin=1
Nc2_6n    chain2_6   chain2_5  vss        vss  nmos_lvt  l=40n   nfin=1
Nc2_6p    chain2_6   chain2_5  vdd        vdd  pmos_lvt  l=40n   nfin=1
Nc2_7n    chain2_7   chain2_6  vss        vss  nmos_lvt  l=40n   nfin=1
Nc2_7p    chain2_7   chain2_6  vdd        vdd  pmos_lvt  l=40n   nfin=1
Nc2_8n    late2      chain2_7  vss        vss  nmos_lvt  l=40n   nfin=1
Nc2_8p    late2      chain2_7  vdd        vdd  pmos_lvt  l=40n   nfin=1

* bypass and delayed tristates
Nb2_pd    bypass2_p  stage2    vdd        vdd  pmos_lvt  l=20n   nfin=2
Nb2_pe    stage3     dtc2      bypass2_p  vdd  pmos_lvt  l=20n   nfin=2
Nb2_ne    stage3     dtc2_b    bypass2_n  vss  nmos_lvt  l=20n   nfin=2
Nb2_nd    bypass2_n  stage2    vss        vss  nmos_lvt  l=20n   nfin=2
Nd2_pd    delay2_p   late2     vdd        vdd  pmos_lvt  l=20n   nfin=2
Nd2_pe    stage3     dtc2_b    delay2_p   vdd  pmos_lvt  l=20n   nfin=2
Nd2_ne    stage3     dtc2      delay2_n   vss  nmos_lvt  l=20n   nfin=2
Nd2_nd    delay2_n   late2     vss        vss  nmos_lvt  l=20n   nfin=2

* ----------------------------------------------------------------------------
* Section 3, 8 inverter pairs
* ----------------------------------------------------------------------------
Nc3_1n    chain3_1   stage3    vss        vss  nmos_lvt  l=42n   nfin=1
Nc3_1p    chain3_1   stage3    vdd        vdd  pmos_lvt  l=42n   nfin=1
Nc3_2n    chain3_2   chain3_1  vss        vss  nmos_lvt  l=42n   nfin=1
Nc3_2p    chain3_2   chain3_1  vdd        vdd  pmos_lvt  l=42n   nfin=1
Nc3_3n    chain3_3   chain3_2  vss        vss  nmos_lvt  l=42n   nfin=1
Nc3_3p    chain3_3   chain3_2  vdd        vdd  pmos_lvt  l=42n   nfin=1
Nc3_4n    chain3_4   chain3_3  vss        vss  nmos_lvt  l=42n   nfin=1
Nc3_4p    chain3_4   chain3_3  vdd        vdd  pmos_lvt  l=42n   nfin=1
Nc3_5n    chain3_5   chain3_4  vss        vss  nmos_lvt  l=42n   nfin=1
Nc3_5p    chain3_5   chain3_4  vdd        vdd  pmos_lvt  l=42n   nfin=1
Nc3_6n    chain3_6   chain3_5  vss        vss  nmos_lvt  l=42n   nfin=1
Nc3_6p    chain3_6   chain3_5  vdd        vdd  pmos_lvt  l=42n   nfin=1
Nc3_7n    chain3_7   chain3_6  vss        vss  nmos_lvt  l=42n   nfin=1
Nc3_7p    chain3_7   chain3_6  vdd        vdd  pmos_lvt  l=42n   nfin=1
Nc3_8n    chain3_8   chain3_7  vss        vss  nmos_lvt  l=42n   nfin=1
Nc3_8p    chain3_8   chain3_7  vdd        vdd  pmos_lvt  l=42n   nfin=1
Nc3_9n    chain3_9   chain3_8  vss        vss  nmos_lvt  l=42n   nfin=1
Nc3_9p    chain3_9   chain3_8  vdd        vdd  pmos_lvt  l=42n   nfin=1
Nc3_10n   chain3_10  chain3_9  vss        vss  nmos_lvt  l=42n   nfin=1
Nc3_10p   chain3_10  chain3_9  vdd        vdd  pmos_lvt  l=42n   nfin=1
Nc3_11n   chain3_11  chain3_10 vss        vss  nmos_lvt  l=42n   nfin=1
Nc3_11p   chain3_11  chain3_10 vdd        vdd  pmos_lvt  l=42n   nfin=1
Nc3_12n   chain3_12  chain3_11 vss        vss  nmos_lvt  l=42n   nfin=1
Nc3_12p   chain3_12  chain3_11 vdd        vdd  pmos_lvt  l=42n   nfin=1
Nc3_13n   chain3_13  chain3_12 vss        vss  nmos_lvt  l=42n   nfin=1
Nc3_13p   chain3_13  chain3_12 vdd        vdd  pmos_lvt  l=42n   nfin=1
Nc3_14n   chain3_14  chain3_13 vss        vss  nmos_lvt  l=42n   nfin=1
Nc3_14p   chain3_14  chain3_13 vdd        vdd  pmos_lvt  l=42n   nfin=1
Nc3_15n   chain3_15  chain3_14 vss        vss  nmos_lvt  l=42n   nfin=1
Nc3_15p   chain3_15  chain3_14 vdd        vdd  pmos_lvt  l=42n   nfin=1
Nc3_16n   late3      chain3_15 vss        vss  nmos_lvt  l=42n   nfin=1
Nc3_16p   late3      chain3_15 vdd        vdd  pmos_lvt  l=42n   nfin=1

* bypass and delayed tristates
* one fin: a weak driver keeps the fine steps linear
Nb3_pd    bypass3_p  stage3    vdd        vdd  pmos_lvt  l=20n   nfin=1
Nb3_pe    fine       dtc3      bypass3_p  vdd  pmos_lvt  l=20n   nfin=1
Nb3_ne    fine       dtc3_b    bypass3_n  vss  nmos_lvt  l=20n   nfin=1
Nb3_nd    bypass3_n  stage3    vss        vss  nmos_lvt  l=20n   nfin=1
Nd3_pd    delay3_p   late3     vdd        vdd  pmos_lvt  l=20n   nfin=1
Nd3_pe    fine       dtc3_b    delay3_p   vdd  pmos_lvt  l=20n   nfin=1
Nd3_ne    fine       dtc3      delay3_n   vss  nmos_lvt  l=20n   nfin=1
Nd3_nd    delay3_n   late3     vss        vss  nmos_lvt  l=20n   nfin=1

* ----------------------------------------------------------------------------
* Fine loads and output
* ----------------------------------------------------------------------------
* pMOS gate loads with source and drain on the code line load fine only while
* the bit is high. Gate capacitance follows the devices across corners, so the
* fine step roughly keeps its ratio to the coarse step (10-12 fine steps to a
* coarse one at 142 nm, so about 11.5-13.5 at 126 nm).
* 126 nm: 1.66-1.69 ps a fine step at ss, where a calibration that ends one
* step from the noiseless code must stay within 2 ps (F2) with about 10 % to
* spare; 142 nm gave 1.86-1.90 ps. Fifteen steps still span a coarse step
* (25.1 against 23.0 ps at ss).
Nf0       dtf0       fine      dtf0       vdd  pmos_lvt  l=126n  nfin=1
Nf1       dtf1       fine      dtf1       vdd  pmos_lvt  l=126n  nfin=2
Nf2       dtf2       fine      dtf2       vdd  pmos_lvt  l=126n  nfin=4
Nf3       dtf3       fine      dtf3       vdd  pmos_lvt  l=126n  nfin=8

* Fixed load keeps the driver in full conduction at the crossing, which holds
* the fine steps within 4 % of each other.
Cbase     fine       vss       {6f*cscale}

Nout_n    dref       fine      vss        vss  nmos_lvt  l=20n   nfin=2
Nout_p    dref       fine      vdd        vdd  pmos_lvt  l=20n   nfin=2

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_stage0     stage0     vss  {cwire}
Cw_dtc0_b     dtc0_b     vss  {cwire}
Cw_dtc1_b     dtc1_b     vss  {cwire}
Cw_dtc2_b     dtc2_b     vss  {cwire}
Cw_dtc3_b     dtc3_b     vss  {cwire}
Cw_chain0_1   chain0_1   vss  {cwire}
Cw_late0      late0      vss  {cwire}
Cw_bypass0_p  bypass0_p  vss  {cwire}
Cw_bypass0_n  bypass0_n  vss  {cwire}
Cw_delay0_p   delay0_p   vss  {cwire}
Cw_delay0_n   delay0_n   vss  {cwire}
Cw_stage1     stage1     vss  {cwire}
Cw_chain1_1   chain1_1   vss  {cwire}
Cw_chain1_2   chain1_2   vss  {cwire}
Cw_chain1_3   chain1_3   vss  {cwire}
Cw_late1      late1      vss  {cwire}
Cw_bypass1_p  bypass1_p  vss  {cwire}
Cw_bypass1_n  bypass1_n  vss  {cwire}
Cw_delay1_p   delay1_p   vss  {cwire}
Cw_delay1_n   delay1_n   vss  {cwire}
Cw_stage2     stage2     vss  {cwire}
Cw_chain2_1   chain2_1   vss  {cwire}
Cw_chain2_2   chain2_2   vss  {cwire}
Cw_chain2_3   chain2_3   vss  {cwire}
Cw_chain2_4   chain2_4   vss  {cwire}
Cw_chain2_5   chain2_5   vss  {cwire}
Cw_chain2_6   chain2_6   vss  {cwire}
Cw_chain2_7   chain2_7   vss  {cwire}
Cw_late2      late2      vss  {cwire}
Cw_bypass2_p  bypass2_p  vss  {cwire}
Cw_bypass2_n  bypass2_n  vss  {cwire}
Cw_delay2_p   delay2_p   vss  {cwire}
Cw_delay2_n   delay2_n   vss  {cwire}
Cw_stage3     stage3     vss  {cwire}
Cw_chain3_1   chain3_1   vss  {cwire}
Cw_chain3_2   chain3_2   vss  {cwire}
Cw_chain3_3   chain3_3   vss  {cwire}
Cw_chain3_4   chain3_4   vss  {cwire}
Cw_chain3_5   chain3_5   vss  {cwire}
Cw_chain3_6   chain3_6   vss  {cwire}
Cw_chain3_7   chain3_7   vss  {cwire}
Cw_chain3_8   chain3_8   vss  {cwire}
Cw_chain3_9   chain3_9   vss  {cwire}
Cw_chain3_10  chain3_10  vss  {cwire}
Cw_chain3_11  chain3_11  vss  {cwire}
Cw_chain3_12  chain3_12  vss  {cwire}
Cw_chain3_13  chain3_13  vss  {cwire}
Cw_chain3_14  chain3_14  vss  {cwire}
Cw_chain3_15  chain3_15  vss  {cwire}
Cw_late3      late3      vss  {cwire}
Cw_bypass3_p  bypass3_p  vss  {cwire}
Cw_bypass3_n  bypass3_n  vss  {cwire}
Cw_delay3_p   delay3_p   vss  {cwire}
Cw_delay3_n   delay3_n   vss  {cwire}
Cw_fine       fine       vss  {cwire}
Cw_dref       dref       vss  {cwire}

.ends dtline
