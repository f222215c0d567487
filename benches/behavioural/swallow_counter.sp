* ============================================================================
* swallow_counter.sp                Behavioural P and S counters
* ============================================================================
* The swallow count is a parameter here, so s3..s0 are not read. Two dividers
* by P on one clock and one start count keep mc aligned with the output.
* out_delay is added to the output alone, so that the divider's edge can be
* placed where the transistor divider puts it without moving mc.

.subckt swallow_counter vdd vss clk s3 s2 s1 s0 mc out mm=0 swallow=8 delay=8p out_delay=0
Ain    [clk] [dclk] level
.model level adc_bridge in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p
Aout   dclk dout by_p
.model by_p d_fdiv div_factor=12 high_cycles=6 i_count=0 rise_delay={delay+out_delay} fall_delay={delay+out_delay}
Amc    dclk dmc by_p_swallow
.model by_p_swallow d_fdiv div_factor=12 high_cycles={swallow} i_count=0 rise_delay={delay} fall_delay={delay}
Abr    [dmc dout] [mc_drive out_drive] edge
Rmc    mc_drive  mc  200
Rout   out_drive out 200
.model edge dac_bridge out_low=0 out_high=0.7 t_rise=15p t_fall=15p
.ends swallow_counter
