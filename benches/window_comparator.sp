* window_comparator bench: thresholds, decision time, kickback and tuning monitor
* ============================================================================
* window_comparator.sp              Thresholds, decisions, kickback, tuning monitor
* ============================================================================

.include ../spice/window_comparator.sp

.param aj=1.2e-15 pj=88n

* Tap fractions of the bias_cgm ladder
.param frac_hi=0.463 frac_ref=0.330 frac_lo=0.197
.param frac_tune_hi=0.640 frac_tune_lo=0.320
.csparam supply={vdd}
.csparam frac_hi_c={frac_hi}
.csparam frac_ref_c={frac_ref}
.csparam frac_lo_c={frac_lo}
.csparam frac_tune_hi_c={frac_tune_hi}
.csparam frac_tune_lo_c={frac_tune_lo}

* Window taps of win codes 0 and 3, vref plus or minus 0.076 and 0.223 of
* vdd as the bias bench gives them. The upper tap of code 0 is the lowest
* reference of the NMOS latch, 0.270 V at slow.
.param frac_hi0=0.406 frac_hi3=0.553 frac_lo0=0.254 frac_lo3=0.107
.csparam frac_hi0_c={frac_hi0}
.csparam frac_hi3_c={frac_hi3}
.csparam frac_lo0_c={frac_lo0}
.csparam frac_lo3_c={frac_lo3}

* Every node carries 10 GOhm to ground, as in the loop runs.
.option method=trap rshunt=1e10

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------

Vdd         vdd 0           {vdd}
Vhi         vhi 0           {frac_hi*vdd}
Vlo         vlo 0           {frac_lo*vdd}

* ----------------------------------------------------------------------------
* Held sample
* ----------------------------------------------------------------------------
* The hold opens at 0.3 ns and 4.3 ns, and the second period is the one
* measured. The first sample is pushed 50 mV to the far side of the threshold
* under test, so that every decision must flip the result latch. One period
* alone is not enough, because the latch tails remember the previous
* evaluation. Every run starts from 0 V (uic): the operating point of the
* result latches is metastable and failed to converge at slow_cold.

Vtrial      trial 0         {frac_ref*vdd}
Vfirst      src trial       PWL(0 0 2.2n 0 2.3n 0)
Vsamp       samp 0          PWL(0 1 0.3n 1 0.31n 0 2.3n 0 2.31n 1 4.3n 1 4.31n 0)
.model      hold_switch sw vt=0.5 vh=0 ron=200 roff=1e12
Shold       src vhold samp 0 hold_switch
* The hold node of ss_sampler in the loop, as the replicas copy it: the 5 fF
* capacitor, which scales, and about 2 fF of gates and wire, which do not
Chold       vhold 0         {5e-15*cap_scale+2e-15}

* ----------------------------------------------------------------------------
* Comparator clock
* ----------------------------------------------------------------------------
* High from 700 ps after each sampling instant to the end of the hold

Vclock      clock_n 0       PULSE({vdd} 0 1.0n 30p 30p 1.27n 4n)
Nclk_p      cmp_clk clock_n vdd vdd pmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Nclk_n      cmp_clk clock_n 0 0     nmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Cw_cmp_clk  cmp_clk 0       {wire_cap}

* ----------------------------------------------------------------------------
* Comparator and loads
* ----------------------------------------------------------------------------

Xwindow     vdd 0 vhold vhi vlo cmp_clk win_hi win_lo window_comparator
Nload_hi_p  load_hi win_hi vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nload_hi_n  load_hi win_hi 0 0     nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nload_lo_p  load_lo win_lo vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nload_lo_n  load_lo win_lo 0 0     nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Cw_load_hi  load_hi 0       {wire_cap}
Cw_load_lo  load_lo 0       {wire_cap}

.control
set num_threads=1
save vhold cmp_clk win_hi win_lo xwindow.hi_ref xwindow.lo_ref xwindow.hi_drain_hold xwindow.lo_drain_hold
let half = supply/2

