* detector bench: held voltage and loop charge against ring phase, gm codes 0 to 3
* ============================================================================
* detector.sp                       Detector gain and charge per gm code
* ============================================================================

.include ../spice/ref_buffer.sp
.include ../spice/bias_cgm.sp
.include ../spice/ss_sampler.sp
.include ../spice/ss_gm.sp
.include ../spice/window_comparator.sp

.param aj=1.2e-15 pj=88n
.param edge=38p vstart=0.35
.csparam supply={vdd}

* The TSPC flops and the latches hold nodes between two off devices, so
* every node gets 10 GOhm to ground, as in the loop runs.
.option method=trap rshunt=1e10

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------
* ss_gm and bias_cgm have their own supplies so that their currents are read
* alone. The window code is 2. en_ring is high except in the last run.

Vdd         vdd 0           {vdd}
Vdd_gm      vdd_gm 0        {vdd}
Vdd_bias    vdd_bias 0      {vdd}
Ven         en en_step      {vdd}
Ven_step    en_step 0       PULSE(0 0 1 30p 30p 100n 200n)
Ven_ring    en_ring 0       {vdd}
Vgm1        gm1 0           {vdd}
Vgm0        gm0 0           {vdd}
Vwin1       win1 0          {vdd}
Vwin0       win0 0          0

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
Xref        vdd 0 ref_in clk_ref samp ref_buffer

Vring       ring0 0         PULSE(0.1 {vdd} 0 {edge} {edge} {62.5p-edge} 125p)
Nbuf_p      ph0 ring0 vdd vdd pmos_lvt l=20n nfin=20 asej={20*aj} adej={20*aj} psej={20*pj} pdej={20*pj}
Nbuf_n      ph0 ring0 0 0     nmos_lvt l=20n nfin=20 asej={20*aj} adej={20*aj} psej={20*pj} pdej={20*pj}
Cw_ph0      ph0 0           {wire_cap}

* ----------------------------------------------------------------------------
* Detector
* ----------------------------------------------------------------------------
* Vread_gm reads ibias_gm. The helper pump's input diode stands on ibias_cp.
* Vread_out reads the charge into vctrl, which is held by a source at either
* end of the tuning monitor's range (the filter's 32 pF would move by less
* than 0.1 mV a pulse).

Xbias       vdd_bias 0 en win1 win0 ibias_gm ibias_cp vref vhi vlo vpreset vtune_hi vtune_lo bias_cgm
Vread_gm    ibias_gm ibias_in 0
Ndiode_cp   ibias_cp ibias_cp 0 0 nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}

Xsamp       vdd 0 ph0 samp vhold ss_sampler
Xgm         vdd_gm 0 vhold vref samp ph0 en gm1 gm0 ibias_in iout cmp_clk en_ring ss_gm
Xcmp        vdd 0 vhold vhi vlo cmp_clk win_hi win_lo window_comparator

Vread_out   iout vctrl      0
Vctrl       vctrl 0         {vstart}

.control
set num_threads=1
let half = supply/2

* ----------------------------------------------------------------------------
* Run settings and results
* ----------------------------------------------------------------------------
* lag is the time by which the isolation inverter's output crosses vref
* ahead of the sampling instant at lock, at typical. The short runs end
* 2.2 ns after the reference edge, past the comparator clock. The run at
* the middle delay covers a whole reference period, for the charge after
* the pulse and the supply currents.
*
* Every run judges its first reference period, about eight ring periods
* after the operating point, by which time the flop chain that times the
* pulse and the comparators' clock has settled into its tracking state.
* The comparators' clock comes from ss_gm's flop chain, so no node of it
* keeps a history from one period to the next.

let lag = 9e-12
let step = 1.5e-12
let short_run = 2.2e-9
let long_run = 4.4e-9
let tref = 0.985e-9
let tstop = tref + short_run
let tzero = 0
let slope = 0
let first_held = 0
let found_held = 0
let thermal = 0
let units = vector(4)
let units[0] = 3
let units[1] = 5
let units[2] = 7
let units[3] = 10

