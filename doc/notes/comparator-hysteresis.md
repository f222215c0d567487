# Window comparator: state-dependent load on the latch outputs

At the slow corner a held value 2 mV above the measured threshold of the upper latch did not flip win_hi from 0 to 1. The StrongARM outputs drove the top NMOS of each NAND in the result latch. The gate load of that device depends on whether the NAND output is high or low, so the latch side that would change the stored state was the more heavily loaded one, which gave about 2 mV of hysteresis.

The latch outputs now drive the NMOS next to vss in each NAND, and the PMOS next to vdd in each NOR, whose channel is formed in both states. The threshold found with the result latch starting in either state then agreed to within the 0.16 mV step of the search. The bench searches the threshold in the toggling case over two reference periods, because the latch tails also carry charge from one evaluation to the next, and a single period from the operating point read 2 mV off.

    python3 -m censa.ngspice benches/window_comparator.sp --corner slow
