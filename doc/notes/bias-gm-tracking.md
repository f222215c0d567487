# Bias: gm*R of the transconductor at the crossings

The bench measures gm of a copy of the ss_gm input stage (8-fin pmos_lvt pair at 5 uA a side) and multiplies it by the core resistor. With the pair held in saturation, gm*R moves by -4% to +2% over the three corners and by +6% and -8% for resistors at 1.2 and 0.8, but by -19% at slow_passive_lo and +16% at fast_passive_hi. In the core itself, gm*R of the reference diode ranged from 1.88 to 2.28 against ln 8 = 2.08. The cause is the PMOS mirror of the core. Its diode sits at vdd - vp and its partner at vdd - vn, and vp - vn runs from -6 mV at slow_cold to +100 mV at fast_passive_hi, mostly with the supply, which moves their current ratio by 10% in weak inversion.

Four versions were tried. The first three were judged on an 8-fin nmos_rvt pair at the core's density, the last on the ss_gm copy.

1. 5 uA core, K = 8, 4-fin PMOS mirror: -13% to +10% at the crossings.
2. 128-fin PMOS mirror, for matching: -18% to +15%, because the deeper weak inversion makes drain-induced barrier lowering count for more.
3. 16 kOhm in series with either mirror drain to level the drain voltages: the ratio of the extremes moved only from 1.21 to 1.18.
4. A pmos_lvt core at the density of the ss_gm pair: -18% to +19%, and the fast corner did not converge.

The block keeps a 10 uA nmos_rvt core (32 and 256 fins, 8-fin PMOS mirror at 1.25 uA a fin), which halves the core's random offset against version 1. Holding the mirror drains equal needs cascodes, and 0.665 V leaves no room for them above a 0.3 V NMOS and a 0.3 V PMOS. The remaining spread is left to the loop's bandwidth margin.

With its own 2-fin diode loads the ss_gm pair has only 76 mV across it at 0.665 V and leaves saturation, so gm*R with those loads falls by a third at the slow corner and by half at slow_passive_lo. That belongs to ss_gm.

    python3 -m censa.ngspice benches/bias_cgm.sp --corner slow_passive_lo
