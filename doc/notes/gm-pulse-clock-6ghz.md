# Transconductor: pulse still open at the comparator clock, 6 GHz at fast

The steered transconductor's pulse opens on the first ring edge after the hold and closes three ring periods later. At 6 GHz a ring edge that just misses the hold puts the close about four ring periods after the sample. The comparator clock comes a fixed delay after the sample, set by ref_buffer, and that delay is shortest at fast.

The reference buffer bench now runs the ring at 6 GHz as well, with the reference period longer by an eighth of a ring period, so that eight samples walk through the ring's cycle. The table gives the sample with the least margin at each corner, from transistor runs at the block's present sizes.

| Corner  | Pulse closes after the sample (ps) | cmp_clk after the pulse closes (ps) |
|---------|------------------------------------|-------------------------------------|
| typical | 723.8                              | 84.7                                |
| slow    | 731.4                              | 156.6                               |
| fast    | 697.7                              | −49.9                               |

At fast three of the eight phases had the comparator clock rise before the pulse closes (−49.9, −29.3 and −8.4 ps).

The fix lengthens ref_buffer's delay: Cdly 65 fF instead of 50 fF, a time constant of 1.625 ns. The same bench then gave the comparator clock 951, 1210 and 749 ps after the sample at 8 GHz (typical, slow, fast), and at 6 GHz a least margin after the pulse of 168, 212 and 48 ps. The clock still rises inside the 2 ns hold at slow.

    python3 -m censa.ngspice benches/ref_buffer.sp --corner fast