let held = vector(3)*0
let charge = vector(3)*0
let q_per_v_e0 = vector(4)*0
let q_per_v_e1 = vector(4)*0
let q_per_ps_e0 = vector(4)*0
let q_per_ps_e1 = vector(4)*0
let kpd_e0 = vector(4)*0
let kpd_e1 = vector(4)*0
let offset_mv_e0 = vector(4)*0
let offset_mv_e1 = vector(4)*0
let offset_ps_e0 = vector(4)*0
let offset_ps_e1 = vector(4)*0
let pulse_ps = vector(4)*0
let delay_ps = vector(4)*0
let clock_margin_ps = vector(4)*0
let clock_left_ps = vector(4)*0
let qv_bias = vector(4)*0
let pair_vsd = vector(4)*0
let load_v = vector(4)*0
let tail_vsd = vector(4)*0
let gm_supply = vector(4)*0
let after_pulse_e0 = vector(4)*0
let after_pulse_e1 = vector(4)*0
let dump_error_e0 = vector(4)*0
let dump_error_e1 = vector(4)*0
let vend = 0
let ends = vector(2)
let bias_supply_ua = 0
let ibias_gm_ua = 0
let lock_search_mv = 0

* ----------------------------------------------------------------------------
* Lock point at code 3
* ----------------------------------------------------------------------------
* The loop locks where the isolation inverter's output falls through vref.
* Pass 1 places the sampling instant lag after that crossing. Passes 2 and
* 3 give the slope, pass 4 checks the delay where the held voltage equals
* vref, and the slope corrects it once. The tuning monitor's ends are read
* in pass 1.

foreach pass 1 2 3 4
  alter @vsrc[pulse] = [ 0 $&supply $&tref 50p 50p 1.95n 4n ]
  tran 1p $&tstop 0 1p
  meas tran sampled when v(samp)=half fall=1
  meas tran judged when v(cmp_clk)=half rise=1 from=$&sampled
  meas tran held_v find v(vhold) at=$&judged
  meas tran ref_v find v(vref) at=$&judged
  let dv = held_v - ref_v
  if $pass = 1
    let before = sampled - 125e-12
    meas tran level find v(vref) at=$&sampled
    meas tran crossed when v(xsamp.iso)=$&level fall=last from=$&before to=$&sampled
    meas tran tune_lo find v(vtune_lo) at=$&judged
    meas tran tune_hi find v(vtune_hi) at=$&judged
    let ends[0] = tune_lo
    let ends[1] = tune_hi
    let thermal = 8.617e-5*(273.15 + @rsrc[temp])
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
* Three delays around the lock point, each code, both ends
* ----------------------------------------------------------------------------
* Each run reads the held voltage where cmp_clk rises and the charge into
* vctrl from 50 ps before the sampling instant to that edge. The run at
* the middle delay adds the charge from that edge to the end of the period
* to the offset, and reads the pulse from the sampling instant on. Vectors
* ending _e0 and _e1 hold the figures of the low and high end.

foreach end 0 1
  let vend = ends[$end]
  alter @vctrl[dc] = $&vend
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
      meas tran judged when v(cmp_clk)=half rise=1 from=$&sampled
      meas tran held_v find v(vhold) at=$&judged
      meas tran ref_v find v(vref) at=$&judged
      let before = sampled - 50e-12
      meas tran delivered integ i(vread_out) from=$&before to=$&judged
      let held[$index] = held_v - ref_v
      let charge[$index] = delivered
      if $index = 1
        let period_end = sampled + 4e-9
        let period_last = period_end - 50e-12
        meas tran later integ i(vread_out) from=$&judged to=$&period_last
        meas tran dump_avg avg v(xgm.dump) from=$&sampled to=$&period_end
        let after_pulse_e{$end}[$code] = later
        let dump_error_e{$end}[$code] = 1000*(dump_avg - vend)
        if $end = 0
          meas tran opened when v(xgm.pulse)=half rise=1 from=$&sampled
          meas tran closed when v(xgm.pulse)=half fall=1 from=$&opened
          meas tran hold_end when v(samp)=half rise=1 from=$&sampled
          let width = closed - opened
          let early = opened + 0.25*width
          let late = opened + 0.75*width
          meas tran tail_avg avg v(xgm.tail_a) from=$&early to=$&late
          meas tran d1_avg avg v(xgm.d1_a) from=$&early to=$&late
          meas tran d2_avg avg v(xgm.d2_a) from=$&early to=$&late
          meas tran gm_current avg i(vdd_gm) from=$&sampled to=$&period_end
          meas tran bias_current avg i(vdd_bias) from=$&sampled to=$&period_end
          meas tran ibias_read avg i(vread_gm) from=$&sampled to=$&period_end
          let drain = d1_avg
          if d2_avg > d1_avg
            let drain = d2_avg
          end
          let pulse_ps[$code] = 1e12*width
          let delay_ps[$code] = 1e12*(opened - sampled)
          let clock_margin_ps[$code] = 1e12*(judged - closed)
          let clock_left_ps[$code] = 1e12*(hold_end - judged)
          let pair_vsd[$code] = 1000*(tail_avg - drain)
          let load_v[$code] = 1000*drain
          let tail_vsd[$code] = 1000*(supply - tail_avg)
          let gm_supply[$code] = -1e6*gm_current
          let bias_supply_ua = -1e6*bias_current
          let ibias_gm_ua = 1e6*ibias_read
          let qv_bias[$code] = 1e15*(abs(ibias_read)*8/21)*units[$code]/(8*1.04*thermal)*width
        end
      end
    end
    let slope_q = (charge[2] - charge[0])/(held[2] - held[0])
    let q_per_v_e{$end}[$code] = 1e15*slope_q
    let q_per_ps_e{$end}[$code] = 1e15*(charge[2] - charge[0])/(2e12*step)
    let kpd_e{$end}[$code] = 1e3*(held[2] - held[0])/(2e12*step)
    let offset_mv_e{$end}[$code] = 1000*(held[1] - (charge[1] + after_pulse_e{$end}[$code])/slope_q)
    let offset_ps_e{$end}[$code] = offset_mv_e{$end}[$code]/kpd_e{$end}[$code]
  end
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* Charges are positive into vctrl. qv_bias is the charge per volt that the
* bias sets, I_T/(8 n V_T) times the pulse with n = 1.04, from the bias
* current read on ibias_gm. The worse offset of the two ends is printed
* for each code.

