# Control logic: a calibration that never fails

The handover and sampler limits sent the sequencer back to PRESET with its band step cleared, and nothing counted the restarts. With the transconductor's charge at zero, or with win_hi stuck high, the monitor could never declare lock, and the logic restarted the calibration four times in the 16 µs of the case without raising cal_fail.

The sequencer now notes a restart from either limit and clears the note on lock, on an NDIV write or start bit, and in OFF. A second restart from a limit goes to FAILED and raises cal_fail instead. Both cases now raise cal_fail after one restart, about 6.9 µs from the release of reset.

    python3 -m censa.logic_bench --case cal_fail_gm_dead --case cal_fail_window_stuck
