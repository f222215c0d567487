===================================
CENSA sub-sampling clock multiplier
===================================

Preliminary datasheet. Every analog block is a transistor schematic on the
ASAP7 PDK (BSIM-CMG, junction areas, 0.15 fF of wire load on each local net).
Nothing is drawn. Each figure names the run that made it and whether it comes
from transistors, from the edge-by-edge loop model (whose parameters come
from transistor runs at the same corner), or from the behavioural blocks
alone.

1. Design
=========

CENSA multiplies a 250 MHz reference by N = 24 to 32 and drives 6.0 to
8.0 GHz into 30 fF. A three-stage inverter ring is sampled directly at each
reference edge: an NMOS switch with a half-size dummy holds the output of an
isolation inverter on a 5 fF capacitor, and a transconductor compares the
held voltage with vref during a pulse that closes on the third ring edge, so
that the pulse scales as 1/f and T_pulse·K_vco holds over bands. gm[1:0]
switches slices of its input pair with their tails. Its charge goes into a
passive R–C1–C2 filter. A frequency-locked helper (PFD with a 300 ps dead
zone and a 200 µA pump, driven through a pulse-swallow divider) pulls the
ring into the sampler's capture range. Its pump has a series switch that
isolates it from vctrl once the loop is locked, and while it is isolated
both its sources run into the dump path. Two clocked latches judge the held
sample against a window whose taps win[1:0] selects, and a second pair
judges vctrl against the tuning monitor's taps.

The blocks are listed below with their device counts.

=================  ==========================================================  =======
Block              First cut                                                   Devices
=================  ==========================================================  =======
ref_buffer         inverter squarer, sampling clock, RC-delayed cmp_clk        18
ring_vco           three lvt stages, 15-segment gate-capacitor bank, footer    117
                   fine tune, decoder, one buffer a phase
ss_sampler         isolation inverter, slvt switch and dummy, 5 fF hold        6
ss_gm              four PMOS pair slices of 3, 2, 2 and 3 units, each with     100
                   its own tail, loads and mirrors, switched by a pulse of
                   three ring edges (three TSPC flip-flops)
fll_pfd            dynamic edge flip-flops, delayed reset, RC dead zone        48
fll_cp             current-steering pump, replica loop, isolation switch,      37
                   drivers gated by en
loop_filter        R 2 kΩ, C1 32 pF, C2 1.5 pF, preset gate                    4
prescaler23        TSPC divide by 2 or 3                                       26
swallow_counter    P = 12 and S counters, modulus register                     71
bias_cgm           weak-inversion beta multiplier, start-up, tap ladder,       34
                   window taps selected by win[1:0], tuning monitor taps
window_comparator  NMOS- and PMOS-input StrongARM latches, SR outputs; two     40
                   instances (lock window, tuning monitor)
out_buffer         gated taper into 30 fF                                      8
=================  ==========================================================  =======

2. Operation
============

In the locked state the transconductor's pulse delivers a charge
proportional to the held deviation vhold − vref, the helper's pump is
isolated with its sources dumped, its PFD is held in reset, and the divider
keeps running for the monitor's counts. vref is 0.33·vdd, where the switch
still tracks the isolation inverter's edge fast.

The loop setting makes the calibration cover loop gain as well as
frequency. The band that the calibration finds for a given N shows how fast
the devices are (8 GHz needs band 14 at slow, 9 at typical and 5 at fast),
so gm[1:0] and win[1:0] are read from a table indexed by N and by the band's
distance from its typical band for that N. The table below is the model's
output (``make table``, which runs ``python3 -m censa.loop_table`` and
writes ``model/censa/loop_setting.py``), from model fits at typical, slow
and fast. Distances that no corner reached take the nearest one that did.

=====  ============  =======================  =======================
N      Typical band  gm code by distance      win code by distance
=====  ============  =======================  =======================
24     4             ≤ −2: 0, −1 to 2: 1,     ≤ −2: 3, −1 to 2: 2,
                     ≥ 3: 2                   ≥ 3: 0
