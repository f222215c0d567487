# Detector: low gain with the lock point at 0.45 vdd

The first ss_sampler and ss_gm put the lock point at vref = 0.45 vdd (0.315 V at typical), with an NMOS slvt input pair in the transconductor. The detector bench gave only 9.5 mV/ps of held voltage per picosecond of ring phase and 0.18 fC/ps of loop charge, against 25 mV/ps and 0.42 fC/ps in the budget. The held node reached no more than 0.47 V on the isolation inverter's 0.7 V swing, because the NMOS switch has little overdrive there, and it was still slowing when samp fell. The NMOS pair also left under 0.1 V for the tail at that common mode.

The lock point was moved to vref = 0.33 vdd, where the switch tracks fast, the switch was widened to 6 fins (dummy 3), and the transconductor was given a PMOS lvt input pair with its tail doubled to 10 uA. The same bench then gave 15.5 mV/ps and 0.39 fC/ps at typical. The window thresholds follow the new lock point (vref +- 0.133 vdd, about +-6 ps).

    python3 -m censa.ngspice benches/detector.sp --corner typical --dir build/runs/detector/typical
