* ============================================================================
* ss_gm.sp                          Pulsed transconductor of the detector
* ============================================================================

* ----------------------------------------------------------------------------
* TSPC flip-flop, rising edge, inverting
* ----------------------------------------------------------------------------

.subckt ss_gm_flop vdd vss clk d qb mc=0
.param aj=1.2e-15 pj=88n sv=0.0212
Np1    n1     d      vdd    vdd  pmos_lvt  l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)} $ lvt: four flops in a row must follow 8 GHz at the slow corner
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
* The pair's tails stay on. gm[1:0] turns on slices a to d of 3, 2, 2 and
* 3 units (a alone, a+b, a+b+c or all four) by their tail gates. Each
* slice's output is I_T/4 from a quarter-size tail replica less I_h/2
* from a half-size mirror of the vhold side's load, zero at balance. The
* output is steered into iout from the first to the fourth ring edge after
* the hold, when the mirrors have settled from tracking the ring, and into
* dump, held at iout by a follower, at every other time. The same flop
* chain times the comparators' clock, cmp_clk, a short delay after the
* pulse's close.

.subckt ss_gm vdd vss vhold vref samp tap en gm1 gm0 ibias iout cmp_clk en_ring mc=0
.param aj=1.2e-15 pj=88n sv=0.0212
.param rt_unit=34e3 rd_unit=68e3 replica_cap=5e-15

* pulse: the first to fourth ring edges after the hold
Nsdp1     sd1      samp     vdd      vdd  pmos_lvt  l=20n nfin=1   asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ delays samp, so that the ring edge at the hold never catches it
Nsdn1     sd1      samp     vss      vss  nmos_lvt  l=20n nfin=1   asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}
Nsdp2     sd       sd1      vdd      vdd  pmos_lvt  l=20n nfin=1   asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}
Nsdn2     sd       sd1      vss      vss  nmos_lvt  l=20n nfin=1   asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}
Xf1       vdd vss tap sd    q1    ss_gm_flop mc={mc}
Xf2       vdd vss tap q1    q2    ss_gm_flop mc={mc}
Xf3       vdd vss tap q2    q3    ss_gm_flop mc={mc}
Xf4       vdd vss tap q3    q4    ss_gm_flop mc={mc}
Npg1      pulseb   q1       vdd      vdd  pmos_lvt  l=20n nfin=1   asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ NAND3 of q1, q4 and en
Npg2      pulseb   q4       vdd      vdd  pmos_lvt  l=20n nfin=1   asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}
Npg3      pulseb   en       vdd      vdd  pmos_lvt  l=20n nfin=1   asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}
Nng1      pulseb   q1       ng1      vss  nmos_lvt  l=20n nfin=2   asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)}
Nng2      ng1      q4       ng2      vss  nmos_lvt  l=20n nfin=2   asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)}
Nng3      ng2      en       vss      vss  nmos_lvt  l=20n nfin=2   asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)}
Npi       pulse    pulseb   vdd      vdd  pmos_lvt  l=20n nfin=2   asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)}
Nni       pulse    pulseb   vss      vss  nmos_lvt  l=20n nfin=1   asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}

