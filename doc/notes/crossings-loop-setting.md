# Crossings: loop gain and calibration outside the three corners

The model bench run at the six crossings (`make -j8 crossings`, which fits the blocks at each crossing and starts the model cold with censa_ctrl around it) met every model row at fast_hot_low, typical_passive_lo and slow_passive_lo, and missed rows at the other three.

| Crossing           | Bandwidth (MHz) | Least phase margin | Cold start, worst N      |
|--------------------|-----------------|--------------------|--------------------------|
| slow_cold          | 2.65 to 4.41    | 42.7°              | no lock at 2 of 9 N, 3.07 µs at N = 25 |
| typical_passive_hi | 6.58 to 10.67   | 61.7°              | 3.25 µs at N = 25        |
| fast_passive_hi    | 3.95 to 8.48    | 52.8°              | no lock at 7 of 9 N      |

At slow_cold the cause is the loop setting. The table picks gm and win codes from the band's distance to its typical band, and it was made from the fits at typical, slow and fast. At slow_cold the ring is fast and the transconductor weak (5 µA of bias at typical, 3.0 µA there), so N = 32 lands two bands above typical, where the table gives gm code 1 and the crossover falls to 1.75 MHz. At fast_passive_hi the ring is faster still (bands 0 to 6 serve N = 24 to 32) and the table gives gm code 0 at N = 31 and 32. Calibration ends in FAILED at 7 of 9 N; at N = 32 the band search settled on band 5, the tuning monitor stepped to band 6, and after the helper the logic went to FAILED with the phase still slipping. That sequence was not traced further. A band says how fast the ring is, and not how strong the transconductor is, so a table indexed by band alone cannot hold slow_cold and the three signed-off corners at once.

Not mended. The fix needs a measure of the transconductor's strength at start-up (for example its bias current against a replica, or a gm code search on the sampler's own response) so that the code follows the corner and not only the band. Both crossings, and the 3.25 µs cold start at typical_passive_hi, stand in `signoff/pending`.

    make -j8 crossings
