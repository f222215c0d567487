# Behavioural blocks: XSPICE flip-flops with a 1 ns output delay

The behavioural prescaler divided by 24 to 27 instead of 2 or 3, so the behavioural divider of the settling run gave one edge every 36 ns instead of every 4 ns, and the helper PFD held up high for most of each period. The helper's pump is isolated in the settling run, yet at the slow corner vctrl rose by about 1.5 mV within 4 ns after up first went high and stayed high (8.5 to 12 ns), and the sampled error grew from 9 ps to 24.6 ps before it turned back (lock_error_ps 24.6 ps). Typical and fast still locked, but the divider counts and the helper's inputs were wrong at every corner. How an up held high for tens of nanoseconds reaches vctrl through the isolated pump was not traced further; with the divider fixed, up and dn pulse once a period and the slow corner settles to 2.38 ps. The behavioural PFD and window comparator had the same fault.

The cause is the XSPICE d_dff model. Besides clk_delay, set_delay and reset_delay it has rise_delay and fall_delay on its outputs, which default to 1 ns. The behavioural blocks set only the first three, so each flip-flop answered about 1 ns late, eight ring periods at 8 GHz, and the prescaler missed the edges in between. Each d_dff now sets rise_delay and fall_delay to 1 ps. A bench of the behavioural prescaler and counters on an ideal 8 GHz pulse now gives 32 clock periods a divider period at the slow corner's supply; before the fix, the same blocks gave one divider edge every 36 ns.

    python3 -m censa.ngspice benches/behavioural/divider.sp --corner slow
