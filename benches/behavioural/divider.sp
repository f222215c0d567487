* behavioural divider bench: prescaler23 and swallow_counter on an ideal 8 GHz clock
* ============================================================================
* divider.sp                        Division ratio of the behavioural divider
* ============================================================================
* The behavioural divider must divide by 24 + S = 32. The clock is an ideal pulse at 8 GHz that swings to vdd.

.include prescaler23.sp
.include swallow_counter.sp

Vdd     vdd 0   {vdd}
Vclk    ph2 0   PULSE(0 {vdd} 0.1n 20p 20p 42.5p 125p)
Xpre    vdd 0 ph2 mc prescaled prescaler23
Xcount  vdd 0 prescaled 0 0 0 0 mc clk_div swallow_counter swallow=8 delay=30p

.control
set num_threads=1
tran 1p 13n 0 2.5p
meas tran div2 when v(clk_div)=0.33 rise=2
meas tran div3 when v(clk_div)=0.33 rise=3
let ring_per_div = (div3 - div2)/125p
print ring_per_div
.endc
.end
