* ============================================================================
* window_comparator.sp              Behavioural clocked window comparator
* ============================================================================

.subckt window_comparator vdd vss vhold vhi vlo cmp_clk win_hi win_lo mc=0
Aabove [%vd(vhold vhi)] [above] level
Abelow [%vd(vlo vhold)] [below] level
Aclock [cmp_clk] [clock] level_clk
.model level adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p
.model level_clk adc_bridge in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p
Ahi    above clock NULL NULL hi_q hi_qb latch
Alo    below clock NULL NULL lo_q lo_qb latch
.model latch d_dff clk_delay=20p set_delay=20p reset_delay=20p rise_delay=1p fall_delay=1p
Aout   [hi_q lo_q] [win_hi win_lo] levels
.model levels dac_bridge out_low=0 out_high=0.7 t_rise=20p t_fall=20p
.ends window_comparator
