# Control logic: false cal_fail at the bottom band

At fast and N = 24 the ring runs at 0.952 (band 0) and 1.013 (band 1) of the target at vpreset. With the ring 0.5% faster than its fit, the search found band 1 too fast and ended at band 0 with a count of 30. The check count that follows a search ending at band 0 or 15 failed on a count off by more than one on either side, so it raised cal_fail, although band 1's fine tune covers the target.

A search ends at band 0 only when band 1 is too fast, and at band 15 only when band 15 is not, so the check is now one-sided. At band 0 only a count above the target fails, at band 15 only one below. The tolerance is two counts of 32, because the fine tune reaches at least 6% beyond vpreset at both ends of the bank at every corner (6.1% down at band 0 at slow is the least), which is 1.9 counts, and the count itself is good to one.

    python3 -m censa.logic_bench --case band_bottom_fast_n24_050
