* ============================================================================
* prescaler23.sp                    Behavioural dual-modulus prescaler
* ============================================================================

.subckt prescaler23 vdd vss clk mc out mm=0
Ain    [clk mc] [dclk dmc] level
.model level adc_bridge in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p
Anor   [q1 q2] d1 nor2
Aand   [q1 dmc] d2 and2
.model nor2 d_nor rise_delay=2p fall_delay=2p
.model and2 d_and rise_delay=2p fall_delay=2p
Aff1   d1 dclk NULL NULL q1 q1b flop
Aff2   d2 dclk NULL NULL q2 q2b flop
.model flop d_dff clk_delay=8p set_delay=8p reset_delay=8p rise_delay=1p fall_delay=1p
Aout   [q1] [out_drive] edge
Rout   out_drive out 200
.model edge dac_bridge out_low=0 out_high=0.7 t_rise=15p t_fall=15p
.ends prescaler23
