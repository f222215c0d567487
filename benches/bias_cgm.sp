* bias_cgm bench: start-up, currents, ladder, window codes, gm*R, kickback
* ============================================================================
* bias_cgm.sp                       Start-up, currents, window codes, gm*R
* ============================================================================

.include ../spice/bias_cgm.sp
.include ../spice/window_comparator.sp

.param aj=1.2e-15 pj=88n
.csparam supply={vdd}
.csparam res_scale_c={res_scale}

* Every node carries 10 GOhm to ground, as in the loop runs. Without it the
* operating points with the comparator load failed at slow_cold.
.option method=trap rshunt=1e10

* ----------------------------------------------------------------------------
* Supplies and enable
* ----------------------------------------------------------------------------
* The bias has its own supply so that its power is measured alone. Every
* node starts at 0 V (uic), the supply ramps in 1 ns, and en rises at 2 ns,
* falls at 210 ns and rises again at 260 ns. en comes from an inverter,
* because a resistive source stopped the supply ramp at typical_passive_hi
* with a time step too small on en. Supply currents are averaged over 5 to
* 9 ns, because trapezoidal integration makes the current of a large
* capacitor alternate from step to step.

Vdd_bias    vdd_bias 0      PWL(0 0 1n {vdd})
Vdd         vdd 0           PWL(0 0 1n {vdd})
Ven         en_n 0          PWL(0 {vdd} 2n {vdd} 2.03n 0 210n 0 210.03n {vdd} 260n {vdd} 260.03n 0)
Nen_p       en en_n vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nen_n       en en_n 0 0     nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Cw_en       en 0            {wire_cap}

* Window code, 2 until the code run. Inverted like en.
Vwin1       win1_n 0        PWL(0 0 1n 0)
Vwin0       win0_n 0        PWL(0 {vdd} 1n {vdd})
Nwin1_p     win1 win1_n vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nwin1_n     win1 win1_n 0 0     nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nwin0_p     win0 win0_n vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nwin0_n     win0 win0_n 0 0     nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Cw_win1     win1 0          {wire_cap}
Cw_win0     win0 0          {wire_cap}

Xbias       vdd_bias 0 en win1 win0 ibias_gm ibias_cp vref vhi vlo vpreset vtune_hi vtune_lo bias_cgm

* ----------------------------------------------------------------------------
* Consumer diodes
* ----------------------------------------------------------------------------
* The series sources read each current and shift the diode voltage for the
* output conductance.

Vread_gm    ibias_gm diode_gm 0
Vread_cp    ibias_cp diode_cp 0
Ndiode_gm1  diode_gm diode_gm gm_m 0 nmos_rvt l=40n nfin=12 asej={12*aj} adej={12*aj} psej={12*pj} pdej={12*pj}
Ndiode_gm2  gm_m diode_gm gm_s 0     nmos_rvt l=40n nfin=12 asej={12*aj} adej={12*aj} psej={12*pj} pdej={12*pj}
Rdiode_gm   gm_s 0                   {34e3*6/17*res_scale}
Ndiode_cp   diode_cp diode_cp 0 0 nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}

* ----------------------------------------------------------------------------
* Replica transconductor
* ----------------------------------------------------------------------------
* Copy of ss_gm's bias and tail path at gm code 3 on the gm diode, which
* stands for Nbias: the 1:1 turn to the stacked 21-fin PMOS diode over
* Rpbd, and the four slices' stacked tails over their resistors (3, 2, 2
* and 3 units) with the pmos_rvt pair on vref and the stacked nmos_slvt
* diode loads (l=40n, as the tails), merged into one slice of 10 units. The output mirrors, the
* steering and the dump follower draw nothing from the bias and are left
* out. rt_unit and rd_unit are ss_gm's.

.param rt_unit=34e3 rd_unit=68e3

