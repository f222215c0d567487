# Crossings after the loop setting table was made again

The loop setting table was made again (`make table`) on the detector with its comparator clock from the ring and the split comparator replicas, and `make -j8 crossings` was then run on commit 8b90ac4. Two crossing rows that the previous table met now fail in the model.

At typical_passive_hi the table gives gm code 2 at N = 24 to 26 (bands 4 and 5, distance 0), where the previous table gave code 0 at N = 24 and 25. The model's bandwidth there is 26.6 to 28.8 MHz, against a greatest of 20 MHz, while the same codes give 11.1 to 11.6 MHz at typical in the table's own evidence. At slow_cold, N = 28 to 30 take gm code 1 in bands 8 and 9 and give 3.7 to 3.9 MHz, against a least of 5 MHz, while N = 27 in band 7 with the same codes gives 8.8 MHz.

    make -j8 crossings   (records model.typical_passive_hi.txt and model.slow_cold.txt)

The table is chosen from fits at typical, slow and fast alone, and the band does not tell the transconductor's strength at a crossing (note on the loop setting at the crossings). The step from 8.8 to 3.9 MHz between N = 27 and 28 at slow_cold, with the same codes and a band one step apart, is larger than the band can explain, and the model interpolates its detector between two sweeps whose samples resolve each edge of the transfer with two or three points (signoff/pending, model_sweep_resolution). The cause has not been found, and no fix has been made. Both rows stand in signoff/pending with these figures.
