# Window comparator: kickback on the hold node set the threshold

With the latch references tied straight to vhi and vlo, the upper latch tripped 4.4 mV above vhi and the lower one 3.2 mV below vlo at the fast corner, and a 2 mV overdrive was decided the wrong way. At the clock edge each 8-fin input device pulls 9 to 13 mV out of a 15 fF hold node (gate-drain charge as its drain swings, and channel charge as its tail turns on), while the reference input sits on a stiff ladder tap. The kick therefore acts as an input offset, and it grows as the hold node shrinks.

Each reference now reaches its latch through a local node of the hold capacitance (replica_cap, 0.3 ns to its tap), so that the reference input is kicked as hard as vhold and the step is common mode. A small capacitor from each replica node to the other latch's tail copies the kick that the other latch gives vhold, which alone left 5.4 mV at vlo = 0.12 V with a 6 fF hold node at the fast corner. The offsets then stay within 2 mV at every corner for both 15 fF and 6 fF, provided that replica_cap equals the hold node. The disturbance on vhold itself is unchanged, and it clears when the sampler tracks again.

    python3 -m censa.ngspice benches/window_comparator.sp --corner fast

replica_cap was first left at 15 fF while ss_sampler holds on 5 fF. It is now 6.5 fF, the 5 fF capacitor and about 1.5 fF of gates and wire on vhold, and the bench holds on the same 6.5 fF. The thresholds then sit 1.8, 2.6 and 0.7 mV outside vhi and 1.2, 2.0 and 0.5 mV outside vlo at typical, slow and fast, each at most 0.2 ps of ring phase at the detector's gain, with no common-mode failure.

    python3 -m censa.ngspice benches/window_comparator.sp --corner slow
