* ============================================================================
* fll_pfd.sp                        Helper phase-frequency detector
* ============================================================================

* ----------------------------------------------------------------------------
* Edge flip-flop
* ----------------------------------------------------------------------------
* D is tied high. Node a precharges while clk is low and qn falls on the
* rising edge. The precharge device sits at vdd so that pre stays driven in
* reset, which the operating point at -40 C needs.
.subckt fll_pfd_flop vdd vss clk rst q qn mc=0
.param aj=1.2e-15 pj=88n sv=0.0212
Npclk    pre     clk     vdd     vdd  pmos_rvt  l=20n nfin=1  asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ minimum, charges a only
Nprst    a       rst     pre     vdd  pmos_rvt  l=20n nfin=1  asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ minimum, cuts the precharge in reset
Nrst     a       rst     vss     vss  nmos_rvt  l=20n nfin=1  asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ minimum, discharges a only
Npa      qn      a       vdd     vdd  pmos_rvt  l=20n nfin=1  asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ minimum, restores qn in reset
Nclk     qn      clk     mid     vss  nmos_rvt  l=20n nfin=2  asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)} $ stack of two overrides the keeper
Na       mid     a       vss     vss  nmos_rvt  l=20n nfin=2  asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)} $ stack of two overrides the keeper
Npkeep   qn      q       vdd     vdd  pmos_rvt  l=20n nfin=1  asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ weak keeper
Nq       q       qn      vss     vss  nmos_rvt  l=20n nfin=1  asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ drives one gate
Npq      q       qn      vdd     vdd  pmos_rvt  l=20n nfin=1  asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ drives one gate
Cw_pre  pre  vss  {wire_cap}
Cw_a    a    vss  {wire_cap}
Cw_mid  mid  vss  {wire_cap}
.ends fll_pfd_flop

* ----------------------------------------------------------------------------
* Detector
* ----------------------------------------------------------------------------
.subckt fll_pfd vdd vss clk_ref clk_div en up dn mc=0
.param aj=1.2e-15 pj=88n sv=0.0212

* edge flip-flops
Xref     vdd vss clk_ref rst_d q_ref q_ref_n fll_pfd_flop mc={mc}
Xdiv     vdd vss clk_div rst_d q_div q_div_n fll_pfd_flop mc={mc}

* reset when both are set or en is low
Nrsta    rst     q_ref_n rsts    vss  nmos_rvt  l=20n nfin=2  asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)} $ two in series
Nrstb    rst     q_div_n rsts    vss  nmos_rvt  l=20n nfin=2  asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)} $ two in series
Nrsten   rsts    en      vss     vss  nmos_rvt  l=20n nfin=2  asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)} $ two in series
Nprsta   rst     q_ref_n rstp    vdd  pmos_rvt  l=20n nfin=2  asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)} $ two in series
Nprstb   rstp    q_div_n vdd     vdd  pmos_rvt  l=20n nfin=2  asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)} $ two in series
Nprsten  rst     en      vdd     vdd  pmos_rvt  l=20n nfin=1  asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ static

* reset delay
Nrd1     rst_x   rst     vss     vss  nmos_rvt  l=20n nfin=1  asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ minimum, adds delay
Nprd1    rst_x   rst     vdd     vdd  pmos_rvt  l=20n nfin=1  asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ minimum, adds delay
Nrd2     rst_d   rst_x   vss     vss  nmos_rvt  l=20n nfin=2  asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)} $ drives both flip-flops
Nprd2    rst_d   rst_x   vdd     vdd  pmos_rvt  l=20n nfin=2  asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)} $ drives both flip-flops

