* detector bench: held voltage and loop charge against ring phase, gm codes 0 to 3
* ============================================================================
* detector.sp                       Detector gain and charge per gm code
* ============================================================================

.include ../spice/ref_buffer.sp
.include ../spice/bias_cgm.sp
.include ../spice/ss_sampler.sp
.include ../spice/ss_gm.sp
.include ../spice/window_comparator.sp
.include ../spice/loop_filter.sp

.param aj=1.2e-15 pj=88n
.param edge=38p vstart=0.35
.csparam supply={vdd}
.csparam c1_value={32e-12*cap_scale}
.csparam c2_value={1.5e-12*cap_scale}

* The TSPC flops and the latches hold nodes between two off devices, so
* every node gets 10 GOhm to ground, as in the loop runs.
.option method=trap rshunt=1e10

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------
* ss_gm and bias_cgm have their own supplies so that their currents are read
* alone. The window code is 2 and the filter preset is off.

Vdd         vdd 0           {vdd}
Vdd_gm      vdd_gm 0        {vdd}
Vdd_bias    vdd_bias 0      {vdd}
Ven         en 0            {vdd}
Vgm1        gm1 0           {vdd}
Vgm0        gm0 0           {vdd}
Vwin1       win1 0          {vdd}
Vwin0       win0 0          0
Vpreset     preset 0        0

* ----------------------------------------------------------------------------
* Reference and ring phase
* ----------------------------------------------------------------------------
* The reference reaches ref_buffer through 50 Ohm with 50 ps edges, as in
* the loop runs, and its delay is moved by the control section. ph0 comes
* from an inverter sized like the ring's phase buffer, driven at 8 GHz with
* the swing of a ring stage (0.1 V to vdd) and 38 ps edges, about 30 ps from
* 10% to 90% as ring0 at typical.

Vsrc        src 0           PULSE(0 {vdd} 2n 50p 50p 1.95n 4n)
Rsrc        src ref_in      50
Xref        vdd 0 ref_in clk_ref samp cmp_clk ref_buffer

Vring       ring0 0         PULSE(0.1 {vdd} 0 {edge} {edge} {62.5p-edge} 125p)
Nbuf_p      ph0 ring0 vdd vdd pmos_lvt l=20n nfin=20 asej={20*aj} adej={20*aj} psej={20*pj} pdej={20*pj}
Nbuf_n      ph0 ring0 0 0     nmos_lvt l=20n nfin=20 asej={20*aj} adej={20*aj} psej={20*pj} pdej={20*pj}
Cw_ph0      ph0 0           {wire_cap}

* ----------------------------------------------------------------------------
* Detector
* ----------------------------------------------------------------------------
* Vread_gm reads ibias_gm. The helper pump's input diode stands on ibias_cp.
* Vread_out reads the charge into the filter, to check the figure taken from
* the filter's node voltages at the latest delay of code 3.

Xbias       vdd_bias 0 en win1 win0 ibias_gm ibias_cp vref vhi vlo vpreset vtune_hi vtune_lo bias_cgm
Vread_gm    ibias_gm ibias_in 0
Ndiode_cp   ibias_cp ibias_cp 0 0 nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}

Xsamp       vdd 0 ph0 samp vhold ss_sampler
Xgm         vdd_gm 0 vhold vref samp ph0 en gm1 gm0 ibias_in iout ss_gm
Xcmp        vdd 0 vhold vhi vlo cmp_clk win_hi win_lo window_comparator

Vread_out   iout vctrl      0
Xfilt       vdd 0 vctrl vpreset preset loop_filter
.ic v(vctrl)={vstart} v(xfilt.nc1)={vstart}

.control
set num_threads=1
let half = supply/2

* ----------------------------------------------------------------------------
* Run settings and results
* ----------------------------------------------------------------------------
* lag is the time by which the isolation inverter's output crosses vref
* ahead of the sampling instant at lock, at typical. The short runs end
* 2.2 ns after the reference edge, past the comparator clock. The run at
* the middle delay covers a whole reference period for the supply currents.

let lag = 9e-12
let step = 1.5e-12
let short_run = 2.2e-9
let long_run = 4.4e-9
let tref = 1.985e-9
let tstop = tref + short_run
let tzero = 0
let slope = 0
let first_held = 0
let found_held = 0

