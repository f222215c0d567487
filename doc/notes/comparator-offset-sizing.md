# Window comparator: thresholds spread wider than the window budget

Under the specification's mismatch the 8-fin input pairs gave thresholds with a sigma of 12.5 mV (upper) and 11.0 mV (lower) at typical, and 12.6 and 11.7 mV at slow, against at most 6 mV a threshold in the window budget (architecture, section 5). Each device of one side moved by its own sigma at typical, all others nominal, showed where it comes from (the mismatch bench's search on a scratch copy, in 0.04 mV steps, not kept). The upper latch's spread is its input pair (7.7 mV a device) with little from the latch (1.7 mV from the stacked NMOS pair). The lower latch's PMOS inputs run at a large overdrive, so they give little gain ahead of the latch, and its stacked PMOS pair added 5.4 mV a device to the 7.5 mV of the input.

An earlier attempt with 40-fin inputs and 4-fin latches, of which no run is kept, read about 7.3 and 5.8 mV over seven seeds at typical.

The third attempt has 48-fin input pairs in both latches, a 6-fin stacked NMOS pair in the upper latch and an 8-fin stacked PMOS pair in the lower one. At 48 fins the lower inputs run at a smaller overdrive, and the same one-device check read 3.2 and 3.0 mV for the inputs and 1.6 and 2.5 mV for 4-fin latch pairs. The larger inputs kick vhold much harder, so the replica nodes now add the other latch's input gate, and the kick copies were set again for zero nominal offset at the typical taps (0.55 and 0.32 fF, against 0.15 and 0.12 fF). With the copies scaled with the fins (0.90 and 0.72 fF) the nominal offsets were +8.0 and −7.3 mV.

The table gives the thresholds' spread over seeds 1 to 20 of the mismatch bench, with both latches at the taps of the kept fit's win code at N = 32 (code 1 at typical, code 0 at slow), from transistors.

| Figure                               | 8-fin, typical | 8-fin, slow | Attempt 3, typical | Attempt 3, slow |
|--------------------------------------|----------------|-------------|--------------------|-----------------|
| Upper threshold sigma (mV)           | 12.46          | 12.60       | 5.72               | 6.10            |
| Lower threshold sigma (mV)           | 11.03          | 11.65       | 4.31               | 4.63            |
| Nominal offsets, upper, lower (mV)   | +0.70, −1.17   | +0.23, −2.11| +0.23, −0.23       | +0.23, −1.64    |
| Worst seed, upper, lower (mV)        | +27.4, −21.8   | +27.0, −25.5| +12.0, +7.3        | +12.4, −10.1    |
| CPU of the run (min)                 | 9.2            | 9.3         | 10.0               | 10.1            |

    python3 -m censa.comparator_mismatch --corner typical --seeds 20
    python3 -m censa.comparator_mismatch --corner slow --seeds 20

The lower latch meets the budget at both corners. The upper latch meets it at typical and misses it at slow by 0.1 mV, within the spread that 20 seeds give a sigma (about 16%). Seeds 4 and 13 carry most of it. A larger upper pair, or a longer integration ahead of its latch, is the next step, and its kick copy must then be set again.

The comparator bench with the nominal devices shows what the larger pairs cost. The table compares it with the figures of the 8-fin pairs in the datasheet (Window comparator section); the first of two values is the upper latch's.

| Figure                                     | 8-fin, slow  | Attempt 3, slow | 8-fin, fast    | Attempt 3, fast |
|--------------------------------------------|--------------|-----------------|----------------|-----------------|
| Upper offset at the nominal tap (mV)       | +2.58        | +4.45           | +0.70          | −2.42           |
| Upper offset at codes 0 and 3 (mV)         | +1.33, +2.58 | +1.95, +5.39    | −4.30, +1.33   | −9.92, +0.55    |
| Lower offset at the nominal tap (mV)       | −1.95        | +0.86           | −0.55          | +2.89           |
| Lower offset at codes 0 and 3 (mV)         | −1.80, −1.95 | +1.48, +0.55    | −0.55, −0.55   | +3.20, +2.73    |
| Range ends failing the 5 mV check          | 0 of 4       | 2 of 4 (tops)   | 1 of 4         | 2 of 4 (vhi floor, vlo top) |
| Searches ending on a bound                 | 0            | 0               | 0              | 1               |
| Decision at 2 mV, nominal taps (ps)        | 96, 125      | 139, 181        | 55, 62         | 85, 87          |
| Decision at 2 mV, code 0 taps (ps)         | 120, 127     | 162, 181        | 82, 63         | 104, 90         |
| Kick on vhold, upper and lower search (mV) | 2.7, 11.3    | 11.5, 43.0      | 2.2, 27.7      | 9.8, 66.7       |
| Kick at the lock point, end and peak (mV)  | 6.6, 9.8     | 28.9, 28.9      | 11.3, 20.4     | 40.3, 53.6      |
| CPU of the bench (s)                       | 128          | 154             | 126            | 154             |

    python3 -m censa.ngspice benches/window_comparator.sp --corner slow
    python3 -m censa.ngspice benches/window_comparator.sp --corner fast

The decisions at slow take up to 1.45 times as long as before. The kick on vhold is three to four times larger, and the fixed replica and kick copies, set at the typical taps, no longer hold the offsets over the reference range: at slow both range tops (0.55 V for vhi, 0.25 V for vlo) now fail the 5 mV check, and at fast the upper offset at the code 0 tap reaches the search's bound, as the cross kick grows (note on the cross kick). The sizes are therefore not fit for the loop as they stand. The copies must follow vhold and the tap, or the kick must be cut at its source (a smaller tail step or isolation of the inputs), before the offset sizing can be kept. The bench was not run at typical or at the crossings.

The inputs load vhold with about 2.1 fF while the sampler tracks (clock low) and 4.4 fF with the clock high, against 0.35 and 0.82 fF for the 8-fin pairs. Those figures come from an AC run at 100 MHz of the comparator alone at typical, vhold at 0.33 of vdd and cmp_clk held low or high (a scratch deck, not kept). ss_sampler's 5 fF capacitor was not changed, so the hold node in the loop grows by about 1.7 fF while tracking. The comparator bench and the mismatch bench still hold on 6.5 fF. The detector, mismatch and loop benches have not been run with this comparator. The kept fits were made from the 8-fin netlist and were not made again, so every bench and test that holds a fit to the whole netlist refuses it (10 tests of the logic bench and the substitutes fail that way; all 619 pass on the 8-fin netlist).

The resized netlist of the third attempt is kept on the branch cmp-offset3 (commit 89602d3) and is not part of the design; the present comparator keeps its 8-fin pairs, and comparator_offset stands in `signoff/pending` with these figures.
