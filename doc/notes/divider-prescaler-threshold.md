# Divider: prescaler on rvt devices

With rvt devices in the prescaler, the highest input frequency with exact division at the slow corner was 14.4 GHz for S = 8 against 19.0 GHz for S = 0. The modulus path sets the limit. Flip-flop A must charge its input node through three PMOS devices in series (a, b or mc, and the clock) within the low half of the clock, and it must do so after mc has come through the counter. The requirement at the slow corner is 10.45 GHz (the ring's highest frequency plus 10%), so the margin for S = 8 was only 1.38.

The prescaler now uses lvt devices, and the counter keeps rvt. The limits at the slow corner rose to 19.0 GHz (S = 8) and 21.5 GHz (S = 0). The extra leakage is of no concern, because the slowest dynamic node of the prescaler is held for less than a period of the input clock.

    python3 -m censa.ngspice benches/divider_fmax.sp --corner slow
