* ============================================================================
* bias_cgm.sp                       Constant-gm bias and reference ladder
* ============================================================================

.subckt bias_cgm vdd vss en ibias_gm ibias_cp vref vhi vlo vpreset mc=0
.param aj=1.2e-15 pj=88n sv=0.0212

* ----------------------------------------------------------------------------
* Beta multiplier
* ----------------------------------------------------------------------------
* The loop holds the reference diode in weak inversion at 0.31 uA a fin,
* where its gm is set by 1/R alone. A transconductor fed from ibias_gm
* follows it as long as its own pair stays in saturation.

.param core_res=6.05e3

Nref_diode    vn vn vss vss                     nmos_rvt  l=20n nfin=32   asej={32*aj} adej={32*aj} psej={32*pj} pdej={32*pj} delvtrand={mc*agauss(0,sv/sqrt(32),1)}  $ 10 uA, 0.31 uA a fin
Nref_wide     vp vn core_source vss             nmos_rvt  l=20n nfin=256  asej={256*aj} adej={256*aj} psej={256*pj} pdej={256*pj} delvtrand={mc*agauss(0,sv/sqrt(256),1)}  $ K = 8
Rcore         core_source vss                   {core_res*res_scale}
Nmir_diode    vp vp vdd vdd                     pmos_rvt  l=20n nfin=8    asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj} delvtrand={mc*agauss(0,sv/sqrt(8),1)}  $ 1.25 uA a fin
Nmir_feed     vn vp vdd vdd                     pmos_rvt  l=20n nfin=8    asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj} delvtrand={mc*agauss(0,sv/sqrt(8),1)}  $ 1:1 with the diode

* ----------------------------------------------------------------------------
* Output mirrors
* ----------------------------------------------------------------------------

Nout_gm       ibias_gm vp vdd vdd               pmos_rvt  l=20n nfin=4    asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} delvtrand={mc*agauss(0,sv/sqrt(4),1)}  $ 5 uA
Nout_cp       ibias_cp vp vdd vdd               pmos_rvt  l=20n nfin=17   asej={17*aj} adej={17*aj} psej={17*pj} pdej={17*pj} delvtrand={mc*agauss(0,sv/sqrt(17),1)}  $ 20 uA, one fin more for the lower drain voltage

* ----------------------------------------------------------------------------
* Enable and start-up
* ----------------------------------------------------------------------------
* The start-up node is pulled up from en through a resistor, so it draws
* nothing when the block is off. The sense device mirrors the reference
* diode and pulls it down once the loop carries current.

Noff_pull     vp en vdd vdd                     pmos_rvt  l=20n nfin=2    asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)}  $ holds the mirrors off
Nen_inv_p     en_bar en vdd vdd                 pmos_rvt  l=20n nfin=1    asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}  $ drives the ladder switch
Nen_inv_n     en_bar en vss vss                 nmos_rvt  l=20n nfin=1    asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}  $ drives the ladder switch
Rstart        en start                          {1e6*res_scale}
Nstart_sense  start vn vss vss                  nmos_rvt  l=20n nfin=8    asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj} delvtrand={mc*agauss(0,sv/sqrt(8),1)}  $ 2.5 uA against 0.9 uA at most
Nstart_kick   vp start vn vss                   nmos_rvt  l=20n nfin=2    asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)}  $ injects into the diode

* ----------------------------------------------------------------------------
* Reference ladder
* ----------------------------------------------------------------------------
* Tap fractions of vdd, from the bottom:
*   vlo 0.197   vref 0.330   vhi 0.463   vpreset 0.470
* Each segment is given as its fraction of ladder_total. The top segment
* is short by the switch's nominal on resistance (about 170 Ohm), which
* would otherwise lower every tap by 3%. ladder_total sets the Thevenin
* resistance at vpreset (0.25 of it), which must stay below 2 kOhm for the
* loop filter preset.

.param ladder_total  = 6.4e3
.param below_vlo     = 0.197
.param below_vref    = 0.133
.param below_vhi     = 0.133
.param below_vpreset = 0.007
.param above_vpreset = 0.530
.param ron_switch    = 170

Nladder_sw    top en_bar vdd vdd                pmos_rvt  l=20n nfin=48   asej={48*aj} adej={48*aj} psej={48*pj} pdej={48*pj} delvtrand={mc*agauss(0,sv/sqrt(48),1)}  $ 170 Ohm on, low leakage when off
Rtop          top vpreset                       {(above_vpreset*ladder_total-ron_switch)*res_scale}
Rpreset       vpreset vhi                       {below_vpreset*ladder_total*res_scale}
Rhi           vhi vref                          {below_vhi*ladder_total*res_scale}
Rref          vref vlo                          {below_vref*ladder_total*res_scale}
Rlo           vlo vss                           {below_vlo*ladder_total*res_scale}

* Decoupling against latch kickback
Cref          vref vss                          {1e-12*cap_scale}
Chi           vhi vss                           {1e-12*cap_scale}
Clo           vlo vss                           {1e-12*cap_scale}

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

Cw_vn         vn vss                            {wire_cap}
Cw_vp         vp vss                            {wire_cap}
Cw_src        core_source vss                   {wire_cap}
Cw_enb        en_bar vss                        {wire_cap}
Cw_start      start vss                         {wire_cap}
Cw_top        top vss                           {wire_cap}
Cw_ibias_gm   ibias_gm vss                      {wire_cap}
Cw_ibias_cp   ibias_cp vss                      {wire_cap}
Cw_vref       vref vss                          {wire_cap}
Cw_vhi        vhi vss                           {wire_cap}
Cw_vlo        vlo vss                           {wire_cap}
Cw_vpreset    vpreset vss                       {wire_cap}

.ends bias_cgm
