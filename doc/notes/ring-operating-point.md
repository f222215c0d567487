# Ring: no operating point at the fast corner

At the fast corner (ff, 0.735 V, −40 °C) the ring bench stopped with "gmin stepping failed". Bands 7, 8 and 10 failed gmin stepping, and for them source stepping and the transient operating point failed too. With en low the ring has a single DC state (ring0 high, ring1 low, ring2 high). In a test with en driven through 1 Ω instead of 1 kΩ the operating point converged. The soft en lets Newton move it off zero during the iterations, and the three inversions then form a closed loop. The failure was seen at the fast corner only.

The ring benches now start the operating point from the stopped state with `.ic v(xring.ring0)={vdd} v(xring.ring1)=0 v(xring.ring2)={vdd}`. This is the DC solution itself, so it does not disturb the run. A deck that includes ring_vco at the fast corner needs the same line, or an `.ic` of its own on the ring nodes.

The failure was shown by deleting the `.ic` line from model/censa/ring_bench.py and running

    python3 -m censa.ring_bench --corner fast
