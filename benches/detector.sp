* CENSA detector bench: sampler and pulsed transconductor against ring phase

.include ../spice/ss_sampler.sp
.include ../spice/ss_gm.sp

.param tdel=1.995n vctl=0.33
.subckt stand_in vdd vss a y n=3
Np y a vdd vdd pmos_rvt l=20n nfin={n}
Nn y a vss vss nmos_rvt l=20n nfin={n}
.ends

Vdd    vdd 0 {vdd}
Vring  ring 0 PULSE(0 {vdd} {tdel} 15p 15p 47.5p 125p)
Xring  vdd 0 ring tap stand_in n=3
Vclk   clk 0 PULSE(0 {vdd} 2n 20p 20p 2n 4n)
Xclk   vdd 0 clk samp stand_in n=4
Vref   nref 0 {0.33*vdd}
Rref   nref vref 1k
Cref   vref 0 200f
Ven    en 0 {vdd}
Ibias  vdd ibias 5u
Vctl   iout 0 {vctl}

Xsamp  vdd 0 tap samp vhold ss_sampler
Xgm    vdd 0 vhold vref samp tap en ibias iout ss_gm

.control
set wr_singlescale
option numdgt=10
foreach offset -18p -15p -12p -10p -8p
  alterparam tdel = {1.995n + $offset}
  reset
  tran 1p 7.2n 0 1p uic
  meas tran vh find v(vhold) at=6.6n
  meas tran vr find v(vref) at=6.6n
  meas tran q integ i(vctl) from=6n to=7.2n
  meas tran ts when v(samp)=0.35 fall=2
  meas tran tx when v(xsamp.iso)=0.231 rise=1 from=5.9n
  meas tran tp when v(xgm.pulse)=0.35 fall=2
  let dv = vh - vr
  let tq = q*1e15
  let width = (tp-ts)*1e12
  let lead = (ts-tx)*1e12
  echo "offset $offset"
  print dv tq width lead
end
.endc
.end
