# Transconductor: low gm codes short of their ratio

The first cut of gm[1:0] sliced the input pair and its tail (8, 4, 4 and 8 fins a side) over one set of loads and mirrors. Every pulse starts with the loads, the mirror gates and the tails close to a rail, and a node shared by all slices charges at the rate of the current of the slices that are on. At code 0 a third of the current had to charge the whole shared load, so a larger part of the 330 ps pulse was lost, and code 0 gave 0.23 of the charge per volt of code 3 at typical against 0.33 by fins.

Each slice was then given its own tail, loads and mirrors, at one fin of each for every fin of the pair. A split of 3, 1, 2 and 2 units still gave 0.46 at code 0 against 0.375 by fins. The one-unit slice carried the same wire capacitance and clamp devices as the larger slices, charged more slowly and delivered less per unit, so code 1 added little to code 0.

The block now uses 3, 2, 2 and 3 units, so no slice has fewer than two, and codes 0 to 3 carry 3, 5, 7 and 10 units. The table gives the charge per volt of each code against code 3 on the detector bench.

| Corner          | Code 0 | Code 1 | Code 2 | Code 3 (fC/V) |
|-----------------|--------|--------|--------|---------------|
| target          | 0.35   | 0.50   | 0.70   | 1.00          |
| typical         | 0.319  | 0.509  | 0.701  | 23.7          |
| slow            | 0.314  | 0.503  | 0.705  | 22.0          |
| fast            | 0.340  | 0.517  | 0.699  | 22.1          |
| slow_passive_lo | 0.319  | 0.509  | 0.708  | 29.1          |

Code 0 stays within 10% of its target at every corner, the others within 4%. Code 0 has a 3-fin input device a side, so its offset is about 1.6 times that of the 8-fin pair of the first block.

    python3 -m censa.ngspice benches/detector.sp --corner typical
