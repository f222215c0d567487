# Transconductor: lock point away from the window centre

The loop settles where a pulse delivers no charge, and the window comparator judges vhold at the next cmp_clk edge. The detector bench reports the held voltage at that edge, less vref, where the charge is zero. With the first gm slices this offset was +40, +15, +7 and −1 mV for codes 0 to 3 at typical, 2.7 ps at code 0 against a half-window of 53 mV at win code 0. Two effects added up.

- The output node, isolated from the filter by a switch between pulses, drifted to 0.69 V on the mirrors' leakage and dumped about 0.2 fC into the filter when the switch closed. That charge does not scale with the code, so it moved the low codes most.
- The pair coupled its tail and drain steps into vhold during the pulse, up to 32 mV at code 3, while vref sat on its 1 pF tap. Part of the step was still on vhold at the comparator clock.

Driving iout directly and clamping the loads to vss and the PMOS mirror gates to vdd between pulses turned the offset to −18 to −27 mV at typical and −21 to −28 mV at slow. The clamped mirror gates had to fall about 0.3 V at every pulse before the sourcing side conducted, so the sinking side won.

The block now keeps only the tail clamps. Between pulses the loads discharge themselves, and the off currents of Nmir and Nsnk, equal devices at equal gate voltage, largely cancel at the output. vref reaches the pair through a replica of the hold node (replica_cap, 5 ns to the tap), so the pair's steps land on both inputs, and the tail clamps take vhold back to its sampled value before the comparator clock. Within the pulse window the offset is then below 2.7 mV at every corner and code.

The charge after the comparator clock, up to the next sample, adds to this. It is the slow decay of the loads and mirrors after the pulse, 0.05 to 0.24 fC, and the mirrors' off current, 1.6 nA at typical and 10 nA at 110 °C, which the switch used to hold off the filter. The table gives the offset of each code over the whole reference period.

| Corner          | Code 0 (mV) | Code 1 (mV) | Code 2 (mV) | Code 3 (mV) | Largest (ps) |
|-----------------|-------------|-------------|-------------|-------------|--------------|
| typical         | +3.9        | +3.5        | +3.8        | +4.3        | 0.29         |
| slow            | +10.7       | +7.9        | +6.4        | +5.6        | 1.23         |
| fast            | +4.9        | +5.6        | +6.3        | +7.4        | 0.29         |
| slow_passive_lo | +9.9        | +8.0        | +7.2        | +7.0        | 0.89         |

The offset now varies by at most 5 mV with the code at one corner, against 41 mV before. At slow the off current sets most of it, so the low codes are worst, at 1.2 ps against a half-window of 50 mV at win code 0.

    python3 -m censa.ngspice benches/detector.sp --corner slow