* comparator clock
* q4, the last flop ahead of the en gate, falls on the fourth ring edge
* after the hold and closes the pulse; its inverse, seven gates on against
* the pulse's two, clocks the four latches, so that they judge vhold
* after the pulse at every N and long before the hold ends. It runs with
* en low, so that the tuning monitor is read in HELPER and TUNE. q4 is a
* dynamic node while the ring is stopped, so the NOR holds the clock low
* with en_ring low.
Nckip     en_ringb en_ring  vdd      vdd  pmos_lvt  l=20n nfin=1   asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ static, minimum
Nckin     en_ringb en_ring  vss      vss  nmos_lvt  l=20n nfin=1   asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}
Nckp1     ckm      en_ringb vdd      vdd  pmos_lvt  l=20n nfin=2   asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)} $ NOR2 of q4 and en_ringb; q4 on the inner device, next to the output
Nckp2     ckx      q4       ckm      vdd  pmos_lvt  l=20n nfin=2   asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)} $ two fins each, so that the stack rises about as fast as the pulse falls
Nckn1     ckx      q4       vss      vss  nmos_lvt  l=20n nfin=1   asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}
Nckn2     ckx      en_ringb vss      vss  nmos_lvt  l=20n nfin=1   asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}
Nck1p     ck1      ckx      vdd      vdd  pmos_rvt  l=20n nfin=1   asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ four rvt delay stages: with the NOR straight into the driver the clock rose 4 ps before the pulse closed
Nck1n     ck1      ckx      vss      vss  nmos_rvt  l=20n nfin=1   asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}
Nck2p     ck2      ck1      vdd      vdd  pmos_rvt  l=20n nfin=1   asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}
Nck2n     ck2      ck1      vss      vss  nmos_rvt  l=20n nfin=1   asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}
Nck3p     ck3      ck2      vdd      vdd  pmos_rvt  l=20n nfin=1   asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ two more: with two the worst of 20 draws led the close by only 3.6 sigma at typical
Nck3n     ck3      ck2      vss      vss  nmos_rvt  l=20n nfin=1   asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}
Nck4p     ck4      ck3      vdd      vdd  pmos_rvt  l=20n nfin=1   asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}
Nck4n     ck4      ck3      vss      vss  nmos_rvt  l=20n nfin=1   asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}
Nckbp     ckb      ck4      vdd      vdd  pmos_lvt  l=20n nfin=2   asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)} $ fan-out of two into the driver
Nckbn     ckb      ck4      vss      vss  nmos_lvt  l=20n nfin=2   asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)}
Nckdp     cmp_clk  ckb      vdd      vdd  pmos_lvt  l=20n nfin=4   asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} delvtrand={mc*agauss(0,sv/sqrt(4),1)} $ drives both comparators, about 24 fins of clock inputs and the wire
Nckdn     cmp_clk  ckb      vss      vss  nmos_lvt  l=20n nfin=4   asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} delvtrand={mc*agauss(0,sv/sqrt(4),1)}

* slice selection, static
Nslbp1    selb     gm1      sbm      vdd  pmos_lvt  l=20n nfin=1   asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ b: gm1 or gm0
Nslbp2    sbm      gm0      vdd      vdd  pmos_lvt  l=20n nfin=1   asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}
Nslbn1    selb     gm1      vss      vss  nmos_lvt  l=20n nfin=1   asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}
Nslbn2    selb     gm0      vss      vss  nmos_lvt  l=20n nfin=1   asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}
Nslcp     selc     gm1      vdd      vdd  pmos_lvt  l=20n nfin=1   asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ c: gm1
Nslcn     selc     gm1      vss      vss  nmos_lvt  l=20n nfin=1   asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}
Nsldp1    seld     gm1      vdd      vdd  pmos_lvt  l=20n nfin=1   asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ d: gm1 and gm0
Nsldp2    seld     gm0      vdd      vdd  pmos_lvt  l=20n nfin=1   asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}
Nsldn1    seld     gm1      sdm      vss  nmos_lvt  l=20n nfin=1   asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}
Nsldn2    sdm      gm0      vss      vss  nmos_lvt  l=20n nfin=1   asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}
Nselbp    selbx    selb     vdd      vdd  pmos_lvt  l=20n nfin=1   asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}
Nselbn    selbx    selb     vss      vss  nmos_lvt  l=20n nfin=1   asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}
Ntgbn     pbias    selbx    pbias_b  vss  nmos_lvt  l=20n nfin=1   asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ passes pbias to a selected slice
Ntgbp     pbias    selb     pbias_b  vdd  pmos_lvt  l=20n nfin=1   asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}
Noffb     pbias_b  selbx    vdd      vdd  pmos_lvt  l=20n nfin=1   asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ holds an unselected slice's tail off
Nselcp    selcx    selc     vdd      vdd  pmos_lvt  l=20n nfin=1   asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}
Nselcn    selcx    selc     vss      vss  nmos_lvt  l=20n nfin=1   asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}
Ntgcn     pbias    selcx    pbias_c  vss  nmos_lvt  l=20n nfin=1   asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}
Ntgcp     pbias    selc     pbias_c  vdd  pmos_lvt  l=20n nfin=1   asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}
Noffc     pbias_c  selcx    vdd      vdd  pmos_lvt  l=20n nfin=1   asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}
Nseldp    seldx    seld     vdd      vdd  pmos_lvt  l=20n nfin=1   asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}
Nseldn    seldx    seld     vss      vss  nmos_lvt  l=20n nfin=1   asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}
Ntgdn     pbias    seldx    pbias_d  vss  nmos_lvt  l=20n nfin=1   asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}
Ntgdp     pbias    seld     pbias_d  vdd  pmos_lvt  l=20n nfin=1   asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}
Noffd     pbias_d  seldx    vdd      vdd  pmos_lvt  l=20n nfin=1   asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}

