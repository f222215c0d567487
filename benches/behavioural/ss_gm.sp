* ============================================================================
* ss_gm.sp                          Behavioural pulsed transconductor
* ============================================================================
* The pulse is timed from the start of the hold, since this model does not
* count ring edges. tpulse stands for three ring periods at 8 GHz.

.subckt ss_gm vdd vss vhold vref samp tap en ibias iout mc=0 gm=54u tpulse=312p
Rdiode ibias vss 60k

* hold age
Cage   age vss 1p
Iage   vss age 1u
Sreset age vss samp vss clear
.model clear sw vt=0.35 vh=0.01 ron=10 roff=1e12

Bout   vss iout I = gm*(v(vref) - v(vhold))*(v(age) < 1e-6*tpulse/1e-12)*(v(samp) < 0.35)*(v(en) > 0.35)
.ends ss_gm