25–27  5, 5, 6       ≤ −2: 0, −1 to 2: 1,     same as N = 24
                     ≥ 3: 3
28     7             ≤ 2: 1, ≥ 3: 3           same as N = 24
29–32  7, 8, 8, 9    ≤ −2: 1, −1 to 2: 2,     same as N = 24
                     ≥ 3: 3
=====  ============  =======================  =======================

gm codes 0 to 3 switch on 3, 5, 7 and 10 units of the input pair, about
0.32, 0.51, 0.70 and 1.0 of the charge of code 3. win codes 0 to 3 give
half-windows of about 0.076, 0.109, 0.156 and 0.223 of vdd, which the table
turns into 5.4 to 7.1 ps of ring phase at every corner (section 6).

The control logic (censa_ctrl) is not built yet. It must keep these rules,
which the design review added (R2 to R5, R10 to R12, R18 to R20):

- count windows open and close on the falling edge of clk_ref;
- the helper is settled when its PFD gives no up or dn pulse for 32
  reference periods;
- after the helper settles, the tuning monitor (vctrl against vtune_lo and
  vtune_hi, 0.32 and 0.64 of vdd) steps the band once towards the middle if
  vctrl lies outside;
- lock is declared at 24 of 32 samples inside the window and lost at 20 of 32
  outside, or on any count difference in a 16-period window;
- if lock is not declared 32 periods after handover, the helper is isolated
  only on evidence of a balance at the edge of the dead zone;
- the PFD reset is released on the falling edge of clk_ref and the pump
  connected one reference period later;
- every NDIV write is a loss of lock and restarts calibration;
- lock, lol and ref_lost are driven from the divider domain.

3. Ring oscillator
==================

The bank holds 15 thermometer segments of geometric size, one slvt gate
capacitor each at 60 nm, decoded from band[3:0]. Eleven segments are PMOS and
load the rising edges, which keeps K_vco/f the same in every band. The fine
tune lifts the shared footer of the pull-downs (a PMOS on vctrl below mid
range, an NMOS above). The table below gives the band coverage from the ring
bench (``python3 -m censa.ring_bench --corner C``, transistors, usable vctrl
0.15 to 0.50 V).

============  ============  ============  ================  ==========  ==========
Corner        f_low (GHz)   f_high (GHz)  Least overlap     Worst pair  K_vco/f
============  ============  ============  ================  ==========  ==========
typical       4.365         12.044        56.6%             14/15       0.34–0.42/V
slow          3.464         8.828         57.2%             0/1         0.30–0.41/V
fast          5.264         16.349        48.9%             14/15       0.38–0.46/V
slow_cold     4.236         10.385        60.1%             2/3         0.31–0.49/V
fast_hot_low  3.899         12.117        50.7%             12/13       0.31–0.46/V
============  ============  ============  ================  ==========  ==========

8 GHz lies in band 9 at 0.344 V (typical), band 14 at 0.351 V (slow) and band
5 at 0.385 V (fast). K_vco there is about 3.3 GHz/V at typical, above the
plan's 2.4 GHz/V. The ring and its phase buffers draw 0.40 mW at 8 GHz
(``python3 -m censa.ngspice benches/ring_vco.sp --corner typical``).

With the band nearest mid range, the fine tune leaves at least 5.0% of
frequency on either side of 8 GHz at the three corners. At fixed band and
vctrl the ring moves by +173%/V of supply and −0.128%/K (typical process), so
that headroom covers about ±29 mV of supply or ±39 K of drift after
calibration, not the full ±35 mV and 150 K ranges. This stays open (R11,
``signoff/pending``).

.. image:: plots/tuning_typical.png

4. Detector, bias and window
============================

The detector bench takes its bias from bias_cgm, loads vhold with the window
comparator, drives ph0 from a ring-like inverter at 8 GHz and feeds iout
into the loop filter, whose node voltages give the charge
(``python3 -m censa.ngspice benches/detector.sp --corner C``,
transistors). The table gives the charge per volt of held error and per ps
of ring phase for each gm code, and the held voltage per ps.