setplot const
let tune_lo_v = ends[0]
let tune_hi_v = ends[1]
print tune_lo_v tune_hi_v
foreach code 0 1 2 3
  let q_per_v_code{$code}_fc = q_per_v_e0[$code]
  let q_per_ps_code{$code}_fc = q_per_ps_e0[$code]
  let gm_ratio_code{$code} = q_per_v_e0[$code]/q_per_v_e0[3]
  let qv_bias_code{$code}_fc = qv_bias[$code]
  let qv_share_code{$code} = q_per_v_e0[$code]/qv_bias[$code]
  let kpd_code{$code}_mv_ps = kpd_e0[$code]
  let offset_lo_code{$code}_mv = offset_mv_e0[$code]
  let offset_hi_code{$code}_mv = offset_mv_e1[$code]
  let offset_code{$code}_mv = offset_mv_e0[$code]
  if abs(offset_mv_e1[$code]) > abs(offset_mv_e0[$code])
    let offset_code{$code}_mv = offset_mv_e1[$code]
  end
  let offset_code{$code}_ps = offset_code{$code}_mv/kpd_e0[$code]
  let pulse_code{$code}_ps = pulse_ps[$code]
  let delay_code{$code}_ps = delay_ps[$code]
  let clock_margin_code{$code}_ps = clock_margin_ps[$code]
  let clock_left_code{$code}_ps = clock_left_ps[$code]
  let pair_vsd_code{$code}_mv = pair_vsd[$code]
  let load_code{$code}_mv = load_v[$code]
  let tail_vsd_code{$code}_mv = tail_vsd[$code]
  let gm_supply_code{$code}_ua = gm_supply[$code]
  let after_pulse_lo_code{$code}_fc = 1e15*after_pulse_e0[$code]
  let after_pulse_hi_code{$code}_fc = 1e15*after_pulse_e1[$code]
  let dump_lo_code{$code}_mv = dump_error_e0[$code]
  let dump_hi_code{$code}_mv = dump_error_e1[$code]
  print q_per_v_code{$code}_fc q_per_ps_code{$code}_fc gm_ratio_code{$code}
  print qv_bias_code{$code}_fc qv_share_code{$code}
  print kpd_code{$code}_mv_ps offset_lo_code{$code}_mv offset_hi_code{$code}_mv offset_code{$code}_mv offset_code{$code}_ps
  print pulse_code{$code}_ps delay_code{$code}_ps clock_margin_code{$code}_ps clock_left_code{$code}_ps
  print pair_vsd_code{$code}_mv load_code{$code}_mv tail_vsd_code{$code}_mv gm_supply_code{$code}_ua
  print after_pulse_lo_code{$code}_fc after_pulse_hi_code{$code}_fc dump_lo_code{$code}_mv dump_hi_code{$code}_mv
