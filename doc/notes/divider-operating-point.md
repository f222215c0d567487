# Divider: no DC operating point

The operating point of the divider bench did not converge. Gmin stepping, source stepping and the transient operating point all failed, ending in "Transient op failed, timestep too small". The TSPC flip-flops keep their state on dynamic nodes, and the nodes inside their transistor stacks have no DC path while the clock and data devices are off, so the DC problem has no well-defined solution. With `.option rshunt=1e10` the operating point was found at the fast corner, but the typical corner still stopped with a singular matrix on a stack node of the divide-by-3 flip-flop.

The benches therefore skip the operating point and start the transient with `uic`. An `.ic` line sets an odd power-up state (both prescaler flip-flops and both divide-by-3 flip-flops high, dynamic nodes at mid-rail), so the same run also shows that the divider starts by itself. A deck that contains the divider needs `uic` as well.

The failure was shown by deleting `uic` from the `tran` line of benches/divider.sp and running

    python3 -m censa.ngspice benches/divider.sp --corner typical
