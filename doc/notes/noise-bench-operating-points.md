# Noise benches: operating points that did not converge, and kicks in three groups

The noise estimate needs a DC operating point in each block at the instant that matters, and four of the first decks did not give it.

The reference path was first swept through its switching point with a DC sweep of the input, all loads in place. At slow the sweep stopped at 0.338 V with "Timestep too small" on ref_in, and the sampler's dummy made the matrix singular with samp at mid-rail. The bench now holds refb, refs and samp at their voltages at the instant each stage crosses vdd/2 in a transient of the ref_buffer bench, and leaves the next stages out, since a held node's noise current and drive do not depend on them.

The detector bench first held ss_gm's pulse node on with a source while the sampler tracked. At typical the pulse gate's series stack then had no voltage across it and the operating point was singular. The slice gates off_a to off_d are held instead, low for the slices of the gm code. ngspice still reaches that operating point only through source stepping or its transient ramp at typical and fast, after gmin stepping fails. The noise decks therefore run with ngspice.FATAL_BUT_GMIN, which lets that note through and still fails on any error line, and the detector bench checks that the hold node stands within 2 mV of vref. Run by hand through python3 -m censa.ngspice, which keeps the stricter check, that deck stops on the note at typical and fast.

The steered transconductor drives its output switches from a NAND3 and an inverter, and selects its slices by static gates. The detector bench therefore holds pulse high and pulseb low with sources, and the gm code selects the slices. At typical ngspice again reaches that operating point only through its transient ramp, with singular nodes in the sampler's dummy, the reference sampler's dummy and the NAND3's pull-up.

In the loop filter bench the gates' leakage left vctrl at 0.15 V at slow instead of the lock point. A noiseless 1 MH inductor from the preset tap now sets vctrl at DC and is open from 1 kHz on.

The ring's kicks were first placed by the ring model's period, 0.08% short of the kick bench's ring at slow. Over 128 periods that drew the 32 kick phases into three groups with gaps of 0.13 cycle. The bench now measures the ring's period over 8 cycles before the kicks and places them by it; the phases then step by 1/32 within 0.002.

ngspice's .meas has no deriv function here, so the edges' slopes are taken from the 40% and 60% crossings.

    python3 -m censa.noise --corner slow
    python3 -m censa.noise --corner typical