let held = vector(3)*0
let charge = vector(3)*0
let q_per_v = vector(4)*0
let q_per_ps = vector(4)*0
let kpd = vector(4)*0
let offset_mv = vector(4)*0
let offset_ps = vector(4)*0
let pulse_ps = vector(4)*0
let pair_vsd = vector(4)*0
let load_v = vector(4)*0
let tail_vsd = vector(4)*0
let switch_drop = vector(4)*0
let gm_supply = vector(4)*0
let after_pulse = vector(4)*0
let bias_supply_ua = 0
let ibias_gm_ua = 0
let charge_check_pct = 0
let lock_search_mv = 0

* ----------------------------------------------------------------------------
* Lock point at code 3
* ----------------------------------------------------------------------------
* Pass 1 places the sampling instant lag after the rising crossing of the
* isolation inverter. Passes 2 and 3 give the slope, pass 4 checks the
* delay where the held voltage equals vref, and the slope corrects it once.

foreach pass 1 2 3 4
  alter @vsrc[pulse] = [ 0 $&supply $&tref 50p 50p 1.95n 4n ]
  tran 1p $&tstop 0 1p
  meas tran sampled when v(samp)=half fall=1
  meas tran judged when v(cmp_clk)=half rise=1
  meas tran held_v find v(vhold) at=$&judged
  meas tran ref_v find v(vref) at=$&judged
  let dv = held_v - ref_v
  if $pass = 1
    let before = sampled - 125e-12
    meas tran level find v(vref) at=$&sampled
    meas tran crossed when v(xsamp.iso)=$&level rise=last from=$&before to=$&sampled
    let tref = tref + lag - (sampled - crossed)
  end
  if $pass = 2
    let first_held = dv
    let tref = tref + 1e-12
  end
  if $pass = 3
    let slope = (dv - first_held)/1e-12
    let tzero = tref - 1e-12 - first_held/slope
    let tref = tzero
  end
  if $pass = 4
    let found_held = dv
    let tzero = tzero - dv/slope
  end
  let tstop = tref + short_run
end
let lock_search_mv = 1000*found_held

* ----------------------------------------------------------------------------
* Three delays around the lock point for each code
* ----------------------------------------------------------------------------
* Each run reads the held voltage where cmp_clk rises, and the charge as
* C1*dv1 + C2*dv2 of the filter from 50 ps before the sampling instant to
* the same clock edge. The run at the middle delay adds the charge from
* that edge to the end of the period, the leakage of ss_gm, to the offset.
* The pair's headroom is averaged over the middle half of the pulse, on
* slice a, which every code turns on.

