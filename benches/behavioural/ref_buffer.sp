* ============================================================================
* ref_buffer.sp                     Behavioural reference squarer
* ============================================================================

.subckt ref_buffer vdd vss ref_in clk_ref samp mc=0 sharp=20
Cin    ref_in vss 1f
Bsq    sq vss V = 0.5*v(vdd)*(1 + tanh(sharp*(v(ref_in) - 0.5*v(vdd))/v(vdd)))
Rclk   sq clk_ref 300
Bsamp  nsamp vss V = v(vdd) - v(sq)
Rsamp  nsamp samp 300
.ends ref_buffer