Vcommon     common vref     0
Vdiff       gate_pos common 0
Nturn1      pbias diode_gm tm_t 0   nmos_rvt l=40n nfin=12 asej={12*aj} adej={12*aj} psej={12*pj} pdej={12*pj}
Nturn2      tm_t diode_gm ts_t 0    nmos_rvt l=40n nfin=12 asej={12*aj} adej={12*aj} psej={12*pj} pdej={12*pj}
Rturn       ts_t 0                  {rt_unit*6/17*res_scale}
Npbd1       pbm pbias pbs vdd       pmos_rvt l=40n nfin=21 asej={21*aj} adej={21*aj} psej={21*pj} pdej={21*pj}
Npbd2       pbias pbias pbm vdd     pmos_rvt l=40n nfin=21 asej={21*aj} adej={21*aj} psej={21*pj} pdej={21*pj}
Rpbd        vdd pbs                 {rt_unit*8/21*res_scale}
Rtail       vdd ts                  {rt_unit/10*res_scale}
Ntl1        tm pbias ts vdd         pmos_rvt l=40n nfin=80 asej={80*aj} adej={80*aj} psej={80*pj} pdej={80*pj} $ 8 fins a unit
Ntl2        tail pbias tm vdd       pmos_rvt l=40n nfin=80 asej={80*aj} adej={80*aj} psej={80*pj} pdej={80*pj}
Npair_pos   drain_pos gate_pos tail vdd pmos_rvt l=20n nfin=40 asej={40*aj} adej={40*aj} psej={40*pj} pdej={40*pj} $ 4 fins a unit a side
Npair_neg   drain_neg common tail vdd   pmos_rvt l=20n nfin=40 asej={40*aj} adej={40*aj} psej={40*pj} pdej={40*pj}
Vdrain_pos  drain_pos load_pos 0
Vdrain_neg  drain_neg load_neg 0
Nld1a       load_pos load_pos l1m 0 nmos_slvt l=40n nfin=40 asej={40*aj} adej={40*aj} psej={40*pj} pdej={40*pj}
Nld1b       l1m load_pos l1s 0      nmos_slvt l=40n nfin=40 asej={40*aj} adej={40*aj} psej={40*pj} pdej={40*pj}
Rld1        l1s 0                   {rd_unit/10*res_scale}
Nld2a       load_neg load_neg l2m 0 nmos_slvt l=40n nfin=40 asej={40*aj} adej={40*aj} psej={40*pj} pdej={40*pj}
Nld2b       l2m load_neg l2s 0      nmos_slvt l=40n nfin=40 asej={40*aj} adej={40*aj} psej={40*pj} pdej={40*pj}
Rld2        l2s 0                   {rd_unit/10*res_scale}

* Second copy with its drains at 0 V, which keeps the pair in saturation
Rtail_sat   vdd ts_sat              {rt_unit/10*res_scale}
Ntl1_sat    tm_sat pbias ts_sat vdd pmos_rvt l=40n nfin=80 asej={80*aj} adej={80*aj} psej={80*pj} pdej={80*pj}
Ntl2_sat    tail_sat pbias tm_sat vdd pmos_rvt l=40n nfin=80 asej={80*aj} adej={80*aj} psej={80*pj} pdej={80*pj}
Nsat_pos    sat_pos gate_pos tail_sat vdd pmos_rvt l=20n nfin=40 asej={40*aj} adej={40*aj} psej={40*pj} pdej={40*pj}
Nsat_neg    sat_neg common tail_sat vdd   pmos_rvt l=20n nfin=40 asej={40*aj} adej={40*aj} psej={40*pj} pdej={40*pj}
Vsat_pos    sat_pos 0       0
Vsat_neg    sat_neg 0       0

* ----------------------------------------------------------------------------
* Loop filter preset
* ----------------------------------------------------------------------------
* The loop filter's R, C1 and C2 from 0 V, connected to vpreset from 50 ns
* to 200 ns by an ideal switch in place of the preset gate. The current
* source measures the Thevenin resistance of vpreset.

