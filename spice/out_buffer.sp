* ============================================================================
* out_buffer.sp                     Tapered clock driver into the ADC tree
* ============================================================================

.subckt out_buffer vdd vss in en clk_out mc=0
.param aj=1.2e-15 pj=88n sv=0.0212

* gate
Nga    g      in     vdd    vdd  pmos_rvt  l=20n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} delvtrand={mc*agauss(0,sv/sqrt(4),1)} $ four fins: the ring's ph1 buffer sees 0.5 fF
Ngb    g      en     vdd    vdd  pmos_rvt  l=20n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} delvtrand={mc*agauss(0,sv/sqrt(4),1)}
Ngc    g      in     ng     vss  nmos_rvt  l=20n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} delvtrand={mc*agauss(0,sv/sqrt(4),1)}
Ngd    ng     en     vss    vss  nmos_rvt  l=20n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} delvtrand={mc*agauss(0,sv/sqrt(4),1)}

* taper, about four per stage
Nt1p   h      g      vdd    vdd  pmos_rvt  l=20n nfin=14 asej={14*aj} adej={14*aj} psej={14*pj} pdej={14*pj} delvtrand={mc*agauss(0,sv/sqrt(14),1)} $ x3.5
Nt1n   h      g      vss    vss  nmos_rvt  l=20n nfin=14 asej={14*aj} adej={14*aj} psej={14*pj} pdej={14*pj} delvtrand={mc*agauss(0,sv/sqrt(14),1)}
Nt2p   clk_out h      vdd    vdd  pmos_rvt  l=20n nfin=48 asej={48*aj} adej={48*aj} psej={48*pj} pdej={48*pj} delvtrand={mc*agauss(0,sv/sqrt(48),1)} $ x3.5, 30 fF in about 5 ps
Nt2n   clk_out h      vss    vss  nmos_rvt  l=20n nfin=48 asej={48*aj} adej={48*aj} psej={48*pj} pdej={48*pj} delvtrand={mc*agauss(0,sv/sqrt(48),1)}

* wire loads
Cw_g       g       vss {wire_cap}
Cw_ng      ng      vss {wire_cap}
Cw_h       h       vss {wire_cap}
Cw_clk_out clk_out vss {wire_cap}
.ends out_buffer