* ----------------------------------------------------------------------------
* Threshold search
* ----------------------------------------------------------------------------
* Bisection on the held value over +-10 mV around the reference under test,
* seven steps of two periods each. The first two cases are the nominal taps,
* then each latch at the taps of win codes 0 and 3 with the other latch at
* its nominal tap. A search that never moves one of its bounds ends on it,
* and is counted in searches_out_of_range.
*
* In each run the steps on vhold and on the replica of the latch under test
* are taken from before the clock edge to the instant when that latch's
* hold-side drain crosses half the supply. At the threshold the latch kicks
* both of its inputs alike, so what differs is the other latch's kick on
* vhold against its copy on the replica. The last run of the search, the
* nearest to the threshold, gives the figures.

let cases_side = vector(6)
let cases_ref  = vector(6)
let cases_side[0] = 1
let cases_ref[0]  = frac_hi_c*supply
let cases_side[1] = 0
let cases_ref[1]  = frac_lo_c*supply
let cases_side[2] = 1
let cases_ref[2]  = frac_hi0_c*supply
let cases_side[3] = 1
let cases_ref[3]  = frac_hi3_c*supply
let cases_side[4] = 0
let cases_ref[4]  = frac_lo0_c*supply
let cases_side[5] = 0
let cases_ref[5]  = frac_lo3_c*supply
let thresholds = vector(6)
let kicks      = vector(6)
let steps_hold = vector(6)
let steps_ref  = vector(6)
let shift      = 0
let decision_hi_ps = 0
let decision_lo_ps = 0
let decision_hi_code0_ps = 0
let decision_lo_code0_ps = 0
let kick_mid_mv = 0
let kick_peak_mv = 0
let step_hold = 0
let step_ref = 0
let cm_failures = 0
let searches_out_of_range = 0

let index = 0
while index < 6
  let side = cases_side[index]
  let ref  = cases_ref[index]
  if side > 0.5
    alter @vfirst[pwl] = [ 0 -0.05 2.2n -0.05 2.3n 0 ]
    alter vhi dc = ref
    alter vlo dc = frac_lo_c*supply
  else
    alter @vfirst[pwl] = [ 0 0.05 2.2n 0.05 2.3n 0 ]
    alter vhi dc = frac_hi_c*supply
    alter vlo dc = ref
  end
  let low  = ref - 0.010
  let high = ref + 0.010
  repeat 7
    let middle = (low + high)/2
    alter vtrial dc = middle
    tran 1p 5.7n 0 1p uic
    if side > 0.5
      meas tran result find v(win_hi) at=5.69n
      if result > half
        let high = middle
      else
        let low = middle
      end
      meas tran decided when v(xwindow.hi_drain_hold)=half fall=1 td=4.9n
      meas tran ref_before find v(xwindow.hi_ref) at=4.98n
      meas tran ref_decided find v(xwindow.hi_ref) at=$&decided
    else
      meas tran result find v(win_lo) at=5.69n
      if result > half
        let low = middle
      else
        let high = middle
      end
      meas tran decided when v(xwindow.lo_drain_hold)=half rise=1 td=4.9n
      meas tran ref_before find v(xwindow.lo_ref) at=4.98n
      meas tran ref_decided find v(xwindow.lo_ref) at=$&decided
    end
    meas tran before find v(vhold) at=4.98n
    meas tran after find v(vhold) at=5.69n
    meas tran hold_decided find v(vhold) at=$&decided
    let shift = after - before
    let step_hold = hold_decided - before
    let step_ref = ref_decided - ref_before
    destroy all
  end
  if low < ref - 0.00999
    let searches_out_of_range = searches_out_of_range + 1
  end
  if high > ref + 0.00999
    let searches_out_of_range = searches_out_of_range + 1
  end
  let thresholds[index] = (low + high)/2
  let kicks[index] = shift
  let steps_hold[index] = step_hold
  let steps_ref[index] = step_ref
  let index = index + 1
