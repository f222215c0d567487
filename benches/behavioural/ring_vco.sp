* ============================================================================
* ring_vco.sp                       Behavioural ring oscillator
* ============================================================================
* The phase is kept as its excess over fnom*time, so the integrator node stays
* small and the simulator's relative tolerance does not blur it.

.subckt ring_vco vdd vss vctrl band3 band2 band1 band0 en ph0 ph1 ph2 mc=0
+ fnom=8e9 fband9=8e9 step=1.065 kvco=0.35 vmid=0.325 sharp=3 phase0=0

* band code and frequency
Bcode  code vss V = (v(band3)>0.35)*8 + (v(band2)>0.35)*4 + (v(band1)>0.35)*2 + (v(band0)>0.35)
Bfreq  freq vss V = 1e-9*fband9*pow(step, v(code)-9)*(1 + kvco*(v(vctrl)-vmid))

* excess phase in cycles
Cphase phase vss 1e-12
Bphase vss phase I = 1e-12*(1e9*v(freq) - fnom)*(v(en)>0.35)
.ic v(phase)={phase0}

* phase outputs
Bph0 p0 vss V = 0.5*v(vdd)*(1 + tanh(sharp*sin(2*pi*(fnom*time + v(phase)))))
Bph1 p1 vss V = 0.5*v(vdd)*(1 + tanh(sharp*sin(2*pi*(fnom*time + v(phase) - 1/3))))
Bph2 p2 vss V = 0.5*v(vdd)*(1 + tanh(sharp*sin(2*pi*(fnom*time + v(phase) - 2/3))))
Rph0 p0 ph0 300
Rph1 p1 ph1 300
Rph2 p2 ph2 300
.ends ring_vco
