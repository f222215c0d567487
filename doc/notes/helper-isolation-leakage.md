# Helper pump: isolation switch leaks while the PFD runs

With en low, fll_cp opened its isolation switch (Niso, Npiso), but its steering switches still followed up and dn. After handover the loop keeps the PFD enabled with the pump isolated (en_pfd high, en_cp low), and an up pulse then drove the floating pump node to vdd through Npup, because the source current had no other path. The off slvt Npiso leaked with about 0.3 V across it, and more while the gate of Npup kicked pump above vdd at the end of each pulse. A dn pulse pulled pump to ground through Ndn in the same way. The helper bench had one enable for both blocks, so it only ever saw the isolated pump with the PFD in reset, where the leakage is below 1 nA.

The first gate of each driver chain is now a NAND with en. With en low, Npup and Ndn are held off and both dump switches on, whatever up and dn do, so both sources stay in their dump path as they do between pulses, and pump no longer follows up or dn. The NAND has 3 fins on up or dn and 4 fins on en at the foot of its stack, which keeps the pulses at the switches as wide as through the former 2-fin inverter. The pump no longer relies on the loop holding the PFD in reset while it is isolated.

The helper bench now drives en_pfd and en_cp separately and reports the current onto vctrl with the pump isolated. The table below gives it at vctrl 0.325 V with the PFD running, and as the largest magnitude over vctrl 0.15 to 0.5 V with the PFD in reset. Positive current flows onto vctrl, and the 20 nA budget of R6 applies to its magnitude.

| Leakage onto vctrl (nA)     | Slow, before | Slow, after | fast_hot_low, before | fast_hot_low, after |
|-----------------------------|-------------:|------------:|---------------------:|--------------------:|
| PFD in reset (loop state)   | 0.49         | 0.49        | 0.64                 | 0.64                |
| Lead 200 ps (dead zone)     | -0.21        | -0.21       | -0.24                | -0.24               |
| Lead 500 ps                 | 305          | -0.21       | 408                  | -0.24               |
| Lead -500 ps                | -8.1         | -0.21       | -36.6                | -0.24               |
| up held                     | 825          | -0.21       | 1316                 | -0.24               |
| dn held                     | -360         | -0.21       | -826                 | -0.24               |

The fix leaves the pump in normal operation as it was. At typical, slow, fast, slow_cold and fast_hot_low the dead zone moved by at most 0.9 ps, the charge for a 500 ps lead and the charge into the loop filter by at most 0.7%, and the pump currents and their matching not at all. The following table gives the figures after the fix.

| Corner        | Dead zone up / dn (ps) | Charge at +500 / -500 ps (fC) | Up / dn at 0.325 V (µA) | Worst up/dn mismatch (%) | PFD in reset (nA) | PFD running, worst (nA) |
|---------------|-----------------------:|------------------------------:|------------------------:|-------------------------:|------------------:|------------------------:|
| typical       | 325 / 315              | 32.0 / -33.8                  | 183.1 / 183.1           | 2.4                      | 0.26              | 0.16                    |
| slow          | 378 / 367              | 20.6 / -22.6                  | 169.5 / 170.4           | 3.8                      | 0.49              | 0.21                    |
| fast          | 277 / 268              | 42.5 / -44.1                  | 190.5 / 190.3           | 2.1                      | 0.25              | 0.12                    |
| slow_cold     | 372 / 360              | 21.5 / -23.5                  | 168.2 / 167.8           | 0.6                      | 0.19              | 0.11                    |
| fast_hot_low  | 291 / 282              | 39.4 / -41.2                  | 187.9 / 189.0           | 5.9                      | 0.64              | 0.24                    |

The figures before the fix came from the same bench with the former fll_cp. The loop model takes the leakage in the loop state, with the dead zones and pump currents, from model/censa/helper_fit.py.

    python3 -m censa.ngspice benches/helper.sp --corner fast_hot_low