* reference sampler
* vref is sampled onto its own hold node with the hold node's switch, dummy
* and clock, so that the pair's inputs take the same charge at the hold.
Nrsw      vref     samp     vref_rep vss  nmos_slvt l=20n nfin=6   asej={6*aj} adej={6*aj} psej={6*pj} pdej={6*pj} delvtrand={mc*agauss(0,sv/sqrt(6),1)} $ as the sampler's switch
Nrdum     vref_rep rsampb   vref_rep vss  nmos_slvt l=20n nfin=3   asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} delvtrand={mc*agauss(0,sv/sqrt(3),1)} $ half size, as the sampler's dummy
Nrsbp     rsampb   samp     vdd      vdd  pmos_rvt  l=20n nfin=2   asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)} $ as the sampler's dummy clock
Nrsbn     rsampb   samp     vss      vss  nmos_rvt  l=20n nfin=2   asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)}
Cref_rep  vref_rep vss               {replica_cap*cap_scale} $ as the sampler's hold capacitor; the comparators' gates are not copied

* tail bias
Nbias1    ibias    ibias    bm       vss  nmos_rvt  l=40n nfin=12  asej={12*aj} adej={12*aj} psej={12*pj} pdej={12*pj} delvtrand={mc*agauss(0,sv/sqrt(12),1)} $ receives 5 uA; stacked and degenerated, since the tails' current, and so the charge per volt, follows this mirror
Nbias2    bm       ibias    bs       vss  nmos_rvt  l=40n nfin=12  asej={12*aj} adej={12*aj} psej={12*pj} pdej={12*pj} delvtrand={mc*agauss(0,sv/sqrt(12),1)}
Rbias     bs       vss               {rt_unit*6/17*res_scale} $ 60 mV, about twice n*V_T: a 2-fin mirror here spread the charge per volt 0.2 to 1.7 times over seeds
Nturn1    pbias    ibias    tm       vss  nmos_rvt  l=40n nfin=12  asej={12*aj} adej={12*aj} psej={12*pj} pdej={12*pj} delvtrand={mc*agauss(0,sv/sqrt(12),1)} $ 1:1, turns the current to the PMOS side
Nturn2    tm       ibias    ts       vss  nmos_rvt  l=40n nfin=12  asej={12*aj} adej={12*aj} psej={12*pj} pdej={12*pj} delvtrand={mc*agauss(0,sv/sqrt(12),1)}
Rturn     ts       vss               {rt_unit*6/17*res_scale}
Npbd1     pbm      pbias    pbs      vdd  pmos_rvt  l=40n nfin=21  asej={21*aj} adej={21*aj} psej={21*pj} pdej={21*pj} delvtrand={mc*agauss(0,sv/sqrt(21),1)} $ 21 fins at 5 uA against a unit's 8, l=40n as the tails
Npbd2     pbias    pbias    pbm      vdd  pmos_rvt  l=40n nfin=21  asej={21*aj} adej={21*aj} psej={21*pj} pdej={21*pj} delvtrand={mc*agauss(0,sv/sqrt(21),1)}
Rpbd      vdd      pbs               {rt_unit*8/21*res_scale}

