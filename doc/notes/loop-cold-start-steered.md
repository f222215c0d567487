# Cold start on the steered transconductor

The model bench of the sign-off run on commit c757874, the first on the transconductor by current steering, its loop setting table and its kept fits, lost cold starts that the previous detector made. Calibration ended in FAILED, with no lock within 3000 reference periods, at N = 31 at typical (band 8), at N = 24 at slow (band 9, where N = 25 also took 5.23 µs), and at N = 29 and 31 at typical with the passives 20% high. At fast with the passives high it failed at 7 of 9 N, as before. Every other N locked in 1.5 to 2.7 µs, and the bandwidth and phase margin rows held at typical and slow (10.1 to 13.3 MHz and 61.6° at typical, 7.6 to 11.1 MHz and 63.0° at slow).

The cause is not found yet. The loop at those bands has bandwidth and margin like its neighbours, so the failure lies in the calibration sequence, not in the loop's linear gain. The candidates are the handover and lock checks of censa_ctrl against a detector whose polarity is now reversed and whose lock point moves with vctrl (the model takes the lock point from its fitted detector, whose zero sits a few mV off vref and moves with the band), and the tune-monitor step, which now sees the lock point at the other edge of the ring's cycle. The next step is to run one failing case alone (python3 -m censa.model_bench --corner typical) and read the logic's state sequence and the held samples at handover.

cold_start_lock stands in signoff/pending at typical and slow with these figures.

    signoff run signoff/censa.toml (model bench at typical, slow and the crossings)
