# Logic bench: unknown levels and cases that asserted nothing

harness.level() read X and Z as 0, so an unknown output reached the model as a low level and no case could fail on it. It now raises, and the plant's driver stops at the first unknown output it reads. Every output port is read once a reference period, and the case fails with the name, value and time of the unknown level. The harness_unknown_output case puts an X on en_gm between two clock edges, and the tests require it to fail.

handover_balance and handover_drift returned their figures without checking them. Both now require that the calibration did not restart, handover_balance that the helper was isolated by the balance, and handover_drift that it was not. Once checked, handover_balance failed. It moved the divider edge 25 ps beyond the dead zone measured from the edge seen at handover, while the loop was still up to 40 ps from the sampler's lock point, so the lock point itself could fall inside the dead zone and the loop locked with no balance. The case now adds the sampled error, so that the edge lies 25 ps beyond the dead zone at lock, and checks the edge's position in lock (350 ps from the reference, dead zone 325 ps). reset_in_sampler uses the same move.

The reset test checked outputs only from four bus clocks after each reset edge, and every clock always ran. It now checks every output from the assertion of reset on, requires the analog enables, the flags and read_data to be low while rst_n is low, and stops clk_ref, clk_div and bus_clk in turn around the reset of every fourth episode.

    python3 -m censa.logic_bench --case handover_balance --case handover_drift
    make reset-test
