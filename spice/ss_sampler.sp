* ============================================================================
* ss_sampler.sp                     Sub-sampling switch, dummy and hold
* ============================================================================

.subckt ss_sampler vdd vss tap samp vhold mc=0
.param aj=1.2e-15 pj=88n sv=0.0212

* isolation inverter
Nisop  iso   tap   vdd   vdd   pmos_rvt  l=20n nfin=6 asej={6*aj} adej={6*aj} psej={6*pj} pdej={6*pj} delvtrand={mc*agauss(0,sv/sqrt(6),1)} $ slope into 5 fF sets K_pd
Nison  iso   tap   vss   vss   nmos_rvt  l=20n nfin=6 asej={6*aj} adej={6*aj} psej={6*pj} pdej={6*pj} delvtrand={mc*agauss(0,sv/sqrt(6),1)} $ matches pull-up at mid-rail

* dummy clock
Nsbp   sampb samp  vdd   vdd   pmos_rvt  l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)} $ drives the dummy gate only
Nsbn   sampb samp  vss   vss   nmos_rvt  l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)}

* switch, dummy, hold
Nsw    iso   samp  vhold vss   nmos_slvt l=20n nfin=6 asej={6*aj} adej={6*aj} psej={6*pj} pdej={6*pj} delvtrand={mc*agauss(0,sv/sqrt(6),1)} $ slvt: about 1 kOhm at the lock point
Ndum   vhold sampb vhold vss   nmos_slvt l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} delvtrand={mc*agauss(0,sv/sqrt(3),1)} $ half size, takes back the switch charge
Chold  vhold vss   {5e-15*cap_scale}                                                                                                     $ kT/C 1.03 mV at 110 C: 0.12 ps at the slow corner's 8.8 mV/ps, 0.06 ps at typical

* wire loads
Cw_iso   iso   vss {wire_cap}
Cw_sampb sampb vss {wire_cap}
Cw_vhold vhold vss {wire_cap}
.ends ss_sampler
