# Ring: bank span too small with 20 nm capacitors

At 20 nm a FinFET gate capacitor is only about 2.2 times larger on than off, because its overlap capacitance (0.023 fF a fin) stays when the channel is off. A bank of such capacitors cannot stretch the period by more than 2.2 times however large it is, and far less while band 15 still reaches 12 GHz. The bands need 2.4 from band 0 at 0.15 V to band 15 at 0.5 V at typical, because the slow corner runs at 0.73 times typical at the top and the fast corner at 1.21 times at the bottom.

With the present fin counts at 20 nm, band 0 at 0.15 V ran at 6.97 GHz and band 15 at 0.5 V at 12.04 GHz (typical), a span of 1.73, so band 0 would sit near 8.4 GHz at the fast corner. The bank capacitors are now 60 nm long, which gives about 4.5 times the off capacitance when on, and the same fins give 4.37 to 12.04 GHz.

The failure was shown by setting l=20n on the Nseg devices of spice/ring_vco.sp and running the bench with `.param band=0 vtune=0.15` and then `.param band=15 vtune=0.5`:

    python3 -m censa.ngspice benches/ring_vco.sp --corner typical
