# Loop bench: lock point searched on the wrong edge of the sampled waveform

The loop bench places each closed run near lock with a few open probes of one reference edge. It measured the lead of the sampling instant from the isolation inverter's rising crossing of vref, stepped the search as though the held value rose with a later sample, and refused any negative detector gain. That holds for a transconductor that draws charge out of vctrl while vhold is above vref. The steered transconductor has the reverse polarity, so the loop locks where the sampled waveform falls through vref and K_pd is negative. The search would have converged on the rising crossing, which is the unstable point of the new block, and started every closed run there.

The first probe now reads the polarity from the transconductor itself. The step of vctrl across its first pulse, against the held value, gives the sign that K_pd must have at the stable point, because a late sample must pull vctrl down. That sign chooses the crossing for the lead, the direction of the search, and the gain that is accepted. A probe whose held value is within 20 mV of vref cannot show the polarity, and the next one is taken a quarter ring period later. The same runs gave the lag at lock as lead + held/K_pd, where the lock point lies held/K_pd earlier than the probe. It is now lead − held/K_pd, which gives zero within 0.01 ps on synthetic probes of a sine with no lag.

The behavioural loop (all blocks behavioural) and the loop with ss_gm and the blocks before it as transistors both lock at the falling crossing at typical, with K_pd of −23.5 and −14.6 mV/ps, and their errors settle within 1 ps of zero in 60 ns. On synthetic probes of either polarity the search takes the stable crossing.

    python3 -m censa.swap --corner typical --dir build/runs/swap/typical --steps 0
    python3 -m censa.swap --corner typical --dir build/runs/swap/typical --steps 5
    python3 -m pytest -q tests/test_substitute.py
