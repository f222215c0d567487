* ============================================================================
* ss_sampler.sp                     Behavioural sampler and hold capacitor
* ============================================================================

.subckt ss_sampler vdd vss tap samp vhold mc=0 ron=1k chold=10f
Biso   iso vss V = v(vdd) - v(tap)
Ssw    iso vhold samp vss track
.model track sw vt=0.35 vh=0.01 ron={ron} roff=1e12
Chold  vhold vss {chold}
.ends ss_sampler