.model      preset_switch sw vt=0.5 vh=0 ron=1 roff=1e9
Vpreset_on  preset_on 0     PWL(0 0 50n 0 50.01n 1 200n 1 200.01n 0)
Spreset     vpreset vctrl preset_on 0 preset_switch
Rfilter     vctrl filter    {2e3*res_scale}
Cfilter_1   filter 0        {32e-12*cap_scale}
Cfilter_2   vctrl 0         {1.5e-12*cap_scale}
Rfilter_dc  vctrl 0         1e9
Itest       vpreset 0       0

* ----------------------------------------------------------------------------
* Kickback loads
* ----------------------------------------------------------------------------
* vhi and vlo drive the window comparator, vtune_hi and vtune_lo the tuning
* monitor, a second window comparator here held on a stiff source. vref
* drives an 8-fin gate whose drain swings rail to rail with the comparator
* clock, a harsher kick than the pair of ss_gm. The clock stays idle until
* the kick run.

Vclock      clock_n 0       PULSE({vdd} 0 10u 30p 30p 1.27n 4n)
Nclk_p      cmp_clk clock_n vdd vdd pmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Nclk_n      cmp_clk clock_n 0 0     nmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Vhold       vhold 0         {0.33*vdd}
Xwindow     vdd 0 vhold vhi vlo cmp_clk win_hi win_lo window_comparator
Vmonitor    monitor 0       {0.5*vdd}
Xtune       vdd 0 monitor vtune_hi vtune_lo cmp_clk tune_hi tune_lo window_comparator replica_cap=1e-12 replica_fixed=0 kick=0
Nkick       cmp_clk vref kick_source 0 nmos_rvt l=20n nfin=8 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj}
Rkick       kick_source 0   100k
Cw_cmp_clk  cmp_clk 0       {wire_cap}

.control
set num_threads=1
let half = supply/2

* Figures live in the const plot, so that each analysis can fill them
let ibias_gm_ua = 0
let ibias_cp_ua = 0
let power_uw = 0
let vref_fig = 0
let vhi_fig = 0
let vlo_fig = 0
let vpreset_fig = 0
let startup_ns = 0
let restart_ns = 0
let overshoot_gm_pct = 0
let off_gm_na = 0
let off_cp_na = 0
let off_vref_mv = 0
let off_power_nw = 0
let preset_error_mv = 0
let vpreset_rth_kohm = 0
let ibias_gm_dv_pct = 0
let ibias_cp_dv_pct = 0
let gm_us = 0
let gm_r = 0
let gm_r_filter = 0
let r_bias = 0
let tail_headroom_mv = 0
let gm_sat_us = 0
let gm_r_sat = 0
let pair_drop_mv = 0
let diode_gm_v = 0
let diode_cp_v = 0
let kick_vhi_mv = 0
let kick_vlo_mv = 0
let kick_vref_mv = 0
let left_vhi_uv = 0
let left_vlo_uv = 0
let left_vref_uv = 0
let kick_vtune_hi_mv = 0
let kick_vtune_lo_mv = 0
let half_window_code0_mv = 0
let half_window_code1_mv = 0
let half_window_code2_mv = 0
let half_window_code3_mv = 0
let half_below_code0_mv = 0
let half_below_code1_mv = 0
let half_below_code2_mv = 0
let half_below_code3_mv = 0
let vtune_hi_code0_mv = 0
let vtune_hi_code1_mv = 0
let vtune_hi_code2_mv = 0
let vtune_hi_code3_mv = 0
let vtune_lo_code0_mv = 0
let vtune_lo_code1_mv = 0
let vtune_lo_code2_mv = 0
let vtune_lo_code3_mv = 0
let vtune_hi_ratio = 0
let vtune_lo_ratio = 0
let window_settle_up_ns = 0
let window_settle_down_ns = 0

* ----------------------------------------------------------------------------
* Start-up from 0 V, off state and restart
* ----------------------------------------------------------------------------
* The largest step is 5 ps: with 20 ps the supply ramp stopped on a time
* step too small on en at slow_cold and typical_passive_hi, and with 5 ps
* the same 1 ns ramp starts at every crossing.

tran 10p 360n 0 5p uic
let i_gm = i(vread_gm)
let i_cp = i(vread_cp)
let i_bias = -i(vdd_bias)

