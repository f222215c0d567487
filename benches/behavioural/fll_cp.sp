* ============================================================================
* fll_cp.sp                         Behavioural helper charge pump
* ============================================================================

.subckt fll_cp vdd vss up dn en ibias iout mc=0 ipump=200u
Rdiode ibias vss 15k
Bpump  vss iout I = ipump*((v(up) > 0.35) - (v(dn) > 0.35))*(v(en) > 0.35)
.ends fll_cp
