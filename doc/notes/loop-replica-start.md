# Loop runs: the transconductor's vref replica started at zero

On the whole transistor deck at slow the phase step fell twice as fast as the model predicted (step_error_pct 45%), and the first samples sank about 1.8 times the charge that the detector run gave for the same held voltage. The sourcing side agreed. Both runs read the same held voltage, pulse width and vhold during the pulse, so the difference lay in what the pair compared vhold with.

The loop decks start with `uic` and set the bias ladder's taps, but not the pair's reference input. ss_gm takes vref through a replica of the hold node, 6 fF behind a 5 ns resistor, so from zero it was still 127 mV below vref at the first sample, 76 mV at the second and 45 mV at the third. The pair saw that difference as a large positive held voltage and sank hard. The detector run starts the same way, and its first samples after the skipped ones were read with the replica 20 to 45 mV low, which made half of the swept period look stronger than the other half. The block benches run from an operating point and never saw it.

Every loop and detector deck now sets the replica to vref at t = 0 with the ladder's taps. A short run at slow with this start and the same reference delay shows the replica within 1 mV of vref from the first sample, as in lock.

    python3 -m censa.loop_bench --corner slow
