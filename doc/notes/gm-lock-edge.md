# Transconductor by current steering: the lock edge

The first cut of the steered transconductor kept the old polarity, so the loop locked where the isolation inverter's output rises through vref, and vhold drove the pair's side whose current is not mirrored to the output. Its lock point sat 16 mV above vref at typical in the detector bench.

The cause was the tail. On the rising crossing the vhold side of the pair turns off as the hold is taken, the tail node rises behind it at the rate that the tail current allows, and its step reaches vhold and the reference replica through the pair's gate-source capacitance after the hold, about 10 mV of common mode that the pair does not reject in the 50 ps left before the pulse. The held voltage then no longer matched the voltage at which the charge crossed zero.

The fix takes the falling crossing. vhold now drives the mirrored side, and the output is I_T/4 − I_h/2, positive into vctrl when vhold is above vref. On the falling crossing the vhold side is turning on at the hold, the tail node stays put, and the lock point moved to within a few mV of vref at typical. K_pd is now negative (about −15 mV/ps at typical), and every search for the lock point looks for the falling crossing (detector bench, mismatch bench, loop bench).

    python3 -m censa.ngspice benches/detector.sp --corner typical