================  ================================  ====================================  ========
Corner            Charge per volt, codes 0 to 3     Charge per ps, codes 0 to 3 (fC/ps)   K_pd
                  (fC/V)                                                                  (mV/ps)
================  ================================  ====================================  ========
typical           7.57, 12.06, 16.62, 23.71         0.114, 0.181, 0.249, 0.356            15.0
slow              6.92, 11.08, 15.53, 22.04         0.060, 0.097, 0.135, 0.192            8.72
fast              7.51, 11.41, 15.42, 22.05         0.191, 0.290, 0.392, 0.560            25.4
slow_passive_lo   9.27, 14.79, 20.58, 29.08         0.103, 0.165, 0.229, 0.324            11.1
================  ================================  ====================================  ========

The input pair keeps 0.26 V across it at slow and 0.24 V at slow_passive_lo
(82 and 76 mV in the first cut), so the charge per volt at slow is 93% of
typical instead of 61%. The charge per ps still spreads 2.9:1 over these
corners with the sampler's gain, which the gm code takes up. The pulse lasts
324 to 330 ps at 8 GHz. Because the output drives the filter directly, the
mirrors' off current (1.6 nA at typical, 10 nA at 110 °C) reaches vctrl
between pulses, and the loop locks 3.5 to 10.7 mV above vref, at most
1.23 ps at slow and code 0. The model includes it through the static
current that its detector run measures.

The bias bench (``python3 -m censa.ngspice benches/bias_cgm.sp --corner C``)
gives the window taps below. vhi − vref and vref − vlo agree within 0.2 mV,
and after a step from code 0 to 3 the taps settle within 1 mV in 7.8 ns at
typical and 12 ns at slow.

=========  =================================  ======================  =========
Corner     Half-window, codes 0 to 3 (mV)     vtune_lo, vtune_hi      vpreset
=========  =================================  ======================  =========
typical    53.2, 76.3, 109.2, 156.1           0.320, 0.640 of vdd     0.470 vdd
slow       50.1, 71.9, 102.9, 147.1           0.317, 0.635 of vdd     0.466 vdd
fast       56.1, 80.5, 115.2, 164.6           0.321, 0.643 of vdd     0.472 vdd
=========  =================================  ======================  =========

5. Helper and divider
=====================

The helper bench (``python3 -m censa.ngspice benches/helper.sp --corner C``)
has separate enables for the PFD and the pump. With the pump isolated its
drivers hold both sources in the dump path whatever up and dn do, so the
pump node stays near vctrl and the isolation switch sees no voltage across
it. The divider benches (``benches/divider.sp``, ``benches/divider_fmax.sp``)
give the last two rows. All figures are from transistors.

========================================  ========  ========  ========  ============
Quantity                                  Typical   Slow      Fast      fast_hot_low
========================================  ========  ========  ========  ============
Dead zone, up and dn (ps)                 325, 315  378, 367  277, 268  291, 282
Pump current at vctrl 0.325 V (µA)        183       170       190       188
Leakage onto vctrl, PFD in reset (nA)     0.26      0.49      0.25      0.64
Leakage, PFD running, worst of the        0.16      0.21      0.12      0.24
leads 200 and ±500 ps and one clock
stopped (nA)
Same, first cut (nA)                      134       825       36        1316
Divider delay, ph2 to clk_div (ps)        132       184       97
Highest input with N = 32 (GHz)           26.1      19.0      33.7
========================================  ========  ========  ========  ============

The leakage in the loop's state (pump isolated, PFD in reset) is the worst
over vctrl from 0.15 to 0.5 V. Up and down currents agree within 3.8%
(5.9% at fast_hot_low) without mismatch. Under mismatch one of five seeds
gave 28% (see the note on the helper pump under mismatch). Inside the dead zone the pump
is off, so this changes the acquisition speed only.

6. Closed loop
==============

6.1 Blocks swapped one at a time
--------------------------------

The loop was first closed at typical and N = 32 on behavioural blocks
(``benches/behavioural/``), then each block was replaced by its transistors in
turn, keeping the earlier ones (``python3 -m censa.swap --steps 0-12``). Each
step starts 3 ps from lock with the detector gain calibrated for that step,
and runs 60 ns.

