* ============================================================================
* ss_gm.sp                          Pulsed transconductor of the detector
* ============================================================================

* ----------------------------------------------------------------------------
* TSPC flip-flop, rising edge, inverting
* ----------------------------------------------------------------------------

.subckt ss_gm_flop vdd vss clk d qb mc=0
.param aj=1.2e-15 pj=88n sv=0.0212
Np1    n1     d      vdd    vdd  pmos_lvt  l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)} $ lvt: three flops must follow 8 GHz at the slow corner
Np2    x      clk    n1     vdd  pmos_lvt  l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)}
Nn3    x      d      vss    vss  nmos_lvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}
Np4    y      clk    vdd    vdd  pmos_lvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}
Nn5    y      x      n2     vss  nmos_lvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}
Nn6    n2     clk    vss    vss  nmos_lvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}
Np7    qb     y      vdd    vdd  pmos_lvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}
Nn8    qb     clk    n3     vss  nmos_lvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}
Nn9    n3     y      vss    vss  nmos_lvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}
Cw_n1 n1 vss {wire_cap}
Cw_x  x  vss {wire_cap}
Cw_y  y  vss {wire_cap}
Cw_n2 n2 vss {wire_cap}
Cw_n3 n3 vss {wire_cap}
Cw_qb qb vss {wire_cap}
.ends ss_gm_flop

* ----------------------------------------------------------------------------
* Transconductor
* ----------------------------------------------------------------------------
* The tail is switched with the pulse, so between pulses no current flows and
* the output node keeps the filter's voltage for the next pulse.

.subckt ss_gm vdd vss vhold vref samp tap en ibias iout mc=0
.param aj=1.2e-15 pj=88n sv=0.0212

* pulse of three ring edges
Xf1    vdd vss tap samp  hold  ss_gm_flop mc={mc}
Xf2    vdd vss tap hold  holdb ss_gm_flop mc={mc}
Xf3    vdd vss tap holdb late  ss_gm_flop mc={mc}
Nenp   enb    en     vdd    vdd  pmos_rvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}
Nenn   enb    en     vss    vss  nmos_rvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}
Npa    na     samp   vdd    vdd  pmos_lvt  l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} delvtrand={mc*agauss(0,sv/sqrt(3),1)} $ three in series against one
Npb    nb     late   na     vdd  pmos_lvt  l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} delvtrand={mc*agauss(0,sv/sqrt(3),1)}
Npc    pulse  enb    nb     vdd  pmos_lvt  l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} delvtrand={mc*agauss(0,sv/sqrt(3),1)}
Nna    pulse  samp   vss    vss  nmos_lvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}
Nnb    pulse  late   vss    vss  nmos_lvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}
Nnc    pulse  enb    vss    vss  nmos_lvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}
Npip   pulseb pulse  vdd    vdd  pmos_lvt  l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)}
Npin   pulseb pulse  vss    vss  nmos_lvt  l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)}

* tail
Nbias  ibias  ibias  vss    vss  nmos_rvt  l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)} $ receives 5 uA
Nturn  pbias  ibias  vss    vss  nmos_rvt  l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)} $ 1:1, turns the current to the PMOS side
Npbd   pbias  pbias  vdd    vdd  pmos_rvt  l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)}
Ntail  tails  pbias  vdd    vdd  pmos_rvt  l=20n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} delvtrand={mc*agauss(0,sv/sqrt(4),1)} $ 1:2, 10 uA tail
Nsw    tail   pulseb tails  vdd  pmos_lvt  l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)} $ small drop, leaves the tail in saturation

* input pair and mirrors
Nin1   d1     vhold  tail   vdd  pmos_lvt  l=20n nfin=8 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj} delvtrand={mc*agauss(0,sv/sqrt(8),1)} $ PMOS pair: lock point near vdd/3 where the NMOS switch tracks fast; 8 fins for offset
Nin2   d2     vref   tail   vdd  pmos_lvt  l=20n nfin=8 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj} delvtrand={mc*agauss(0,sv/sqrt(8),1)}
Nld1   d1     d1     vss    vss  nmos_rvt  l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)}
Nld2   d2     d2     vss    vss  nmos_rvt  l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)}
Nsnk   out    d2     vss    vss  nmos_rvt  l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)} $ sinks the vref side
Nmir   m      d1     vss    vss  nmos_rvt  l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)}
Nmd    m      m      vdd    vdd  pmos_rvt  l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)}
Nsrc   out    m      vdd    vdd  pmos_rvt  l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)} $ sources the vhold side

* output switch
Nton   out    pulse  iout   vss  nmos_rvt  l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)} $ isolates the filter between pulses
Ntop   out    pulseb iout   vdd  pmos_rvt  l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)}

* wire loads
Cw_hold    hold    vss {wire_cap}
Cw_holdb   holdb   vss {wire_cap}
Cw_late    late    vss {wire_cap}
Cw_enb     enb     vss {wire_cap}
Cw_na      na      vss {wire_cap}
Cw_nb      nb      vss {wire_cap}
Cw_pulse   pulse   vss {wire_cap}
Cw_pulseb  pulseb  vss {wire_cap}
Cw_tails   tails   vss {wire_cap}
Cw_pbias   pbias   vss {wire_cap}
Cw_tail    tail    vss {wire_cap}
Cw_d1      d1      vss {wire_cap}
Cw_d2      d2      vss {wire_cap}
Cw_out     out     vss {wire_cap}
Cw_m       m       vss {wire_cap}
Cw_iout    iout    vss {wire_cap}
.ends ss_gm