* slice a, 3 units
Rtail_a   vdd      ts_a                   {rt_unit/3*res_scale} $ degenerates the tail: its current follows the bias, not its threshold
Ntl1_a    tm_a     pbias    ts_a     vdd  pmos_rvt  l=40n nfin=24  asej={24*aj} adej={24*aj} psej={24*pj} pdej={24*pj} delvtrand={mc*agauss(0,sv/sqrt(24),1)} $ 8 fins a unit, 1.9 uA: the bias diode's 21 fins at 5 uA
Ntl2_a    tail_a   pbias    tm_a     vdd  pmos_rvt  l=40n nfin=24  asej={24*aj} adej={24*aj} psej={24*pj} pdej={24*pj} delvtrand={mc*agauss(0,sv/sqrt(24),1)} $ stacked, l=40n: the tail and its replicas keep their ratio as their drains move
Nin1_a    d1_a     vhold    tail_a   vdd  pmos_rvt  l=20n nfin=12  asej={12*aj} adej={12*aj} psej={12*pj} pdej={12*pj} delvtrand={mc*agauss(0,sv/sqrt(12),1)} $ 4 fins a unit a side, 40 at code 3: pair offset sigma 4.7 mV; rvt keeps the tail in saturation at slow
Nin2_a    d2_a     vref_rep tail_a   vdd  pmos_rvt  l=20n nfin=12  asej={12*aj} adej={12*aj} psej={12*pj} pdej={12*pj} delvtrand={mc*agauss(0,sv/sqrt(12),1)}
Nld1a_a   d1_a     d1_a     l1m_a    vss  nmos_slvt l=40n nfin=12  asej={12*aj} adej={12*aj} psej={12*pj} pdej={12*pj} delvtrand={mc*agauss(0,sv/sqrt(12),1)} $ stacked diode at l=40n, off the hold node, sized for offset; slvt leaves the pair 0.18 V at slow, lvt 0.12 V
Nld1b_a   l1m_a    d1_a     l1s_a    vss  nmos_slvt l=40n nfin=12  asej={12*aj} adej={12*aj} psej={12*pj} pdej={12*pj} delvtrand={mc*agauss(0,sv/sqrt(12),1)}
Rld1_a    l1s_a    vss               {rd_unit/3*res_scale} $ same drop as the tail's resistor
Nld2a_a   d2_a     d2_a     l2m_a    vss  nmos_slvt l=40n nfin=12  asej={12*aj} adej={12*aj} psej={12*pj} pdej={12*pj} delvtrand={mc*agauss(0,sv/sqrt(12),1)}
Nld2b_a   l2m_a    d2_a     l2s_a    vss  nmos_slvt l=40n nfin=12  asej={12*aj} adej={12*aj} psej={12*pj} pdej={12*pj} delvtrand={mc*agauss(0,sv/sqrt(12),1)}
Rld2_a    l2s_a    vss               {rd_unit/3*res_scale}
Nsk1_a    out      d1_a     sks_a    vss  nmos_slvt l=40n nfin=6   asej={6*aj} adej={6*aj} psej={6*pj} pdej={6*pj} delvtrand={mc*agauss(0,sv/sqrt(6),1)} $ half the vhold side's load, sinks I_h/2; stacked at l=40n, so that the lock point moves about 3 mV over the tuning range, not 8
Nsk2_a    sks_a    d1_a     skr_a    vss  nmos_slvt l=40n nfin=6   asej={6*aj} adej={6*aj} psej={6*pj} pdej={6*pj} delvtrand={mc*agauss(0,sv/sqrt(6),1)}
Rsk_a     skr_a    vss               {2*rd_unit/3*res_scale}
Nsr1_a    srm_a    pbias    srs_a    vdd  pmos_rvt  l=40n nfin=6   asej={6*aj} adej={6*aj} psej={6*pj} pdej={6*pj} delvtrand={mc*agauss(0,sv/sqrt(6),1)} $ a quarter of the tail, sources I_T/4; stacked at l=40n as the sink
Nsr2_a    out      pbias    srm_a    vdd  pmos_rvt  l=40n nfin=6   asej={6*aj} adej={6*aj} psej={6*pj} pdej={6*pj} delvtrand={mc*agauss(0,sv/sqrt(6),1)}
Rsr_a     vdd      srs_a                  {4*rt_unit/3*res_scale}

