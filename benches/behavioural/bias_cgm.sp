* ============================================================================
* bias_cgm.sp                       Behavioural bias currents and ladder
* ============================================================================

.subckt bias_cgm vdd vss en ibias_gm ibias_cp vref vhi vlo vpreset mc=0
Bgm    vdd ibias_gm I = 5u*(v(en) > 0.35)
Bcp    vdd ibias_cp I = 20u*(v(en) > 0.35)
Bref   nref vss V = 0.33*v(vdd)
Bhi    nhi  vss V = 0.463*v(vdd)
Blo    nlo  vss V = 0.197*v(vdd)
Bpre   npre vss V = 0.47*v(vdd)
Rref   nref vref 1k
Rhi    nhi  vhi  1k
Rlo    nlo  vlo  1k
Rpre   npre vpreset 1k
.ends bias_cgm
