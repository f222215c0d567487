# Bias bench: the start-up stopped on a time step too small at two crossings

`make -j8 crossings` on the current netlists stopped the bias bench at slow_cold (time step too small on en at 1.03 ns) and at typical_passive_hi (the same at 0.87 ns), at the end of its 1 ns supply ramp, as R32 had found at slow_cold. The bench allowed steps of up to 20 ps, so at the ramp's corner ngspice took one long step through the enable inverter's switching at -40 C or with the high passives, and could not recover by cutting it.

The bench's largest step is now 5 ps and the ramp stays 1 ns. It starts at all six crossings (ibias_gm 2.98 uA at slow_cold, start within 14.1 ns), and at typical, slow and fast it gives the window taps and preset tap of datasheet section 4 unchanged. A 1 ps smallest step with the 20 ps largest step still stopped, at 0.97 ns.

    make -j8 crossings
    python3 -m censa.ngspice benches/bias_cgm.sp --corner slow_cold