end
alter vhi dc = frac_hi_c*supply
alter vlo dc = frac_lo_c*supply

let threshold_hi = thresholds[0]
let threshold_lo = thresholds[1]
let offset_hi_mv = 1000*(thresholds[0] - cases_ref[0])
let offset_lo_mv = 1000*(thresholds[1] - cases_ref[1])
let kick_hi_mv = 1000*kicks[0]
let kick_lo_mv = 1000*kicks[1]
let step_hold_hi_mv = 1000*steps_hold[0]
let step_hi_ref_mv  = 1000*steps_ref[0]
let step_hold_lo_mv = 1000*steps_hold[1]
let step_lo_ref_mv  = 1000*steps_ref[1]

let tap_hi_code0 = cases_ref[2]
let tap_hi_code3 = cases_ref[3]
let tap_lo_code0 = cases_ref[4]
let tap_lo_code3 = cases_ref[5]
let threshold_hi_code0 = thresholds[2]
let threshold_lo_code0 = thresholds[4]
let offset_hi_code0_mv = 1000*(thresholds[2] - cases_ref[2])
let offset_hi_code3_mv = 1000*(thresholds[3] - cases_ref[3])
let offset_lo_code0_mv = 1000*(thresholds[4] - cases_ref[4])
let offset_lo_code3_mv = 1000*(thresholds[5] - cases_ref[5])

* ----------------------------------------------------------------------------
* Common-mode range
* ----------------------------------------------------------------------------
* At each end of the reference range a held value 5 mV to either side must
* give the right result, which bounds the offset there by 5 mV. The range
* holds every window tap and both tuning monitor taps of the corner, with
* the floors about 4 mV below the lowest taps (0.266 V for vhi and
* 0.0665 V for vlo at slow). The tops are above vtune_hi and vtune_lo at
* every corner.

let ends_side = vector(4)
let ends_ref  = vector(4)
let ends_wrong = 0*vector(4)
let ends_side[0] = 1
let ends_ref[0]  = 0.400*supply
let ends_side[1] = 1
let ends_ref[1]  = 0.55
let ends_side[2] = 0
let ends_ref[2]  = 0.100*supply
let ends_side[3] = 0
let ends_ref[3]  = 0.25

let index = 0
while index < 4
  let side = ends_side[index]
  let ref  = ends_ref[index]
  let sign = -1
  while sign < 2
    let first = -0.05*sign
    alter @vfirst[pwl] = [ 0 $&first 2.2n $&first 2.3n 0 ]
    if side > 0.5
      alter vhi dc = ref
      alter vlo dc = frac_lo_c*supply
    else
      alter vhi dc = frac_hi_c*supply
      alter vlo dc = ref
    end
    alter vtrial dc = ref + 0.005*sign
    tran 1p 5.7n 0 1p uic
    if side > 0.5
      meas tran result find v(win_hi) at=5.69n
      let wrong = abs((result gt half) - (sign gt 0))
    else
      meas tran result find v(win_lo) at=5.69n
      let wrong = abs((result gt half) - (sign lt 0))
    end
    if wrong > 0.5
      let cm_failures = cm_failures + 1
      let ends_wrong[index] = ends_wrong[index] + 1
    end
    destroy all
    let sign = sign + 2
  end
  let index = index + 1
end
alter vhi dc = frac_hi_c*supply
alter vlo dc = frac_lo_c*supply

let end_hi_floor = ends_ref[0]
let end_lo_floor = ends_ref[2]
let cm_failures_hi_floor = ends_wrong[0]
let cm_failures_hi_top   = ends_wrong[1]
let cm_failures_lo_floor = ends_wrong[2]
let cm_failures_lo_top   = ends_wrong[3]

