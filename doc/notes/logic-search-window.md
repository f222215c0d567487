# Control logic: search window opened on the old band

Each step of the band search waited 3 reference periods after choosing a band before opening its count window. The new band reaches the ring one period after the search chooses it, through the sequencer's band register, and the divider count lags the divider by two and a half periods (two falling-edge stages and the rising-edge register), so the window opened with the last half period of the previous band in it. The guard is now 4 periods, and the window opens 2 ns after the band has reached the ring.

The self-test's done and pass flags also outlived a new calibration, so STATUS could show a passed self-test of a loop that had since been recalibrated. Both now clear on an NDIV write, a start bit and every entry to PRESET. A self-test that is running at that moment finishes and reports over its whole window.

    python3 -m censa.logic_bench --case selftest_cleared_by_ndiv
