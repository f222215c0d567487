* ============================================================================
* fll_cp.sp                         Helper charge pump, current steering
* ============================================================================

.subckt fll_cp vdd vss up dn en ibias iout mc=0
.param aj=1.2e-15 pj=88n sv=0.0212

* ----------------------------------------------------------------------------
* Current sources
* ----------------------------------------------------------------------------
* The sources are mirrored from ibias. The sinks take their gate from the
* replica loop, which matches them to the sources at the present vctrl.
Nbias    ibias   ibias   vss     vss  nmos_rvt  l=20n nfin=2  asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)} $ bias input diode
Nmir     pdiode  ibias   vss     vss  nmos_rvt  l=20n nfin=2  asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)} $ 20 uA into the PMOS diode
Npdiode  pdiode  pdiode  vdd     vdd  pmos_lvt  l=20n nfin=5  asej={5*aj} adej={5*aj} psej={5*pj} pdej={5*pj} delvtrand={mc*agauss(0,sv/sqrt(5),1)} $ 1:10 with the sources
Npsrc    src     pdiode  vdd     vdd  pmos_lvt  l=20n nfin=50 asej={50*aj} adej={50*aj} psej={50*pj} pdej={50*pj} delvtrand={mc*agauss(0,sv/sqrt(50),1)} $ 200 uA, wide for headroom at vctrl 0.5 V
Npsrcr   srcr    pdiode  vdd     vdd  pmos_lvt  l=20n nfin=50 asej={50*aj} adej={50*aj} psej={50*pj} pdej={50*pj} delvtrand={mc*agauss(0,sv/sqrt(50),1)} $ copy of Npsrc
Nsink    sink    ngate   vss     vss  nmos_rvt  l=20n nfin=32 asej={32*aj} adej={32*aj} psej={32*pj} pdej={32*pj} delvtrand={mc*agauss(0,sv/sqrt(32),1)} $ wide for headroom at vctrl 0.15 V
Nsinkr   sinkr   ngate   vss     vss  nmos_rvt  l=20n nfin=32 asej={32*aj} adej={32*aj} psej={32*pj} pdej={32*pj} delvtrand={mc*agauss(0,sv/sqrt(32),1)} $ copy of Nsink

* ----------------------------------------------------------------------------
* Steering and isolation
* ----------------------------------------------------------------------------
* en low opens the isolation switch, and the drivers then hold Npup and Ndn
* off and both dump switches on, whatever up and dn do. Both sources stay in
* the dump path, and pump is left between four off switches without following
* up or dn. The current into iout is then set by the junction and off leakage
* of Niso and Npiso.
Npup     src     up_n    pump    vdd  pmos_rvt  l=20n nfin=48 asej={48*aj} adej={48*aj} psej={48*pj} pdej={48*pj} delvtrand={mc*agauss(0,sv/sqrt(48),1)} $ rvt for low off leakage
Ndn      pump    dn_b    sink    vss  nmos_rvt  l=20n nfin=40 asej={40*aj} adej={40*aj} psej={40*pj} pdej={40*pj} delvtrand={mc*agauss(0,sv/sqrt(40),1)} $ rvt for low off leakage
Npdump   src     up_b    dump    vdd  pmos_slvt l=20n nfin=48 asej={48*aj} adej={48*aj} psej={48*pj} pdej={48*pj} delvtrand={mc*agauss(0,sv/sqrt(48),1)} $ small drop holds src near vctrl
Ndump    dump    dn_n    sink    vss  nmos_slvt l=20n nfin=48 asej={48*aj} adej={48*aj} psej={48*pj} pdej={48*pj} delvtrand={mc*agauss(0,sv/sqrt(48),1)} $ small drop holds sink near vctrl
Niso     pump    en      iout    vss  nmos_slvt l=20n nfin=48 asej={48*aj} adej={48*aj} psej={48*pj} pdej={48*pj} delvtrand={mc*agauss(0,sv/sqrt(48),1)} $ conducts at mid rail, slow
Npiso    pump    en_n    iout    vdd  pmos_slvt l=20n nfin=48 asej={48*aj} adej={48*aj} psej={48*pj} pdej={48*pj} delvtrand={mc*agauss(0,sv/sqrt(48),1)} $ conducts at mid rail, slow

* replica of both output paths, switches held on
Npupr    srcr    vss     repp    vdd  pmos_rvt  l=20n nfin=48 asej={48*aj} adej={48*aj} psej={48*pj} pdej={48*pj} delvtrand={mc*agauss(0,sv/sqrt(48),1)} $ copy of Npup
Nisopr   repp    vdd     rep     vss  nmos_slvt l=20n nfin=48 asej={48*aj} adej={48*aj} psej={48*pj} pdej={48*pj} delvtrand={mc*agauss(0,sv/sqrt(48),1)} $ copy of Niso
Npisopr  repp    vss     rep     vdd  pmos_slvt l=20n nfin=48 asej={48*aj} adej={48*aj} psej={48*pj} pdej={48*pj} delvtrand={mc*agauss(0,sv/sqrt(48),1)} $ copy of Npiso
Nisonr   repn    vdd     rep     vss  nmos_slvt l=20n nfin=48 asej={48*aj} adej={48*aj} psej={48*pj} pdej={48*pj} delvtrand={mc*agauss(0,sv/sqrt(48),1)} $ copy of Niso
Npisonr  repn    vss     rep     vdd  pmos_slvt l=20n nfin=48 asej={48*aj} adej={48*aj} psej={48*pj} pdej={48*pj} delvtrand={mc*agauss(0,sv/sqrt(48),1)} $ copy of Npiso
Ndnr     repn    vdd     sinkr   vss  nmos_rvt  l=20n nfin=40 asej={40*aj} adej={40*aj} psej={40*pj} pdej={40*pj} delvtrand={mc*agauss(0,sv/sqrt(40),1)} $ copy of Ndn

