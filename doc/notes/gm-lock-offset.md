# Transconductor: lock point away from the window centre

The loop settles where a pulse delivers no charge, and the window comparator judges vhold at the next cmp_clk edge. The detector bench reports the held voltage at that edge, less vref, where the charge is zero. With the first gm slices this offset was +40, +15, +7 and −1 mV for codes 0 to 3 at typical, 2.7 ps at code 0 against a half-window of 53 mV at win code 0. Two effects added up.

- The output node, isolated from the filter by a switch between pulses, drifted to 0.69 V on the mirrors' leakage and dumped about 0.2 fC into the filter when the switch closed. That charge does not scale with the code, so it moved the low codes most.
- The pair coupled its tail and drain steps into vhold during the pulse, up to 32 mV at code 3, while vref sat on its 1 pF tap. Part of the step was still on vhold at the comparator clock.

Driving iout directly and clamping the loads to vss and the PMOS mirror gates to vdd between pulses turned the offset to −18 to −27 mV at typical and −21 to −28 mV at slow. The clamped mirror gates had to fall about 0.3 V at every pulse before the sourcing side conducted, so the sinking side won.

The block now keeps only the tail clamps. Between pulses the loads discharge themselves, and the off currents of Nmir and Nsnk, equal devices at equal gate voltage, cancel at the output. vref reaches the pair through a replica of the hold node (replica_cap, 5 ns to the tap), so the pair's steps land on both inputs, and the tail clamps take vhold back to its sampled value before the comparator clock. The table gives the offset of each code with the final block.

| Corner          | Code 0 (mV) | Code 1 (mV) | Code 2 (mV) | Code 3 (mV) | Largest (ps) |
|-----------------|-------------|-------------|-------------|-------------|--------------|
| typical         | −2.1        | −2.6        | −2.7        | −2.0        | 0.18         |
| slow            | +1.9        | +0.3        | −0.3        | −0.3        | 0.21         |
| fast            | −2.2        | −2.7        | −2.3        | −1.0        | 0.11         |
| slow_passive_lo | −0.9        | −1.7        | −1.7        | −1.2        | 0.16         |

    python3 -m censa.ngspice benches/detector.sp --corner typical
