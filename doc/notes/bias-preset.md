# Bias: loop filter preset is not settled in 0.15 us

The preset connects vpreset to vctrl, so C1 (32 pF) charges through the ladder's Thevenin resistance and the filter's own 2 kOhm. With 1.9 kOhm at vpreset the time constant is 124 ns at typical, and after the 0.15 us slot C1 was still 100 mV short of 0.33 V when starting from 0 V (137 mV at slow, 153 mV at fast_passive_hi). Even a source of 0 Ohm would leave 10%, because R*C1 of the filter alone is 64 ns.

The ladder was cut from 7.5 to 6.4 kOhm so that vpreset stays below 2 kOhm at every corner (1.6 kOhm at typical, 75 uW). The rest lies outside this block: the preset gate could charge C1 directly, or the preset slot could be about 0.6 us long.

    python3 -m censa.ngspice benches/bias_cgm.sp --corner typical
