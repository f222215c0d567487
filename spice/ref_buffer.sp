* ============================================================================
* ref_buffer.sp                     Reference squarer and sampling clock
* ============================================================================

.subckt ref_buffer vdd vss ref_in clk_ref samp mc=0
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

* wire loads
Cw_refb    refb    vss {wire_cap}
Cw_refs    refs    vss {wire_cap}
Cw_samp    samp    vss {wire_cap}
Cw_clkb    clkb    vss {wire_cap}
Cw_clk_ref clk_ref vss {wire_cap}
.ends ref_buffer
