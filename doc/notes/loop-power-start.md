# Loop bench: supply power read before the helper pump's replica settled

The ten-period transistor run of the loop bench read 0.77 mW at typical, against 1.02 mW in lock on the whole transistor deck. With a supply source on each block of the settling deck, the helper pump drew 38 µA at 10 ns, 110 µA at 50 ns and 390 µA from about 90 ns on, and no other block moved. The loop decks start with `uic`, and the pump's replica amplifier charges its 2 pF compensation capacitor on ngate from 0 V with about 1 µA, so the sinks and the replica path come up over some 80 ns. Both sources then run into the dump path while the pump is isolated, 0.27 mW of the total in lock.

The ten periods of the short run end at 44 ns, inside that start. The bench now takes the supply power in lock from the settling run, after its tail is below 0.3 ps, and adds the ring and dividers' share, the short run less the settling run over the same periods. The pump's start is the same in both runs, so it cancels in the difference.

    python3 -m censa.loop_bench --corner typical
