# Window comparator: upper latch too slow at a low reference

The first upper latch used nmos_rvt inputs. With vhi at 0.31 V (a ladder with vref at a third of vdd) it needed 556 ps to decide 2 mV at the slow_cold crossing, and a held value 5 mV below vhi = 0.30 V was called high. At -40 °C and 0.665 V the inputs sit below threshold there, so the pair integrates too little current before the cross-coupled pair takes over.

The input pair is now nmos_lvt. At the same crossing the decision takes 127 ps and the threshold at vhi = 0.30 V is within 5 mV. The bench first checked the range 0.30 to 0.55 V for vhi and 0.12 to 0.25 V for vlo, and it showed the failure with the rvt pair put back. Its floors now lie about 4 mV below the lowest taps of each corner (0.266 V for vhi and 0.0665 V for vlo at slow), and the thresholds are searched at the taps of win codes 0 and 3 (note on the cross kick).

    python3 -m censa.ngspice benches/window_comparator.sp --corner slow_cold
