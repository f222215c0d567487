* ============================================================================
* bias_cgm.sp                       Behavioural bias currents and ladder
* ============================================================================

.subckt bias_cgm vdd vss en win1 win0 ibias_gm ibias_cp vref vhi vlo vpreset vtune_hi vtune_lo mc=0
Bgm    vdd ibias_gm I = 5u*(v(en) > 0.35)
Bcp    vdd ibias_cp I = 20u*(v(en) > 0.35)
Bref   nref vss V = 0.33*v(vdd)
* window taps, 0.076, 0.109, 0.156 or 0.223 of vdd from vref
Bhi    nhi  vss V = (0.33 + 0.076 + 0.033*(v(win0) > 0.35) + 0.080*(v(win1) > 0.35) + 0.034*(v(win1) > 0.35)*(v(win0) > 0.35))*v(vdd)
Blo    nlo  vss V = (0.33 - 0.076 - 0.033*(v(win0) > 0.35) - 0.080*(v(win1) > 0.35) - 0.034*(v(win1) > 0.35)*(v(win0) > 0.35))*v(vdd)

* preset and tuning monitor taps
Bpre   npre vss V = 0.47*v(vdd)
Bthi   nthi vss V = 0.64*v(vdd)
Btlo   ntlo vss V = 0.32*v(vdd)
Rref   nref vref 1k
Rhi    nhi  vhi  1k
Rlo    nlo  vlo  1k
Rpre   npre vpreset 1k
Rthi   nthi vtune_hi 1k
Rtlo   ntlo vtune_lo 1k
.ends bias_cgm
