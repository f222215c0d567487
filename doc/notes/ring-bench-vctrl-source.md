# Ring bench: time step too small on the vctrl source at slow_passive_lo

At the slow_passive_lo crossing the ring bench stopped in band 0 at 2.56 ns, during a vctrl step, with "Timestep too small" on the branch of the ideal vctrl source. The source drove the fine-tune gates directly, and the step of its PWL together with the ring's coupling onto those gates left the trapezoidal integration no solution at the step.

The source now reaches vctrl through 100 Ohm. On the few fF of the fine-tune gates that settles in well under a picosecond, inside the 15 ps that the bench waits after each step. The run at slow_passive_lo completes (3.463 to 8.830 GHz, least overlap 57.2%), and the typical corner reads as before (4.365 to 12.044 GHz, 56.6%).

    python3 -m censa.ring_bench --corner slow_passive_lo
    python3 -m censa.ring_bench --corner typical
