* ============================================================================
* bias_cgm.sp                       Constant-gm bias and reference ladder
* ============================================================================

.subckt bias_cgm vdd vss en win1 win0 ibias_gm ibias_cp vref vhi vlo vpreset vtune_hi vtune_lo mc=0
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
Nmir_diode    vp vp mds vdd                     pmos_rvt  l=20n nfin=16   asej={16*aj} adej={16*aj} psej={16*pj} pdej={16*pj} delvtrand={mc*agauss(0,sv/sqrt(16),1)}  $ 0.63 uA a fin; 16 fins over 40 mV, since an 8-fin pair drawn 35 mV apart ran the core at a third of its current
Rmir_diode    vdd mds                           {4e3*res_scale}
Nmir_feed     vn vp mfs vdd                     pmos_rvt  l=20n nfin=16   asej={16*aj} adej={16*aj} psej={16*pj} pdej={16*pj} delvtrand={mc*agauss(0,sv/sqrt(16),1)}  $ 1:1 with the diode
Rmir_feed     vdd mfs                           {4e3*res_scale}

* ----------------------------------------------------------------------------
* Output mirrors
* ----------------------------------------------------------------------------

Nout_gm       ibias_gm vp ogs vdd               pmos_rvt  l=20n nfin=8    asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj} delvtrand={mc*agauss(0,sv/sqrt(8),1)}  $ 5 uA
Rout_gm       vdd ogs                           {8e3*res_scale}
Nout_cp       ibias_cp vp ocs vdd               pmos_rvt  l=20n nfin=34   asej={34*aj} adej={34*aj} psej={34*pj} pdej={34*pj} delvtrand={mc*agauss(0,sv/sqrt(34),1)}  $ 20 uA, two fins more for the lower drain voltage
Rout_cp       vdd ocs                           {2e3*res_scale}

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
*   lo3 0.107    lo2 0.174    lo1 0.221    lo0 0.254    vtune_lo 0.320
*   vref 0.330   hi0 0.406    hi1 0.439    vpreset 0.470
*   hi2 0.486    hi3 0.553    vtune_hi 0.640
* The window taps stand 0.076, 0.109, 0.156 and 0.223 of vdd either side of
* vref, steps of 1.43. Each segment is given as its fraction of
* ladder_total. The top segment is short by the switch's nominal on
* resistance (about 170 Ohm), which would otherwise lower every tap by 3%.
* ladder_total sets the Thevenin resistance at vpreset (0.25 of it), which
* must stay below 2 kOhm for the loop filter preset.

.param ladder_total  = 6.4e3
.param below_lo3     = 0.107
.param below_lo2     = 0.067
.param below_lo1     = 0.047
.param below_lo0     = 0.033
.param below_tune_lo = 0.066
.param below_vref    = 0.010
.param below_hi0     = 0.076
.param below_hi1     = 0.033
.param below_vpreset = 0.031
.param below_hi2     = 0.016
.param below_hi3     = 0.067
.param below_tune_hi = 0.087
.param above_tune_hi = 0.360
.param ron_switch    = 170

Nladder_sw    top en_bar vdd vdd                pmos_rvt  l=20n nfin=48   asej={48*aj} adej={48*aj} psej={48*pj} pdej={48*pj} delvtrand={mc*agauss(0,sv/sqrt(48),1)}  $ 170 Ohm on, low leakage when off
Rtop          top vtune_hi                      {(above_tune_hi*ladder_total-ron_switch)*res_scale}
Rtune_hi      vtune_hi hi3                      {below_tune_hi*ladder_total*res_scale}
Rhi3          hi3 hi2                           {below_hi3*ladder_total*res_scale}
Rhi2          hi2 vpreset                       {below_hi2*ladder_total*res_scale}
Rpreset       vpreset hi1                       {below_vpreset*ladder_total*res_scale}
Rhi1          hi1 hi0                           {below_hi1*ladder_total*res_scale}
Rhi0          hi0 vref                          {below_hi0*ladder_total*res_scale}
Rref          vref vtune_lo                     {below_vref*ladder_total*res_scale}
Rtune_lo      vtune_lo lo0                      {below_tune_lo*ladder_total*res_scale}
Rlo0          lo0 lo1                           {below_lo0*ladder_total*res_scale}
Rlo1          lo1 lo2                           {below_lo1*ladder_total*res_scale}
Rlo2          lo2 lo3                           {below_lo2*ladder_total*res_scale}
Rlo3          lo3 vss                           {below_lo3*ladder_total*res_scale}

* ----------------------------------------------------------------------------
* Window select
* ----------------------------------------------------------------------------
* Two-level trees, win0 first. vhi sits at 0.27 to 0.41 V over the corners
* and needs transmission gates, vlo stays below 0.19 V and NMOS switches
* suffice. The taps carry no current, so the switches set only how fast vhi
* and vlo follow a new code. Chi and Clo were halved from 1 pF for the same
* reason. The comparator then kicks vhi and vlo by up to 0.55 mV at the fast
* corner, and less than 40 uV is left at its next decision.