* dead zone delays
* The dead zone is the delay from q_ref_n falling to w_ref_n falling. The
* pull-up charges z through the resistor and the pull-down clears it at once,
* so the cell is ready for the next edge. The resistor and the gate load of
* the threshold inverter set the delay. It follows res_scale but not
* cap_scale, so it spreads less over the corners than a gate delay would.
Npzref   zp_ref  q_ref_n vdd     vdd  pmos_rvt  l=20n nfin=1  asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ minimum, the resistor dominates
Rzref    zp_ref  z_ref   {360e3*res_scale}
Nzref    z_ref   q_ref_n vss     vss  nmos_rvt  l=20n nfin=1  asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ minimum, low leakage on z
Nwref    w_ref_n z_ref   vss     vss  nmos_rvt  l=20n nfin=4  asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} delvtrand={mc*agauss(0,sv/sqrt(4),1)} $ part of the delay capacitance
Npwref   w_ref_n z_ref   vdd     vdd  pmos_rvt  l=20n nfin=8  asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj} delvtrand={mc*agauss(0,sv/sqrt(8),1)} $ delay capacitance, raises the threshold
Npzdiv   zp_div  q_div_n vdd     vdd  pmos_rvt  l=20n nfin=1  asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ minimum, the resistor dominates
Rzdiv    zp_div  z_div   {360e3*res_scale}
Nzdiv    z_div   q_div_n vss     vss  nmos_rvt  l=20n nfin=1  asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ minimum, low leakage on z
Nwdiv    w_div_n z_div   vss     vss  nmos_rvt  l=20n nfin=4  asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} delvtrand={mc*agauss(0,sv/sqrt(4),1)} $ part of the delay capacitance
Npwdiv   w_div_n z_div   vdd     vdd  pmos_rvt  l=20n nfin=8  asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj} delvtrand={mc*agauss(0,sv/sqrt(8),1)} $ delay capacitance, raises the threshold

* outputs
* up is high from the end of the dead zone until clk_div rises. q_ref_n
* blocks it while the flip-flops clear.
Npoup1   oup1    w_ref_n vdd     vdd  pmos_rvt  l=20n nfin=3  asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} delvtrand={mc*agauss(0,sv/sqrt(3),1)} $ three in series
Npoup2   oup2    q_ref_n oup1    vdd  pmos_rvt  l=20n nfin=3  asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} delvtrand={mc*agauss(0,sv/sqrt(3),1)} $ three in series
Npoup3   up      q_div   oup2    vdd  pmos_rvt  l=20n nfin=3  asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} delvtrand={mc*agauss(0,sv/sqrt(3),1)} $ three in series
Noup1    up      w_ref_n vss     vss  nmos_rvt  l=20n nfin=1  asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ minimum
Noup2    up      q_ref_n vss     vss  nmos_rvt  l=20n nfin=1  asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ minimum
Noup3    up      q_div   vss     vss  nmos_rvt  l=20n nfin=1  asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ minimum
Npodn1   odn1    w_div_n vdd     vdd  pmos_rvt  l=20n nfin=3  asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} delvtrand={mc*agauss(0,sv/sqrt(3),1)} $ three in series
Npodn2   odn2    q_div_n odn1    vdd  pmos_rvt  l=20n nfin=3  asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} delvtrand={mc*agauss(0,sv/sqrt(3),1)} $ three in series
Npodn3   dn      q_ref   odn2    vdd  pmos_rvt  l=20n nfin=3  asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} delvtrand={mc*agauss(0,sv/sqrt(3),1)} $ three in series
Nodn1    dn      w_div_n vss     vss  nmos_rvt  l=20n nfin=1  asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ minimum
Nodn2    dn      q_div_n vss     vss  nmos_rvt  l=20n nfin=1  asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ minimum
Nodn3    dn      q_ref   vss     vss  nmos_rvt  l=20n nfin=1  asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ minimum

* wire loads
Cw_q_ref    q_ref    vss  {wire_cap}
Cw_q_ref_n  q_ref_n  vss  {wire_cap}
Cw_q_div    q_div    vss  {wire_cap}
Cw_q_div_n  q_div_n  vss  {wire_cap}
Cw_rst      rst      vss  {wire_cap}
Cw_rsts     rsts     vss  {wire_cap}
Cw_rstp     rstp     vss  {wire_cap}
Cw_rst_x    rst_x    vss  {wire_cap}
Cw_rst_d    rst_d    vss  {wire_cap}
Cw_zp_ref   zp_ref   vss  {wire_cap}
Cw_z_ref    z_ref    vss  {wire_cap}
Cw_w_ref_n  w_ref_n  vss  {wire_cap}
Cw_zp_div   zp_div   vss  {wire_cap}
Cw_z_div    z_div    vss  {wire_cap}
Cw_w_div_n  w_div_n  vss  {wire_cap}
Cw_oup1     oup1     vss  {wire_cap}
Cw_oup2     oup2     vss  {wire_cap}
Cw_odn1     odn1     vss  {wire_cap}
Cw_odn2     odn2     vss  {wire_cap}
Cw_up       up       vss  {wire_cap}
Cw_dn       dn       vss  {wire_cap}
.ends fll_pfd
