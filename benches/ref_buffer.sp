* ref_buffer bench: clock delays, sampling edge and supply, loaded by its next stages
* ============================================================================
* ref_buffer.sp                     Reference squarer into its real loads
* ============================================================================

.include ../spice/ref_buffer.sp
.include ../spice/ss_sampler.sp
.include ../spice/ss_gm.sp
.include ../spice/window_comparator.sp
.include ../spice/fll_pfd.sp

.param aj=1.2e-15 pj=88n
.csparam supply={vdd}

* Every node carries 10 GOhm to ground, as in the loop runs.
.option method=trap rshunt=1e10

* ----------------------------------------------------------------------------
* Supplies, reference and ring phase
* ----------------------------------------------------------------------------
* ref_buffer has its own supply so that its current is read alone. The
* reference reaches it through 50 Ohm with 50 ps edges, as in the loop runs.
* ph0 comes from an inverter sized like the ring's phase buffer, driven at
* 8 GHz with the swing of a ring stage, as in the detector bench.

Vdd         vdd 0           {vdd}
Vdd_ref     vdd_ref 0       {vdd}
Vsrc        src 0           PULSE(0 {vdd} 1n 50p 50p 1.95n 4n)
Rsrc        src ref_in      50

Vring       ring0 0         PULSE(0.1 {vdd} 0 38p 38p 24.5p 125p)
Nbuf_p      ph0 ring0 vdd vdd pmos_lvt l=20n nfin=20 asej={20*aj} adej={20*aj} psej={20*pj} pdej={20*pj}
Nbuf_n      ph0 ring0 0 0     nmos_lvt l=20n nfin=20 asej={20*aj} adej={20*aj} psej={20*pj} pdej={20*pj}
Cw_ph0      ph0 0           {wire_cap}

Xref        vdd_ref 0 ref_in clk_ref samp ref_buffer

* ----------------------------------------------------------------------------
* Next stages
* ----------------------------------------------------------------------------
* samp drives the sampler's switch and the transconductor's reference
* sampler and pulse timing, whose flop chain gives cmp_clk to the lock-window
* and tuning comparators;
* clk_ref the helper PFD (held in reset, as in lock) and the control
* logic's input, which is a flop of the standard cells, about 1 fF with its
* wire. The transconductor takes 5 uA of bias, as bias_cgm gives it, and
* its output stands on vctrl.

Xsamp       vdd 0 ph0 samp vhold ss_sampler
Ibias_gm    vdd ibias       5u
Vref        vref 0          {0.33*vdd}
Vctrl       iout 0          {0.47*vdd}
Ven         en 0            {vdd}
Ven_ring    en_ring 0       {vdd}
Vgm         gm 0            {vdd}
Xgm         vdd 0 vhold vref samp ph0 en gm gm ibias iout cmp_clk en_ring ss_gm

Vhi         vhi 0           {0.439*vdd}
Vlo         vlo 0           {0.221*vdd}
Vthi        vthi 0          {0.64*vdd}
Vtlo        vtlo 0          {0.32*vdd}
Xcmp        vdd 0 vhold vhi vlo cmp_clk win_hi win_lo window_comparator
Xtune       vdd 0 iout vthi vtlo cmp_clk tune_hi tune_lo window_comparator replica_cap=1e-12 replica_fixed=0 kick=0

Vpfd_en     pfd_en 0        0
Vdiv        clk_div 0       0
Xpfd        vdd 0 clk_ref clk_div pfd_en up dn fll_pfd
Clogic      clk_ref 0       1f

.control
set num_threads=1
let half = supply/2

* ----------------------------------------------------------------------------
* Ring at 8 GHz
* ----------------------------------------------------------------------------
* The second reference edge, at 5 ns, is the one measured; the run ends
* with the second period. The pulse and the comparator clock are the ones
* that follow that sample.

tran 1p 9n 0 2p
meas tran ref_rise when v(ref_in)=half rise=2
meas tran ref_fall when v(ref_in)=half fall=2
meas tran clk_rise when v(clk_ref)=half rise=2
meas tran clk_fall when v(clk_ref)=half fall=2
meas tran samp_fall when v(samp)=half fall=2
meas tran cmp_rise when v(cmp_clk)=half rise=1 from=$&samp_fall
let lo = 0.8*supply
let hi = 0.2*supply
meas tran samp_start when v(samp)=lo fall=2
meas tran samp_end when v(samp)=hi fall=2
meas tran pulse_open when v(xgm.pulse)=half rise=1 from=$&samp_fall
meas tran pulse_close when v(xgm.pulse)=half fall=1 from=$&pulse_open
meas tran hold_end when v(samp)=half rise=1 from=$&samp_fall
meas tran supply_avg avg i(vdd_ref) from=5n to=9n

* ----------------------------------------------------------------------------
* Ring at 6 GHz
* ----------------------------------------------------------------------------
* The pulse lasts three ring periods from the first ring edge after the
* hold, so it closes latest against the comparator clock at the lowest
* ring frequency, and latest of all where a ring edge just misses the
* hold. The reference period is longer by an eighth of a ring period here,
* so that the second to ninth samples walk once through the ring's cycle,
* and the figures are those of the sample with the least margin.

alter @vring[pulse] = [ 0.1 $&supply 0 38p 38p 45.33p 166.67p ]
alter @vsrc[pulse] = [ 0 $&supply 1n 50p 50p 1.95n 4.02083n ]
tran 1p 36.5n 0 2p
let margin = 1
let left = 1
let closed_after = 0
foreach sample 2 3 4 5 6 7 8 9
  meas tran sampled when v(samp)=half fall=$sample
  meas tran judged when v(cmp_clk)=half rise=1 from=$&sampled
  meas tran opened when v(xgm.pulse)=half rise=1 from=$&sampled
  meas tran closed when v(xgm.pulse)=half fall=1 from=$&opened
  meas tran hold_end when v(samp)=half rise=1 from=$&sampled
  if judged - closed < margin
    let margin = judged - closed
    let closed_after = closed - sampled
  end
  if hold_end - judged < left
    let left = hold_end - judged
  end
end

setplot const
let clk_ref_delay_ps = 1e12*(tran1.clk_rise - tran1.ref_rise)
let clk_ref_high_pct = 100*(tran1.clk_fall - tran1.clk_rise)/4e-9
let samp_delay_ps = 1e12*(tran1.samp_fall - tran1.ref_rise)
let samp_fall_ps = 1e12*(tran1.samp_end - tran1.samp_start)
let cmp_after_samp_ps = 1e12*(tran1.cmp_rise - tran1.samp_fall)
let cmp_after_pulse_ps = 1e12*(tran1.cmp_rise - tran1.pulse_close)
let cmp_before_end_ps = 1e12*(tran1.hold_end - tran1.cmp_rise)
let pulse_close_6ghz_ps = 1e12*tran2.closed_after
let cmp_after_pulse_6ghz_ps = 1e12*tran2.margin
let cmp_before_end_6ghz_ps = 1e12*tran2.left
let ref_buffer_ua = -1e6*tran1.supply_avg
print clk_ref_delay_ps clk_ref_high_pct samp_delay_ps samp_fall_ps
print cmp_after_samp_ps cmp_after_pulse_ps cmp_before_end_ps ref_buffer_ua
print pulse_close_6ghz_ps cmp_after_pulse_6ghz_ps cmp_before_end_6ghz_ps
.endc