* slice b, 2 units
Rtail_b   vdd      ts_b                   {rt_unit/2*res_scale}
Ntl1_b    tm_b     pbias_b  ts_b     vdd  pmos_rvt  l=40n nfin=16  asej={16*aj} adej={16*aj} psej={16*pj} pdej={16*pj} delvtrand={mc*agauss(0,sv/sqrt(16),1)}
Ntl2_b    tail_b   pbias_b  tm_b     vdd  pmos_rvt  l=40n nfin=16  asej={16*aj} adej={16*aj} psej={16*pj} pdej={16*pj} delvtrand={mc*agauss(0,sv/sqrt(16),1)}
Nin1_b    d1_b     vhold    tail_b   vdd  pmos_rvt  l=20n nfin=8   asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj} delvtrand={mc*agauss(0,sv/sqrt(8),1)}
Nin2_b    d2_b     vref_rep tail_b   vdd  pmos_rvt  l=20n nfin=8   asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj} delvtrand={mc*agauss(0,sv/sqrt(8),1)}
Nld1a_b   d1_b     d1_b     l1m_b    vss  nmos_slvt l=40n nfin=8   asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj} delvtrand={mc*agauss(0,sv/sqrt(8),1)}
Nld1b_b   l1m_b    d1_b     l1s_b    vss  nmos_slvt l=40n nfin=8   asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj} delvtrand={mc*agauss(0,sv/sqrt(8),1)}
Rld1_b    l1s_b    vss               {rd_unit/2*res_scale}
Nld2a_b   d2_b     d2_b     l2m_b    vss  nmos_slvt l=40n nfin=8   asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj} delvtrand={mc*agauss(0,sv/sqrt(8),1)}
Nld2b_b   l2m_b    d2_b     l2s_b    vss  nmos_slvt l=40n nfin=8   asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj} delvtrand={mc*agauss(0,sv/sqrt(8),1)}
Rld2_b    l2s_b    vss               {rd_unit/2*res_scale}
Nsk1_b    out      d1_b     sks_b    vss  nmos_slvt l=40n nfin=4   asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} delvtrand={mc*agauss(0,sv/sqrt(4),1)}
Nsk2_b    sks_b    d1_b     skr_b    vss  nmos_slvt l=40n nfin=4   asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} delvtrand={mc*agauss(0,sv/sqrt(4),1)}
Rsk_b     skr_b    vss               {2*rd_unit/2*res_scale}
Nsr1_b    srm_b    pbias_b  srs_b    vdd  pmos_rvt  l=40n nfin=4   asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} delvtrand={mc*agauss(0,sv/sqrt(4),1)}
Nsr2_b    out      pbias_b  srm_b    vdd  pmos_rvt  l=40n nfin=4   asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} delvtrand={mc*agauss(0,sv/sqrt(4),1)}
Rsr_b     vdd      srs_b                  {4*rt_unit/2*res_scale}

* slice c, 2 units
Rtail_c   vdd      ts_c                   {rt_unit/2*res_scale}
Ntl1_c    tm_c     pbias_c  ts_c     vdd  pmos_rvt  l=40n nfin=16  asej={16*aj} adej={16*aj} psej={16*pj} pdej={16*pj} delvtrand={mc*agauss(0,sv/sqrt(16),1)}
Ntl2_c    tail_c   pbias_c  tm_c     vdd  pmos_rvt  l=40n nfin=16  asej={16*aj} adej={16*aj} psej={16*pj} pdej={16*pj} delvtrand={mc*agauss(0,sv/sqrt(16),1)}
Nin1_c    d1_c     vhold    tail_c   vdd  pmos_rvt  l=20n nfin=8   asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj} delvtrand={mc*agauss(0,sv/sqrt(8),1)}
Nin2_c    d2_c     vref_rep tail_c   vdd  pmos_rvt  l=20n nfin=8   asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj} delvtrand={mc*agauss(0,sv/sqrt(8),1)}
Nld1a_c   d1_c     d1_c     l1m_c    vss  nmos_slvt l=40n nfin=8   asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj} delvtrand={mc*agauss(0,sv/sqrt(8),1)}
Nld1b_c   l1m_c    d1_c     l1s_c    vss  nmos_slvt l=40n nfin=8   asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj} delvtrand={mc*agauss(0,sv/sqrt(8),1)}
Rld1_c    l1s_c    vss               {rd_unit/2*res_scale}
Nld2a_c   d2_c     d2_c     l2m_c    vss  nmos_slvt l=40n nfin=8   asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj} delvtrand={mc*agauss(0,sv/sqrt(8),1)}
Nld2b_c   l2m_c    d2_c     l2s_c    vss  nmos_slvt l=40n nfin=8   asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj} delvtrand={mc*agauss(0,sv/sqrt(8),1)}
Rld2_c    l2s_c    vss               {rd_unit/2*res_scale}
Nsk1_c    out      d1_c     sks_c    vss  nmos_slvt l=40n nfin=4   asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} delvtrand={mc*agauss(0,sv/sqrt(4),1)}
Nsk2_c    sks_c    d1_c     skr_c    vss  nmos_slvt l=40n nfin=4   asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} delvtrand={mc*agauss(0,sv/sqrt(4),1)}
Rsk_c     skr_c    vss               {2*rd_unit/2*res_scale}
Nsr1_c    srm_c    pbias_c  srs_c    vdd  pmos_rvt  l=40n nfin=4   asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} delvtrand={mc*agauss(0,sv/sqrt(4),1)}
Nsr2_c    out      pbias_c  srm_c    vdd  pmos_rvt  l=40n nfin=4   asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} delvtrand={mc*agauss(0,sv/sqrt(4),1)}
Rsr_c     vdd      srs_c                  {4*rt_unit/2*res_scale}

