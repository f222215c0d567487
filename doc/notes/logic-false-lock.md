# Control logic: lock declared on the unstable crossing

In the first full run of the logic bench, the cold starts at fast for N = 29 and N = 31 raised lock with the sampled error near -55 ps and dropped it 30 periods later, leaving lol set. The loop was in handover with the helper quiet. The phase had swung out to the far side of the ring period and turned round there for about 30 periods before the sampler pulled it back.

The held voltage crosses vref twice in a ring period, once with the stable slope and once with the unstable one, and the window passes both. At fast N = 29 the window holds the sample between -6 and +8 ps of the lock point and again between -67 and -53 ps, beside the unstable crossing. The monitor saw 24 of 32 samples inside, an exact count, and declared lock on the turning point.

The lock condition (24 of 32 inside and an exact count) must now hold for 32 more periods on end before lock is declared during acquisition. A recovery after a window-only loss, where the count stayed right, takes the condition at once, so that the sampler can be declared within the 64 periods before the helper returns. The confirmation delays every lock flag by 0.128 us. All 27 cold starts of the logic bench then locked without a false lock, the worst within 5 ps at 2.76 us (typical, N = 25).

    python3 -m censa.logic_bench