Nwin0_inv_p   win0_bar win0 vdd vdd             pmos_rvt  l=20n nfin=1    asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}  $ drives the switch gates
Nwin0_inv_n   win0_bar win0 vss vss             nmos_rvt  l=20n nfin=1    asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}  $ drives the switch gates
Nwin1_inv_p   win1_bar win1 vdd vdd             pmos_rvt  l=20n nfin=1    asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}  $ drives the switch gates
Nwin1_inv_n   win1_bar win1 vss vss             nmos_rvt  l=20n nfin=1    asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}  $ drives the switch gates

* upper tap
Nhi0_n        hi_low win0_bar hi0 vss           nmos_slvt l=20n nfin=8    asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj} delvtrand={mc*agauss(0,sv/sqrt(8),1)}  $ slvt, 8 fins: settles in three reference periods at the slow corner
Nhi0_p        hi_low win0 hi0 vdd               pmos_slvt l=20n nfin=8    asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj} delvtrand={mc*agauss(0,sv/sqrt(8),1)}
Nhi1_n        hi_low win0 hi1 vss               nmos_slvt l=20n nfin=8    asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj} delvtrand={mc*agauss(0,sv/sqrt(8),1)}
Nhi1_p        hi_low win0_bar hi1 vdd           pmos_slvt l=20n nfin=8    asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj} delvtrand={mc*agauss(0,sv/sqrt(8),1)}
Nhi2_n        hi_high win0_bar hi2 vss          nmos_slvt l=20n nfin=8    asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj} delvtrand={mc*agauss(0,sv/sqrt(8),1)}
Nhi2_p        hi_high win0 hi2 vdd              pmos_slvt l=20n nfin=8    asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj} delvtrand={mc*agauss(0,sv/sqrt(8),1)}
Nhi3_n        hi_high win0 hi3 vss              nmos_slvt l=20n nfin=8    asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj} delvtrand={mc*agauss(0,sv/sqrt(8),1)}
Nhi3_p        hi_high win0_bar hi3 vdd          pmos_slvt l=20n nfin=8    asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj} delvtrand={mc*agauss(0,sv/sqrt(8),1)}
Nhi_low_n     vhi win1_bar hi_low vss           nmos_slvt l=20n nfin=8    asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj} delvtrand={mc*agauss(0,sv/sqrt(8),1)}
Nhi_low_p     vhi win1 hi_low vdd               pmos_slvt l=20n nfin=8    asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj} delvtrand={mc*agauss(0,sv/sqrt(8),1)}
Nhi_high_n    vhi win1 hi_high vss              nmos_slvt l=20n nfin=8    asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj} delvtrand={mc*agauss(0,sv/sqrt(8),1)}
Nhi_high_p    vhi win1_bar hi_high vdd          pmos_slvt l=20n nfin=8    asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj} delvtrand={mc*agauss(0,sv/sqrt(8),1)}

* lower tap
Nlo0          lo_low win0_bar lo0 vss           nmos_slvt l=20n nfin=8    asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj} delvtrand={mc*agauss(0,sv/sqrt(8),1)}  $ gate at vdd, 0.5 V of drive at the slow corner
Nlo1          lo_low win0 lo1 vss               nmos_slvt l=20n nfin=8    asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj} delvtrand={mc*agauss(0,sv/sqrt(8),1)}
Nlo2          lo_high win0_bar lo2 vss          nmos_slvt l=20n nfin=8    asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj} delvtrand={mc*agauss(0,sv/sqrt(8),1)}
Nlo3          lo_high win0 lo3 vss              nmos_slvt l=20n nfin=8    asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj} delvtrand={mc*agauss(0,sv/sqrt(8),1)}
Nlo_low       vlo win1_bar lo_low vss           nmos_slvt l=20n nfin=8    asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj} delvtrand={mc*agauss(0,sv/sqrt(8),1)}
Nlo_high      vlo win1 lo_high vss              nmos_slvt l=20n nfin=8    asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj} delvtrand={mc*agauss(0,sv/sqrt(8),1)}

* Decoupling against latch kickback
Cref          vref vss                          {1e-12*cap_scale}
Chi           vhi vss                           {0.5e-12*cap_scale}
Clo           vlo vss                           {0.5e-12*cap_scale}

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
Cw_win0_bar   win0_bar vss                      {wire_cap}
Cw_win1_bar   win1_bar vss                      {wire_cap}
Cw_hi_low     hi_low vss                        {wire_cap}
Cw_hi_high    hi_high vss                       {wire_cap}
Cw_lo_low     lo_low vss                        {wire_cap}
Cw_lo_high    lo_high vss                       {wire_cap}
Cw_hi0        hi0 vss                           {wire_cap}
Cw_hi1        hi1 vss                           {wire_cap}
Cw_hi2        hi2 vss                           {wire_cap}
Cw_hi3        hi3 vss                           {wire_cap}
Cw_lo0        lo0 vss                           {wire_cap}
Cw_lo1        lo1 vss                           {wire_cap}
Cw_lo2        lo2 vss                           {wire_cap}
Cw_lo3        lo3 vss                           {wire_cap}
Cw_vtune_hi   vtune_hi vss                      {wire_cap}
Cw_vtune_lo   vtune_lo vss                      {wire_cap}

.ends bias_cgm
