# Loop bench: the control logic acted on nothing in the settling run

In the settling run censa_ctrl ran in d_cosim, but its outputs went only to a waveform file. The deck's own sources held every analog control, so a wrong enable, band or loop code from the logic could not disturb the loop, and a logic that never reached the sampler state only gave a note. The run also stopped 15 periods after lock was declared, less than one 16-period count window, so false_flags rested on no count check made in lock.

The logic now drives the control nets through dac_bridges with 20 ps edges, into the 1 kOhm resistors that the sources drive in the other runs. The run starts near lock with the analog part running, while the logic is in reset and needs about ten reference edges to take its registers. The wrapper therefore holds the controls at the operating point until the logic's own outputs first show the sampler state, and passes the logic's outputs from then on. Each control leaves the wrapper as its departure from the operating point, and the bridge of a control whose level is 1 maps 0 to vdd. d_cosim's outputs read 0 until its first event at 20 ps, so the controls stand at the operating point from t = 0. With the plain levels on the bridges, every control high at the operating point sat at 0 V for the first 21 ps of the run.

The bench refuses the run when the logic never shows the sampler state, when a control leaves the operating point at any time, and when the lock monitor makes fewer than two count checks in lock. The run is 122 periods long, with a second reference step of 2 ps after period 92.

    python3 -m censa.loop_bench --corner typical
