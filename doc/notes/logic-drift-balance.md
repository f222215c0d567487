# Logic bench: a drift at handover that ends in a true balance

handover_drift steps the ring's frequency by 2.5·10⁻³ at handover and required that the helper is never isolated. On the steered transconductor the balance isolated it and the loop then locked with no restart, so the case failed with "the helper was isolated before lock on a drifting ring".

The sampler slipped five ring periods until the divider edge left the dead zone on the dn side, and the helper's dn pulses began. The sampler then held the lock point whose divider edge lies 358 ps before the reference edge, 43 ps beyond the dead zone (315 ps at typical). The helper's pull ends where the edge reaches the dead zone, 43 ps from that lock point and inside the sampler's capture of 70 ps on that side, so the helper and the sampler balanced with the error near −35 ps, dn pulses and win_hi. The helper could never have taken the loop to a lock point inside the dead zone, and isolating it was the only way to lock. The expectation held on the previous transconductor only because its lock points lay half a ring period away, where the pull-in ended on one inside the dead zone. With the drift reversed (−2.5·10⁻³) the previous design also isolates the helper on a balance and locks with the edge 338 ps after the reference edge, beyond the dead zone.

The case now fails if the helper is isolated before it has pulsed after the drift, which is the failure of R18, or if it is isolated and the lock point lies inside the dead zone. The logic is unchanged. A sequencer whose time-out isolates without a balance fails the new check ("the helper was isolated on a drifting ring before it acted"). A balance that ignores the window sides is caught neither by this case nor by handover_balance at typical, because in both the window is on the matching side whenever the helper pulses.

The capture and the reversed drift on the previous design come from scratch runs (not kept), the other figures from the bench.

    python3 -m censa.logic_bench --case handover_drift
