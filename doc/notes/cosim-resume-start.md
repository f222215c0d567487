# Control logic in the loop: the resume entry is not reachable from reset

The settling run of the loop bench carries censa_ctrl under Icarus through d_cosim, preset into lock by register writes (N = 32, the run's band, gm and win, then CTRL with enable, manual band, manual loop and resume). The sequencer leaves OFF on the first reference edge after its reset, with the reset configuration (enable on, resume off). A register write needs two reference edges of reset synchroniser and three of handshake before it reaches the reference domain, so it always arrives in BIAS, where resume is not read. With the writes made once, in Icarus with ideal 250 MHz clocks, the sequencer went to BIAS at the third reference edge and to PRESET 24 periods later, and it never reached the sampler state.

The wrapper now writes CTRL with enable off first. That write crosses alone and sends the sequencer back to OFF, and the band, the loop setting and CTRL with enable on follow it. In the settling run at typical the logic entered the sampler state 40 ns after the first reference edge and declared lock at 308 ns, so it watched the locked loop for the last 60 ns of the run. A resume from reset without the extra write would need the sequencer to hold in OFF until the first configuration has crossed.

A first version of the wrapper declared rst_n with an initial value of 0. A declaration gives no falling edge, so no asynchronous reset fired, the reset synchronisers passed x, and most outputs stayed unknown through the run. rst_n now falls from x at 1 ps.

    python3 -m censa.loop_bench --corner typical
