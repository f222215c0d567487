# Transconductor by current steering (attempt, not adopted)

A transconductor by current steering was built and run through the sign-off once, and is not adopted. Its pair's tails stay on; each slice's output, I_T/4 from a quarter-size tail replica less I_h/2 from a half-size mirror of the vhold side's load, is steered into iout from the first to the fourth ring edge after the hold and into a dump node, held at iout by a complementary follower, at every other time. gm codes select slices of 3, 2, 2 and 3 units by their tail gates, the pair has 4 pmos_rvt fins a unit a side, the tails, loads, sinks and sources are stacked at l=40n (loads and sinks slvt), and vref is sampled onto its own 5 fF node with the sampler's switch and dummy.

## Findings on the way

- Lock edge. With the old polarity the loop locked where the isolation inverter's output rises through vref; the tail node then rises behind the turning-off side after the hold and couples about 10 mV into vhold and the replica, and the lock point sat 16 mV above vref at typical. Locking on the falling crossing, with vhold on the mirrored side, brought it within a few mV, and made K_pd negative.
- Output conductance. With l=20n mirrors a DC run of the block alone (a scratch deck, not kept) moved the offset from −4.8 mV at 0.20 V to +0.3 mV at 0.45 V of vctrl at typical; l=40n stacks gave −2.9 to −0.1 mV. The follower at l=20n had a gain of about 14 (dump 8.5 mV above iout at 0.20 V).
- Comparator clock. At 6 GHz and fast the comparator clock rose up to 50 ps before the pulse closed; ref_buffer's Cdly of 65 fF instead of 50 fF gave 48 ps of margin.
- Offset against vctrl and corner. The detector bench (python3 -m censa.ngspice benches/detector.sp --corner C, on that netlist) gave 20.9, 17.0 and 24.3 fC/V at code 3 and K_pd −14.7, −8.77 and −24.1 mV/ps at typical, slow and fast, and lock offsets of −4.9 to +2.3 mV at typical, −11.8 to −1.6 mV at slow and −0.7 to +9.3 mV at fast over codes and both ends of the tuning range, against a 5 mV budget.

## Why it is not adopted

The loop setting table and the kept fits were made again on it, and the sign-off run of that tree on a clean clone (bash .ci/run) gave:

- the transistor loop locked and held lock at every corner, with the settled vhold − vref at +2.0, −1.9 and −0.1 mV, reference spur −77.0, −69.0 and −76.2 dBc, and model_agreement met at typical (9.0%);
- the mismatch bench stopped at every corner on a DC operating point that did not converge (typical seed 4 at vtune_hi and slow seed 1, gmin stepping failed; at fast its noise estimate), and the model bench stopped at fast on the same noise deck, so neither mismatch row had a figure;
- cold starts were lost at N = 31 at typical and N = 24 at slow, and the logic bench failed 12 of 79 cases, among them handover_balance ("the divider edge lies 225 ps from the reference in lock, inside the dead zone"). The lock point moved to the other edge of the ring's cycle, half a ring period from where the divider's edge was placed, so the helper hands over near the sampler's unstable point.

To adopt it the operating point must converge with every draw (the unselected slices' pair sources and the flops' nodes have no DC path, and the follower's loop through the steering switches has two states), and the divider's edge must move by half a ring period, or the lock return to the rising crossing with the tail's coupling cancelled.

    bash .ci/run   (sign-off run of the steered transconductor, not on main)