meas tran ibias_gm find i_gm at=48n
meas tran ibias_cp find i_cp at=48n
meas tran vref_v find v(vref) at=48n
meas tran vhi_v find v(vhi) at=48n
meas tran vlo_v find v(vlo) at=48n
meas tran vpreset_v find v(vpreset) at=48n
meas tran supply_current avg i_bias from=43n to=48n
meas tran filter_end find v(filter) at=200n
meas tran off_gm find i_gm at=259n
meas tran off_cp find i_cp at=259n
meas tran off_vref find v(vref) at=259n
meas tran off_current avg i_bias from=250n to=259n
meas tran peak_gm max i_gm from=2n to=48n

let level_gm = 0.98*ibias_gm
let level_cp = 0.98*ibias_cp
let level_ref = 0.98*vref_v
meas tran en_first when v(en)=half rise=1
meas tran settle_gm when i_gm=level_gm rise=last from=0 to=48n
meas tran settle_cp when i_cp=level_cp rise=last from=0 to=48n
meas tran settle_ref when v(vref)=level_ref rise=last from=0 to=48n
meas tran en_second when v(en)=half rise=2
meas tran resettle_gm when i_gm=level_gm rise=last from=260n to=360n
meas tran resettle_cp when i_cp=level_cp rise=last from=260n to=360n
meas tran resettle_ref when v(vref)=level_ref rise=last from=260n to=360n

let startup = settle_gm
if settle_cp > startup
  let startup = settle_cp
end
if settle_ref > startup
  let startup = settle_ref
end
let restart = resettle_gm
if resettle_cp > restart
  let restart = resettle_cp
end
if resettle_ref > restart
  let restart = resettle_ref
end

let ibias_gm_ua = 1e6*ibias_gm
let ibias_cp_ua = 1e6*ibias_cp
let power_uw = 1e6*supply*supply_current
let vref_fig = vref_v
let vhi_fig = vhi_v
let vlo_fig = vlo_v
let vpreset_fig = vpreset_v
let startup_ns = 1e9*(startup - en_first)
let restart_ns = 1e9*(restart - en_second)
let overshoot_gm_pct = 100*(peak_gm/ibias_gm - 1)
let off_gm_na = 1e9*off_gm
let off_cp_na = 1e9*off_cp
let off_vref_mv = 1000*off_vref
let off_power_nw = 1e9*supply*off_current
let preset_error_mv = 1000*(vpreset_v - filter_end)

* ----------------------------------------------------------------------------
* Output conductance and gm*R
* ----------------------------------------------------------------------------
* The supplies and en are held high from here on. Each read source is
* swept by +-50 mV, which moves the output node by the same amount. gm of
* the pair is the slope of its differential current at balance, R_bias is
* the core resistor and R_filter the 2 kOhm of the loop filter, each with
* its corner scale.

alter @vdd_bias[pwl] = [ 0 $&supply 1n $&supply ]
alter @vdd[pwl] = [ 0 $&supply 1n $&supply ]
alter @ven[pwl] = [ 0 0 1n 0 ]
dc vread_gm -0.05 0.05 0.05
let change_gm = i(vread_gm)
let ibias_gm_dv_pct = 100*(change_gm[0] - change_gm[2])/change_gm[1]
dc vread_cp -0.05 0.05 0.05
let change_cp = i(vread_cp)
let ibias_cp_dv_pct = 100*(change_cp[0] - change_cp[2])/change_cp[1]

dc vdiff -0.001 0.001 0.001
let differential = i(vdrain_neg) - i(vdrain_pos)
let gm_us = 1e6*(differential[2] - differential[0])/0.002
let r_bias = @r.xbias.rcore[resistance]
let gm_r = 1e-6*gm_us*r_bias
let gm_r_filter = 1e-6*gm_us*2e3*res_scale_c
let saturated = i(vsat_neg) - i(vsat_pos)
let gm_sat_us = 1e6*(saturated[2] - saturated[0])/0.002
let gm_r_sat = 1e-6*gm_sat_us*r_bias
dc itest 0 10u 10u
let loaded = v(vpreset)
let vpreset_rth_kohm = 1e-3*(loaded[0] - loaded[1])/10u

