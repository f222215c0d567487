# Divider bench: max() of a vector

The spread of the delay and of the per-period counts came out undefined in the first run of benches/divider.sp. In an ngspice control section `max` and `min` take two arguments, so `max(delays)` is rejected with "no such function as max", and the figure is never assigned. ngspice still exits normally.

The bench uses `vecmax` and `vecmin`, which return the largest and smallest element of a vector.

    python3 -m censa.ngspice benches/divider.sp --corner typical
