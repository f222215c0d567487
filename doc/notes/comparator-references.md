# Window comparator: replicas off the hold node, and the tuning monitor's references

Each latch of window_comparator takes its reference through a replica of the hold node (Rhi_iso and Chi_ref, Rlo_iso and Clo_ref), so that the latch kicks both of its inputs alike and the kickback is common mode. A small capacitor from each replica to the other latch's tail (Chi_kick, Clo_kick) copies the step that the other latch gives vhold.

The replicas were 6.5 fF, all of it scaled with cap_scale, and the kick copies were scaled as well. The hold node in the loop is ss_sampler's 5 fF capacitor, which scales, and about 2 fF of gates and wire, which do not (the ss_gm pair, both comparator inputs, the dummy switch). The comparator bench held its input on the same 6.5 fF as the replica, so it could not show the difference. On a hold node of 5 fF scaled and 2 fF fixed, the previous netlist gave upper offsets of +1.64, +2.58 and +0.23 mV and lower offsets of −0.70, −1.80 and +0.55 mV at the nominal taps at typical, slow and fast (a scratch copy of the bench, not kept). The copies added an error of their own. The charge that the other latch pushes into vhold is overlap and channel charge, which does not follow cap_scale, while a scaled copy on a scaled replica gives the same step at every corner.

The same subcircuit is the tuning monitor (Xtune in censa_analog) on vctrl, which sits on the loop filter's capacitors and does not move when the latches kick it. Its references vtune_hi and vtune_lo still took the full kick through their 6.5 fF replicas, which moved both thresholds inward. With an ideal input ramped 1 mV a clock and ideal references at 0.64 and 0.32 of vdd, tune_hi was asserted 5, 3 and 8 mV below vtune_hi and tune_lo 3, 1 and 6 mV above vtune_lo at typical, slow and fast.

The replica is now set by two instance parameters, replica_cap=5e-15, which scales, and replica_fixed=2e-15, which does not. The isolation resistors keep 0.3 ns with the nominal total, and the bench holds on the loop's hold node. The copies are no longer scaled, and the instance parameter kick multiplies them (1 by default). The bench now reports the steps on vhold and on the latch's own replica, from before the clock edge to the instant when the latch's hold-side drain crosses half the supply, at the nominal taps. With the copies at 0.15 and 0.12 fF unscaled, vhold stepped 2.3 to 2.4 mV below hi_ref and 1.2 to 1.3 mV above lo_ref at every corner. With 0.10 and 0.08 fF the steps agree within 0.12 mV at all three corners, and those values are kept.

The tuning monitor's instance takes replica_cap=1e-12 replica_fixed=0 kick=0, as do the Xtune lines of the bias_cgm, detector_noise, loop_filter and ref_buffer benches. With the ladder's 1.4 to 1.5 kΩ at the tuning taps, 1 pF behind 300 Ω gives a time constant of about 1.8 ns at typical and 2.6 ns at slow against the 4 ns clock. The bias bench then shows 0.17, 0.12 and 0.28 mV of kick on vtune_hi at typical, slow and fast, against 0.48, 0.27 and 0.82 mV before, and 0.12, 0.085 and 0.19 mV on vtune_lo, against 0.14, 0.087 and 0.23 mV. Less than 15 µV is left at the next decision at every corner (a copy of the bias bench with four more measures, not kept). The references are taken at the ladder's fractions of 0.640 and 0.320, and the bias bench gives 0.6401 and 0.3201 of vdd at typical.

The table gives the comparator bench at each corner, from transistors with nominal devices, before and after the change. Of two values the first is the upper latch's. The offsets have the search's resolution of 0.16 mV, so ±0.08 mV means zero within a step, and the tuning monitor's thresholds have the ramp's resolution of ±0.5 mV. The rows of steps and of tuning thresholds for the previous netlist come from the new bench's measures run on it with its 6.5 fF hold node and a ramp of ±10.5 mV (a scratch copy, not kept).

