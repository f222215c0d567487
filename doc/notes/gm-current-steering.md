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

## Second pass (branch gm-steering, not adopted)

The steered transconductor was taken further on its branch. It is still not adopted, because its mismatch rows now fail at slow and at fast for causes outside the transconductor, and those need the codes, the loop setting table and the kept fits made again once more.

- The mismatch bench's stop was not a lost operating point. Gmin and source stepping failed, ngspice's transient ramp of the supplies then found the point and the run finished, but the bench took the note that gmin stepping failed as fatal. The detector runs now accept that ramp, as the noise decks already did. On the netlist of the sign-off run above, the bench at typical then ran to its end: 18 of 20 seeds had a lock point, the worst margin among them was 29.3 mV, and seeds 8 and 17 fell below the lock-point rule with 3.69 and 3.32 fC/V against 15.0 nominal.
- The spread of the charge per volt over seeds (0.22 to 1.7 times nominal) follows the tails' current, which a 1:1 mirror of 2-fin devices (Nbias to Nturn) set, about 30% sigma in moderate inversion. The same mirror feeds the present ss_gm. With that mirror and the follower's tail stacked at l=40n, 12 fins a device, over 60 mV of degeneration, every seed at typical has a lock point: spur_worst_dbc −75.9 (seed 7), window_margin_mv 33.0 (seed 13), lock sigma 8.4 and 7.5 mV at the two ends, worst charge per volt 5.45 against 14.9 fC/V nominal (34.3 CPU minutes).
- At fast seed 8 has no lock point (0.87 fC/V against 7.86 nominal at gm code 0, so 0 dBc and −87.5 mV). Its bias core runs at a third of its current and ibias_gm at a quarter, because the beta multiplier's PMOS mirror draws 35 mV apart (Nmir_diode and Nmir_feed, 8 fins each, 3.3 sigma of their difference). The next step is that mirror at 32 fins or degenerated.
- At slow the nominal devices have no lock point, so every seed fails (0 dBc, −192 mV). The comparator clock rises 2.02 ns after the sampling instant at 110 °C, at the end of the 2 ns hold, because ref_buffer's Cdly was raised from 50 to 65 fF to keep the clock behind the pulse at 6 GHz at fast. In this deck the delay is 941, 1435 and 2023 ps at fast, typical and slow, where the reference buffer bench gave 749, 951 and 1210 ps for the same capacitor (note on the pulse and the clock at 6 GHz). The detector deck judges the first reference period, whose RC delay starts from a node settled at its rail, while the reference buffer bench reads the second clock edge, which starts from the partly recharged level of a running clock; with a time constant of 2.3 ns at slow against a 2 ns half period the two differ by about that much. The deck must run the clock into its steady state before the judged period, or the clock take a delay that follows the ring (for example, from the pulse's close).
- Cold starts. The handover's balance paired up pulses with win_hi, which held for the old polarity only. With the steered transconductor win_lo means the sampler pulls vctrl down, so the balance never formed, the helper kept pumping against the sampler and the loop sat 23 ps from its lock point until calibration restarted and failed. Pairing up pulses with win_lo and dn pulses with win_hi made the cold starts at typical N = 31, slow N = 24 and fast N = 24 lock. Four more logic bench cases had set-ups or expectations that encoded the old polarity (handover_balance, reset_in_sampler, handover_drift, window_loss_beyond); with those mended, the whole logic bench passed 79 of 79 cases on the branch's kept fits (3.83 CPU minutes).
- Opening the pulse on the third ring edge after the hold instead of the first gave seeds 8 and 17 a lock point even with the 2-fin mirror (4.6 and 5.4 fC/V), because the vhold-side load has recovered further from tracking the ring; it needs the comparator clock still later. Window comparators with 40-fin inputs and 4-fin latches gave threshold sigmas of about 7.3 and 5.8 mV over seven seeds at typical. Taken together with a 6.3 fF replica capacitor and Cdly of 95 fF, these moved the nominal lock to the ring's other crossing, 45 mV above vref, and left seeds without an operating point, so each has to be taken alone.

The loop setting table made again on the branch chose every code and band as before. The kept fits were not made again.

    python3 -m censa.detector_mismatch --corner C            (branch gm-steering)
    python3 -m censa.logic_bench                             (branch gm-steering)
    python3 -m censa.loop_table                              (branch gm-steering)

## Third pass (branch gm-steering, not adopted yet)

On the branch, with the tail bias mirror of ss_gm and the PMOS mirror of bias_cgm's core stacked or widened and degenerated, the handover's balance and four logic cases taken to the reversed polarity, and the mismatch bench starting every detector run from the state of a running reference clock (note on the detector decks' first period) and falling back to the nominal devices' operating point where a draw's own is lost, the mismatch bench meets both rows at every corner:

| Corner  | spur_worst_dbc | window_margin_mv | Worst charge per volt against nominal (fC/V) | Lock sigma, two ends (mV) | CPU (min) |
|---------|----------------|------------------|----------------------------------------------|---------------------------|-----------|
| typical | −75.9          | 33.8             | 9.54 against 14.8                            | 6.2, 5.7                  | 32.8      |
| slow    | −64.1          | 3.6              | 13.3 against 16.8                            | 6.0, 5.3                  | 37.8      |
| fast    | −81.3          | 99.8             | 3.43 against 7.74                            | 10.9, 12.1                | 31.8      |

Every seed has a lock point at every corner. The margin at slow is thin because the comparators' thresholds still have a sigma of about 12 mV. The kept fits and the loop setting table were not made again on these netlists, and the loop, model and logic benches were not run on them, so none of this is on main.

    python3 -m censa.detector_mismatch --corner C      (branch gm-steering, the commit before this note)
