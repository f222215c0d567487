# Model fit: detector sweep that did not sweep

The model's detector transfer comes from one run of the whole analog deck with vctrl held by a source, the ring set a little above N·f_ref so that the sampling phase walks through the ring period, 1/16 of a cycle a reference period in the first version. The first run at typical put vctrl where the ring bench's curves give 8.0156 GHz, and the whole deck ran at 8.0003 GHz. Its ring is loaded by the real sampler, transconductor flip-flops, output buffer and prescaler instead of the ring bench's stand-in inverters, and 0.19% lower frequency cancelled the intended offset. Over 16 reference periods the sampled phase moved from 0.067 to 0.089 of a cycle, so the sweep saw only the saturated part of the transfer.

Each sweep now starts with a 12 ns open-loop run of the same deck at the chosen vctrl, reads the ring's frequency after 4 ns, and moves vctrl by the frequency error over the ring bench's K_vco before the sweep. The step was also cut to 1/24 of a cycle over 24 samples, because at 1/16 only one sample fell on the detector's linear slope of about ±14 ps. At typical the corrected sweep at N = 32 stepped 0.043 cycle a period and put two samples within 5 ps of the lock point.

    python3 -m censa.loop_bench --model-only --corner typical --dir build/runs/model/typical