* ----------------------------------------------------------------------------
* Decision time at 2 mV overdrive
* ----------------------------------------------------------------------------

alter @vfirst[pwl] = [ 0 -0.05 2.2n -0.05 2.3n 0 ]
alter vtrial dc = threshold_hi + 0.002
tran 1p 5.7n 0 1p uic
meas tran decision_hi trig v(cmp_clk) val=half rise=2 targ v(win_hi) val=half td=4.5n rise=1
let decision_hi_ps = 1e12*decision_hi
destroy all

alter @vfirst[pwl] = [ 0 0.05 2.2n 0.05 2.3n 0 ]
alter vtrial dc = threshold_lo - 0.002
tran 1p 5.7n 0 1p uic
meas tran decision_lo trig v(cmp_clk) val=half rise=2 targ v(win_lo) val=half td=4.5n rise=1
let decision_lo_ps = 1e12*decision_lo
destroy all

* At the code 0 taps, the narrowest window
alter vhi dc = tap_hi_code0
alter @vfirst[pwl] = [ 0 -0.05 2.2n -0.05 2.3n 0 ]
alter vtrial dc = threshold_hi_code0 + 0.002
tran 1p 5.7n 0 1p uic
meas tran decision_hi_code0 trig v(cmp_clk) val=half rise=2 targ v(win_hi) val=half td=4.5n rise=1
let decision_hi_code0_ps = 1e12*decision_hi_code0
destroy all
alter vhi dc = frac_hi_c*supply

alter vlo dc = tap_lo_code0
alter @vfirst[pwl] = [ 0 0.05 2.2n 0.05 2.3n 0 ]
alter vtrial dc = threshold_lo_code0 - 0.002
tran 1p 5.7n 0 1p uic
meas tran decision_lo_code0 trig v(cmp_clk) val=half rise=2 targ v(win_lo) val=half td=4.5n rise=1
let decision_lo_code0_ps = 1e12*decision_lo_code0
destroy all
alter vlo dc = frac_lo_c*supply

* ----------------------------------------------------------------------------
* Kickback at the lock point
* ----------------------------------------------------------------------------
* Step on vhold from just before the second clock edge to the end of the
* hold, and its largest excursion

alter @vfirst[pwl] = [ 0 0 2.2n 0 2.3n 0 ]
alter vtrial dc = frac_ref_c*supply
tran 1p 6.25n 0 1p uic
meas tran before find v(vhold) at=4.98n
meas tran peak_high max v(vhold) from=4.98n to=6.24n
meas tran peak_low min v(vhold) from=4.98n to=6.24n
meas tran after find v(vhold) at=6.24n
let kick_mid_mv = 1000*(after - before)
let kick_peak_mv = 1000*(peak_high - before)
if before - peak_low > peak_high - before
  let kick_peak_mv = 1000*(peak_low - before)
end
destroy all

* ----------------------------------------------------------------------------
* Tuning monitor
* ----------------------------------------------------------------------------
* The comparator takes the instance parameters of Xtune in censa_analog and
* is reloaded, so this section must stay the last. A second instance would
* double the time of every run above. The hold switch stays closed at 1 Ohm
* for a stiff input, which ramps 1 mV a clock up through vtune_hi and then
* down through vtune_lo, with ideal references at the ladder's tuning taps.
* The first clock is held 50 mV below vtune_hi, because the first decision
* from 0 V can set the result latch either way. The held values fall
* halfway between whole millivolts from the tap, and each threshold is
* taken halfway between the last one judged on the far side and the first
* one on the near side. A ramp that is judged on the near side from its
* first clock, or never, is counted in tune_out_of_range.

let tap_tune_hi = frac_tune_hi_c*supply
let tap_tune_lo = frac_tune_lo_c*supply
let tune_hi_threshold_mv = 0
let tune_lo_threshold_mv = 0
let tune_out_of_range = 0
let ramp_mv = 6
let clocks = 2*ramp_mv + 2

