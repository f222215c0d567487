# Model fit: gm code ratios read from an unsettled replica

The model scales the detector's measured charge to the other gm codes by the ratio of each code's charge per volt to that of code 3, from a short run of ss_gm and bias_cgm alone. The first version of that run started with uic and sampled at 3 and 7 ns. The transconductor now reaches vref through a replica of the hold node with a 5 ns time constant, which stood at 75% of vref at the first sample, so the pair was far off balance. The run gave ratios of 0.18, 0.38 and 0.61 at typical and 0.04, 0.26 and 0.53 at slow, against 0.32, 0.51 and 0.70 on the detector bench, and 5 fC/V at code 3 at fast against 22 fC/V.

At the same time the model interpolated between its two detector runs, made at different gm codes, as though both were at the code of the lower one. At N = 32 at typical this scaled the measured charge by 0.61/0.38, and the model bench printed 20.8 MHz of bandwidth where the loop setting table, made with the same wrong ratios, expected 11 MHz.

The run now samples at 7 and 11 ns with the replica node set at t = 0 with vref, and gives 0.29, 0.46 and 0.66 at typical, 0.32, 0.49 and 0.69 at slow and 0.29, 0.46 and 0.66 at fast. Each detector run is scaled to code 3 by its own code's ratio before the two are interpolated. The loop setting table was written again from the fits' ring and detector runs with the corrected code runs.

    python3 -m censa.loop_bench --model-only --corner typical --dir build/runs/model/typical
    python3 -m censa.loop_table