* slice d, 3 units
Rtail_d   vdd      ts_d                   {rt_unit/3*res_scale}
Ntl1_d    tm_d     pbias_d  ts_d     vdd  pmos_rvt  l=40n nfin=24  asej={24*aj} adej={24*aj} psej={24*pj} pdej={24*pj} delvtrand={mc*agauss(0,sv/sqrt(24),1)}
Ntl2_d    tail_d   pbias_d  tm_d     vdd  pmos_rvt  l=40n nfin=24  asej={24*aj} adej={24*aj} psej={24*pj} pdej={24*pj} delvtrand={mc*agauss(0,sv/sqrt(24),1)}
Nin1_d    d1_d     vhold    tail_d   vdd  pmos_rvt  l=20n nfin=12  asej={12*aj} adej={12*aj} psej={12*pj} pdej={12*pj} delvtrand={mc*agauss(0,sv/sqrt(12),1)}
Nin2_d    d2_d     vref_rep tail_d   vdd  pmos_rvt  l=20n nfin=12  asej={12*aj} adej={12*aj} psej={12*pj} pdej={12*pj} delvtrand={mc*agauss(0,sv/sqrt(12),1)}
Nld1a_d   d1_d     d1_d     l1m_d    vss  nmos_slvt l=40n nfin=12  asej={12*aj} adej={12*aj} psej={12*pj} pdej={12*pj} delvtrand={mc*agauss(0,sv/sqrt(12),1)}
Nld1b_d   l1m_d    d1_d     l1s_d    vss  nmos_slvt l=40n nfin=12  asej={12*aj} adej={12*aj} psej={12*pj} pdej={12*pj} delvtrand={mc*agauss(0,sv/sqrt(12),1)}
Rld1_d    l1s_d    vss               {rd_unit/3*res_scale}
Nld2a_d   d2_d     d2_d     l2m_d    vss  nmos_slvt l=40n nfin=12  asej={12*aj} adej={12*aj} psej={12*pj} pdej={12*pj} delvtrand={mc*agauss(0,sv/sqrt(12),1)}
Nld2b_d   l2m_d    d2_d     l2s_d    vss  nmos_slvt l=40n nfin=12  asej={12*aj} adej={12*aj} psej={12*pj} pdej={12*pj} delvtrand={mc*agauss(0,sv/sqrt(12),1)}
Rld2_d    l2s_d    vss               {rd_unit/3*res_scale}
Nsk1_d    out      d1_d     sks_d    vss  nmos_slvt l=40n nfin=6   asej={6*aj} adej={6*aj} psej={6*pj} pdej={6*pj} delvtrand={mc*agauss(0,sv/sqrt(6),1)}
Nsk2_d    sks_d    d1_d     skr_d    vss  nmos_slvt l=40n nfin=6   asej={6*aj} adej={6*aj} psej={6*pj} pdej={6*pj} delvtrand={mc*agauss(0,sv/sqrt(6),1)}
Rsk_d     skr_d    vss               {2*rd_unit/3*res_scale}
Nsr1_d    srm_d    pbias_d  srs_d    vdd  pmos_rvt  l=40n nfin=6   asej={6*aj} adej={6*aj} psej={6*pj} pdej={6*pj} delvtrand={mc*agauss(0,sv/sqrt(6),1)}
Nsr2_d    out      pbias_d  srm_d    vdd  pmos_rvt  l=40n nfin=6   asej={6*aj} adej={6*aj} psej={6*pj} pdej={6*pj} delvtrand={mc*agauss(0,sv/sqrt(6),1)}
Rsr_d     vdd      srs_d                  {4*rt_unit/3*res_scale}

* steering
Nsin      out      pulse    iout     vss  nmos_slvt l=20n nfin=2   asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)} $ into the filter during the pulse
Nsip      out      pulseb   iout     vdd  pmos_slvt l=20n nfin=2   asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)}
Nsdn      out      pulseb   dump     vss  nmos_slvt l=20n nfin=2   asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)} $ into the dump at every other time
Nsdp      out      pulse    dump     vdd  pmos_slvt l=20n nfin=2   asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)}

