* ============================================================================
* out_buffer.sp                     Behavioural output buffer
* ============================================================================

.subckt out_buffer vdd vss in en clk_out mc=0
Cin    in vss 0.5f
Bout   nout vss V = 0.5*v(vdd)*(1 - tanh(8*(v(in) - 0.5*v(vdd))/v(vdd)))*(v(en) > 0.35)
Rout   nout clk_out 100
.ends out_buffer
