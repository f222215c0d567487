* ============================================================================
* ss_gm.sp                          Behavioural steered transconductor
* ============================================================================
* The pulse is timed from the start of the hold, since this model does not
* count ring edges. tdelay stands for one ring period and a flop at 8 GHz,
* tpulse for three ring periods, and tclk for the comparator clock's gates
* after the pulse's close; the clock runs with en low, is held low with
* en_ring low, and here falls where the hold ends. gm is the value at code
* 3, where gm*tpulse is the transistor block's charge per volt at typical,
* and ratio0 to ratio2 scale it for codes 0 to 2. Current flows into iout
* while vhold is above vref.

.subckt ss_gm vdd vss vhold vref samp tap en gm1 gm0 ibias iout cmp_clk en_ring mc=0 gm=56.1u tdelay=145p tpulse=371p tclk=15p ratio0=0.325 ratio1=0.53 ratio2=0.725
Rdiode ibias vss 60k

* hold age
Cage   age vss 1p
Iage   vss age 1u
Sreset age vss samp vss clear
.model clear sw vt=0.35 vh=0.01 ron=10 roff=1e12

* pulse, from the age at 1 uV a ps
Bpulse pulse vss V = v(vdd)*(v(age) >= 1e-6*tdelay/1e-12)*(v(age) < 1e-6*(tdelay + tpulse)/1e-12)*(v(samp) < 0.35)*(v(en) > 0.35)

* comparator clock
Bclk   nclk vss V = v(vdd)*(v(age) >= 1e-6*(tdelay + tpulse + tclk)/1e-12)*(v(samp) < 0.35)*(v(en_ring) > 0.35)
Rclk   nclk cmp_clk 300

* code ratio
Bratio ratio vss V = (v(gm1) < 0.35)*((v(gm0) < 0.35)*ratio0 + (v(gm0) > 0.35)*ratio1) + (v(gm1) > 0.35)*((v(gm0) < 0.35)*ratio2 + (v(gm0) > 0.35))

Bout   vss iout I = gm*v(ratio)*(v(vhold) - v(vref))*(v(pulse) > 0.5*v(vdd))
.ends ss_gm
