* ============================================================================
* swallow_counter_idle.sp           Swallow counter left out
* ============================================================================
* A detector sweep that reads no divider edge leaves the counter out. Its
* modulus output holds the prescaler at divide by two through the on
* resistance of an output inverter, so the prescaler still loads ph2 as it
* does in the loop, and clk_div rests low.

.subckt swallow_counter vdd vss clk s3 s2 s1 s0 mc out mc=0
Rmc    mc     vss    2k              $ an nfin=1 output NMOS in triode, about 2 kOhm
Rout   out    vss    2k
.ends swallow_counter
