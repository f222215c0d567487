# Helper: operating point fails at the fast corner

At the fast corner (-40 °C) the bench stopped with "Transient op failed, timestep too small" and NaN on every node of fll_pfd. In reset the dynamic flip-flops, the reset gate and the output NOR gates hold stacked nodes between two devices that are off, and at -40 °C their leakage is so small that the matrix is singular. One flip-flop alone converged, two did not. A PMOS gate capacitor with drain and source both on vdd gave a singular matrix at the typical corner as well.

Three changes fixed it. The precharge device of the flip-flop now sits at vdd, so that its inner node is driven in reset. The gate capacitor of the dead-zone delay was replaced by a wider threshold inverter, whose gate load now sets the delay. The bench sets `.option rshunt=1e10`, which gives every node a 10 GΩ path to ground. The shunts move the floating isolation node of fll_cp and shift the leakage figures by up to 0.4 nA (typical and slow, compared with runs without shunts), far below the 5 nA limit. Without shunts the slow corner, where the operating point converges, gives at most 0.41 nA with en low. A deck that includes fll_pfd at -40 °C needs the same option.

    python3 -m censa.ngspice benches/helper.sp --corner fast --dir build/runs/helper/fast
