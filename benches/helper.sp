* helper bench: fll_pfd driving fll_cp
* ============================================================================
* helper.sp                         Helper detector and pump bench
* ============================================================================

.include ../spice/fll_pfd.sp
.include ../spice/fll_cp.sp

* Stacked nodes float in reset, and at -40 C their leakage is too small for
* the operating point to converge. A 10 GOhm shunt on every node gives them a
* path. The shunt at iout is added back in the leakage figures.
.option rshunt=1e10

.param lead=0 refon=1 divon=1 enpfd=1 encp=1 vset=0.325 rhold=1
.param period=4n first=1.5n edge=30p

* ----------------------------------------------------------------------------
* Clock and enable drivers
* ----------------------------------------------------------------------------
.subckt helper_inv vdd vss in out
Nn      out    in     vss    vss  nmos_rvt  l=20n nfin=2
Np      out    in     vdd    vdd  pmos_rvt  l=20n nfin=2
.ends helper_inv

Vdd     vdd    0      {vdd}
Vss     vss    0      0
Iref    vdd    ibias  20u

* The sources are inverted, so their falling edges are the rising edges of
* clk_ref and clk_div. A source held at vdd gives no edge.
Vref    ref_in 0      PULSE({vdd} {vdd*(1-refon)} {first-edge/2} {edge} {edge} {period/2-edge} {period})
Vdiv    div_in 0      PULSE({vdd} {vdd*(1-divon)} {first+lead-edge/2} {edge} {edge} {period/2-edge} {period})
Venpfd  enp_in 0      {vdd*(1-enpfd)}
Vencp   enc_in 0      {vdd*(1-encp)}
Xref    vdd vss ref_in clk_ref helper_inv
Xdiv    vdd vss div_in clk_div helper_inv
Xenpfd  vdd vss enp_in en_pfd  helper_inv
Xencp   vdd vss enc_in en_cp   helper_inv

* ----------------------------------------------------------------------------
* Helper under test
* ----------------------------------------------------------------------------
Xpfd    vdd vss clk_ref clk_div en_pfd up dn fll_pfd
Xcp     vdd vss up dn en_cp ibias iout fll_cp
Vmeas   iout   vctrl  0

* ----------------------------------------------------------------------------
* Loop filter, held by a source through rhold
* ----------------------------------------------------------------------------
Vctrl   vhold  0      {vset}
Rhold   vhold  vctrl  {rhold}
Rf      vctrl  vf     {2e3*res_scale}
C1      vf     vss    {32e-12*cap_scale}
C2      vctrl  vss    {1.5e-12*cap_scale}

.control
set num_threads=1

* Result vectors are made before the first run, in the constants plot, so that
* they outlive the plots of later runs.
let charges = vector(8)
let peaks   = vector(8)
let ups     = vector(3)
let downs   = vector(3)
let leaks   = vector(5)

* ----------------------------------------------------------------------------
* Charge per cycle against lead
* ----------------------------------------------------------------------------
* Each run starts from the settled idle state, so the first cycle serves. The
* charge is taken from 1 ns before the edge of clk_ref to 3 ns after it.
* Positive lead is clk_ref first. Leads of 200 ps lie inside the dead zone.
let i = 0
foreach value 200p -200p 500p 600p 800p -500p -600p -800p
  alterparam lead = $value
  reset
  tran 1p 4.5n 0 1p
  meas tran q      integ i(vmeas) from=0.5n to=4.5n
  meas tran up_max max   v(up)    from=0.5n to=4.5n
  meas tran dn_max max   v(dn)    from=0.5n to=4.5n
  let charges[i] = q
  let peaks[i]   = up_max + dn_max
  let i = i + 1
end

let charge_200ps_fc  = charges[0]*1e15
let charge_m200ps_fc = charges[1]*1e15
let charge_500ps_fc  = charges[2]*1e15
let charge_m500ps_fc = charges[5]*1e15
let pulse_200ps_mv   = peaks[0]*1e3
if peaks[1] > peaks[0]
  let pulse_200ps_mv = peaks[1]*1e3
end

* dead zone from the straight line through 600 ps and 800 ps
let gain_up = (charges[4]-charges[3])/200e-12
let gain_dn = (charges[6]-charges[7])/200e-12
let dead_zone_up_ps = (600e-12 - charges[3]/gain_up)*1e12
let dead_zone_dn_ps = (600e-12 + charges[6]/gain_dn)*1e12
let dead_zone_ps = dead_zone_up_ps
if dead_zone_dn_ps < dead_zone_up_ps
  let dead_zone_ps = dead_zone_dn_ps
end
let slope_up_ua = gain_up*1e6
let slope_dn_ua = gain_dn*1e6
print charge_200ps_fc charge_m200ps_fc pulse_200ps_mv
print charge_500ps_fc charge_m500ps_fc slope_up_ua slope_dn_ua
print dead_zone_up_ps dead_zone_dn_ps dead_zone_ps

