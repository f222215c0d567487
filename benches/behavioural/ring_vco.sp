* ============================================================================
* ring_vco.sp                       Behavioural ring oscillator
* ============================================================================
* The phase is kept as its excess over fnom*time, so the integrator node stays
* small and the simulator's relative tolerance does not blur it.
* In band bandref the frequency is the cubic c0..c3 in (vctrl - vmid), which
* goes on along its end tangent outside vlow to vhigh. Other bands are scaled
* by step for each code away from bandref.

.subckt ring_vco vdd vss vctrl band3 band2 band1 band0 en ph0 ph1 ph2 mc=0
+ fnom=8e9 bandref=9 step=1.065 vmid=0.325 vlow=0.15 vhigh=0.5
+ c0=8e9 c1=2.8e9 c2=0 c3=0 sharp=3 rout=300

* band code and frequency
Bcode  code vss V = (v(band3)>0.35)*8 + (v(band2)>0.35)*4 + (v(band1)>0.35)*2 + (v(band0)>0.35)
Bend   dv   vss V = min(max(v(vctrl), vlow), vhigh) - vmid
Bover  over vss V = v(vctrl) - vmid - v(dv)
Bfreq  freq vss V = 1e-9*pow(step, v(code)-bandref)*(c0 + v(dv)*(c1 + v(dv)*(c2 + v(dv)*c3)) + (c1 + v(dv)*(2*c2 + 3*c3*v(dv)))*v(over))

* excess phase in cycles
Cphase phase vss 1e-12
Bphase vss phase I = 1e-12*(1e9*v(freq) - fnom)*(v(en)>0.35)

* phase outputs
Bph0 p0 vss V = 0.5*v(vdd)*(1 + tanh(sharp*sin(2*pi*(fnom*time + v(phase)))))
Bph1 p1 vss V = 0.5*v(vdd)*(1 + tanh(sharp*sin(2*pi*(fnom*time + v(phase) - 1/3))))
Bph2 p2 vss V = 0.5*v(vdd)*(1 + tanh(sharp*sin(2*pi*(fnom*time + v(phase) - 2/3))))
Rph0 p0 ph0 {rout}
Rph1 p1 ph1 {rout}
Rph2 p2 ph2 {rout}
.ends ring_vco
