* ============================================================================
* ss_gm.sp                          Behavioural pulsed transconductor
* ============================================================================
* The pulse is timed from the start of the hold, since this model does not
* count ring edges. tpulse stands for three ring periods at 8 GHz. gm is the
* value at code 3, and ratio0 to ratio2 scale it for codes 0 to 2.

.subckt ss_gm vdd vss vhold vref samp tap en gm1 gm0 ibias iout mc=0 gm=54u tpulse=312p ratio0=0.32 ratio1=0.51 ratio2=0.70
Rdiode ibias vss 60k

* hold age
Cage   age vss 1p
Iage   vss age 1u
Sreset age vss samp vss clear
.model clear sw vt=0.35 vh=0.01 ron=10 roff=1e12

* code ratio
Bratio ratio vss V = (v(gm1) < 0.35)*((v(gm0) < 0.35)*ratio0 + (v(gm0) > 0.35)*ratio1) + (v(gm1) > 0.35)*((v(gm0) < 0.35)*ratio2 + (v(gm0) > 0.35))

Bout   vss iout I = gm*v(ratio)*(v(vref) - v(vhold))*(v(age) < 1e-6*tpulse/1e-12)*(v(samp) < 0.35)*(v(en) > 0.35)
.ends ss_gm
