# Helper pump: up and down currents apart at the ends of vctrl

The first fll_cp mirrored both currents from ibias, with a replica branch whose amplifier set the PMOS gate. Its up and down currents differed by 16% at vctrl 0.15 V and by 31% at 0.5 V (127 and 108 µA, 131 and 179 µA, typical corner). At 0.5 V only 0.2 V was left for the source, an rvt steering switch with a 55 mV drop and an isolation switch with a 60 mV drop. The replica did not copy the isolation switch, so the source in use saw less headroom than its replica, and the single-stage amplifier lost its gain once its output fell near the source node of its input pair.

The fix widens the output switches to 40 and 48 fins, puts a copy of the isolation switch on each side of the replica node, and moves the control to the sink gates (see the note on the replica loop). Up and down now agree within 3.8% from 0.15 to 0.5 V at the typical, slow and fast corners.

The figures came from a DC sweep of vctrl with up or dn held high. The pump-current section of the bench gives the same figures:

    python3 -m censa.ngspice benches/helper.sp --corner typical --dir build/runs/helper/typical