Every step locked (``python3 -m censa.swap --dir /work/scratch/swap3 --steps
0-12``, typical). The start error is the first sampled error; the last column
is the largest sampled error over the final eight reference periods of the
60 ns run. Step 12 is the whole deck on transistors.

====  ======================  =============  =============  ================  ========
Step  Block swapped in        K_pd (mV/ps)   Start (ps)     Last 8, max (ps)  CPU (s)
====  ======================  =============  =============  ================  ========
0     none (all behavioural)  31.7           2.99           0.92              3
1     ref_buffer              26.0           3.33           0.42              24
2     loop_filter             25.3           3.27           0.47              26
3     out_buffer              30.8           3.01           0.40              28
4     ss_sampler              15.3           2.99           0.51              38
5     ss_gm                   14.7           3.18           0.47              72
6     bias_cgm                14.7           3.18           0.47              82
7     window_comparator       14.2           3.17           0.46              108
8     fll_pfd                 14.2           3.17           0.46              136
9     fll_cp                  14.2           3.17           0.45              132
10    prescaler23             14.2           3.17           0.44              155
11    swallow_counter         14.2           3.17           0.46              252
12    ring_vco                13.7           3.25           0.65              424
====  ======================  =============  =============  ================  ========

The detector gain halves when the transistor sampler replaces the behavioural
one (step 4), whose switch was an ideal switch. The swallow counter takes
the CPU time from 155 s to 252 s, and the transistor ring to 424 s.

6.2 CPU time and the two runs
-----------------------------

The whole transistor deck holds 435 devices. The CPU time is ngspice's own
count for one thread on one core of this machine. The transistor run covers
44 ns (4 ns of start and ten reference periods) and took 208 to 221 s at the
three corners, with seven other simulations running on the machine's eight
cores, so the 450 ns run of the plan projects to 35 to 38 minutes a corner.
An earlier typical run on a busier machine took 387 s, or 66 minutes
projected. The loop bench prints this projection at each corner as
``full_run_projected_min``. Because it is over 30 minutes, the loop bench
uses the two runs that the specification allows instead:

- the settling run: ring, prescaler and swallow counter behavioural, every
  other block transistors, 160 ns from a 10 ps phase step, with vctrl at
  8 GHz and the helper's pump isolated, as after handover. The behavioural
  ring takes the transistor ring's frequency, tuning gain and ph0 edge from
  open-loop runs of the whole transistor deck at the same corner, and the
  behavioural divider its delay;
- the transistor run: every block transistors, started in lock with a 1 ps
  phase error, for ten reference periods. It shows the ring periods per
  reference and per divider period, and the sign of the correction, and gives
  spur, periodic jitter, frequency error and power.

lock_error_ps is the largest sampled error over the final 16 reference
periods of the settling run. The sampled error is vhold − vref where cmp_clk
rises, divided by the calibrated detector gain. Spur and periodic jitter are
taken from clk_out's rising edges once the error stays within 0.3 ps of its
final value.

The table gives the loop bench at each corner (``python3 -m censa.loop_bench
--corner C``, run folders under ``/work/scratch/lb3``; the same command is the
``loop`` bench of the sign-off). "Settling" marks figures of the settling run,
"transistor" those of the transistor run.

