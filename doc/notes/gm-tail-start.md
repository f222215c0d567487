# Transconductor under mismatch: the tail starts each pulse from 0 V

The detector mismatch bench (20 fixed seeds, `python3 -m censa.detector_mismatch --corner C`) found seeds whose transconductor delivers almost no charge for any held error. At fast, where N = 32 uses gm code 0, seeds 3, 7, 13, 16 and 17 gave 0.003 to 0.11 fC a period, of one sign at both delays 3 ps apart, where the nominal devices give +0.33 and −0.24 fC, and so have no lock point. At typical (code 1) seeds 16 and 17 lock 156 and 55 mV above vref, seed 16 beyond the upper threshold.

The cause is the tail. Between pulses Nclt_x holds tail_x at vss, and Ntail_x charges tails_x to vdd. When the pulse closes Nsw_x the two nodes share their charge at about 0.31 V (fast, slice a), and the PMOS pair, its gates near 0.21 to 0.25 V, needs its source near 0.45 V to conduct. At code 0 the 2.5 µA of slice a charges the roughly 7 fF of the two nodes at 0.34 mV/ps, so the tail reached 0.40 V only at the end of the 325 ps pulse in seed 17 at fast, and the pair never turned on. A threshold offset of a few mV in the tail mirror, the switch or the pair decides whether a seed conducts at all. The nominal devices conduct late in the pulse, which is also why the charge per volt has been well below what the tail current could give.

A second effect adds to the lock offset. After the pulse the diode loads and mirrors decay over nanoseconds, and their currents, which cancel at the nominal devices (15 to 26 nA left on average), leave up to 193 nA in a seed. The gm must return that charge, so those seeds lock 58 to 80 mV above vref at typical.

## Attempt 2: precharge by sharing (not adopted)

A capacitor from each tails_x to vss, 2 fF a unit scaled by cap_scale (Cpre_a to Cpre_d of 6, 4, 4 and 6 fF), stores enough charge that the sharing lands near the pair's operating point. On a copy of spice/ss_gm.sp with that change alone:

- the detector bench at fast gave 19.7, 32.0, 44.2 and 61.8 fC/V for codes 0 to 3, 2.6 to 2.8 times the present 7.5, 11.4, 15.4 and 22.1 fC/V (`python3 -m censa.ngspice benches/detector.sp --corner fast`);
- the mismatch bench at fast gave every seed a lock point, a worst margin of 61.4 mV (seed 2) against −348 mV, and a worst spur of −58.9 dBc.

## Attempt 3: less tail current with the precharge (not adopted)

Npbd of 16 fins instead of 6, so that a unit's tail carries 0.31 µA instead of 0.83 µA, with 1 fF a unit on each tail source node. On a copy with that change alone:

- the detector bench gave 10.7 to 33.8 fC/V at typical, 9.9 to 31.7 at slow and 10.1 to 29.9 at fast over codes 0 to 3, 1.35 to 1.45 times the present block;
- the mismatch bench gave every seed a lock point at every corner, a worst margin of 21.0 mV at typical, −35.8 mV at slow and 76.2 mV at fast (seed 2 at each), and a worst spur of −59.0, −57.6 and −58.9 dBc.

The current after the pulse did not move with the tail current: seed 2 at typical left 117 nA with either block, and seed 9 at slow 193 nA. It is most likely the diode loads discharging in subthreshold after the pulse, whose current falls as C·n·V_T/t whatever it started from, and which cancels at the output only as well as the mirrors match. That is inferred from its independence of the tail current; no waveform of it was read. At slow the window is the narrowest (win code 0, about ±50 mV at 8.7 mV/ps), so that offset alone takes seed 2 beyond the upper threshold. The next step is to end that discharge, for example by pulling the loads to vss after the comparator's decision, without starting the next pulse from a rail as the first clamps did (note on the transconductor's lock offset).

Neither change is adopted. Each moves the charge per volt, so the codes or tail currents must be set again, and the kept fits, the loop setting table and its RTL copy, the crossings and the loop runs made again. Until then window_margin_mismatch and spur_mismatch stand in `signoff/pending` with attempt 1 (the present block) and attempts 2 and 3 at block level.

    python3 -m censa.detector_mismatch --corner C
    python3 -m censa.ngspice benches/detector.sp --corner C
