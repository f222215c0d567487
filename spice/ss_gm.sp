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
* gm[1:0] turns on slices a to d of 3, 2, 2 and 3 units: a alone, a+b,
* a+b+c or all four, so codes 0 to 3 carry 3, 5, 7 and 10 units. A unit is
* a 1-fin input device a side with its own 1-fin tail, loads and mirrors.
* The nodes of every slice then charge at the same rate, and the charge per
* pulse follows the number of units. Loads shared by all slices charged
* more slowly at the low codes.
*
* The tails are switched with the pulse and clamped to vss between pulses,
* so that the steps the pair couples into vhold during a pulse are undone
* before the comparator reads it. The outputs drive iout directly. An output
* node isolated by a switch drifted toward a rail between pulses and dumped
* up to 0.2 fC into the filter at the next one. The mirrors' off current,
* 1.6 nA at typical and 10 nA at 110 C, now reaches the filter instead.

.subckt ss_gm vdd vss vhold vref samp tap en gm1 gm0 ibias iout mc=0
.param aj=1.2e-15 pj=88n sv=0.0212

* pulse of three ring edges
Xf1       vdd vss tap samp  hold  ss_gm_flop mc={mc}
Xf2       vdd vss tap hold  holdb ss_gm_flop mc={mc}
Xf3       vdd vss tap holdb late  ss_gm_flop mc={mc}
Nenp      enb      en       vdd      vdd  pmos_rvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}
Nenn      enb      en       vss      vss  nmos_rvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}
Npa       na       samp     vdd      vdd  pmos_lvt  l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} delvtrand={mc*agauss(0,sv/sqrt(3),1)} $ three in series against one
Npb       nb       late     na       vdd  pmos_lvt  l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} delvtrand={mc*agauss(0,sv/sqrt(3),1)}
Npc       pulse    enb      nb       vdd  pmos_lvt  l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} delvtrand={mc*agauss(0,sv/sqrt(3),1)}
Nna       pulse    samp     vss      vss  nmos_lvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}
Nnb       pulse    late     vss      vss  nmos_lvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}
Nnc       pulse    enb      vss      vss  nmos_lvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}

* slice gates, off_x low while the pulse is on and slice x is selected
Noffap    off_a    pulse    vdd      vdd  pmos_lvt  l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)} $ a: always
Noffan    off_a    pulse    vss      vss  nmos_lvt  l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)}
Noffbp1   off_b    pulse    vdd      vdd  pmos_lvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ b: gm1 or gm0
Noffbp2   off_b    gm1      offbp    vdd  pmos_lvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}
Noffbp3   offbp    gm0      vdd      vdd  pmos_lvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}
Noffbn1   off_b    pulse    offbn    vss  nmos_lvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}
Noffbn2   offbn    gm1      vss      vss  nmos_lvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}
Noffbn3   offbn    gm0      vss      vss  nmos_lvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}
Noffcp1   off_c    pulse    vdd      vdd  pmos_lvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ c: gm1
Noffcp2   off_c    gm1      vdd      vdd  pmos_lvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}
Noffcn1   off_c    pulse    offcn    vss  nmos_lvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}
Noffcn2   offcn    gm1      vss      vss  nmos_lvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}
Noffdp1   off_d    pulse    vdd      vdd  pmos_lvt  l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)} $ d: gm1 and gm0
Noffdp2   off_d    gm1      vdd      vdd  pmos_lvt  l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)}
Noffdp3   off_d    gm0      vdd      vdd  pmos_lvt  l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)}
Noffdn1   off_d    pulse    offdn1   vss  nmos_lvt  l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)}
Noffdn2   offdn1   gm1      offdn2   vss  nmos_lvt  l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)}
Noffdn3   offdn2   gm0      vss      vss  nmos_lvt  l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)}

* reference replica of the hold node
* The pair couples the tail and drain steps of each pulse into vhold, up to
* 13 mV at code 3. vref reaches its input through a local node of the hold
* capacitance, so that the same steps land on both inputs. replica_cap is
* the 6.5 fF of the hold node less the gates on this node, and replica_tau
* is long against the pulse.

.param replica_cap=6e-15 replica_tau=5e-9

Rref_iso  vref     vref_rep                   {replica_tau/replica_cap*res_scale}
Cref_rep  vref_rep vss                        {replica_cap*cap_scale}

