# Sign-off: CPU time over its aim

The clean-clone sign-off of commit 5ec5a04 took 437.5 CPU minutes and 69.5 minutes on eight cores, against an aim of 1.2 times the 273 CPU minutes of the run of b91b059 (328 minutes) and 60 minutes. Each bench was then run alone at typical with its CPU time read from the run logs: the model bench took 26.4 CPU minutes, of which the two detector sweeps, their trims and the twin with the reference held took 18.5 (454 s for the sweep at N = 32, 450 s at N = 24, 110 s for the twin, 48 s for each trim); the mismatch bench 29.1, of which 8.3 went to the comparator's threshold searches; and the loop bench 24.2, of which 16.4 went to the settling run alone.

Kept, each shown not to move what it measures:

- The detector sweeps hold the helper PFD, which is in reset in every sweep, by the settling run's stand-in, and the sweep at N = 24, which reads no divider edge, leaves the swallow counter out, with the prescaler's modulus held low so that it still loads ph2. Run by run the sweeps took 16% less (931 s against 1111 s). Every figure of the model bench at typical came out the same to four digits, apart from the kick (−24.3 against −23.8 fs), which scatters by that much from run to run. The 12 ns trim of a sweep alone took 15% less with the stand-in PFD and 25% less with the counter left out as well.
- The model bench leaves the noise estimate out at a crossing, whose rows judge the loop alone; the jitter row is the slow corner's and the estimate is still printed at the three signed-off corners (2.2 CPU minutes a run).
- The mismatch bench's threshold searches step at 2 ps instead of 1 ps. Over the nominal draw and the 20 seeds at typical (`python3 -m censa.comparator_mismatch --corner typical`), 40 of the 42 thresholds came out the same and two lower latches moved by one bisection step of 0.47 mV, in 4.3 CPU minutes instead of 8.3. At 3 ps three moved and at 4 ps five, each by one step.

- The mismatch bench's detector runs step at 1.5 ps instead of 1 ps. Over the nominal draw and the 20 seeds at typical every lock point moved by less than 0.07 mV and the worst margin by 0.01 mV (33.73 against 33.75 mV), in 20.5 CPU minutes against 24.8. The kick is more sensitive to the step: the worst spur went from −75.9 to −75.0 dBc, and single draws moved by up to 6 dB (seed 17 from −90.7 to −84.6 dBc), all more than 40 dB below the limit. A larger step was not tried, because the held value moved by 2 to 3 mV between 2.5 and 3.3 ps in the model's sweep and the window margin at slow is 3.5 mV.
- The mismatch bench runs the rest of the noise estimate only once the nominal devices lock at both ends. Where they do not, as in fault_circuit's copy, it stops after them (3.8 CPU minutes at typical against 6.6), and the margin that it prints leaves the sampled jitter out (−391.9 mV at typical against −409.2 mV with it).
- The model bench leaves the drift cases out at a crossing too (about 110 of the cold start's 120 CPU seconds at typical).

With these, the clean-clone sign-off of commit f9dff8b took 333.4 CPU minutes and 51.6 minutes, 1.22 times the CPU of the run of b91b059, with every figure as before except the cold start at fast (2.65 against 2.75 µs) and the mismatch figures above. The drift cases came after that run.

The CPU time of a run is not a steady figure on this machine: the model bench at typical, run alone twice an hour apart on the same code, took 134 and 169 CPU seconds for its noise estimate, which did not change between the two.

Tried and not kept:

- The sweep at N = 24 with its largest time step at a fiftieth of the ring period (3.33 ps) instead of 2.5 ps. The transfer kept its shape and its slope at the lock point (−36.5 against −36.4 fC a cycle), but its samples fell at other phases, and the loop bandwidth at N = 27, which the model interpolates between the two sweeps, went from 12.57 to 10.38 MHz. The model's bandwidth between the sweeps therefore depends on where the 24 samples fall on the two edges of the transfer, each of which only two or three samples resolve. The sweeps keep 2.5 ps, and no other change that moves the samples (a shorter trim, an earlier first edge) was taken.
- The settling run at 3 to 3.5 ps, which moved held samples by 1 to 3 mV (note on the sign-off time).
- The divider's phase read from the sweep's trim, so that the sweep and the twin at N = 32 could leave the swallow counter out as well. The trim's phase came out within 0.005 cycles of the sweep's, but the sweep's samples moved, and with them the bandwidth by up to 4% (N = 30: 9.96 against 10.38 MHz).
- KLU in place of the default sparse solver: a trim of the whole deck took 46.2 s against 47.8 s, so the devices' evaluation, not the matrix, sets the cost.

    python3 -m censa.model_bench --corner typical
    python3 -m censa.detector_mismatch --corner typical
    python3 -m censa.loop_bench --corner typical
    python3 -m censa.comparator_mismatch --corner typical --workers 3