==================================  ===========  =========  =========  =========
Figure                              Run          Typical    Slow       Fast
==================================  ===========  =========  =========  =========
Band at 8 GHz                       open loop    9          14         5
vctrl at 8 GHz (V)                  open loop    0.347      0.352      0.389
K_vco (GHz/V)                       open loop    3.17       3.20       3.73
Detector gain (mV/ps)               settling     14.3       8.8        26.0
Start error (ps)                    settling     9.0        9.2        7.1
Settled phase error (ps)            settling     0.86       2.38       0.23
Tail within 0.3 ps from (ns)        settling     112        76         76
Window excursions after settling    settling     0 of 12    0 of 21    0 of 21
Ring periods per reference period   transistor   32         32         32
Ring periods per divider period     transistor   32         32         32
Correction of the 1 ps start error  transistor   right      right      right
Error after ten periods (ps)        transistor   −0.32      0.02       −0.11
Reference spur (dBc)                transistor   −74.0      −67.8      −70.3
Periodic jitter, pk-pk (ps)         transistor   0.12       0.08       0.21
Frequency error (ppm)               transistor   −14.6      −32.1      2.3
Reference periods in spur, jitter   transistor   5          3          7
and frequency
Supply power (mW)                   transistor   0.78       0.58       1.19
CPU of the settling run (s)         settling     449        451        482
CPU of the transistor run (s)       transistor   208        208        221
450 ns on transistors, projected    transistor   35         36         38
(min)
==================================  ===========  =========  =========  =========

At the slow corner the detector gain is a third of the fast corner's, and the
phase overshoots to −2.4 ps before it returns, which the loop model must
explain when it is built. The spur, jitter and frequency figures come from
the few reference periods of the transistor run that follow its own
settling, three to seven of them, so they bound these figures only coarsely;
the frequency error over three periods is mostly the last 0.1 ps of phase
settling.

.. image:: plots/lock_settling_typical.png

7. Block benches at the crossings
================================

``make -j4 crossings RUNS=/work/scratch/cross`` runs the ring, detector,
helper, divider, bias and comparator benches at the six crossings of the
project and keeps one record a bench and corner with its exit
status. All 36 runs completed except the ring at slow_passive_lo, which
stopped on a time step too small at its vctrl source; that bench was fixed
and rerun alone (``python3 -m censa.ring_bench --corner slow_passive_lo``).
The loop bench has not been run at the crossings. All figures are from
transistors.

==================  ============  =========  ========  ==========  =========  ===========  ==========  ======
Crossing            Bands (GHz)   Least      K_pd      Dead zone   Pump       ibias_gm     Comparator  Divider
                                  overlap    (mV/ps)   (ps)        mismatch   (µA)         offset max  ratio
                                                                   (%)                     (mV)
==================  ============  =========  ========  ==========  =========  ===========  ==========  ======
slow_cold           4.24–10.38    60.1%      11.5      360         0.6        2.98         2.3         32
fast_hot_low        3.90–12.12    50.7%      14.4      281         5.9        8.13         0.5         32
typical_passive_hi  4.37–12.04    56.6%      13.4      371         2.5        4.21         2.4         32
typical_passive_lo  4.36–12.05    56.6%      15.1      259         2.3        6.18         0.9         32
slow_passive_lo     3.46–8.83     57.2%      12.2      261         2.9        7.70         1.2         32
fast_passive_hi     5.26–16.35    48.9%      14.7      389         2.2        3.46         2.3         32
==================  ============  =========  ========  ==========  =========  ===========  ==========  ======

K_pd is the slope of the held voltage over the three middle delays of the
detector bench. The bias current follows the core resistor and temperature,
as a constant-gm bias must: gm·R of the transconductor's copy stays between
0.57 and 0.81 while ibias_gm runs from 3.0 to 8.1 µA. The helper's dead zone
follows the RC of its delay, from 259 to 389 ps, so at the passive_lo
crossings it is narrower than the 300 ps of the plan.

8. Sign-off status
==================

``signoff run signoff/censa.toml`` judges the ring rows at typical, slow and
fast, and the loop rows of the settling run and the transistor run. A whole
run on this machine took 21 minutes and ended SIGNOFF OPEN: band_low,
band_high, band_overlap, lock_typical, lock_corners, frequency_ratio,
reference_spur, periodic_jitter and power were met, with the figures of the
tables above, and every other row failed and stands in ``signoff/pending``.
The loop model, censa_ctrl, its flow and the mismatch bench are not built,
and their rows, monitor_quiet and model_agreement, the four planted faults
and the review cases R10 to R12 stand in ``signoff/pending`` with a reason
each. SIGNOFF OPEN is not a sign-off; only SIGNOFF PASS is.
