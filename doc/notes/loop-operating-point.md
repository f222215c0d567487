# Loop bench: no operating point for the whole deck

The whole transistor deck gave NaN on every node in its operating point, and the transient stopped at its first step. The dynamic nodes of the helper PFD float in reset (see the helper note on the operating point), and the ring has no stable point to find. The loop runs therefore start with uic. One ring node is set high at t = 0 so that the ring starts at once, and the first reference edge comes 4 ns later, after the comparator clock's RC delay (1.25 ns) and the bias have settled from zero. The runs also carry 10 GOhm shunts from every node, which the helper PFD needs near lock.

    python3 -m censa.loop_bench --corner typical --dir build/runs/loop/typical
