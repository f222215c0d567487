# Helper pump: replica loop latched, then oscillated

In the second version of fll_cp a two-stage amplifier held the replica node at vctrl by moving the PMOS source gate. The transient runs started from a valid operating point, but within 1 ns the replica node collapsed to 0.08 V and stayed there, so the bench read 117 µA up against 201 µA down at vctrl 0.325 V (typical). The load of the second stage was mirrored from the input stage, and it grew faster than the input device, which turned the loop positive. With a resistor load instead, the loop had three gain stages (amplifier, second stage, replica node). The Miller capacitor gave a right-half-plane zero near 16 MHz, and the loop gain was still 21 dB where its phase passed -180°.

The fix is a single-stage amplifier with a resistor tail that drives the sink gates (ngate) instead of the source gate. The gate of an NMOS sink sits between 0.4 and 0.52 V, where both the input pair and its mirror load stay saturated over vctrl 0.15 to 0.5 V, which a PMOS gate near 0.2 V did not allow. A 2 pF capacitor on ngate is the dominant pole. An AC analysis of the opened loop gives a unity-gain frequency of 0.25 MHz (slow, vctrl 0.15 V) to 200 MHz (fast, vctrl 0.5 V) with at least 67° of phase margin.

The latch showed in the pump-current section of the bench:

    python3 -m censa.ngspice benches/helper.sp --corner typical --dir build/runs/helper/typical
