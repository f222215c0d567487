# Logic bench: the balance case moved the divider edge past a settled helper

On the steered transconductor handover_balance failed with "the divider edge lies 225 ps from the reference in lock, inside the dead zone", and reset_in_sampler, which makes the same move, never reached SAMPLER. The case moved the divider edge at handover so that it lies 25 ps beyond the dead zone (325 ps at typical) at the sampler's lock point, and kept the sampled error that the settled helper had left. With the previous transconductor that error was near +40 ps, so the moved edge landed at 310 ps, inside the dead zone, and the sampler pulled it out against the helper. The steered transconductor locks on the other edge of the ring's cycle, and the helper now hands over with the error at −31 ps, so the same move put the edge 56 ps beyond the dead zone. A settled helper never hands over such an edge, because HANDOVER follows 32 quiet periods. The helper's 11 up pulses drove the error from −31 ps through +62 ps, past the sampler's unstable crossing, and the loop slipped one ring period to the lock point at 225 ps.

The polarity also mirrored the sampler's capture. In the kept typical fits at 8 GHz the charge of the steered transconductor changes sign again 54.6 ps after the lock point and 70.4 ps before it, where that of the previous one did so 55.0 ps before and 70.0 ps after. Up pulses push the error positive, so on this side the sampler now has 15 ps less room, and it restores at most 1.94 fC a period at code 3 against 2.49 fC before.

The case now moves the lock point as the helper starts, in the first HELPER period whose divider edge lies within half a period of the reference edge, so that the helper settles against it as it would on a part whose divider places the lock point there. Its checks are unchanged, and the logic is unchanged. At typical the helper hands over with the error at +45 ps, the helper and the sampler balance near +12 ps with up pulses and win_lo, the balance isolates the helper, and the loop locks with the edge at 348 ps. The previous transconductor passes the new case as well. The error at handover lies within 9 ps of the unstable crossing, so a lock point further beyond the dead zone would slip one ring period at handover and lock inside it.

The old move at handover passed in a scratch run with the detector's charge scaled by 1.1, and in one with the divider edge moved by half a ring period. The failing run's errors, pulses and lead and the new lead of 348 ps come from the bench. The other figures come from scratch copies of the case that also record the plant's divider lead, and from a scratch reading of the kept fits, none of them kept.

    python3 -m censa.logic_bench --case handover_balance --case reset_in_sampler
