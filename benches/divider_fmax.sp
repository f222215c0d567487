* divider bench, highest input frequency with exact division at S = 0 and S = 8
* ============================================================================
* divider_fmax.sp                 Divider maximum input frequency search
* ============================================================================

.include ../spice/prescaler23.sp
.include ../spice/swallow_counter.sp

.param aj=1.2e-15 pj=88n
.csparam vdd_value={vdd}
.options method=trap

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

Vdd   vdd   0  {vdd}
Vbuf  vbuf  0  {vdd}

* ----------------------------------------------------------------------------
* Ring phase buffer and divider
* ----------------------------------------------------------------------------
* The pulse is rewritten for every trial frequency.

Vring ring 0 PULSE(0 {vdd} 10p 15p 15p 47.5p 125p)
Npbuf ph2 ring vbuf vbuf pmos_rvt l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} $ ring phase buffer
Nnbuf ph2 ring 0    0    nmos_rvt l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj} $ ring phase buffer
Cw_ph2 ph2 0 {wire_cap}

xpre vdd 0 ph2 mc pclk prescaler23
xcnt vdd 0 pclk s3 s2 s1 s0 mc clk_div swallow_counter

Vs3 s3src 0 0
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

.control
set num_threads=1
let vth = vdd_value/2
let ndiv = 0
let f = 0
let f_pass = 0
let f_fail = 0
let trial = 0
let per = 0
let edge_t = 0
let width = 0
let tstop = 0
let tskip = 0
let tstep = 0
let fmax_s0_ghz = 0
let fmax_s8_ghz = 0

* ----------------------------------------------------------------------------
* Bisection on frequency for each S
* ----------------------------------------------------------------------------
* A trial passes when output periods 3 to 5 each hold exactly N input
* periods. Counting starts two output periods after power-up, because the
* counters start from an arbitrary state and can give short pulses at first.
* The first trial is at 5.5 GHz and the limit is 40 GHz.

foreach scode 0 8
  let const.ndiv = 24 + $scode
  if $scode eq 8
    alter vs3 dc = $&vdd_value
  else
    alter vs3 dc = 0
  end
  let const.f_pass = 0
  let const.f_fail = 40e9
  let const.f = 5.5e9
  let const.trial = 0
  while const.trial < 9
    let const.per = 1/const.f
    let const.edge_t = 15p
    if const.per < 60p
      let const.edge_t = const.per/4
    end
    let const.width = const.per/2 - const.edge_t
    let const.tskip = 2*const.ndiv*const.per
    let const.tstop = 6.5*const.ndiv*const.per
    let const.tstep = const.per/50
    if const.tstep > 1p
      let const.tstep = 1p
    end
    alter @vring[pulse] = [ 0 $&vdd_value 10p $&const.edge_t $&const.edge_t $&const.width $&const.per ]
    tran $&const.tstep $&const.tstop 0 $&const.tstep uic

*   count input edges in each output period
    let n     = length(time)
    let tnow  = time[1,n-1]
    let clkhi = v(ph2) gt vth
    let clkup = (clkhi[1,n-1] - clkhi[0,n-2]) gt 0.5
    let pass  = 1
    let k = 1
    while k < 4
      let next  = k + 1
      let t_begin = -1
      let t_end   = -1
      meas tran t_begin when v(clk_div)=$&vth rise=$&k td=$&const.tskip
      meas tran t_end   when v(clk_div)=$&vth rise=$&next td=$&const.tskip
      if t_begin < 0 or t_end < 0
        let pass = 0
      else
        let inside = (tnow gt t_begin) and (tnow le t_end)
        let count  = mean(clkup*inside)*length(inside)
        if abs(count - const.ndiv) > 0.5
          let pass = 0
        end
      end
      let k = k + 1
    end
    echo trial S=$scode f=$&const.f pass=$&pass

*   next trial
    if pass > 0.5
      let const.f_pass = const.f
    else
      let const.f_fail = const.f
    end
    destroy all
    if const.f_pass < 1
      break
    end
    let const.f = (const.f_pass + const.f_fail)/2
    let const.trial = const.trial + 1
  end
  if $scode eq 8
    let const.fmax_s8_ghz = const.f_pass/1e9
  else
    let const.fmax_s0_ghz = const.f_pass/1e9
  end
end

echo fmax_s0_ghz = $&const.fmax_s0_ghz
echo fmax_s8_ghz = $&const.fmax_s8_ghz
.endc
.end