| Figure                                     | Typical, before | Typical, after | Slow, before | Slow, after  | Fast, before     | Fast, after      |
|--------------------------------------------|-----------------|----------------|--------------|--------------|------------------|------------------|
| Upper offset at the nominal tap (mV)       | +1.80           | −0.08          | +2.58        | +0.08        | +0.70            | −0.08            |
| Upper offset at codes 0 and 3 (mV)         | −0.86, +1.95    | −3.05, +0.55   | +1.33, +2.58 | −1.64, +0.55 | −4.30, +1.33     | −4.77, +0.55     |
| Lower offset at the nominal tap (mV)       | −1.17           | +0.08          | −1.95        | −0.08        | −0.55            | +0.08            |
| Lower offset at codes 0 and 3 (mV)         | −1.17, −1.17    | +0.08, +0.08   | −1.80, −1.95 | +0.08, −0.08 | −0.55, −0.55     | +0.08, +0.08     |
| Range ends failing the 5 mV check          | 0 of 4          | 0 of 4         | 0 of 4       | 0 of 4       | 1 of 4 (vhi floor) | 1 of 4 (vhi floor) |
| Searches ending on a bound                 | 0               | 0              | 0            | 0            | 0                | 0                |
| Decision at 2 mV, nominal taps (ps)        | 73, 88          | 74, 88         | 96, 125      | 96, 125      | 55, 62           | 55, 62           |
| Decision at 2 mV, code 0 taps (ps)         | 100, 89         | 102, 89        | 120, 127     | 122, 126     | 82, 63           | 82, 63           |
| Kick on vhold, upper and lower search (mV) | 2.5, 18.0       | 2.4, 16.8      | 2.7, 11.3    | 2.8, 10.8    | 2.2, 27.7        | 2.0, 24.7        |
| Kick at the lock point, end and peak (mV)  | 8.1, 14.1       | 7.6, 13.2      | 6.6, 9.8     | 6.5, 9.6     | 11.3, 20.4       | 10.0, 18.1       |
| Upper decision, vhold and hi_ref step (mV) | −3.30, −0.86    | −2.97, −2.96   | −2.35, +1.26 | −2.16, −2.04 | −4.83, −3.71     | −4.20, −4.21     |
| Lower decision, vhold and lo_ref step (mV) | +8.53, +7.22    | +7.95, +7.91   | +6.55, +4.56 | +6.38, +6.33 | +11.7, +11.1     | +10.3, +10.3     |
| Tuning monitor, threshold less tap (mV)    | −5, +3          | 0, 0           | −3, +1       | 0, 0         | −8, +6           | 0, 0             |
| CPU of the bench (s)                       | 101             | 108            | 100          | 110          | 107              | 117              |

    python3 -m censa.ngspice benches/window_comparator.sp --corner typical
    python3 -m censa.ngspice benches/window_comparator.sp --corner slow
    python3 -m censa.ngspice benches/window_comparator.sp --corner fast
    python3 -m censa.ngspice benches/bias_cgm.sp --corner slow

The tuning monitor's section adds 7 to 10 s to the bench. It changes the comparator's instance parameters and reloads the circuit rather than adding a second instance, which would double the time of every run, and it runs at a 5 ps step limit, which gave the same decisions as 1 ps in a fifth of the time.

The copies match the step at the nominal taps only. The lower latch kicks vhold harder as vhold falls (note on the cross kick), so the upper offset at the code 0 tap is now −3.05, −1.64 and −4.77 mV, against −0.86, +1.33 and −4.30 mV before, and the 5 mV check at the vhi floor (0.294 V) still fails at fast. With the copies at 0.15 and 0.12 fF unscaled, every range end passed and the code 0 offset at fast was −2.11 mV, but the nominal offsets stayed at +1.6 to +1.8 mV for the upper latch and −1.17 mV for the lower one (a scratch copy, not kept). The lower latch's offsets are flat over its taps. A copy that follows vhold, as the note on the cross kick proposes, is still needed for the lowest upper taps. The kept fits were made on the previous netlist and were not made again.