* ----------------------------------------------------------------------------
* Replica amplifier
* ----------------------------------------------------------------------------
* The pair runs from a resistor tail, so it works with its inputs anywhere
* from 0.15 V to 0.5 V at 0.665 V. Its current, and the loop bandwidth with
* it, falls tenfold at the low end of vctrl. Ccomp makes ngate the dominant
* pole and keeps the sinks quiet when the switches toggle.
Nampo    ngate   iout    tail    vss  nmos_slvt l=20n nfin=2  asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)} $ slvt for 1 uA at vctrl 0.15 V
Nampr    amp     rep     tail    vss  nmos_slvt l=20n nfin=2  asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)} $ slvt for 1 uA at vctrl 0.15 V
Npampd   amp     amp     vdd     vdd  pmos_slvt l=20n nfin=2  asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)} $ low drop keeps Nampr saturated
Npampo   ngate   amp     vdd     vdd  pmos_slvt l=20n nfin=2  asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)} $ stays saturated with ngate at 0.52 V
Rtail    tail    vss     {50e3*res_scale}
Ccomp    ngate   vss     {2e-12*cap_scale}

* ----------------------------------------------------------------------------
* Switch drivers
* ----------------------------------------------------------------------------
* The first gate of each chain is a NAND with en, so that en low holds up_n
* and dn_n high. en sits at the foot of the stack to keep the middle node
* discharged. The stack is sized so that up and dn reach the switches as wide
* as through a two-fin inverter, which keeps the dead zone and the charge.
Nupn     up_n    up      upx     vss  nmos_rvt  l=20n nfin=3  asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} delvtrand={mc*agauss(0,sv/sqrt(3),1)} $ stack of two, light load on up
Nupen    upx     en      vss     vss  nmos_rvt  l=20n nfin=4  asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} delvtrand={mc*agauss(0,sv/sqrt(4),1)} $ stack of two, wider foot keeps the pulse width
Npupn    up_n    up      vdd     vdd  pmos_rvt  l=20n nfin=4  asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} delvtrand={mc*agauss(0,sv/sqrt(4),1)} $ drives Npup
Npupen   up_n    en      vdd     vdd  pmos_rvt  l=20n nfin=1  asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ static, holds Npup off
Nupb     up_b    up_n    vss     vss  nmos_rvt  l=20n nfin=2  asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)} $ drives Npdump
Npupb    up_b    up_n    vdd     vdd  pmos_rvt  l=20n nfin=4  asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} delvtrand={mc*agauss(0,sv/sqrt(4),1)} $ drives Npdump
Ndnn     dn_n    dn      dnx     vss  nmos_rvt  l=20n nfin=3  asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} delvtrand={mc*agauss(0,sv/sqrt(3),1)} $ stack of two, light load on dn
Ndnen    dnx     en      vss     vss  nmos_rvt  l=20n nfin=4  asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} delvtrand={mc*agauss(0,sv/sqrt(4),1)} $ stack of two, wider foot keeps the pulse width
Npdnn    dn_n    dn      vdd     vdd  pmos_rvt  l=20n nfin=4  asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} delvtrand={mc*agauss(0,sv/sqrt(4),1)} $ drives Ndump
Npdnen   dn_n    en      vdd     vdd  pmos_rvt  l=20n nfin=1  asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ static, holds Ndn off
Ndnb     dn_b    dn_n    vss     vss  nmos_rvt  l=20n nfin=2  asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)} $ drives Ndn
Npdnb    dn_b    dn_n    vdd     vdd  pmos_rvt  l=20n nfin=4  asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} delvtrand={mc*agauss(0,sv/sqrt(4),1)} $ drives Ndn
Nenn     en_n    en      vss     vss  nmos_rvt  l=20n nfin=1  asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ static
Npenn    en_n    en      vdd     vdd  pmos_rvt  l=20n nfin=1  asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ static

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_pdiode  pdiode  vss  {wire_cap}
Cw_src     src     vss  {wire_cap}
Cw_srcr    srcr    vss  {wire_cap}
Cw_sink    sink    vss  {wire_cap}
Cw_sinkr   sinkr   vss  {wire_cap}
Cw_pump    pump    vss  {wire_cap}
Cw_dump    dump    vss  {wire_cap}
Cw_repp    repp    vss  {wire_cap}
Cw_repn    repn    vss  {wire_cap}
Cw_rep     rep     vss  {wire_cap}
Cw_amp     amp     vss  {wire_cap}
Cw_ngate   ngate   vss  {wire_cap}
Cw_tail    tail    vss  {wire_cap}
Cw_upx     upx     vss  {wire_cap}
Cw_up_n    up_n    vss  {wire_cap}
Cw_up_b    up_b    vss  {wire_cap}
Cw_dnx     dnx     vss  {wire_cap}
Cw_dn_n    dn_n    vss  {wire_cap}
Cw_dn_b    dn_b    vss  {wire_cap}
Cw_en_n    en_n    vss  {wire_cap}
Cw_iout    iout    vss  {wire_cap}
.ends fll_cp