* tail bias
Nbias     ibias    ibias    vss      vss  nmos_rvt  l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)} $ receives 5 uA
Nturn     pbias    ibias    vss      vss  nmos_rvt  l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)} $ 1:1, turns the current to the PMOS side
Npbd      pbias    pbias    vdd      vdd  pmos_rvt  l=20n nfin=6 asej={6*aj} adej={6*aj} psej={6*pj} pdej={6*pj} delvtrand={mc*agauss(0,sv/sqrt(6),1)} $ 0.83 uA a tail fin, 8.3 uA at code 3

* slice a, 3 units
Ntail_a   tails_a  pbias    vdd      vdd  pmos_rvt  l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} delvtrand={mc*agauss(0,sv/sqrt(3),1)} $ 0.83 uA a unit
Nsw_a     tail_a   off_a    tails_a  vdd  pmos_lvt  l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} delvtrand={mc*agauss(0,sv/sqrt(3),1)} $ 16 mV drop at the slow corner, leaves the tail 0.24 V
Nin1_a    d1_a     vhold    tail_a   vdd  pmos_lvt  l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} delvtrand={mc*agauss(0,sv/sqrt(3),1)} $ PMOS pair: lock point near vdd/3 where the NMOS switch tracks fast; 3 fins a side at code 0
Nin2_a    d2_a     vref_rep tail_a   vdd  pmos_lvt  l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} delvtrand={mc*agauss(0,sv/sqrt(3),1)}
Nld1_a    d1_a     d1_a     vss      vss  nmos_lvt  l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} delvtrand={mc*agauss(0,sv/sqrt(3),1)} $ lvt at 0.42 uA a fin, 0.15 V: leaves the pair 0.26 V at the slow corner
Nld2_a    d2_a     d2_a     vss      vss  nmos_lvt  l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} delvtrand={mc*agauss(0,sv/sqrt(3),1)}
Nsnk_a    iout     d2_a     vss      vss  nmos_lvt  l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} delvtrand={mc*agauss(0,sv/sqrt(3),1)} $ sinks the vref side
Nmir_a    m_a      d1_a     vss      vss  nmos_lvt  l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} delvtrand={mc*agauss(0,sv/sqrt(3),1)}
Nmd_a     m_a      m_a      vdd      vdd  pmos_rvt  l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} delvtrand={mc*agauss(0,sv/sqrt(3),1)}
Nsrc_a    iout     m_a      vdd      vdd  pmos_rvt  l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} delvtrand={mc*agauss(0,sv/sqrt(3),1)} $ sources the vhold side
Nclt_a    tail_a   off_a    vss      vss  nmos_lvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ minimum

* slice b, 2 units
Ntail_b   tails_b  pbias    vdd      vdd  pmos_rvt  l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)}
Nsw_b     tail_b   off_b    tails_b  vdd  pmos_lvt  l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)}
Nin1_b    d1_b     vhold    tail_b   vdd  pmos_lvt  l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)}
Nin2_b    d2_b     vref_rep tail_b   vdd  pmos_lvt  l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)}
Nld1_b    d1_b     d1_b     vss      vss  nmos_lvt  l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)}
Nld2_b    d2_b     d2_b     vss      vss  nmos_lvt  l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)}
Nsnk_b    iout     d2_b     vss      vss  nmos_lvt  l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)}
Nmir_b    m_b      d1_b     vss      vss  nmos_lvt  l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)}
Nmd_b     m_b      m_b      vdd      vdd  pmos_rvt  l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)}
Nsrc_b    iout     m_b      vdd      vdd  pmos_rvt  l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)}
Nclt_b    tail_b   off_b    vss      vss  nmos_lvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}

* slice c, 2 units
Ntail_c   tails_c  pbias    vdd      vdd  pmos_rvt  l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)}
Nsw_c     tail_c   off_c    tails_c  vdd  pmos_lvt  l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)}
Nin1_c    d1_c     vhold    tail_c   vdd  pmos_lvt  l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)}
Nin2_c    d2_c     vref_rep tail_c   vdd  pmos_lvt  l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)}
Nld1_c    d1_c     d1_c     vss      vss  nmos_lvt  l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)}
Nld2_c    d2_c     d2_c     vss      vss  nmos_lvt  l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)}
Nsnk_c    iout     d2_c     vss      vss  nmos_lvt  l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)}
Nmir_c    m_c      d1_c     vss      vss  nmos_lvt  l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)}
Nmd_c     m_c      m_c      vdd      vdd  pmos_rvt  l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)}
Nsrc_c    iout     m_c      vdd      vdd  pmos_rvt  l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)}
Nclt_c    tail_c   off_c    vss      vss  nmos_lvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}

