# Transconductor by current steering: the lock point against vctrl

With every mirror device at l=20n the lock point moved with vctrl. A DC run of ss_gm alone at typical and code 3 (a scratch deck, not kept: the pulse held on by sources, vhold and vref at 0.231 V, 5 uA into ibias, iout swept), gave an input offset of −6.9 mV at 0.15 V, −4.8 mV at 0.20 V, −1.7 mV at 0.35 V and +1.4 mV at 0.50 V. The output sink and source see vctrl and vdd − vctrl across them, their diodes and tails see about 0.3 V, and two stacked 20 nm devices still change their current by several percent over the tuning range.

The fix draws the tails, loads, sinks and sources at l=40n, stacked as before, with the bias diode at the same length so that the ratios hold. The same DC run then gave −2.9 mV at 0.20 V and −0.1 mV at 0.45 V. At slow the longer loads raised the diode node to 0.32 V and left the pair 0.12 V, so the loads and sinks were then made slvt, which leaves the pair 0.18 V at slow and lowers the diode node by 60 mV.

The follower that holds the dump node had a gain of about 14 with 20 nm devices, so in a DC sweep of the same kind dump sat 8.5 mV above iout at 0.20 V and 4 mV below it at 0.45 V at typical. Its input and mirror devices at l=40n bring that to 6.2 and 2.5 mV. The out node's charge against that error is under 1 mV of offset at code 3 and about 2 mV at code 0.

The detector bench prints the offset at both ends of the tuning monitor's range (offset_lo_code*, offset_hi_code*), and the mismatch bench takes the worse end for every seed.

    python3 -m censa.ngspice benches/detector.sp --corner C
