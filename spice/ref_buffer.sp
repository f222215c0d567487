* ============================================================================
* ref_buffer.sp                     Reference squarer and detector clocks
* ============================================================================

.subckt ref_buffer vdd vss ref_in clk_ref samp cmp_clk mc=0
.param aj=1.2e-15 pj=88n sv=0.0212

* input squarer
Ninp   refb   ref_in vdd    vdd  pmos_rvt  l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} delvtrand={mc*agauss(0,sv/sqrt(3),1)} $ trip point near vdd/2, light load on the 50 Ohm line
Ninn   refb   ref_in vss    vss  nmos_rvt  l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} delvtrand={mc*agauss(0,sv/sqrt(3),1)}
Nsqp   refs   refb   vdd    vdd  pmos_rvt  l=20n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} delvtrand={mc*agauss(0,sv/sqrt(4),1)}
Nsqn   refs   refb   vss    vss  nmos_rvt  l=20n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} delvtrand={mc*agauss(0,sv/sqrt(4),1)}

* sampling clock
Nsap   samp   refs   vdd    vdd  pmos_lvt  l=20n nfin=6 asej={6*aj} adej={6*aj} psej={6*pj} pdej={6*pj} delvtrand={mc*agauss(0,sv/sqrt(6),1)} $ sharp falling edge sets the sampling aperture
Nsan   samp   refs   vss    vss  nmos_lvt  l=20n nfin=6 asej={6*aj} adej={6*aj} psej={6*pj} pdej={6*pj} delvtrand={mc*agauss(0,sv/sqrt(6),1)}

* reference clock
Ncap   clkb   refs   vdd    vdd  pmos_rvt  l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} delvtrand={mc*agauss(0,sv/sqrt(3),1)}
Ncan   clkb   refs   vss    vss  nmos_rvt  l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} delvtrand={mc*agauss(0,sv/sqrt(3),1)}
Ncbp   clk_ref clkb   vdd    vdd  pmos_rvt  l=20n nfin=6 asej={6*aj} adej={6*aj} psej={6*pj} pdej={6*pj} delvtrand={mc*agauss(0,sv/sqrt(6),1)} $ PFD and logic inputs
Ncbn   clk_ref clkb   vss    vss  nmos_rvt  l=20n nfin=6 asej={6*aj} adej={6*aj} psej={6*pj} pdej={6*pj} delvtrand={mc*agauss(0,sv/sqrt(6),1)}

* comparator clock delay
* The latches must judge vhold after the transconductor pulse has closed,
* four ring periods after the hold, up to 0.7 ns at 6 GHz. tau 1.625 ns puts
* the edge 0.75 to 1.21 ns after the sampling instant from fast to slow,
* inside the 2 ns hold; 1.25 ns left the edge 50 ps early at fast and 6 GHz.
Ndap   dly0   refs   vdd    vdd  pmos_rvt  l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)}
Ndan   dly0   refs   vss    vss  nmos_rvt  l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)}
Rdly   dly0   dly1   {25e3*res_scale}
Cdly   dly1   vss    {65e-15*cap_scale}
Ndbp   dly2   dly1   vdd    vdd  pmos_rvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ slow input edge, kept small
Ndbn   dly2   dly1   vss    vss  nmos_rvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}
Ndcp   dly3   dly2   vdd    vdd  pmos_rvt  l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)}
Ndcn   dly3   dly2   vss    vss  nmos_rvt  l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)}
Nddp   cmp_clk dly3   vdd    vdd  pmos_rvt  l=20n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} delvtrand={mc*agauss(0,sv/sqrt(4),1)} $ two latches' clock inputs
Nddn   cmp_clk dly3   vss    vss  nmos_rvt  l=20n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} delvtrand={mc*agauss(0,sv/sqrt(4),1)}

* wire loads
Cw_refb    refb    vss {wire_cap}
Cw_refs    refs    vss {wire_cap}
Cw_samp    samp    vss {wire_cap}
Cw_clkb    clkb    vss {wire_cap}
Cw_clk_ref clk_ref vss {wire_cap}
Cw_dly0    dly0    vss {wire_cap}
Cw_dly1    dly1    vss {wire_cap}
Cw_dly2    dly2    vss {wire_cap}
Cw_dly3    dly3    vss {wire_cap}
Cw_cmp_clk cmp_clk vss {wire_cap}
.ends ref_buffer