* slice d, 3 units
Ntail_d   tails_d  pbias    vdd      vdd  pmos_rvt  l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} delvtrand={mc*agauss(0,sv/sqrt(3),1)}
Nsw_d     tail_d   off_d    tails_d  vdd  pmos_lvt  l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} delvtrand={mc*agauss(0,sv/sqrt(3),1)}
Nin1_d    d1_d     vhold    tail_d   vdd  pmos_lvt  l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} delvtrand={mc*agauss(0,sv/sqrt(3),1)}
Nin2_d    d2_d     vref_rep tail_d   vdd  pmos_lvt  l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} delvtrand={mc*agauss(0,sv/sqrt(3),1)}
Nld1_d    d1_d     d1_d     vss      vss  nmos_lvt  l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} delvtrand={mc*agauss(0,sv/sqrt(3),1)}
Nld2_d    d2_d     d2_d     vss      vss  nmos_lvt  l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} delvtrand={mc*agauss(0,sv/sqrt(3),1)}
Nsnk_d    iout     d2_d     vss      vss  nmos_lvt  l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} delvtrand={mc*agauss(0,sv/sqrt(3),1)}
Nmir_d    m_d      d1_d     vss      vss  nmos_lvt  l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} delvtrand={mc*agauss(0,sv/sqrt(3),1)}
Nmd_d     m_d      m_d      vdd      vdd  pmos_rvt  l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} delvtrand={mc*agauss(0,sv/sqrt(3),1)}
Nsrc_d    iout     m_d      vdd      vdd  pmos_rvt  l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} delvtrand={mc*agauss(0,sv/sqrt(3),1)}
Nclt_d    tail_d   off_d    vss      vss  nmos_lvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}

* wire loads
Cw_hold      hold      vss {wire_cap}
Cw_holdb     holdb     vss {wire_cap}
Cw_late      late      vss {wire_cap}
Cw_enb       enb       vss {wire_cap}
Cw_na        na        vss {wire_cap}
Cw_nb        nb        vss {wire_cap}
Cw_pulse     pulse     vss {wire_cap}
Cw_offbp     offbp     vss {wire_cap}
Cw_offbn     offbn     vss {wire_cap}
Cw_offcn     offcn     vss {wire_cap}
Cw_offdn1    offdn1    vss {wire_cap}
Cw_offdn2    offdn2    vss {wire_cap}
Cw_pbias     pbias     vss {wire_cap}
Cw_off_a     off_a     vss {wire_cap}
Cw_tails_a   tails_a   vss {wire_cap}
Cw_tail_a    tail_a    vss {wire_cap}
Cw_d1_a      d1_a      vss {wire_cap}
Cw_d2_a      d2_a      vss {wire_cap}
Cw_m_a       m_a       vss {wire_cap}
Cw_off_b     off_b     vss {wire_cap}
Cw_tails_b   tails_b   vss {wire_cap}
Cw_tail_b    tail_b    vss {wire_cap}
Cw_d1_b      d1_b      vss {wire_cap}
Cw_d2_b      d2_b      vss {wire_cap}
Cw_m_b       m_b       vss {wire_cap}
Cw_off_c     off_c     vss {wire_cap}
Cw_tails_c   tails_c   vss {wire_cap}
Cw_tail_c    tail_c    vss {wire_cap}
Cw_d1_c      d1_c      vss {wire_cap}
Cw_d2_c      d2_c      vss {wire_cap}
Cw_m_c       m_c       vss {wire_cap}
Cw_off_d     off_d     vss {wire_cap}
Cw_tails_d   tails_d   vss {wire_cap}
Cw_tail_d    tail_d    vss {wire_cap}
Cw_d1_d      d1_d      vss {wire_cap}
Cw_d2_d      d2_d      vss {wire_cap}
Cw_m_d       m_d       vss {wire_cap}
Cw_vref_rep  vref_rep  vss {wire_cap}
Cw_iout      iout      vss {wire_cap}
.ends ss_gm
