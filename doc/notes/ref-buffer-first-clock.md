# Reference buffer bench at slow_cold: no comparator clock in the first period

`make -j8 crossings` stopped the reference buffer bench at slow_cold with `meas tran cmp_rise when v(cmp_clk)=half rise=2 failed`. The bench took the second rise of cmp_clk as the one after its measured (second) reference edge.

The comparator clock comes through the RC delay of 25 kOhm and 65 fF (2.34 ns at slow_cold with the passives 20% high). From the operating point the node dly1 starts at the rail, 0.665 V, and over the first 2 ns high phase of the reference it falls only to 0.310 V, which does not turn the following 1-fin inverter at ss and −40 °C. In the running clock it starts each period from 0.495 V and falls to 0.231 V, so the clock comes 1355 ps after the sample, and the first period after power-up has no comparator clock at all. The loop loses only that one judgement of the window, which the lock monitor does not need before lock.

The bench now takes the comparator clock that follows the measured sample (`rise=1 from=` the sample), at 8 GHz and in each sample of its 6 GHz run. At slow_cold it then gives the clock 1355 ps after the sample and 899 ps after the pulse closes, and 397 ps after the pulse at 6 GHz.

    python3 -m censa.ngspice benches/ref_buffer.sp --corner slow_cold   (before and after)

The RC node swings between 0.23 and 0.50 V there, close to the inverter's threshold, so the clock's delay at slow_cold rests on a small overdrive. The mismatch bench and the detector bench judge a period after a running one, and neither is run at slow_cold.
