* detector_noise bench: sampler, transconductor, bias and window thresholds at the lock point
* ============================================================================
* detector_noise.sp                 Detector noise at the lock point
* ============================================================================

.include ../spice/bias_cgm.sp
.include ../spice/ss_sampler.sp
.include ../spice/ss_gm.sp
.include ../spice/window_comparator.sp

.param gm=1 win=2 vlock=0.342 vtap=0.35
.param aj=1.2e-15 pj=88n
.csparam supply={vdd}

* Every node carries 10 GOhm to ground, as in the loop runs.
.options rshunt=1e10

* ----------------------------------------------------------------------------
* Supplies and codes
* ----------------------------------------------------------------------------

Vdd    vdd   0  {vdd}
Ven    en    0  {vdd}
Vgm1   gm1   0  {vdd*floor(gm/2)}
Vgm0   gm0   0  {vdd*(gm-2*floor(gm/2))}
Vwin1  win1  0  {vdd*floor(win/2)}
Vwin0  win0  0  {vdd*(win-2*floor(win/2))}

Xbias  vdd 0 en win1 win0 ibias_gm ibias_cp vref vhi vlo vpreset vtune_hi vtune_lo bias_cgm
Ndiode_cp ibias_cp ibias_cp 0 0 nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} $ the helper pump's bias diode

* ----------------------------------------------------------------------------
* Sampler in track, transconductor in its pulse
* ----------------------------------------------------------------------------
* tap stands for ph0 at the sampling instant, at the level that puts the
* hold node on vref, so the sampler tracks the lock point through its
* switch. The gm code selects the slices, and sources hold pulse high and
* pulseb low, so that the output is steered into iout as during a pulse
* while the switch tracks. The hold node's noise then reaches iout as
* well, but the transconductor's and the bias's devices are read at iout
* apart from it. vctrl stands at the lock point and its source carries
* iout, whose noise Hcharge gives as v(icharge).

Vtap   tap   0  DC {vtap} AC 1
Vsamp  samp  0  {vdd}
Xsamp  vdd 0 tap samp vhold ss_sampler
Xgm    vdd 0 vhold vref samp tap en gm1 gm0 ibias_gm iout gm_clk 0 ss_gm
Vpulse  xgm.pulse  0  {vdd}
Vpulseb xgm.pulseb 0  0
Vout   iout  0  {vlock}
Hcharge icharge 0 Vout 1

* ----------------------------------------------------------------------------
* Window comparators
* ----------------------------------------------------------------------------
* The lock window and the tuning monitor load the ladder as in the loop.
* Their clock rests low, in reset, from Vcmp. ss_gm's own clock output
* drives only its wire on gm_clk, and its en_ring input is held low: with
* tap at DC the flops' outputs float, and with the NOR open to q4 the
* operating point after the lock search was lost at typical.

Vcmp   cmp_clk 0 0
Xcmp   vdd 0 vhold vhi vlo cmp_clk win_hi win_lo window_comparator
Xtune  vdd 0 iout vtune_hi vtune_lo cmp_clk tune_hi tune_lo window_comparator replica_cap=1e-12 replica_fixed=0 kick=0

.control
set num_threads=1
set filetype=ascii
* tap at the lock point, then one .noise run an output
* The sweep stops short of the rails: with the bias mirror of ss_gm stacked,
* the operating point near tap = vdd was lost in the bias core at typical.
let tap_from = 0.2*supply
let tap_to = 0.8*supply
dc Vtap $&tap_from $&tap_to 1m
meas dc tap_lock when v(vhold)=v(vref)
alter vtap dc = $&tap_lock
op
print v(vhold) v(vref) v(iout) i(vout)
noise v(vhold) Vtap dec 10 1k 100g 1
setplot previous
write detector_noise_vhold.raw
noise v(xgm.vref_rep) Vtap dec 10 1k 100g 1
setplot previous
write detector_noise_vref_rep.raw
noise v(icharge) Vtap dec 10 1k 100g 1
setplot previous
write detector_noise_icharge.raw
noise v(vhi) Vtap dec 10 1k 100g 1
setplot previous
write detector_noise_vhi.raw
noise v(vlo) Vtap dec 10 1k 100g 1
setplot previous
write detector_noise_vlo.raw
.endc
.end