alterparam window_comparator replica_cap=1e-12
alterparam window_comparator replica_fixed=0
alterparam window_comparator kick=0
reset
altermod hold_switch ron=1
alter vhi dc = tap_tune_hi
alter vlo dc = tap_tune_lo
alter vtrial dc = 0
alter @vsamp[pwl] = [ 0 1 1n 1 ]

* Decision k at 1 ns + 4 ns k: the lead-in at k = 0, the upper ramp from
* k = 1 and the lower one from k = clocks + 1
let hi_zero  = 5e-9
let lo_zero  = 1e-9 + 4e-9*(clocks + 1)
let lead_end = 2.6e-9
let ramp_in  = lead_end + 10e-12
let jump     = lo_zero - 0.6e-9
let jump_end = jump + 10e-12
let stop     = 2.2e-9 + 8e-9*clocks
let lead     = tap_tune_hi - 0.05
let hi_start = tap_tune_hi - 0.001*(ramp_mv + 0.5) + 0.001*(ramp_in - hi_zero)/4e-9
let hi_end   = tap_tune_hi - 0.001*(ramp_mv + 0.5) + 0.001*(jump - hi_zero)/4e-9
let lo_start = tap_tune_lo + 0.001*(ramp_mv + 0.5) - 0.001*(jump_end - lo_zero)/4e-9
let lo_end   = tap_tune_lo + 0.001*(ramp_mv + 0.5) - 0.001*(stop - lo_zero)/4e-9
alter @vfirst[pwl] = [ 0 $&lead $&lead_end $&lead $&ramp_in $&hi_start $&jump $&hi_end $&jump_end $&lo_start $&stop $&lo_end ]
* The step limit is 5 ps here, which gave the same decisions as 1 ps in a
* fifth of the time
tran 1p $&stop 0 5p uic

let first_hi = -1
let first_lo = -1
let index = 1
while index < 2*clocks + 0.5
  let at = 2e-9 + 4e-9*index
  if index < clocks + 0.5
    meas tran state find v(win_hi) at=$&at
    if state > half
      if first_hi < 0
        let first_hi = index
      end
    end
  else
    meas tran state find v(win_lo) at=$&at
    if state > half
      if first_lo < 0
        let first_lo = index
      end
    end
  end
  let index = index + 1
end

if first_hi > 1.5
  let at = 1e-9 + 4e-9*first_hi
  meas tran held find v(vhold) at=$&at
  let tune_hi_threshold_mv = 1000*(held - tap_tune_hi) - 0.5
else
  let tune_out_of_range = tune_out_of_range + 1
end
if first_lo > clocks + 1.5
  let at = 1e-9 + 4e-9*first_lo
  meas tran held find v(vhold) at=$&at
  let tune_lo_threshold_mv = 1000*(held - tap_tune_lo) + 0.5
else
  let tune_out_of_range = tune_out_of_range + 1
end
destroy all

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

print threshold_hi offset_hi_mv threshold_lo offset_lo_mv
print tap_hi_code0 offset_hi_code0_mv tap_hi_code3 offset_hi_code3_mv
print tap_lo_code0 offset_lo_code0_mv tap_lo_code3 offset_lo_code3_mv
print searches_out_of_range
print cm_failures end_hi_floor end_lo_floor
print cm_failures_hi_floor cm_failures_hi_top cm_failures_lo_floor cm_failures_lo_top
print decision_hi_ps decision_lo_ps decision_hi_code0_ps decision_lo_code0_ps
print kick_hi_mv kick_lo_mv kick_mid_mv kick_peak_mv
print step_hold_hi_mv step_hi_ref_mv step_hold_lo_mv step_lo_ref_mv
print tap_tune_hi tune_hi_threshold_mv tap_tune_lo tune_lo_threshold_mv
print tune_out_of_range
.endc

.end
