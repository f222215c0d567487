# Loop bench: sampled error read with the wrong gain

The first loop bench referred each held value to time by the slope of the isolation inverter's output where it crossed vref. With the transistor ring that slope is near 100 mV/ps, while the held value moves by only about 15 mV per picosecond of ring phase, because the switch turns off before samp reaches mid-rail and the hold node lags the sharp edge. The errors were read six times too small, the start of the transistor run was placed about 18 ps from lock instead of 3 ps, and its transient looked like a slow oscillation.

The bench now measures the detector gain at each corner with the loop open: the reference edge is moved by 2 ps in the detector's linear range and the change of the held value is read where cmp_clk rises. The same open-loop runs give the reference delay of the lock point, so each closed run starts from a known phase error.

    python3 -m censa.loop_bench --corner typical --dir build/runs/loop/typical
