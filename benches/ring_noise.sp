* ring_noise bench: noise current of the ring's devices into its held nodes at one point of the cycle
* ============================================================================
* ring_noise.sp                     Ring device noise at a bias point
* ============================================================================

.include ../spice/ring_vco.sp

.param band=9 vtune=0.342
.param v0=0.35 v1=0.35 v2=0.35
.param h0=1 h1=1 h2=1
.param aj=1.2e-15 pj=88n

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------
* As in the ring_isf bench, with en high from the operating point on.

Vdd    vdd      0  {vdd}
Vload  vload    0  {vdd}
Vctrl  vctrl    0  DC {vtune} AC 1
Ven    en       0  {vdd}
Vband3 band3    0  {vdd*floor(band/8)}
Vband2 band2    0  {vdd*(floor(band/4)-2*floor(band/8))}
Vband1 band1    0  {vdd*(floor(band/2)-2*floor(band/4))}
Vband0 band0    0  {vdd*(band-2*floor(band/2))}

Xring vdd 0 vctrl band3 band2 band1 band0 en ph0 ph1 ph2 ring_vco

.subckt ring_load a y vdd vss nfin=2
Np y a vdd vdd pmos_rvt l=20n nfin={nfin} asej={nfin*aj} adej={nfin*aj} psej={nfin*pj} pdej={nfin*pj}
Nn y a vss vss nmos_rvt l=20n nfin={nfin} asej={nfin*aj} adej={nfin*aj} psej={nfin*pj} pdej={nfin*pj}
Cw_y y vss {wire_cap}
.ends ring_load

Xiso   ph0 iso     vload 0 ring_load nfin=2
Xcount ph0 count   vload 0 ring_load nfin=2
Xout   ph1 out_in  vload 0 ring_load nfin=4
Xpre   ph2 pre_clk vload 0 ring_load nfin=3

* ----------------------------------------------------------------------------
* Held ring nodes
* ----------------------------------------------------------------------------
* Each ring node is held at its voltage at one point of the transient, so
* the current of each source is the short-circuit noise current that the
* devices put into that node. The three currents are weighted by each
* node's impulse sensitivity h (s/C) and summed into v(rate), the rate of
* the ring's time error (s/s), so that one .noise run keeps the correlation
* of a device's noise between the nodes.

Vheld0 xring.ring0 0 {v0}
Vheld1 xring.ring1 0 {v1}
Vheld2 xring.ring2 0 {v2}
Hsum0  sum0  0     Vheld0 {h0}
Hsum1  sum1  sum0  Vheld1 {h1}
Hsum2  rate  sum1  Vheld2 {h2}

.control
set num_threads=1
set filetype=ascii
noise v(rate) Vctrl dec 10 1k 10g 1
setplot noise1
write ring_noise.raw
.endc
.end
