# Model fit: static current read from the comparators' kickback

The first detector fit took each sample's charge from the current into the held vctrl source over 3.8 ns, less a baseline read over the last nanosecond of the period and counted as a static current into vctrl. The tuning monitor's comparator judges vctrl at each cmp_clk edge, and its kickback falls in that last nanosecond, so at fast the baseline read 52 nA where the blocks' off currents are a few nA. The model then took 0.2 fC a period off every sample and put the lock point 0.56 ps away from where the charge is zero, so its step response never came within 0.3 ps of lock, and the loop bench asked for a transistor run of 1.7 µs.

The charge of each sample is now the integral of the current over the whole reference period that follows it, which holds every static current and every kickback once, as the loop sees them, and the model adds no separate leakage with the pump isolated. The loop bench also fails when the model does not settle within 100 reference periods, instead of asking for a longer run.

    python3 -m censa.loop_bench --model-only --corner fast --dir build/runs/model/fast