op
let tail_headroom_mv = 1000*(supply - v(tail))
let pair_drop_mv = 1000*(v(tail) - v(load_pos))
let diode_gm_v = v(diode_gm)
let diode_cp_v = v(diode_cp)

* ----------------------------------------------------------------------------
* Window codes
* ----------------------------------------------------------------------------
* From the operating point at code 0 the code steps to 3 at 20 ns, 1 at
* 60 ns, 2 at 100 ns and back to 0 at 140 ns. Each tap is read at the end of
* its 40 ns, with the filter preset left off. The settling times are those of the larger of vhi and vlo to
* stay within 1 mV of the new value, for the widest step (0 to 3) and for
* 2 to 0.

alter @vpreset_on[pwl] = [ 0 0 1n 0 ]
alter @vwin1[pwl] = [ 0 $&supply 20n $&supply 20.03n 0 60n 0 60.03n $&supply 100n $&supply 100.03n 0 140n 0 140.03n $&supply ]
alter @vwin0[pwl] = [ 0 $&supply 20n $&supply 20.03n 0 100n 0 100.03n $&supply ]
tran 5p 180n 0 5p
let upper = v(vhi) - v(vref)
let lower = v(vref) - v(vlo)
foreach code 0 1 2 3
  if $code = 0
    let at = 179e-9
  end
  if $code = 1
    let at = 99e-9
  end
  if $code = 2
    let at = 139e-9
  end
  if $code = 3
    let at = 59e-9
  end
  meas tran upper_$code find upper at=$&at
  meas tran lower_$code find lower at=$&at
  meas tran tune_hi_$code find v(vtune_hi) at=$&at
  meas tran tune_lo_$code find v(vtune_lo) at=$&at
end
meas tran start_hi find v(vhi) at=19n
meas tran start_lo find v(vlo) at=19n
meas tran wide_hi find v(vhi) at=59n
meas tran wide_lo find v(vlo) at=59n
meas tran mid_hi find v(vhi) at=139n
meas tran mid_lo find v(vlo) at=139n
meas tran end_hi find v(vhi) at=179n
meas tran end_lo find v(vlo) at=179n
let band_hi = wide_hi - 1e-3
let band_lo = wide_lo + 1e-3
meas tran up_hi when v(vhi)=band_hi cross=last from=20n to=59n
meas tran up_lo when v(vlo)=band_lo cross=last from=20n to=59n
let band_hi = end_hi + 1e-3
let band_lo = end_lo - 1e-3
meas tran down_hi when v(vhi)=band_hi cross=last from=140n to=179n
meas tran down_lo when v(vlo)=band_lo cross=last from=140n to=179n

let half_window_code0_mv = 1000*upper_0
let half_window_code1_mv = 1000*upper_1
let half_window_code2_mv = 1000*upper_2
let half_window_code3_mv = 1000*upper_3
let half_below_code0_mv = 1000*lower_0
let half_below_code1_mv = 1000*lower_1
let half_below_code2_mv = 1000*lower_2
let half_below_code3_mv = 1000*lower_3
let vtune_hi_code0_mv = 1000*tune_hi_0
let vtune_hi_code1_mv = 1000*tune_hi_1
let vtune_hi_code2_mv = 1000*tune_hi_2
let vtune_hi_code3_mv = 1000*tune_hi_3
let vtune_lo_code0_mv = 1000*tune_lo_0
let vtune_lo_code1_mv = 1000*tune_lo_1
let vtune_lo_code2_mv = 1000*tune_lo_2
let vtune_lo_code3_mv = 1000*tune_lo_3
let vtune_hi_ratio = tune_hi_0/supply
let vtune_lo_ratio = tune_lo_0/supply
let window_settle_up_ns = 1e9*(up_hi - 20e-9)
if up_lo > up_hi
  let window_settle_up_ns = 1e9*(up_lo - 20e-9)
