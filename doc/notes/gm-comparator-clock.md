# Comparator clock from the transconductor's flop chain

The comparators' clock came from ref_buffer, through an RC delay of 25 kOhm and 65 fF and a 1-fin inverter, while the transconductor's pulse closes four ring edges after the hold. The delay did not follow the ring. At 6 GHz the clock followed the close by only 13 to 48 ps at fast and at the crossings, the 1-fin inverter alone spread it by about 50 ps under the specification's mismatch, and at slow_cold it left about 0.4 ns of the hold. The RC node also kept a history from period to period: from an operating point it started at its rail, and draws whose operating point was found by ngspice's transient ramp judged a tracking node (notes on the detector's first period and on the reference buffer at slow_cold).

The clock is now made in ss_gm from q4, the last flop of the chain that times the pulse and the flop ahead of the en gate, so it follows the ring at every N and keeps running with en low, when the tuning monitor is read in HELPER and TUNE. q4 goes through a NOR with the inverted en_ring, so the clock rests low while the ring is stopped and q4 is a dynamic node, and then through four inverters to the two comparators. ref_buffer keeps only the squarer, the sampling clock and clk_ref.

## First cut

With the NOR straight into the two driving inverters, the clock rose 4.3 ps before the pulse closed at typical (both at vdd/2, code 3, 8 GHz), so the latches would start while the pulse still read vhold.

    python3 -m censa.ngspice benches/detector.sp --corner typical

Two 1-fin inverters between the NOR and the driver, lvt first, put it 7.5 ps after the close at typical, 9.6 ps at slow and 6.0 ps at fast. As rvt devices they give 11.4 ps at typical (nominal draw of the mismatch bench) and 8.4 ps at fast at 8 GHz, 8.5 ps at 6 GHz, which is the present netlist. With en low after eight samples the clock still rose in both following periods while the pulse stayed below 2 mV, and with en_ring low the clock stayed below 0.02 mV through two reference periods.

    python3 -m censa.ngspice benches/detector.sp --corner fast

## Start-up edge

The first mismatch run on the new clock stopped in its lock search: from the operating point the flop chain settles in its first ring edges, and cmp_clk rose once before the first sample, so the search read the held value before the hold and ended its next run before the reference edge. Every detector deck now takes the clock's first rise after the sample (`from=` the sample), as the detector and reference buffer benches already did.

    python3 -m censa.detector_mismatch --corner typical

## Noise deck

The noise estimate's detector deck holds tap at DC, so the flop chain's outputs float. With ss_gm's en_ring input high there, q4 reached the clock's NOR, and at typical, on the kept fit's gm code 2 and lock point, the operating point after the lock search was lost (transient op failed, timestep too small) and the estimate stopped. The deck now holds ss_gm's en_ring low, which holds its clock chain at a known level; its comparators were already clocked from a source held low. The deck then found its operating point and lock point (vhold 0.2308 V against tap 0.3506 V) in 8 CPU seconds.

    python3 -m censa.noise --corner typical
