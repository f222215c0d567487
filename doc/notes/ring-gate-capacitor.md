# Ring: bank capacitors make the operating point singular

With drain and source of each bank capacitor tied to its line, ngspice reported "singular matrix" at an internal node of the BSIM-CMG device (`#di` or `#t`) in the operating point, at the typical, slow and fast corners. Gmin stepping recovered, but the run is rejected. An earlier version of the bank that left the source floating avoided the warning, but gmin stepping then failed at the fast and slow_cold corners.

The source of each capacitor now sits on a node of its own, tied to the line through 100 kΩ (scaled by res_scale). The resistor defines the node at DC and leaves it free at the ring frequency, and the channel still charges from the drain. With 1 MΩ the source of an off NMOS segment took nanoseconds to charge after a uic start, and band 9 still ran 0.04% slow 4 ns later. With 100 kΩ it is within 0.01% after 0.5 ns, and the band frequencies moved by 0.05% at most.

The failure was shown by tying the sources of the Nseg devices in spice/ring_vco.sp to their lines, deleting the Rchan resistors, and running the bench at bands 0 and 10 with vtune=0.3:

    python3 -m censa.ngspice benches/ring_vco.sp --corner typical
