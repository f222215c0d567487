* ============================================================================
* ref_buffer.sp                     Behavioural reference squarer
* ============================================================================

.subckt ref_buffer vdd vss ref_in clk_ref samp cmp_clk mc=0 sharp=20 delay=700p
Cin    ref_in vss 1f
Bsq    sq vss V = 0.5*v(vdd)*(1 + tanh(sharp*(v(ref_in) - 0.5*v(vdd))/v(vdd)))
Rclk   sq clk_ref 300
Bsamp  nsamp vss V = v(vdd) - v(sq)
Rsamp  nsamp samp 300

* comparator clock delay
Aclk   [sq] [dclk] level
.model level adc_bridge in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p
Adel   dclk dlate wait
.model wait d_buffer rise_delay={delay} fall_delay={delay}
Aout   [dlate] [cmp_clk] edge
.model edge dac_bridge out_low=0 out_high=0.7 t_rise=20p t_fall=20p
.ends ref_buffer
