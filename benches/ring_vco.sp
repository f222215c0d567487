* ring_vco bench, one band and vctrl
* ============================================================================
* ring_vco.sp                     Ring frequency, ph0 edges and power
* ============================================================================

.include ../spice/ring_vco.sp

.param band=9 vtune=0.35
.param aj=1.2e-15 pj=88n
.options method=trap

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------
* The ring has its own supply so that its power is read alone.

Vdd    vdd      0  {vdd}
Vload  vload    0  {vdd}
Vctrl  vctrl    0  {vtune}

Ven    en_in    0  PULSE(0 {vdd} 20p 30p 30p 10n 20n)
Ren    en_in    en 1k
Vband3 band3_in 0  {vdd*floor(band/8)}
Vband2 band2_in 0  {vdd*(floor(band/4)-2*floor(band/8))}
Vband1 band1_in 0  {vdd*(floor(band/2)-2*floor(band/4))}
Vband0 band0_in 0  {vdd*(band-2*floor(band/2))}
Rband3 band3_in band3 1k
Rband2 band2_in band2 1k
Rband1 band1_in band1 1k
Rband0 band0_in band0 1k

Xring vdd 0 vctrl band3 band2 band1 band0 en ph0 ph1 ph2 ring_vco

* The operating point starts from the stopped state, for the fast corner
.ic v(xring.ring0)={vdd} v(xring.ring1)=0 v(xring.ring2)={vdd}

* ----------------------------------------------------------------------------
* Next stages
* ----------------------------------------------------------------------------
* ph0: sampler isolation inverter and pulse counter clock, ph1: output buffer,
* ph2: prescaler clock

.subckt ring_load a y vdd vss nfin=2
Np y a vdd vdd pmos_rvt l=20n nfin={nfin} asej={nfin*aj} adej={nfin*aj} psej={nfin*pj} pdej={nfin*pj}
Nn y a vss vss nmos_rvt l=20n nfin={nfin} asej={nfin*aj} adej={nfin*aj} psej={nfin*pj} pdej={nfin*pj}
Cw_y y vss {wire_cap}
.ends ring_load

Xiso   ph0 iso     vload 0 ring_load nfin=2
Xcount ph0 count   vload 0 ring_load nfin=2
Xout   ph1 out_in  vload 0 ring_load nfin=4
Xpre   ph2 pre_clk vload 0 ring_load nfin=3

.control
set num_threads=1
tran 1p 3n 0 1p

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
* The first rising edges of ph0 belong to the start-up and are left out.

let half = 0.5*v(vdd)[0]
let low  = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]
meas tran t_first when v(ph0)=$&half rise=3
meas tran t_last  when v(ph0)=$&half rise=13
meas tran t_rise  trig v(ph0) val=$&low rise=8 targ v(ph0) val=$&high rise=8
meas tran t_fall  trig v(ph0) val=$&high fall=8 targ v(ph0) val=$&low fall=8
meas tran i_ring  avg i(Vdd) from=t_first to=t_last

let f_ghz    = 10/(t_last - t_first)/1e9
let rise_ps  = t_rise*1e12
let fall_ps  = t_fall*1e12
let power_mw = -i_ring*v(vdd)[0]*1e3
print f_ghz rise_ps fall_ps power_mw
.endc
.end