foreach code 0 1 2 3
  if $code = 0
    alter @vgm1[dc] = 0
    alter @vgm0[dc] = 0
  end
  if $code = 1
    alter @vgm1[dc] = 0
    alter @vgm0[dc] = $&supply
  end
  if $code = 2
    alter @vgm1[dc] = $&supply
    alter @vgm0[dc] = 0
  end
  if $code = 3
    alter @vgm1[dc] = $&supply
    alter @vgm0[dc] = $&supply
  end
  foreach index 0 1 2
    let tref = tzero + ($index - 1)*step
    let tstop = tref + short_run
    if $index = 1
      let tstop = tref + long_run
    end
    alter @vsrc[pulse] = [ 0 $&supply $&tref 50p 50p 1.95n 4n ]
    tran 1p $&tstop 0 1p
    meas tran sampled when v(samp)=half fall=1
    meas tran judged when v(cmp_clk)=half rise=1
    meas tran held_v find v(vhold) at=$&judged
    meas tran ref_v find v(vref) at=$&judged
    let before = sampled - 50e-12
    meas tran c1_start find v(xfilt.nc1) at=$&before
    meas tran c2_start find v(vctrl) at=$&before
    meas tran c1_end find v(xfilt.nc1) at=$&judged
    meas tran c2_end find v(vctrl) at=$&judged
    meas tran delivered integ i(vread_out) from=$&before to=$&judged
    let held[$index] = held_v - ref_v
    let charge[$index] = c1_value*(c1_end - c1_start) + c2_value*(c2_end - c2_start)
    if $index = 2
      if $code = 3
        let charge_check_pct = 100*(delivered/charge[2] - 1)
      end
    end
    if $index = 1
      meas tran opened when v(xgm.pulse)=half rise=1
      meas tran closed when v(xgm.pulse)=half fall=1
      let width = closed - opened
      let early = opened + 0.25*width
      let late = opened + 0.75*width
      meas tran tail_avg avg v(xgm.tail_a) from=$&early to=$&late
      meas tran tails_avg avg v(xgm.tails_a) from=$&early to=$&late
      meas tran d1_avg avg v(xgm.d1_a) from=$&early to=$&late
      meas tran d2_avg avg v(xgm.d2_a) from=$&early to=$&late
      let period_end = sampled + 4e-9
      let period_last = period_end - 50e-12
      meas tran c1_last find v(xfilt.nc1) at=$&period_last
      meas tran c2_last find v(vctrl) at=$&period_last
      let after_pulse[$code] = c1_value*(c1_last - c1_end) + c2_value*(c2_last - c2_end)
      meas tran gm_current avg i(vdd_gm) from=$&sampled to=$&period_end
      meas tran bias_current avg i(vdd_bias) from=$&sampled to=$&period_end
      meas tran ibias_read avg i(vread_gm) from=$&sampled to=$&period_end
      let drain = d1_avg
      if d2_avg > d1_avg
        let drain = d2_avg
      end
      let pulse_ps[$code] = 1e12*width
      let pair_vsd[$code] = 1000*(tail_avg - drain)
      let load_v[$code] = 1000*drain
      let tail_vsd[$code] = 1000*(supply - tails_avg)
      let switch_drop[$code] = 1000*(tails_avg - tail_avg)
      let gm_supply[$code] = -1e6*gm_current
      let bias_supply_ua = -1e6*bias_current
      let ibias_gm_ua = 1e6*ibias_read
    end
  end
  let slope_q = (charge[2] - charge[0])/(held[2] - held[0])
  let q_per_v[$code] = -1e15*slope_q
  let q_per_ps[$code] = -1e15*(charge[2] - charge[0])/(2e12*step)
  let kpd[$code] = 1e3*(held[2] - held[0])/(2e12*step)
  let offset_mv[$code] = 1000*(held[1] - (charge[1] + after_pulse[$code])/slope_q)
  let offset_ps[$code] = offset_mv[$code]/kpd[$code]
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* Charges are positive in the loop's sense: a held voltage above vref draws
* charge out of the filter.

setplot const
foreach code 0 1 2 3
  let q_per_v_code{$code}_fc = q_per_v[$code]
  let q_per_ps_code{$code}_fc = q_per_ps[$code]
  let gm_ratio_code{$code} = q_per_v[$code]/q_per_v[3]
  let kpd_code{$code}_mv_ps = kpd[$code]
  let offset_code{$code}_mv = offset_mv[$code]
  let offset_code{$code}_ps = offset_ps[$code]
  let pulse_code{$code}_ps = pulse_ps[$code]
  let pair_vsd_code{$code}_mv = pair_vsd[$code]
  let load_code{$code}_mv = load_v[$code]
  let tail_vsd_code{$code}_mv = tail_vsd[$code]
  let switch_drop_code{$code}_mv = switch_drop[$code]
  let gm_supply_code{$code}_ua = gm_supply[$code]
  let after_pulse_code{$code}_fc = 1e15*after_pulse[$code]
  print q_per_v_code{$code}_fc q_per_ps_code{$code}_fc gm_ratio_code{$code}
  print kpd_code{$code}_mv_ps offset_code{$code}_mv offset_code{$code}_ps
  print pulse_code{$code}_ps pair_vsd_code{$code}_mv load_code{$code}_mv
  print tail_vsd_code{$code}_mv switch_drop_code{$code}_mv gm_supply_code{$code}_ua
  print after_pulse_code{$code}_fc
end
let kpd_mv_ps = kpd[3]
let pulse_ps = pulse_ps[3]
let pair_vsd_mv = pair_vsd[3]
print kpd_mv_ps pulse_ps pair_vsd_mv
print ibias_gm_ua bias_supply_ua charge_check_pct lock_search_mv
.endc

.end
