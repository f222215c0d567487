# Mismatch bench on seeds beyond the fixed twenty

With the comparator clock still an RC delay in ref_buffer, seeds 44 and 27 at slow lost their DC operating point: ngspice's transient ramp left the delay node at the rail, the judged period's clock came after the hold, and the bench read a tracking node (seed 44 without a lock point, seed 27 at a margin of −83 mV). At typical seed 30 lost its operating point and its clock never rose, and the bench ended with a failed measure.

On the clock from the ring (commit 8b90ac4), the same draws were run once with the bench's seed list changed and nothing else:

    python3 -m censa.detector_mismatch --corner slow --seed-list 44,27 --workers 2
    python3 -m censa.detector_mismatch --corner slow --seed-list 27,1 --workers 2
    python3 -m censa.detector_mismatch --corner typical --seed-list 30,27 --workers 2

At slow the nominal devices locked, but seed 44 and then seed 27 stopped the bench at vtune_lo before any detector run: for each draw dynamic and true gmin stepping, source stepping and the transient ramp all failed (transient op failed, timestep too small), its plain operating point failed, and the nominal devices' plain operating point, the bench's last fallback, failed too. No figure was taken for either draw. The clock no longer keeps a history, so this loss is not the one that gave a late clock before, but these two draws still have no operating point that the bench can find. The twenty fixed seeds at slow found theirs in the sign-off run of 5aa2bc9 (datasheet section 10.1).

At typical every draw ran (the third command, at commit 5aa2bc9 with the 60 mV threshold span). Seed 30 locks at both ends, 15.2 and 11.2 mV below vref, with margins of 69.9 and 74.5 mV, a spur of −84.6 dBc and the comparator clock 25.9 ps after the pulse's close and 1455 ps before the hold's end. Seed 27 locks 35.9 and 41.4 mV above vref, with margins of 57.0 and 52.1 mV and a spur of −92.9 dBc, its clock 24.4 ps after the close. The nominal devices gave 94.3 and 93.9 mV and −79.0 dBc. The bench took 15.5 CPU minutes.

The cause of the lost operating point is not known; the earlier note on the mismatch bench's operating point names the dummy switch's internal node. It stands in signoff/pending (mismatch_operating_point).
