# Window comparator: cross kick at the lowest upper tap at fast

With its reference range taken down to the lowest taps, the comparator bench found the upper latch 4.3 mV low at the upper tap of win code 0 at the fast corner (0.298 V), against +0.7 mV at the nominal tap (0.341 V). 4 mV below that tap, at 0.294 V, the bench's 5 mV check failed on one of its two held values. The same drop is smaller at typical (+1.8 to −0.9 mV) and at slow (+2.6 to +1.3 mV), and the slow corner's lowest tap (0.270 V) is decided correctly, in 120 ps at 2 mV of overdrive.

The cause is the lower latch's kick on vhold. Its hold-side PMOS input turns on harder as vhold falls, so the charge that it pushes into vhold at the clock edge grows, while the copy onto the upper latch's replica node is a fixed 0.15 fF from the lower tail, sized at the nominal taps. The difference is an input offset of the upper latch. The lower latch kicks hardest at fast (27.7 mV on vhold against 11.3 mV at slow), which is why the drop is largest there. With the lower latch's tail held off in a scratch copy, the upper threshold at 0.298 V moved from −4.3 to +1.2 mV at fast.

The proposed fix belongs with the resizing of the input pairs, which changes every kick. The copy onto hi_ref should follow vhold as the kick does, for example a dummy PMOS of the lower input's size with its gate on hi_ref, its source on lo_tail and its drain on a precharged node (a device with source and drain tied made the matrix singular, see the note on the operating point). The bench shows the failure at fast until then. At the fast corner the loop setting gives win code 3 at every N (datasheet, section 6.4), whose upper tap (0.406 V) sits 1.3 mV high, so code 0 is reached there only by a part that calibrates far from its corner.

    python3 -m censa.ngspice benches/window_comparator.sp --corner fast
