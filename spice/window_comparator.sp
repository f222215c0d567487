* ============================================================================
* window_comparator.sp              Clocked window check on the held sample
* ============================================================================

* ----------------------------------------------------------------------------
* Two-input NAND
* ----------------------------------------------------------------------------

.subckt window_comparator_nand2 vdd vss a b y mc=0
.param aj=1.2e-15 pj=88n sv=0.0212
Npull_a             y a vdd vdd                                 pmos_rvt  l=20n nfin=1    asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}  $ minimum
Npull_b             y b vdd vdd                                 pmos_rvt  l=20n nfin=1    asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}  $ minimum
Nstack_a            y a stack vss                               nmos_rvt  l=20n nfin=1    asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}  $ minimum
Nstack_b            stack b vss vss                             nmos_rvt  l=20n nfin=1    asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}  $ minimum
Cw_y                y vss                                       {wire_cap}
Cw_stack            stack vss                                   {wire_cap}
.ends window_comparator_nand2

* ----------------------------------------------------------------------------
* Two-input NOR
* ----------------------------------------------------------------------------

.subckt window_comparator_nor2 vdd vss a b y mc=0
.param aj=1.2e-15 pj=88n sv=0.0212
Nstack_a            stack a vdd vdd                             pmos_rvt  l=20n nfin=1    asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}  $ minimum
Nstack_b            y b stack vdd                               pmos_rvt  l=20n nfin=1    asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}  $ minimum
Npull_a             y a vss vss                                 nmos_rvt  l=20n nfin=1    asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}  $ minimum
Npull_b             y b vss vss                                 nmos_rvt  l=20n nfin=1    asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}  $ minimum
Cw_y                y vss                                       {wire_cap}
Cw_stack            stack vss                                   {wire_cap}
.ends window_comparator_nor2

* ----------------------------------------------------------------------------
* Window comparator
* ----------------------------------------------------------------------------

.subckt window_comparator vdd vss vhold vhi vlo cmp_clk win_hi win_lo mc=0 replica_cap=5e-15 replica_fixed=2e-15 kick=1
.param aj=1.2e-15 pj=88n sv=0.0212

* Reference replicas of the hold node
* Each reference reaches its latch through a copy of the hold node, so that
* the latch kicks both of its inputs alike and the kickback is common mode.
* replica_cap is the part that scales with cap_scale (the 5 fF capacitor of
* ss_sampler) and replica_fixed the part that does not (about 2 fF of the
* ss_gm pair's gates, both comparator inputs, the dummy switch and wire).
* The isolation resistors give replica_tau with the nominal total, which
* holds the step through the decision and clears it before the next one.
*
* The other latch kicks vhold too, mostly through the overlap of its hold
* input onto its tail, and a small capacitor from each replica to that tail
* copies the step. That charge does not scale with cap_scale, and the
* replica matches the hold node at every corner, so neither do the copies.
* Each is set so that its replica steps with vhold during a decision at the
* nominal tap. The lower latch kicks vhold harder as vhold falls, so the
* upper threshold still drops at the lowest taps. MOS devices with source
* and drain tied gave a singular matrix in DC, so the copies are plain
* capacitors. kick=0 removes them where the latches cannot move the input.

.param replica_tau=0.3e-9
.param replica_total={replica_cap*cap_scale+replica_fixed}
.param replica_res={replica_tau/(replica_cap+replica_fixed)*res_scale}

Rhi_iso             vhi hi_ref                                  {replica_res}
Chi_ref             hi_ref vss                                  {replica_total}
Rlo_iso             vlo lo_ref                                  {replica_res}
Clo_ref             lo_ref vss                                  {replica_total}
Chi_kick            hi_ref lo_tail                              {kick*0.10e-15}  $ lower latch's step on vhold at the nominal tap
Clo_kick            lo_ref hi_tail                              {kick*0.08e-15}  $ upper latch's step on vhold at the nominal tap

* Clock for the PMOS latch
Nclk_inv_p          clock_bar cmp_clk vdd vdd                   pmos_rvt  l=20n nfin=2    asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)}  $ drives the lower latch's tail and predischarge, 8 fins
Nclk_inv_n          clock_bar cmp_clk vss vss                   nmos_rvt  l=20n nfin=2    asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)}  $ drives the lower latch's tail and predischarge, 8 fins

