# Loop bench: the transistor run started at the settled state is not yet settled

The ten-period whole-deck run, started at the model's settled held voltage (9.8 mV) and the open-loop vctrl for 8 GHz, drifted from +0.73 ps to −0.37 ps of edge-timed error and from +9.8 mV to −7.6 mV of held voltage at typical. vctrl fell 0.16 mV across the first two pulses and then climbed back by 0.01 mV a period. The first samples of a deck started with uic are not those of lock (the detector sweep skips its first two for the same reason), so their charge knocks the loop off the lock point, and the filter's zero takes about 400 ns to return it. No eight periods of the run lay within 0.3 ps of its final phase, so the bench stopped.

The run is now eleven periods long. Its first two are left out, and the eight after them are read when every sample lies inside the lock window, as the monitor judges lock. The ring's drift over those periods is printed as transistor_drift_ppm (−31 ppm at typical in that run). Spur and periodic jitter fit and remove a straight line from the edges, so a steady drift does not enter them, but its curvature can, and only adds to them.

    python3 -m censa.loop_bench --corner typical
