* ============================================================================
* fll_pfd.sp                        Behavioural helper PFD with dead zone
* ============================================================================

.subckt fll_pfd vdd vss clk_ref clk_div en up dn mc=0 dead=300p
Ain    [clk_ref clk_div en] [dref ddiv den] level
.model level adc_bridge in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p
Aref   den dref NULL clear lead_ref lead_refb flop
Adiv   den ddiv NULL clear lead_div lead_divb flop
.model flop d_dff clk_delay=10p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p
Aboth  [lead_ref lead_div] both and2
.model and2 d_and rise_delay=2p fall_delay=2p
Areset both clear reset_wait
.model reset_wait d_buffer rise_delay=40p fall_delay=40p

* dead zone
Alref  lead_ref late_ref dead_wait
Aldiv  lead_div late_div dead_wait
.model dead_wait d_buffer rise_delay={dead} fall_delay={dead}
Aup    [lead_ref late_ref] dup and2
Adn    [lead_div late_div] ddn and2
Aout   [dup ddn] [up dn] edge
.model edge dac_bridge out_low=0 out_high=0.7 t_rise=20p t_fall=20p
.ends fll_pfd
