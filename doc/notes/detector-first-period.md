# Detector decks judge the first reference period

The mismatch bench at slow found no lock point for the nominal devices on the steered transconductor, so every seed failed (0 dBc, −192 mV). The held voltage that it read lay 83 to 100 mV below vref with the charge far from zero.

The cause is the deck, not the loop. Each detector run judges the first reference period after its operating point, and ref_buffer's comparator clock comes through an RC delay (25 kOhm and 65 fF, 2.3 ns at slow with the passives 20% high). From the operating point that node starts settled at its rail, so the first clock edge comes 2.02 ns after the sampling instant, 23 ps after the 2 ns hold has ended, and the comparators and the bench read vhold while it tracks the ring. In a running clock the node starts each period from a partly recharged level. A run of the same deck over two periods at slow gave:

| Period | Sample (ns) | Hold ends (ns) | Comparator clock (ns) | Clock after the sample (ps) |
|--------|-------------|----------------|-----------------------|-----------------------------|
| first  | 1.059       | 3.059          | 3.082                 | 2023                        |
| second | 5.059       | 7.059          | 6.266                 | 1207                        |

The second period agrees with the reference buffer bench (1210 ps at slow), which reads the second edge. With the old Cdly of 50 fF the first edge still fell inside the hold, so the fault did not show before.

The fix is for the detector decks to start the delay node where a running clock has it at their start, for example from a short run of ref_buffer alone over three periods, read at the deck's start time and given as an .ic, which holds the node through the operating point and releases it at t = 0; or to judge a second period. It is not made yet.

    ngspice -b twoper.sp   (the slow search deck of the mismatch bench, run over two periods, scratch)

## First try of the fix

The mismatch bench now reads v(xref.dly1) two periods into a run of ref_buffer alone and gives it to every detector run as an .ic. At slow the nominal devices then lock (−9.7 and −2.5 mV at the two ends) with the clock 950 to 970 ps after the sample. At typical seed 4's run at vtune_lo then had no rising edge of the comparator clock at all, so the bench stopped. A node held mid-rail through the operating point leaves the inverters behind it undecided, and the .ic is not a sound start. Judging a second reference period in each run, or a comparator clock taken from the ring, remains to be done.

    python3 -m censa.detector_mismatch --corner typical   (branch gm-steering, commit 2ae4b79 and after)

## Fix in both decks

The mismatch bench now gives every node of ref_buffer, read two periods into a run of ref_buffer alone, as an .ic at each detector run's start, so the chain starts in one consistent state. Every seed then locked at every corner (datasheet section 4.1).

The detector bench, a plain deck, instead judges the second reference period: its reference source gives a first edge 4 ns (32 ring periods) before the judged one, and its sample and comparator clock are measured from the judged edge on. On the first-period deck at slow the charge per volt read 0.065 fC/V at code 2 and the lock offset −18 V, because the held voltage was read while vhold tracked the ring.

    python3 -m censa.ngspice benches/detector.sp --corner slow   (before and after the change, branch gm-steering)
