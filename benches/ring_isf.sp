* ring_isf bench: charge kicks into ring1 for the impulse sensitivity function
* ============================================================================
* ring_isf.sp                       Ring phase shift from small charge kicks
* ============================================================================

.include ../spice/ring_vco.sp

.param band=9 vtune=0.342 charge=0.1f
.param aj=1.2e-15 pj=88n
.options method=trap

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------
* As in the ring_vco bench. vctrl is held by a source, so the kicks see the
* ring alone and the loop takes no part.

Vdd    vdd      0  {vdd}
Vload  vload    0  {vdd}
Vctrl  vctrl    0  {vtune}

Ven    en_in    0  PULSE(0 {vdd} 20p 30p 30p 100n 200n)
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

.ic v(xring.ring0)={vdd} v(xring.ring1)=0 v(xring.ring2)={vdd}

* ----------------------------------------------------------------------------
* Next stages
* ----------------------------------------------------------------------------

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
* Charge kicks
* ----------------------------------------------------------------------------
* 32 trapezoids of 1 ps edges and 3 ps top, 4 ring periods and a 32nd apart
* at 8 GHz, so that their phases walk once through the cycle and each shift
* has settled before the next kick. charge is the area of one kick, about
* 1% of the node's swing, and with charge=0 the same breakpoints give the
* unkicked twin. The noise estimate writes its own kicks here.

Ikick  0 xring.ring1 PWL(0 0
+ 1500.000p 0 1501.000p {charge*2.5000e+11} 1504.000p {charge*2.5000e+11} 1505.000p 0
+ 2003.906p 0 2004.906p {charge*2.5000e+11} 2007.906p {charge*2.5000e+11} 2008.906p 0
+ 2507.812p 0 2508.812p {charge*2.5000e+11} 2511.812p {charge*2.5000e+11} 2512.812p 0
+ 3011.719p 0 3012.719p {charge*2.5000e+11} 3015.719p {charge*2.5000e+11} 3016.719p 0
+ 3515.625p 0 3516.625p {charge*2.5000e+11} 3519.625p {charge*2.5000e+11} 3520.625p 0
+ 4019.531p 0 4020.531p {charge*2.5000e+11} 4023.531p {charge*2.5000e+11} 4024.531p 0
+ 4523.438p 0 4524.438p {charge*2.5000e+11} 4527.438p {charge*2.5000e+11} 4528.438p 0
+ 5027.344p 0 5028.344p {charge*2.5000e+11} 5031.344p {charge*2.5000e+11} 5032.344p 0
+ 5531.250p 0 5532.250p {charge*2.5000e+11} 5535.250p {charge*2.5000e+11} 5536.250p 0
+ 6035.156p 0 6036.156p {charge*2.5000e+11} 6039.156p {charge*2.5000e+11} 6040.156p 0
+ 6539.063p 0 6540.063p {charge*2.5000e+11} 6543.063p {charge*2.5000e+11} 6544.063p 0
+ 7042.969p 0 7043.969p {charge*2.5000e+11} 7046.969p {charge*2.5000e+11} 7047.969p 0
+ 7546.875p 0 7547.875p {charge*2.5000e+11} 7550.875p {charge*2.5000e+11} 7551.875p 0
+ 8050.781p 0 8051.781p {charge*2.5000e+11} 8054.781p {charge*2.5000e+11} 8055.781p 0
+ 8554.688p 0 8555.688p {charge*2.5000e+11} 8558.688p {charge*2.5000e+11} 8559.688p 0
+ 9058.594p 0 9059.594p {charge*2.5000e+11} 9062.594p {charge*2.5000e+11} 9063.594p 0
+ 9562.500p 0 9563.500p {charge*2.5000e+11} 9566.500p {charge*2.5000e+11} 9567.500p 0
+ 10066.406p 0 10067.406p {charge*2.5000e+11} 10070.406p {charge*2.5000e+11} 10071.406p 0
+ 10570.312p 0 10571.312p {charge*2.5000e+11} 10574.312p {charge*2.5000e+11} 10575.312p 0
+ 11074.219p 0 11075.219p {charge*2.5000e+11} 11078.219p {charge*2.5000e+11} 11079.219p 0
+ 11578.125p 0 11579.125p {charge*2.5000e+11} 11582.125p {charge*2.5000e+11} 11583.125p 0
+ 12082.031p 0 12083.031p {charge*2.5000e+11} 12086.031p {charge*2.5000e+11} 12087.031p 0
+ 12585.938p 0 12586.938p {charge*2.5000e+11} 12589.938p {charge*2.5000e+11} 12590.938p 0
+ 13089.844p 0 13090.844p {charge*2.5000e+11} 13093.844p {charge*2.5000e+11} 13094.844p 0
+ 13593.750p 0 13594.750p {charge*2.5000e+11} 13597.750p {charge*2.5000e+11} 13598.750p 0
+ 14097.656p 0 14098.656p {charge*2.5000e+11} 14101.656p {charge*2.5000e+11} 14102.656p 0
+ 14601.563p 0 14602.563p {charge*2.5000e+11} 14605.563p {charge*2.5000e+11} 14606.563p 0
+ 15105.469p 0 15106.469p {charge*2.5000e+11} 15109.469p {charge*2.5000e+11} 15110.469p 0
+ 15609.375p 0 15610.375p {charge*2.5000e+11} 15613.375p {charge*2.5000e+11} 15614.375p 0
+ 16113.281p 0 16114.281p {charge*2.5000e+11} 16117.281p {charge*2.5000e+11} 16118.281p 0
+ 16617.188p 0 16618.188p {charge*2.5000e+11} 16621.188p {charge*2.5000e+11} 16622.188p 0
+ 17121.094p 0 17122.094p {charge*2.5000e+11} 17125.094p {charge*2.5000e+11} 17126.094p 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5p 17.8n 0 0.5p
wrdata ring_isf.data v(xring.ring0) v(xring.ring1) v(xring.ring2) v(ph0)
.endc
.end