end
let kpd_mv_ps = kpd_e0[3]
let pulse_ps = pulse_ps[3]
let pair_vsd_mv = pair_vsd[3]
print kpd_mv_ps pulse_ps pair_vsd_mv
print ibias_gm_ua bias_supply_ua lock_search_mv

* ----------------------------------------------------------------------------
* Comparator clock at 6 GHz, and with en low
* ----------------------------------------------------------------------------
* At 6 GHz (N = 24) the pulse closes latest after the sample, and latest of
* all where a ring edge just misses the hold. The reference period is longer
* by an eighth of a ring period here, so that samples 1 to 8 walk once
* through the ring's cycle, code 3 at the low end; the figures are those of
* the sample with the least margin each way, after the pulse's close and
* before the hold's end. en falls after sample 8, and samples 9 and 10 must
* still give the tuning monitor its clock, with no pulse.

alter @vgm1[dc] = $&supply
alter @vgm0[dc] = $&supply
let vend = ends[0]
alter @vctrl[dc] = $&vend
alter @vring[pulse] = [ 0.1 $&supply 0 38p 38p 45.33p 166.67p ]
let period_6g = 4.02083e-9
alter @vsrc[pulse] = [ 0 $&supply $&tref 50p 50p 1.95n $&period_6g ]
let en_fall = tref + 7*period_6g + 3e-9
let en_drop = -supply
alter @ven_step[pulse] = [ 0 $&en_drop $&en_fall 30p 30p 100n 200n ]
let tstop = tref + 9*period_6g + 2.2e-9
tran 1p $&tstop 0 1.5p
let after_close_6ghz = 1
let before_end_6ghz = 1
let close_at_6ghz = 0
foreach sample 1 2 3 4 5 6 7 8
  meas tran sampled when v(samp)=half fall=$sample
  meas tran judged when v(cmp_clk)=half rise=1 from=$&sampled
  meas tran opened when v(xgm.pulse)=half rise=1 from=$&sampled
  meas tran closed when v(xgm.pulse)=half fall=1 from=$&opened
  meas tran hold_end when v(samp)=half rise=1 from=$&sampled
  if judged - closed < after_close_6ghz
    let after_close_6ghz = judged - closed
    let close_at_6ghz = closed - sampled
  end
  if hold_end - judged < before_end_6ghz
    let before_end_6ghz = hold_end - judged
  end
end
let en_low_clocks = 0
let en_low_pulse_max = 0
foreach sample 9 10
  meas tran sampled when v(samp)=half fall=$sample
  meas tran hold_end when v(samp)=half rise=1 from=$&sampled
  meas tran clock_top max v(cmp_clk) from=$&sampled to=$&hold_end
  meas tran pulse_top max v(xgm.pulse) from=$&sampled to=$&hold_end
  if clock_top > 0.9*supply
    let en_low_clocks = en_low_clocks + 1
  end
  if pulse_top > en_low_pulse_max
    let en_low_pulse_max = pulse_top
  end
end
let clock_after_close_6ghz_ps = 1e12*after_close_6ghz
let clock_before_end_6ghz_ps = 1e12*before_end_6ghz
let pulse_close_6ghz_ps = 1e12*close_at_6ghz
let en_low_pulse_max_mv = 1000*en_low_pulse_max
print clock_after_close_6ghz_ps clock_before_end_6ghz_ps pulse_close_6ghz_ps
print en_low_clocks en_low_pulse_max_mv

* ----------------------------------------------------------------------------
* Ring stopped
* ----------------------------------------------------------------------------
* With en_ring low the ring holds ring0 high and ph0 low, the flops stop and
* q4 is held only by leakage; the clock must rest low through two reference
* periods.

alter @ven_step[pulse] = [ 0 0 1 30p 30p 100n 200n ]
alter @ven_ring[dc] = 0
alter @vring[pulse] = [ $&supply $&supply 0 38p 38p 45.33p 166.67p ]
alter @vsrc[pulse] = [ 0 $&supply $&tref 50p 50p 1.95n 4n ]
let tstop = tref + 8e-9
tran 1p $&tstop 0 4p
meas tran stopped_clock_max max v(cmp_clk) from=$&tref to=$&tstop
let stopped_clock_max_mv = 1000*stopped_clock_max
print stopped_clock_max_mv
.endc

.end
