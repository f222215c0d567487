# Divider: short output pulses after power-up

Started with every node at 0 V at the fast corner, the divider gave several short clk_div pulses before its first full period (2, 2, 2 and 10 input periods at 5.5 GHz and S = 8, then 32 on every later period). The output node q1 of the first ripple flip-flop came up at mid-rail and stayed there for about 1 ns, because its clock (p1) was high at power-up and the clocked output stage settled between the rails. With its clock at mid-rail the second ripple flip-flop ran freely until q1 resolved at the next rising edge of p1. A check that counted from the second clk_div edge reported these runs as failures (fast corner, 5.5 GHz, S = 4, 5, 7 and 8), although every later period was exact.

Every state the counters can reach is a state of the cycle, so nothing needs to be reset. The benches now start counting two output periods after power-up and count by time rather than by edge number. From the odd state of the bench and from random states of every node at the three corners, every period was exact after at most 1.1 output periods. A count of divider periods after the ring has been stopped must likewise leave out the first two.

The pulses were shown by deleting the `.ic` line of benches/divider.sp, setting `fin=5.5e9` and a 45 ns run, and measuring the first six rising edges of clk_div (0.004, 0.40, 0.77, 1.13, 2.92 and 8.76 ns) in

    python3 -m censa.ngspice benches/divider.sp --corner fast