end
let window_settle_down_ns = 1e9*(down_hi - 140e-9)
if down_lo > down_hi
  let window_settle_down_ns = 1e9*(down_lo - 140e-9)
end

* ----------------------------------------------------------------------------
* Kickback on the references
* ----------------------------------------------------------------------------
* Four comparator periods from the operating point at code 2. Each figure
* is the peak-to-peak step after the clock starts, and what is left at the
* last rising edge.

alter @vwin1[pwl] = [ 0 0 1n 0 ]
alter @vwin0[pwl] = [ 0 $&supply 1n $&supply ]
alter @vclock[pulse] = [ $&supply 0 2.7n 30p 30p 1.27n 4n ]
tran 1p 16n 0 1p
meas tran base_hi find v(vhi) at=2.6n
meas tran base_lo find v(vlo) at=2.6n
meas tran base_ref find v(vref) at=2.6n
meas tran max_hi max v(vhi) from=2.6n to=16n
meas tran min_hi min v(vhi) from=2.6n to=16n
meas tran max_lo max v(vlo) from=2.6n to=16n
meas tran min_lo min v(vlo) from=2.6n to=16n
meas tran max_ref max v(vref) from=2.6n to=16n
meas tran max_tune_hi max v(vtune_hi) from=2.6n to=16n
meas tran min_tune_hi min v(vtune_hi) from=2.6n to=16n
meas tran max_tune_lo max v(vtune_lo) from=2.6n to=16n
meas tran min_tune_lo min v(vtune_lo) from=2.6n to=16n
meas tran min_ref min v(vref) from=2.6n to=16n
meas tran left_hi find v(vhi) at=14.6n
meas tran left_lo find v(vlo) at=14.6n
meas tran left_ref find v(vref) at=14.6n
let kick_vhi_mv = 1000*(max_hi - min_hi)
let kick_vlo_mv = 1000*(max_lo - min_lo)
let kick_vref_mv = 1000*(max_ref - min_ref)
let kick_vtune_hi_mv = 1000*(max_tune_hi - min_tune_hi)
let kick_vtune_lo_mv = 1000*(max_tune_lo - min_tune_lo)
let left_vhi_uv = 1e6*(left_hi - base_hi)
let left_vlo_uv = 1e6*(left_lo - base_lo)
let left_vref_uv = 1e6*(left_ref - base_ref)

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

setplot const
let vref = vref_fig
let vhi = vhi_fig
let vlo = vlo_fig
let vpreset = vpreset_fig
let vref_ratio = vref/supply
let vhi_ratio = vhi/supply
let vlo_ratio = vlo/supply
let vpreset_ratio = vpreset/supply
print ibias_gm_ua ibias_cp_ua power_uw
print vref vhi vlo vpreset
print vref_ratio vhi_ratio vlo_ratio vpreset_ratio
print startup_ns restart_ns overshoot_gm_pct
print off_gm_na off_cp_na off_vref_mv off_power_nw
print vpreset_rth_kohm preset_error_mv
print ibias_gm_dv_pct ibias_cp_dv_pct
print gm_us gm_r gm_r_filter tail_headroom_mv pair_drop_mv
print gm_sat_us gm_r_sat
print diode_gm_v diode_cp_v
print kick_vhi_mv kick_vlo_mv kick_vref_mv kick_vtune_hi_mv kick_vtune_lo_mv
print left_vhi_uv left_vlo_uv left_vref_uv
print half_window_code0_mv half_window_code1_mv half_window_code2_mv half_window_code3_mv
print half_below_code0_mv half_below_code1_mv half_below_code2_mv half_below_code3_mv
print vtune_hi_code0_mv vtune_hi_code1_mv vtune_hi_code2_mv vtune_hi_code3_mv
print vtune_lo_code0_mv vtune_lo_code1_mv vtune_lo_code2_mv vtune_lo_code3_mv
print vtune_hi_ratio vtune_lo_ratio
print window_settle_up_ns window_settle_down_ns
.endc

.end
