* ============================================================================
* prescaler23.sp                  TSPC divide-by-2/3 prescaler
* ============================================================================

.subckt prescaler23 vdd vss clk mc out mc=0
.param aj=1.2e-15 pj=88n sv=0.0212

* Both flip-flops store the inverse of their state bit. A TSPC output that
* stays high across a clock edge dips at that edge, and a is never high for
* two cycles running, so the counter clock taken from it has no false edge.

* ----------------------------------------------------------------------------
* Flip-flop A, a = not (a + b*mc)
* ----------------------------------------------------------------------------
* mc is read only while b is high, two clocks after a rises, so the counter
* has two input periods to update it.

* input stage
Npa1  xa1  a    vdd  vdd  pmos_lvt  l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} delvtrand={mc*agauss(0,sv/sqrt(3),1)} $ three in series, charges xa in half a cycle
Npa2  xa2  b    xa1  vdd  pmos_lvt  l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} delvtrand={mc*agauss(0,sv/sqrt(3),1)} $ three in series, charges xa in half a cycle
Npa3  xa2  mc   xa1  vdd  pmos_lvt  l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} delvtrand={mc*agauss(0,sv/sqrt(3),1)} $ three in series, charges xa in half a cycle
Npa4  xa   clk  xa2  vdd  pmos_lvt  l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} delvtrand={mc*agauss(0,sv/sqrt(3),1)} $ three in series, charges xa in half a cycle
Nna1  xa   a    vss  vss  nmos_lvt  l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)} $ discharges xa in half a cycle
Nna2  xa   b    xa3  vss  nmos_lvt  l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)} $ discharges xa in half a cycle
Nna3  xa3  mc   vss  vss  nmos_lvt  l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)} $ discharges xa in half a cycle

* evaluate and output
Npa5  ya   clk  vdd  vdd  pmos_lvt  l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)} $ precharge in half a cycle
Nna4  ya   xa   ya1  vss  nmos_lvt  l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)} $ evaluates ahead of the output stage
Nna5  ya1  clk  vss  vss  nmos_lvt  l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)} $ evaluates ahead of the output stage
Npa6  a    ya   vdd  vdd  pmos_lvt  l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)} $ drives both input stages and the buffer
Nna6  a    clk  a1   vss  nmos_lvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ falling edge is not timed
Nna7  a1   ya   vss  vss  nmos_lvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ falling edge is not timed

* ----------------------------------------------------------------------------
* Flip-flop B, b = a one clock later
* ----------------------------------------------------------------------------

Npb1  xb1  an   vdd  vdd  pmos_lvt  l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)} $ two in series
Npb2  xb   clk  xb1  vdd  pmos_lvt  l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)} $ two in series
Nnb1  xb   an   vss  vss  nmos_lvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ single device
Npb3  yb   clk  vdd  vdd  pmos_lvt  l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)} $ precharge in half a cycle
Nnb2  yb   xb   yb1  vss  nmos_lvt  l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)} $ evaluates ahead of the output stage
Nnb3  yb1  clk  vss  vss  nmos_lvt  l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)} $ evaluates ahead of the output stage
Npb4  b    yb   vdd  vdd  pmos_lvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ drives one pair in flip-flop A
Nnb4  b    clk  b1   vss  nmos_lvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ drives one pair in flip-flop A
Nnb5  b1   yb   vss  vss  nmos_lvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ drives one pair in flip-flop A

* ----------------------------------------------------------------------------
* Output buffer
* ----------------------------------------------------------------------------

Npi1  an   a   vdd  vdd  pmos_lvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ drives flip-flop B and one inverter
Nni1  an   a   vss  vss  nmos_lvt  l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj} delvtrand={mc*agauss(0,sv/sqrt(1),1)} $ drives flip-flop B and one inverter
Npi2  out  an  vdd  vdd  pmos_lvt  l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)} $ clocks three counter flip-flops
Nni2  out  an  vss  vss  nmos_lvt  l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)} $ clocks three counter flip-flops

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

Cw_xa  xa  vss {wire_cap}
Cw_xa1 xa1 vss {wire_cap}
Cw_xa2 xa2 vss {wire_cap}
Cw_xa3 xa3 vss {wire_cap}
Cw_ya  ya  vss {wire_cap}
Cw_ya1 ya1 vss {wire_cap}
Cw_a   a   vss {wire_cap}
Cw_a1  a1  vss {wire_cap}
Cw_xb  xb  vss {wire_cap}
Cw_xb1 xb1 vss {wire_cap}
Cw_yb  yb  vss {wire_cap}
Cw_yb1 yb1 vss {wire_cap}
Cw_b   b   vss {wire_cap}
Cw_b1  b1  vss {wire_cap}
Cw_an  an  vss {wire_cap}
Cw_out out vss {wire_cap}

.ends prescaler23