* dump follower
* Two five-transistor followers, NMOS and PMOS input, hold dump at iout
* from 0.15 to 0.50 V.
Nfn1      fnx      iout     fnt      vss  nmos_slvt l=40n nfin=4   asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} delvtrand={mc*agauss(0,sv/sqrt(4),1)} $ NMOS input, upper half of the range; l=40n for gain, dump within 6 mV of iout from 0.20 to 0.45 V
Nfn2      dump     dump     fnt      vss  nmos_slvt l=40n nfin=4   asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} delvtrand={mc*agauss(0,sv/sqrt(4),1)}
Nfnl1     fnx      fnx      vdd      vdd  pmos_lvt  l=40n nfin=4   asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} delvtrand={mc*agauss(0,sv/sqrt(4),1)}
Nfnl2     dump     fnx      vdd      vdd  pmos_lvt  l=40n nfin=4   asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} delvtrand={mc*agauss(0,sv/sqrt(4),1)}
Nfnt1     fnt      ibias    fnm      vss  nmos_rvt  l=40n nfin=24  asej={24*aj} adej={24*aj} psej={24*pj} pdej={24*pj} delvtrand={mc*agauss(0,sv/sqrt(24),1)} $ 10 uA, twice the bias mirror with half its resistor
Nfnt2     fnm      ibias    fns      vss  nmos_rvt  l=40n nfin=24  asej={24*aj} adej={24*aj} psej={24*pj} pdej={24*pj} delvtrand={mc*agauss(0,sv/sqrt(24),1)}
Rfnt      fns      vss               {rt_unit*3/17*res_scale}
Nfp1      fpx      iout     fpt      vdd  pmos_lvt  l=40n nfin=4   asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} delvtrand={mc*agauss(0,sv/sqrt(4),1)} $ PMOS input, lower half of the range
Nfp2      dump     dump     fpt      vdd  pmos_lvt  l=40n nfin=4   asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} delvtrand={mc*agauss(0,sv/sqrt(4),1)}
Nfpl1     fpx      fpx      vss      vss  nmos_lvt  l=40n nfin=4   asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} delvtrand={mc*agauss(0,sv/sqrt(4),1)}
Nfpl2     dump     fpx      vss      vss  nmos_lvt  l=40n nfin=4   asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} delvtrand={mc*agauss(0,sv/sqrt(4),1)}
Nfpt1     fpm      pbias    fps      vdd  pmos_rvt  l=20n nfin=48  asej={48*aj} adej={48*aj} psej={48*pj} pdej={48*pj} delvtrand={mc*agauss(0,sv/sqrt(48),1)} $ six units' tail, 11 uA
Nfpt2     fpt      pbias    fpm      vdd  pmos_rvt  l=20n nfin=48  asej={48*aj} adej={48*aj} psej={48*pj} pdej={48*pj} delvtrand={mc*agauss(0,sv/sqrt(48),1)}
Rfpt      vdd      fps               {rt_unit/6*res_scale}