* ----------------------------------------------------------------------------
* Pump currents
* ----------------------------------------------------------------------------
* One clock is stopped, so up or dn stays high after the first edge.
alterparam lead = 0
let i = 0
foreach level 0.15 0.325 0.5
  alterparam vset = $level
  alterparam divon = 0
  alterparam refon = 1
  reset
  tran 1p 4n 0 1p
  meas tran iup avg i(vmeas) from=3n to=4n
  let ups[i] = iup
  alterparam divon = 1
  alterparam refon = 0
  reset
  tran 1p 4n 0 1p
  meas tran idn avg i(vmeas) from=3n to=4n
  let downs[i] = -idn
  let i = i + 1
end

let mismatches = 200*(ups-downs)/(ups+downs)
let up_150_ua   = ups[0]*1e6
let dn_150_ua   = downs[0]*1e6
let up_325_ua   = ups[1]*1e6
let dn_325_ua   = downs[1]*1e6
let up_500_ua   = ups[2]*1e6
let dn_500_ua   = downs[2]*1e6
let mismatch_150_pct = mismatches[0]
let mismatch_325_pct = mismatches[1]
let mismatch_500_pct = mismatches[2]
let mismatch_pct = vecmax(abs(mismatches))
print up_150_ua dn_150_ua mismatch_150_pct
print up_325_ua dn_325_ua mismatch_325_pct
print up_500_ua dn_500_ua mismatch_500_pct
print mismatch_pct

* ----------------------------------------------------------------------------
* Locked state
* ----------------------------------------------------------------------------
alterparam refon = 1
alterparam divon = 1
alterparam vset = 0.325
reset
tran 1p 4.5n 0 1p
meas tran idle avg i(vmeas) from=0.5n to=4.5n
let idle_na = (idle + 0.325/1e10)*1e9
print idle_na

* ----------------------------------------------------------------------------
* Leakage onto vctrl with the pump isolated
* ----------------------------------------------------------------------------
* The loop holds the PFD in reset while the pump is isolated, which the DC
* sweep covers over the range of vctrl. The other cases keep the PFD running
* at vset, and their currents are averaged over two reference periods from the
* second edge of clk_ref on. The rshunt at iout is added back.
alterparam encp = 0
alterparam enpfd = 0
reset
dc vctrl 0.15 0.5 0.05
let leak = (i(vmeas) + v(iout)/1e10)*1e9
let leak_pfd_reset_na = vecmax(abs(leak))
print leak
print leak_pfd_reset_na

alterparam enpfd = 1
let i = 0
foreach value 200p 500p -500p
  alterparam lead = $value
  reset
  tran 1p 13.5n 0 1p
  meas tran ileak avg i(vmeas) from=5.5n to=13.5n
  meas tran vleak avg v(iout)  from=5.5n to=13.5n
  let leaks[i] = (ileak + vleak/1e10)*1e9
  let i = i + 1
end

* one clock stopped, so up or dn stays high after the first edge
alterparam lead = 0
alterparam divon = 0
reset
tran 1p 13.5n 0 1p
meas tran ileak avg i(vmeas) from=5.5n to=13.5n
meas tran vleak avg v(iout)  from=5.5n to=13.5n
let leaks[3] = (ileak + vleak/1e10)*1e9
alterparam divon = 1
alterparam refon = 0
reset
tran 1p 13.5n 0 1p
meas tran ileak avg i(vmeas) from=5.5n to=13.5n
meas tran vleak avg v(iout)  from=5.5n to=13.5n
let leaks[4] = (ileak + vleak/1e10)*1e9
alterparam refon = 1

let leak_lead_200ps_na  = leaks[0]
let leak_lead_500ps_na  = leaks[1]
let leak_lead_m500ps_na = leaks[2]
let leak_up_held_na     = leaks[3]
let leak_dn_held_na     = leaks[4]
let leak_worst_na = vecmax(abs(leaks))
if leak_pfd_reset_na > leak_worst_na
  let leak_worst_na = leak_pfd_reset_na
end
print leak_lead_200ps_na leak_lead_500ps_na leak_lead_m500ps_na
print leak_up_held_na leak_dn_held_na
print leak_worst_na

* ----------------------------------------------------------------------------
* Charge into the loop filter, four cycles with a 500 ps lead
* ----------------------------------------------------------------------------
alterparam encp = 1
alterparam enpfd = 1
alterparam lead = 500p
alterparam rhold = 1e6
reset
tran 1p 17n 0 1p
meas tran vf_start   find v(vf)    at=1n
meas tran vf_stop    find v(vf)    at=17n
meas tran vctl_start find v(vctrl) at=1n
meas tran vctl_stop  find v(vctrl) at=17n
let filter_charge_fc = (@c1[capacitance]*(vf_stop-vf_start) + @c2[capacitance]*(vctl_stop-vctl_start))/4*1e15
print filter_charge_fc
.endc
.end
