# Bias: window taps slow to follow a new code

win[1:0] selects vhi and vlo through two levels of switches from the ladder taps into the decoupling capacitors on vhi and vlo. The first cut used 4-fin lvt transmission gates for vhi, 4-fin lvt NMOS switches for vlo, and kept the 1 pF capacitors. After a step from code 0 to code 3, vhi needed 26 ns at typical and 34 ns at slow to come within 1 mV of its new value, 8.5 reference periods. vhi lies at 0.27 to 0.41 V, where neither half of a gate has more than 0.4 V of drive, so each switch added about 2 kΩ to the 1.6 kΩ of the ladder.

The switches are now 8-fin slvt devices and the capacitors 0.5 pF. The table gives the settling time of the slower of vhi and vlo after the step from code 0 to 3 and after the step from code 2 to 0.

| Corner  | Code 0 to 3, before (ns) | Code 0 to 3 (ns) | Code 2 to 0 (ns) |
|---------|--------------------------|------------------|------------------|
| typical | 26                       | 7.8              | 4.4              |
| slow    | 34                       | 12.0             | 6.8              |
| fast    | 15                       | 4.8              | 2.6              |

The off switches leak at most 14 µV into the selected tap at slow. The comparator's kickback now moves vhi by 0.14 mV and vlo by 0.30 mV at typical, against 0.05 and 0.17 mV with 1 pF, and leaves at most 38 µV at the next decision.

    python3 -m censa.ngspice benches/bias_cgm.sp --corner slow