* wire loads
Cw_ck1      ck1      vss {wire_cap}
Cw_ck2      ck2      vss {wire_cap}
Cw_ck3      ck3      vss {wire_cap}
Cw_ck4      ck4      vss {wire_cap}
Cw_ckb      ckb      vss {wire_cap}
Cw_ckm      ckm      vss {wire_cap}
Cw_ckx      ckx      vss {wire_cap}
Cw_cmp_clk  cmp_clk  vss {wire_cap}
Cw_d1_a     d1_a     vss {wire_cap}
Cw_d1_b     d1_b     vss {wire_cap}
Cw_d1_c     d1_c     vss {wire_cap}
Cw_d1_d     d1_d     vss {wire_cap}
Cw_d2_a     d2_a     vss {wire_cap}
Cw_d2_b     d2_b     vss {wire_cap}
Cw_d2_c     d2_c     vss {wire_cap}
Cw_d2_d     d2_d     vss {wire_cap}
Cw_dump     dump     vss {wire_cap}
Cw_en_ringb en_ringb vss {wire_cap}
Cw_fnt      fnt      vss {wire_cap}
Cw_fnx      fnx      vss {wire_cap}
Cw_fpm      fpm      vss {wire_cap}
Cw_fps      fps      vss {wire_cap}
Cw_fpt      fpt      vss {wire_cap}
Cw_fpx      fpx      vss {wire_cap}
Cw_iout     iout     vss {wire_cap}
Cw_l1m_a    l1m_a    vss {wire_cap}
Cw_l1m_b    l1m_b    vss {wire_cap}
Cw_l1m_c    l1m_c    vss {wire_cap}
Cw_l1m_d    l1m_d    vss {wire_cap}
Cw_l1s_a    l1s_a    vss {wire_cap}
Cw_l1s_b    l1s_b    vss {wire_cap}
Cw_l1s_c    l1s_c    vss {wire_cap}
Cw_l1s_d    l1s_d    vss {wire_cap}
Cw_l2m_a    l2m_a    vss {wire_cap}
Cw_l2m_b    l2m_b    vss {wire_cap}
Cw_l2m_c    l2m_c    vss {wire_cap}
Cw_l2m_d    l2m_d    vss {wire_cap}
Cw_l2s_a    l2s_a    vss {wire_cap}
Cw_l2s_b    l2s_b    vss {wire_cap}
Cw_l2s_c    l2s_c    vss {wire_cap}
Cw_l2s_d    l2s_d    vss {wire_cap}
Cw_ng1      ng1      vss {wire_cap}
Cw_ng2      ng2      vss {wire_cap}
Cw_out      out      vss {wire_cap}
Cw_pbias    pbias    vss {wire_cap}
Cw_pbias_b  pbias_b  vss {wire_cap}
Cw_pbias_c  pbias_c  vss {wire_cap}
Cw_pbias_d  pbias_d  vss {wire_cap}
Cw_pbm      pbm      vss {wire_cap}
Cw_pbs      pbs      vss {wire_cap}
Cw_pulse    pulse    vss {wire_cap}
Cw_pulseb   pulseb   vss {wire_cap}
Cw_q1       q1       vss {wire_cap}
Cw_q2       q2       vss {wire_cap}
Cw_q3       q3       vss {wire_cap}
Cw_q4       q4       vss {wire_cap}
Cw_rsampb   rsampb   vss {wire_cap}
Cw_sbm      sbm      vss {wire_cap}
Cw_sd       sd       vss {wire_cap}
Cw_sd1      sd1      vss {wire_cap}
Cw_sdm      sdm      vss {wire_cap}
Cw_selb     selb     vss {wire_cap}
Cw_selbx    selbx    vss {wire_cap}
Cw_selc     selc     vss {wire_cap}
Cw_selcx    selcx    vss {wire_cap}
Cw_seld     seld     vss {wire_cap}
Cw_seldx    seldx    vss {wire_cap}
Cw_skr_a    skr_a    vss {wire_cap}
Cw_skr_b    skr_b    vss {wire_cap}
Cw_skr_c    skr_c    vss {wire_cap}
Cw_skr_d    skr_d    vss {wire_cap}
Cw_sks_a    sks_a    vss {wire_cap}
Cw_sks_b    sks_b    vss {wire_cap}
Cw_sks_c    sks_c    vss {wire_cap}
Cw_sks_d    sks_d    vss {wire_cap}
Cw_srm_a    srm_a    vss {wire_cap}
Cw_srm_b    srm_b    vss {wire_cap}
Cw_srm_c    srm_c    vss {wire_cap}
Cw_srm_d    srm_d    vss {wire_cap}
Cw_srs_a    srs_a    vss {wire_cap}
Cw_srs_b    srs_b    vss {wire_cap}
Cw_srs_c    srs_c    vss {wire_cap}
Cw_srs_d    srs_d    vss {wire_cap}
Cw_tail_a   tail_a   vss {wire_cap}
Cw_tail_b   tail_b   vss {wire_cap}
Cw_tail_c   tail_c   vss {wire_cap}
Cw_tail_d   tail_d   vss {wire_cap}
Cw_tm_a     tm_a     vss {wire_cap}
Cw_tm_b     tm_b     vss {wire_cap}
Cw_tm_c     tm_c     vss {wire_cap}
Cw_tm_d     tm_d     vss {wire_cap}
Cw_ts_a     ts_a     vss {wire_cap}
Cw_ts_b     ts_b     vss {wire_cap}
Cw_ts_c     ts_c     vss {wire_cap}
Cw_ts_d     ts_d     vss {wire_cap}
Cw_vref_rep vref_rep vss {wire_cap}
.ends ss_gm
