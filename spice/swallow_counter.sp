* ============================================================================
* swallow_counter.sp              P and S counters of the pulse-swallow divider
* ============================================================================

* ----------------------------------------------------------------------------
* TSPC flip-flop, q = not d at the rising edge of clk
* ----------------------------------------------------------------------------

.subckt swallow_counter_dff vdd vss clk d q mc=0
.param aj=1.2e-15 pj=88n sv=0.0212

Np1  x1  d    vdd  vdd  pmos_rvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ minimum, light load
Np2  x   clk  x1   vdd  pmos_rvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ minimum, light load
Nn1  x   d    vss  vss  nmos_rvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ minimum, light load
Np3  y   clk  vdd  vdd  pmos_rvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ minimum, light load
Nn2  y   x    y1   vss  nmos_rvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ minimum, light load
Nn3  y1  clk  vss  vss  nmos_rvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ minimum, light load
Np4  q   y    vdd  vdd  pmos_rvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ minimum, light load
Nn4  q   clk  q1   vss  nmos_rvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ minimum, light load
Nn5  q1  y    vss  vss  nmos_rvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ minimum, light load

Cw_x  x  vss {wire_cap}
Cw_x1 x1 vss {wire_cap}
Cw_y  y  vss {wire_cap}
Cw_y1 y1 vss {wire_cap}
Cw_q  q  vss {wire_cap}
Cw_q1 q1 vss {wire_cap}

.ends swallow_counter_dff

* ============================================================================
* P and S counters
* ============================================================================

.subckt swallow_counter vdd vss clk s3 s2 s1 s0 mc out mc=0
.param aj=1.2e-15 pj=88n sv=0.0212

* ----------------------------------------------------------------------------
* Divide by 3
* ----------------------------------------------------------------------------
* p1 and p2 are high in the second and third clocks of each cycle (phases p1
* and p2, p0 being the first). Flip-flop C stores not p1, so that p1 is never
* high across a clock edge and clocks the ripple stages without a false edge.

Npc1  xc1  p1   vdd  vdd  pmos_rvt  l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)} $ three in series
Npc2  xc2  p2   xc1  vdd  pmos_rvt  l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)} $ three in series
Npc3  xc   clk  xc2  vdd  pmos_rvt  l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)} $ three in series
Nnc1  xc   p1   vss  vss  nmos_rvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ minimum, light load
Nnc2  xc   p2   vss  vss  nmos_rvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ minimum, light load
Npc4  yc   clk  vdd  vdd  pmos_rvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ minimum, light load
Nnc3  yc   xc   yc1  vss  nmos_rvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ minimum, light load
Nnc4  yc1  clk  vss  vss  nmos_rvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ minimum, light load
Npc5  p1   yc   vdd  vdd  pmos_rvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ minimum, light load
Nnc5  p1   clk  pc1  vss  nmos_rvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ minimum, light load
Nnc6  pc1  yc   vss  vss  nmos_rvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ minimum, light load
Npc6  p1n  p1   vdd  vdd  pmos_rvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ minimum, light load
Nnc7  p1n  p1   vss  vss  nmos_rvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ minimum, light load

xd  vdd vss clk p1n p2 swallow_counter_dff mc={mc}

* ----------------------------------------------------------------------------
* Divide by 4
* ----------------------------------------------------------------------------
* Ripple stages clocked at the start of p1. q1 and q2 change early in p1, and
* the modulus gate reads them only in p2.

xt1 vdd vss p1  q1 q1 swallow_counter_dff mc={mc}
xt2 vdd vss q1  q2 q2 swallow_counter_dff mc={mc}

Npo1  out  q2  vdd  vdd  pmos_rvt  l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)} $ drives the PFD input
Nno1  out  q2  vss  vss  nmos_rvt  l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)} $ drives the PFD input

* ----------------------------------------------------------------------------
* Modulus control
* ----------------------------------------------------------------------------
* mc is high in exactly S of the 12 prescaler cycles of an output period.
* Each bit of S selects its own set of cycles, as listed below. s3 is set
* only for S = 8, so its set may overlap the others.
*
*   bit   cycles                  count
*   s3    p0 and p2                   8
*   s2    p1                          4
*   s1    p2 with q2 high             2
*   s0    p2 with q2 low, q1 high     1

* gate, g = not mc of the next cycle
Nng1   g   p1n  g1   vss  nmos_rvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ minimum, a whole cycle to settle
Nng2   g1  s3   vss  vss  nmos_rvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ minimum, a whole cycle to settle
Nng3   g   p1   g2   vss  nmos_rvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ minimum, a whole cycle to settle
Nng4   g2  s2   vss  vss  nmos_rvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ minimum, a whole cycle to settle
Nng5   g   p2   g3   vss  nmos_rvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ minimum, a whole cycle to settle
Nng6   g3  q2   g4   vss  nmos_rvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ minimum, a whole cycle to settle
Nng7   g4  s1   vss  vss  nmos_rvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ minimum, a whole cycle to settle
Nng8   g3  out  g5   vss  nmos_rvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ minimum, a whole cycle to settle
Nng9   g5  q1   g6   vss  nmos_rvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ minimum, a whole cycle to settle
Nng10  g6  s0   vss  vss  nmos_rvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ minimum, a whole cycle to settle
Npg1   g7  p1n  vdd  vdd  pmos_rvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ minimum, a whole cycle to settle
Npg2   g7  s3   vdd  vdd  pmos_rvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ minimum, a whole cycle to settle
Npg3   g8  p1   g7   vdd  pmos_rvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ minimum, a whole cycle to settle
Npg4   g8  s2   g7   vdd  pmos_rvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ minimum, a whole cycle to settle
Npg5   g   p2   g8   vdd  pmos_rvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ minimum, a whole cycle to settle
Npg6   g9  q2   g8   vdd  pmos_rvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ minimum, a whole cycle to settle
Npg7   g9  s1   g8   vdd  pmos_rvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ minimum, a whole cycle to settle
Npg8   g   out  g9   vdd  pmos_rvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ minimum, a whole cycle to settle
Npg9   g   q1   g9   vdd  pmos_rvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ minimum, a whole cycle to settle
Npg10  g   s0   g9   vdd  pmos_rvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ minimum, a whole cycle to settle

* register
* mc dips at each clock edge while it stays high. Flip-flop A of the
* prescaler reads it two input periods later.
xm  vdd vss clk g   mc swallow_counter_dff mc={mc}

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

Cw_xc  xc  vss {wire_cap}
Cw_xc1 xc1 vss {wire_cap}
Cw_xc2 xc2 vss {wire_cap}
Cw_yc  yc  vss {wire_cap}
Cw_yc1 yc1 vss {wire_cap}
Cw_p1  p1  vss {wire_cap}
Cw_pc1 pc1 vss {wire_cap}
Cw_p1n p1n vss {wire_cap}
Cw_p2  p2  vss {wire_cap}
Cw_q1  q1  vss {wire_cap}
Cw_q2  q2  vss {wire_cap}
Cw_out out vss {wire_cap}
Cw_g   g   vss {wire_cap}
Cw_g1  g1  vss {wire_cap}
Cw_g2  g2  vss {wire_cap}
Cw_g3  g3  vss {wire_cap}
Cw_g4  g4  vss {wire_cap}
Cw_g5  g5  vss {wire_cap}
Cw_g6  g6  vss {wire_cap}
Cw_g7  g7  vss {wire_cap}
Cw_g8  g8  vss {wire_cap}
Cw_g9  g9  vss {wire_cap}
Cw_mc  mc  vss {wire_cap}

.ends swallow_counter