* Upper latch, NMOS input
Nhi_tail            hi_tail cmp_clk vss vss                     nmos_rvt  l=20n nfin=4    asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} delvtrand={mc*agauss(0,sv/sqrt(4),1)}  $ integration current
Nhi_in_hold         hi_drain_hold vhold hi_tail vss             nmos_lvt  l=20n nfin=8    asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj} delvtrand={mc*agauss(0,sv/sqrt(8),1)}  $ lvt: fast enough down to vhi = 0.30 V at slow_cold, 8 fins for offset
Nhi_in_ref          hi_drain_ref hi_ref hi_tail vss             nmos_lvt  l=20n nfin=8    asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj} delvtrand={mc*agauss(0,sv/sqrt(8),1)}  $ matches the hold side
Nhi_lat_nl          hi_out_hold hi_out_ref hi_drain_hold vss    nmos_rvt  l=20n nfin=2    asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)}  $ regeneration
Nhi_lat_nr          hi_out_ref hi_out_hold hi_drain_ref vss     nmos_rvt  l=20n nfin=2    asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)}  $ regeneration
Nhi_lat_pl          hi_out_hold hi_out_ref vdd vdd              pmos_rvt  l=20n nfin=2    asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)}  $ regeneration
Nhi_lat_pr          hi_out_ref hi_out_hold vdd vdd              pmos_rvt  l=20n nfin=2    asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)}  $ regeneration
Nhi_pre_out_hold    hi_out_hold cmp_clk vdd vdd                 pmos_rvt  l=20n nfin=1    asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}  $ precharge
Nhi_pre_out_ref     hi_out_ref cmp_clk vdd vdd                  pmos_rvt  l=20n nfin=1    asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}  $ precharge
Nhi_pre_drain_hold  hi_drain_hold cmp_clk vdd vdd               pmos_rvt  l=20n nfin=1    asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}  $ precharge
Nhi_pre_drain_ref   hi_drain_ref cmp_clk vdd vdd                pmos_rvt  l=20n nfin=1    asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}  $ precharge

* Upper result, set by hi_out_hold low
* The latch outputs drive the NMOS next to vss in each NAND, whose gate load
* does not change with the stored state. On the other input the load
* followed the state and gave 2 mV of hysteresis at the slow corner.
Xhi_set             vdd vss win_hi_bar hi_out_hold win_hi       window_comparator_nand2 mc={mc}
Xhi_reset           vdd vss win_hi hi_out_ref win_hi_bar        window_comparator_nand2 mc={mc}

* Lower latch, PMOS input
Nlo_tail            lo_tail clock_bar vdd vdd                   pmos_rvt  l=20n nfin=4    asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj} delvtrand={mc*agauss(0,sv/sqrt(4),1)}  $ integration current
Nlo_in_hold         lo_drain_hold vhold lo_tail vdd             pmos_rvt  l=20n nfin=8    asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj} delvtrand={mc*agauss(0,sv/sqrt(8),1)}  $ pair offset sigma 10.6 mV
Nlo_in_ref          lo_drain_ref lo_ref lo_tail vdd             pmos_rvt  l=20n nfin=8    asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj} delvtrand={mc*agauss(0,sv/sqrt(8),1)}  $ matches the hold side
Nlo_lat_pl          lo_out_hold lo_out_ref lo_drain_hold vdd    pmos_rvt  l=20n nfin=2    asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)}  $ regeneration
Nlo_lat_pr          lo_out_ref lo_out_hold lo_drain_ref vdd     pmos_rvt  l=20n nfin=2    asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)}  $ regeneration
Nlo_lat_nl          lo_out_hold lo_out_ref vss vss              nmos_rvt  l=20n nfin=2    asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)}  $ regeneration
Nlo_lat_nr          lo_out_ref lo_out_hold vss vss              nmos_rvt  l=20n nfin=2    asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)}  $ regeneration
Nlo_pre_out_hold    lo_out_hold clock_bar vss vss               nmos_rvt  l=20n nfin=1    asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}  $ predischarge
Nlo_pre_out_ref     lo_out_ref clock_bar vss vss                nmos_rvt  l=20n nfin=1    asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}  $ predischarge
Nlo_pre_drain_hold  lo_drain_hold clock_bar vss vss             nmos_rvt  l=20n nfin=1    asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}  $ predischarge
Nlo_pre_drain_ref   lo_drain_ref clock_bar vss vss              nmos_rvt  l=20n nfin=1    asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)}  $ predischarge

* Lower result, set by lo_out_hold high
* The latch outputs drive the PMOS next to vdd in each NOR, for the same
* reason.
Xlo_set             vdd vss lo_out_hold win_lo win_lo_bar       window_comparator_nor2 mc={mc}
Xlo_reset           vdd vss lo_out_ref win_lo_bar win_lo        window_comparator_nor2 mc={mc}

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

Cw_clock_bar        clock_bar vss                               {wire_cap}
Cw_hi_ref           hi_ref vss                                  {wire_cap}
Cw_lo_ref           lo_ref vss                                  {wire_cap}
Cw_hi_tail          hi_tail vss                                 {wire_cap}
Cw_hi_drain_hold    hi_drain_hold vss                           {wire_cap}
Cw_hi_drain_ref     hi_drain_ref vss                            {wire_cap}
Cw_hi_out_hold      hi_out_hold vss                             {wire_cap}
Cw_hi_out_ref       hi_out_ref vss                              {wire_cap}
Cw_lo_tail          lo_tail vss                                 {wire_cap}
Cw_lo_drain_hold    lo_drain_hold vss                           {wire_cap}
Cw_lo_drain_ref     lo_drain_ref vss                            {wire_cap}
Cw_lo_out_hold      lo_out_hold vss                             {wire_cap}
Cw_lo_out_ref       lo_out_ref vss                              {wire_cap}

.ends window_comparator
