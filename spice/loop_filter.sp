* ============================================================================
* loop_filter.sp                    Passive R-C1-C2 filter with preset gate
* ============================================================================

.subckt loop_filter vdd vss vctrl vpreset preset mc=0
.param aj=1.2e-15 pj=88n sv=0.0212

* filter
R1     vctrl  nc1    {2e3*res_scale}                 $ zero at 2.5 MHz with C1
C1     nc1    vss    {32e-12*cap_scale}
C2     vctrl  vss    {1.5e-12*cap_scale}              $ 4.7% of C1, pole at 55 MHz

* preset gate
Npip   presetb preset vdd    vdd  pmos_rvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}
Npin   presetb preset vss    vss  nmos_rvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}
Ntgn   vctrl  preset vpreset vss  nmos_lvt  l=20n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} delvtrand={mc*agauss(0,sv/sqrt(4),1)} $ about 2 kOhm at mid-rail, a few nA off at 110 C
Ntgp   vctrl  presetb vpreset vdd  pmos_lvt  l=20n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} delvtrand={mc*agauss(0,sv/sqrt(4),1)}

* wire loads
Cw_presetb presetb vss {wire_cap}
Cw_nc1     nc1     vss {wire_cap}
Cw_vctrl   vctrl   vss {wire_cap}
.ends loop_filter
