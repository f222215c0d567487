# Transconductor: input pair out of saturation at the slow corner

The first ss_gm loaded its 8-fin pmos_lvt pair with 2-fin nmos_rvt diodes at 2.5 µA a fin. At the slow corner the diodes sat at 0.35 V while the tail stood 0.2 V above vref, at 0.43 V, so the pair had 82 mV across it, under three times kT/q at 110 °C. Its charge per volt of held error fell to 61% of the typical figure, and its charge per picosecond of ring phase to 35%, because the sampler's gain falls at slow as well.

The loads are now nmos_lvt diodes with one fin for each fin of the input pair, and the pair and loads run at 0.42 µA a fin. The loads then sit at 0.15 V at slow, and the lower density takes about 15 mV off the tail. The pair keeps 0.26 V at slow and 0.24 V at slow_passive_lo, where ibias_gm is 7.7 µA, and the charge per volt at slow is 93% of typical. nmos_slvt loads would have left more headroom, but they leak 7.7 nA a fin at 110 °C against 1.2 nA for lvt, and that leakage reaches the filter now that the outputs drive it directly (doc/notes/gm-lock-offset.md).

The table gives code 3 of the new block against the first block, both on the detector bench (bias from bias_cgm, comparator load, loop filter). The first block's figures come from the same bench with the earlier netlist, which had no gm code.

| Corner          | Pair V_SD (mV)  | Charge per volt (fC/V) | Charge per ps (fC/ps) |
|-----------------|-----------------|------------------------|-----------------------|
| typical         | 128 → 326       | 23.1 → 23.7            | 0.351 → 0.355         |
| slow            | 82 → 260        | 14.1 → 22.0            | 0.124 → 0.192         |
| fast            | 172 → 389       | 28.0 → 22.1            | 0.721 → 0.560         |
| slow_passive_lo | 76 → 239        | 14.9 → 29.1            | 0.167 → 0.324         |

The charge per picosecond now spreads 2.9:1 over these corners instead of 5.8:1. The rest of the spread is the sampler's gain, 8.7 to 25.4 mV/ps, which the gm code is there to take up.

    python3 -m censa.ngspice benches/detector.sp --corner slow
