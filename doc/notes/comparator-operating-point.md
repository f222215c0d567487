# Window comparator: operating point at -40 °C

Runs at slow_cold stopped with "Transient op failed, timestep too small" or reported a singular matrix. Three things meet there. Each result latch has a metastable DC solution with both outputs near 0.34 V, and Newton found it even with a .nodeset or .ic on the outputs. During precharge the latch tails are held only by devices below threshold, whose leakage at -40 °C leaves them nearly floating. A first version of the kick copies used MOS devices with source and drain tied to a tail, and their inner nodes made the matrix singular at every corner.

The kick copies are now plain capacitors, and every transient of the bench starts from 0 V (uic) instead of an operating point, with 10 GOhm from every node to ground as in the loop runs. The first of its two periods sets the latches. A deck that needs the operating point of a circuit that contains this block should start with uic or set the result latches with .ic and expect gmin stepping.

    python3 -m censa.ngspice benches/window_comparator.sp --corner slow_cold
