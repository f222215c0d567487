* divider bench, N = 32 at 8 GHz from an odd power-up state
* ============================================================================
* divider.sp                      Pulse-swallow divider at N = 32, 8 GHz
* ============================================================================

.include ../spice/prescaler23.sp
.include ../spice/swallow_counter.sp

.param fin=8e9 ndiv=32 edge=15p
.param aj=1.2e-15 pj=88n
.csparam tper={1/fin}
.csparam tskip={2*ndiv/fin}
.options method=trap

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The blocks have their own supply so that their power is read alone.

Vdd   vdd   0  {vdd}
Vbuf  vbuf  0  {vdd}

* ----------------------------------------------------------------------------
* Ring phase buffer and divider
* ----------------------------------------------------------------------------

Vring ring 0 PULSE(0 {vdd} 10p {edge} {edge} {0.5/fin-edge} {1/fin})
Npbuf ph2 ring vbuf vbuf pmos_rvt l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} $ ring phase buffer
Nnbuf ph2 ring 0    0    nmos_rvt l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} $ ring phase buffer
Cw_ph2 ph2 0 {wire_cap}

xpre vdd 0 ph2 mc pclk prescaler23
xcnt vdd 0 pclk s3 s2 s1 s0 mc clk_div swallow_counter

* S = 8
Vs3 s3src 0 {vdd}
Vs2 s2src 0 0
Vs1 s1src 0 0
Vs0 s0src 0 0
Rs3 s3src s3 1k
Rs2 s2src s2 1k
Rs1 s1src s1 1k
Rs0 s0src s0 1k

* PFD input
Npload pfd_in clk_div vbuf vbuf pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} $ PFD input
Nnload pfd_in clk_div 0    0    nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} $ PFD input
Cw_div    clk_div 0 {wire_cap}
Cw_pfd_in pfd_in  0 {wire_cap}

* ----------------------------------------------------------------------------
* Odd power-up state
* ----------------------------------------------------------------------------
* Both prescaler flip-flops and both divide-by-3 flip-flops start high, a state
* outside either cycle, and dynamic nodes start at mid-rail.

.ic v(xpre.a)=0.7 v(xpre.b)=0.7 v(xpre.xa)=0.35 v(xpre.ya)=0.35 v(xpre.xb)=0.35 v(xpre.yb)=0
+   v(xcnt.p1)=0.7 v(xcnt.p2)=0.7 v(xcnt.q1)=0.35 v(xcnt.q2)=0 v(mc)=0.35 v(clk_div)=0.7
+   v(xcnt.xt1.y)=0.35 v(xcnt.xt2.y)=0.35 v(xcnt.xm.y)=0.35 v(xcnt.xd.y)=0.35

.control
set num_threads=1
tran 1p 29n 0 1p uic
let vth = 0.5*v(vdd)[0]

* ----------------------------------------------------------------------------
* Edge counts
* ----------------------------------------------------------------------------
* Counting starts two output periods after power-up, because the counters
* start from an arbitrary state and can give short pulses at first. Counts
* are taken over the next four output periods, one period at a time.

let n      = length(time)
let tnow   = time[1,n-1]
let clkhi  = v(ph2) gt vth
let divhi  = v(clk_div) gt vth
let clkup  = (clkhi[1,n-1] - clkhi[0,n-2]) gt 0.5
let divup  = (divhi[1,n-1] - divhi[0,n-2]) gt 0.5
let counts = vector(4)
let edges  = vector(4)
let k = 0
while k < 4
  let first = k + 1
  let last  = k + 2
  let t_begin = -1
  let t_end   = -1
  meas tran t_begin when v(clk_div)=$&vth rise=$&first td=$&tskip
  meas tran t_end   when v(clk_div)=$&vth rise=$&last  td=$&tskip
  let inside = (tnow gt t_begin) and (tnow le t_end)
  let counts[k] = mean(clkup*inside)*length(inside)
  let edges[k]  = mean(divup*inside)*length(inside)
  if t_begin < 0 or t_end < 0
    let counts[k] = 0
  end
  let k = k + 1
end
let ratio        = mean(counts)/mean(edges)
let ratio_spread = vecmax(counts) - vecmin(counts)

* ----------------------------------------------------------------------------
* Delay from ph2 to clk_div
* ----------------------------------------------------------------------------
* Each clk_div edge is traced back through the prescaler output edge that
* launched it to the ph2 edge that launched that.

let delays = vector(4)
let k = 0
while k < 4
  let edge_index = k + 1
  let t_div  = -1
  let t_pclk = -1
  let t_ph2  = -1
  meas tran t_div when v(clk_div)=$&vth rise=$&edge_index td=$&tskip
  let from_pclk = t_div - 2*tper
  meas tran t_pclk when v(pclk)=$&vth rise=1 td=$&from_pclk
  let from_ph2 = t_pclk - tper
  meas tran t_ph2 when v(ph2)=$&vth rise=1 td=$&from_ph2
  let delays[k] = t_div - t_ph2
  if t_div < 0 or t_pclk < 0 or t_ph2 < 0
    let delays[k] = 1
  end
  let k = k + 1
end
let delay_ps        = 1e12*mean(delays)
let delay_spread_ps = 1e12*(vecmax(delays) - vecmin(delays))

* ----------------------------------------------------------------------------
* Power of both blocks
* ----------------------------------------------------------------------------

meas tran t_first when v(clk_div)=$&vth rise=1 td=$&tskip
meas tran t_last  when v(clk_div)=$&vth rise=5 td=$&tskip
meas tran idd avg i(vdd) from=$&t_first to=$&t_last
let power_uw = -1e6*idd*v(vdd)[0]

print ratio ratio_spread delay_ps delay_spread_ps power_uw
.endc
.end
