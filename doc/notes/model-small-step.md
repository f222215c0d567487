# Loop model: the 2 ps step overshoots more on transistors than in the model

With model_agreement read from rise time and overshoot, the settling run at typical agrees with the model on the 10 ps step (rise 49.0 ns against 45.4 ns, overshoot 19.8% against 17.4%, 12.3%), but not on the 2 ps step taken from lock at period 92. There the rise agrees (35.1 ns against 33.2 ns, 5.6%) and the overshoot does not: 27.3% on the run against 17.8% in the model, 34.8%. The transistor loop overshoots more on the small step than on the large one, where a linear loop would overshoot the same and the model nearly does (17.8% and 17.4%).

A higher detector gain does not explain it, because in this loop more gain gives less overshoot (the model with 1.2 times its charge gives 16.3%). Extra phase lag of about 10° at the crossover would. A candidate is the sampler's memory: the hold capacitor keeps part of the previous sample, which adds a pole that the detector sweep cannot see, because its phase walks only 1/24 cycle a period. The sweep's coarse phase grid is another: with 12 phases a cycle the slope at the lock point came out 20% lower than with 24, so the interpolation between phases moves the model's gain.

Part of the gap was the comparison itself. The settling run's behavioural ring cannot feel the sampler's kick, but the model it was compared with carried the kick that the detector sweep measured on the transistor ring. With the kick left out of the model, as the settling run leaves it out, the same run agrees within 6.0% on the 10 ps step (overshoot 19.8% against 19.8%) and within 22.4% on the 2 ps step (overshoot 27.3% against 21.2%, rise 35.1 ns against 31.6 ns). The settling run is now compared with the model without its kick, and the whole transistor deck with the whole model.

The whole transistor deck shows the same, more strongly. From a 10 ps step it rose in 36.0 ns against the model's 51.3 ns at typical and overshot 28.7% against 17.5%, and the gap is larger at slow (rise 26.3 against 40.7 ns, overshoot 23.4% against 9.5%) and at fast (47.9 against 61.7 ns, 24.8% against 16.1%), with the model that included the kick measured on the twin runs sample by sample. That kick scattered by some 40 fs between neighbouring phases, because the two runs take different time steps after the first reference edge, and a kick that follows the sampled phase acts as a feedback path of its own: in the typical loop bench of commit 52f99de it slowed the model's 2 ps step from about 32 ns to 48.7 ns and cut its overshoot to 10.3%. The fit now keeps only the mean kick over the period, a constant. The transistor loop has less phase margin than the model's, so the phase_margin row, which the model gives, may be optimistic.

The rest is not mended yet. model_agreement stands in signoff/pending with the figures of the sign-off run. Next steps: measure the sampler's memory with a reference that steps by a few ps every other period on the detector deck, and give the model a held-voltage state if it is there.

    python3 -m censa.loop_bench --corner typical
    (the settling run of that bench, with the kept typical fit for the figures above)
    python3 -m censa.loop_bench --whole-deck --corner C    (make loop-deck, at commit 7252c8c)
