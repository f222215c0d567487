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
held voltage with vref during a pulse. A chain of four TSPC flip-flops on a
ring tap opens the pulse on the first ring edge after the hold and closes it
on the fourth, so that the pulse lasts three ring periods, scales as 1/f,
and T_pulse·K_vco holds over bands. gm[1:0] switches slices of the input
pair with their tails. During the pulse the output is steered into a passive
R–C1–C2 filter, and at every other time into a dump node that a follower
holds at vctrl. A frequency-locked helper (PFD with a 300 ps dead zone and a
200 µA pump, driven through a pulse-swallow divider) pulls the ring into the
sampler's capture range. Its pump has a series switch that isolates it from
vctrl once the loop is locked, and while it is isolated both its sources run
into the dump path. Two clocked latches judge the held sample against a
window whose taps win[1:0] selects, and a second pair judges vctrl against
the tuning monitor's taps.

Both pairs of latches are clocked by cmp_clk, which the transconductor
derives from the fourth flip-flop (q4, the last ahead of the pulse gate).
q4 passes through a NOR with the inverted en_ring and four inverters, five
gates against the pulse's two, so cmp_clk rises shortly after the pulse
closes and long before the hold ends, at every N. The clock does not depend
on the transconductor's enable, so the tuning monitor can be read in TUNE,
before the transconductor is turned on (section 8.1). q4 is a dynamic node
while the ring is stopped, and the NOR holds cmp_clk low whenever en_ring is
low.

The blocks are listed below with their MOS device counts. Each count is one
instance of the block, with the devices of the subcircuits it contains.

=================  ==========================================================  =======
Block              First cut                                                   Devices
=================  ==========================================================  =======
ref_buffer         inverter squarer, sampling clock, clk_ref driver            10
ring_vco           three lvt stages, 15-segment gate-capacitor bank, footer    117
                   fine tune, decoder, one buffer a phase
ss_sampler         isolation inverter, slvt switch and dummy, 5 fF hold        6
ss_gm              four PMOS pair slices of 3, 2, 2 and 3 units, each with     161
                   its own tail, loads and mirrors, steered by a pulse of
                   three ring periods (four TSPC flip-flops), dump
                   follower, vref sampler, cmp_clk gate and driver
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
distance from its typical band for that N. The table is the model's output
(``make table``, which runs ``python3 -m censa.loop_table`` and writes
``model/censa/loop_setting.py``), from model fits at typical, slow and fast.
Distances that no corner reached take the nearest one that did, and a
distance beyond the table takes its last entry. The copy below is written
from ``loop_setting.py`` by ``python3 -m censa.rtl_table --datasheet``, the
generator of ``rtl/loop_table.sv``, and the test suite fails if it differs.
Rows of N with the same codes are merged, and their typical bands are
listed in the order of N.

.. loop setting table, written by python3 -m censa.rtl_table --datasheet

=====  ============  ===========================  ===========================
N      Typical band  gm code by distance          win code by distance
=====  ============  ===========================  ===========================
24–26  4, 5, 5       ≤ −2: 0, −1 to 2: 2, ≥ 3: 3  ≤ −2: 3, −1 to 2: 1, ≥ 3: 0
27–30  6, 7, 7, 8    ≤ −2: 0, −1 to 2: 1, ≥ 3: 3  ≤ −2: 3, −1 to 2: 2, ≥ 3: 0
31     8             ≤ −2: 1, −1 to 2: 2, ≥ 3: 3  ≤ −2: 3, −1 to 2: 2, ≥ 3: 0
32     9             ≤ −2: 0, −1 to 2: 2, ≥ 3: 3  ≤ −2: 3, −1 to 2: 2, ≥ 3: 0
=====  ============  ===========================  ===========================

.. end of the loop setting table

gm codes 0 to 3 switch on 3, 5, 7 and 10 units of the input pair. In the
kept fits (``model/censa/fits``) they give 0.26, 0.45, 0.66 and 1.0 of the
charge per volt of code 3 at typical, and within 0.03 of that at slow and
fast. win codes 0 to 3 give half-windows of 0.076, 0.109, 0.156 and 0.223
of vdd (the taps of bias_cgm), which the table turns into 5.4 to 7.2 ps of
ring phase at the three corners (the evidence in ``loop_setting.py``).

The control logic (censa_ctrl, section 8) keeps these rules, which the
design review added (R2 to R5, R10 to R12, R18 to R20):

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
calibration, not the full ±35 mV and 150 K ranges. The model's drift cases
(section 8.6) agree. This stays open (R11, ``signoff/pending``).

.. image:: plots/tuning_typical.png

4. Detector, bias and window
============================

The transconductor steers its output current. The pair's tails stay on, and
each slice's output (a quarter-size tail replica less a half-size mirror of
the vhold side's load, zero at balance) goes into iout from the first to the
fourth ring edge after the hold and into a dump node, held at iout by a
complementary follower, at every other time. The gm code selects slices
statically by their tail gates. The loop locks where the isolation
inverter's output falls through vref, so K_pd is negative (note on the lock
edge).

The detector bench takes its bias from bias_cgm, loads vhold with the window
comparator, drives ph0 from a ring-like inverter at 8 GHz and holds iout at
either end of the tuning monitor's range, where it reads the charge
(``python3 -m censa.ngspice benches/detector.sp --corner C`` at commit
8b90ac4, transistors, about 15 minutes of elapsed time a corner with other
runs beside it). The table gives the charge per
volt of held error for each gm code, the charge per volt that the bias sets
(I_T/(8 n V_T) times the pulse, from the bias current read on ibias_gm, with
n = 1.04), and the held voltage per ps.

================  ================================  =====================  ========
Corner            Charge per volt, codes 0 to 3     Share of I_T/(8nV_T)   K_pd
                  (fC/V)                            times the pulse        (mV/ps)
================  ================================  =====================  ========
typical           6.80, 11.06, 15.12, 20.80         0.70 to 0.64           −14.6
slow              5.41, 8.89, 12.23, 17.01          0.68 to 0.64           −8.72
fast              7.88, 12.76, 17.33, 23.62         0.64 to 0.57           −24.0
================  ================================  =====================  ========

The code ratios are 0.33, 0.53, 0.73 and 1 at each corner, as the units
(3, 5, 7 and 10) give. The charge per volt follows the bias current and the
pulse: its share of I_T/(8 n V_T) times the pulse moves by 0.06 over the
corners, the rest being the pair's departure from weak inversion at the
higher codes. The pulse opens 145 ps after the sampling instant (151 ps at
slow, 141 ps at fast) and lasts 374 ps at 8 GHz. The comparator clock
comes from the same flop chain, seven gates after q4 against the pulse's
two, and rises 26.7 ps after the pulse closes at typical, 37.5 ps at slow
and 19.3 ps at fast, with 1.44 to 1.47 ns of the hold left. At 6 GHz, over
eight samples that walk through the ring's cycle, the least margin after
the close is 26.8, 37.5 and 19.4 ps, and at least 1.23 ns of the hold is
left. With en low for two reference periods the clock still rose in both
and the pulse stayed below 2 mV, and with en_ring low it stayed below
0.04 mV (note on the comparator clock from the ring). The pair keeps
0.19 V across it at slow (0.25 V at typical). The bench judges the first
reference period of each run, eight ring periods after its operating
point, since no node of the clock keeps a history.

The lock offset is the held voltage less vref at which the charge over a
whole reference period is zero, at the lower and upper end of the tuning
monitor's range (vtune_lo and vtune_hi).

==========  ================================  ================================
Corner      Offset at vtune_lo, codes 0 to 3  Offset at vtune_hi, codes 0 to 3
            (mV)                              (mV)
==========  ================================  ================================
typical     −4.9, −3.2, −2.1, −1.1            +0.3, +1.1, +1.7, +2.6
slow        −11.4, −10.3, −10.1, −10.3        −1.1, −2.1, −2.7, −3.4
fast        −0.4, +2.3, +4.4, +7.3            +3.2, +5.4, +7.4, +10.1
==========  ================================  ================================

The lock point moves by 2.8 to 10.3 mV between the two ends, and its mean
moves from −6.4 mV at slow to +5.0 mV at fast. The budget of 5 mV for the
systematic offset over the tuning range is not met at slow and at fast
(``signoff/pending``, gm_systematic_offset). A DC run of the block alone
gives less than 5 mV over the range at each corner, so the rest comes from
the pulse (note on the lock point against vctrl).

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

4.1 Detector under mismatch
---------------------------

The mismatch bench (``python3 -m censa.detector_mismatch --corner C``,
the ``detector_mismatch`` bench of the sign-off) gives every device of
bias_cgm, ref_buffer, ss_sampler, ss_gm, window_comparator and the ring's
ph0 buffer a
threshold offset (delvtrand) drawn at σ = 15 mV·√(2/fins), with no trim.
Seeds 1 to 20 are fixed in the bench. Each device draws from its own
generator, seeded by a SHA-256 digest of the seed and the device's instance
path within its block (``ss_gm.xf1.np1``), so each nested instance draws
its own devices, and a device added anywhere leaves every other device's
draw unchanged. The ph0 buffer draws as ring_vco's own buffer devices.

The circuit is the detector bench's at 8 GHz, with the band, vctrl, gm and
win codes, filter and helper of the kept model fit at N = 32. ph0's buffer
is driven by the transistor ring's own ring0. One period is taken from the
noise estimate's free-running ring at that band and vctrl (section 6.6),
scaled to 125 ps, and given to ngspice as the sum of its first twelve
harmonics, which stay within 0.45 mV of it at typical. The period is
written to ``ring0_period.data`` in the run folder on every run. A periodic
source with no load puts two breakpoints in every ring period, so that the
time steps, and with them the ring current, repeat from period to period.
Without it the ring current's sensitivity-weighted charge varied by up to
3 fs from one period to the next, and the kick sums some 30 periods
against one.

The nominal devices are run first. A search on the isolation inverter's
falling edge, where the steered transconductor locks, at the fit's vctrl,
finds the reference delay where the held voltage meets vref and reads
vtune_lo and vtune_hi from the bias. Where the nominal's charge there rises
as the reference comes later, it would push the loop away, and the search
moves to the rising edge, so that the bench follows a detector of either
sign. Every draw then runs at vctrl equal to
vtune_lo and to vtune_hi, the ends of the tuning monitor's range. At each
end:

- Two detector runs 3 ps apart give the held voltage at the comparator
  clock and the charge into vctrl over a whole reference period: the pulse,
  the current after it up to the next sample, and the helper's isolated
  pump. The pulse is timed from the sampling instant. The second run stops
  50 ps after the charge window. Both step at 1.5 ps at most. Each run
  reads the comparator clock after the pulse's close and, in the first,
  before the hold's end, and a run whose clock rises inside the pulse or
  after the hold is refused.
- A seed has a lock point only where its charge changes sign with the
  nominal's slope (its charge per volt of held voltage, of either sign)
  and at least 0.3 of the nominal's charge per volt, between its runs or
  within one step (1.5 ps) of them, and inside the held range. The
  crossover follows the charge per volt within a budget of 4 to 12.5 MHz,
  so a seed below 0.3 of the nominal would cross over below 4 MHz even
  where the nominal sits at the top of it. Where the nominal itself has no
  lock point, no seed has one.
- A seed whose zero lies beyond its runs is run again around it, at most
  twice and at most 10 ps at a time, and once only where its charge per
  volt is under that share. At vtune_hi a seed starts from its own lock
  point at vtune_lo. A seed whose slope is reversed is not run again.
  The current after the pulse is read in the first run of a pair and taken
  for both. Where no pair's own runs hold the zero, it is sought between the
  first runs of the pairs, because in seed 13 two runs 0.1 ps apart, from
  different pairs, read charges 0.34 fC apart.
- A seed without a lock point is taken to drift to a rail of the held
  range, so its margin fails, and its spur is 0 dBc.

The rest of the noise estimate, which gives the ring's sensitivity and the
sampled jitter, is run once the nominal devices lock at both ends. Where
they do not, the bench stops after them and prints the nominal's margin
without the jitter's share, and no kick.

The comparator's thresholds are searched once a seed, because its inputs
do not move with vctrl (a second search is made if vhi or vlo moves by more
than 0.1 mV). They are searched on the detector deck's own hold node, with
the gates on it, the pulse and the other latch's kick: the reference delay
is bisected in nine steps between the delays where the line through the
seed's last pair of runs lies 90 mV either side of the tap, each step a
detector run at a time step of 2 ps that reads the held value at the clock
and the latch's outputs 200 ps after it. A step whose latch has not decided
by then, or a search that never steps on one side, fails. The nominal
draw's thresholds are also searched on the comparator alone, fed through a
switch onto the loop's hold node as in the comparator bench, and the
difference is printed (threshold_shift_hi_mv and threshold_shift_lo_mv).
The
window margin is the distance from the lock point to the nearer threshold,
less one sigma of the sampled jitter (section 6.6) times the seed's K_pd.
The spur comes from the kick and the ripple. The kick is the charge that
the sampler and the transconductor's flops push back into ring0, against
the same instants one ring period before the reference edge, weighted by
the ring's impulse sensitivity (section 6.6). The ripple is that of the
pulse which returns the current after it, through the filter and K_vco. The
sideband is the fundamental of the resulting time error, as in
measure.spur_dbc. Each seed's spur and margin are the worse of its two
ends.

Beside the figures of the previous bench (kick, spur and margin of the
nominal devices, thresholds' spread, K_pd, sampled jitter), it prints the
figures below as ``name = number``, after one
``draw`` line for each draw and end (also written to
``detector_mismatch.csv`` in the run folder).

==============================  ================================================
Figure                          Meaning
==============================  ================================================
spur_worst_dbc                  worst seed's spur over both ends (the row
                                spur_mismatch)
spur_worst_seed                 its seed
spur_worst_vctrl_v              its end, as vctrl (V)
window_margin_mv                worst seed's margin over both ends (the row
                                window_margin_mismatch)
window_margin_seed              its seed
window_margin_vctrl_v           its end, as vctrl (V)
charge_per_volt_worst_fc        least charge per volt of any seed at either
                                end, in the nominal's direction, so negative
                                for a reversed slope (fC/V)
charge_per_volt_seed            its seed
charge_per_volt_vctrl_v         its end, as vctrl (V)
charge_per_volt_nominal_fc      the nominal's at that end (fC/V)
seeds_without_lock              seeds without a lock point at one end or both
lock_nominal_lo_mv              nominal lock point from vref at vtune_lo
lock_nominal_hi_mv              the same at vtune_hi
lock_lo_mean_mv                 seeds' lock points at vtune_lo, mean
lock_lo_sigma_mv                the same, sigma
lock_hi_mean_mv                 the same at vtune_hi, mean
lock_hi_sigma_mv                the same at vtune_hi, sigma
vtune_lo_v, vtune_hi_v          the two ends, from the nominal bias (V)
ring_free_period_ps             the free-running ring's own period
bench_cpu_min                   CPU time of the bench's ngspice runs, the
                                noise estimate's included
==============================  ================================================

The table gives the bench at each corner on the netlists of the steered
transconductor (commit 2413d2d; ``python3 -m censa.detector_mismatch
--corner C``), all from transistors except the sampled jitter, which is the
model's estimate. The loop setting is the kept fit's at N = 32.

=====================================  ==================  ==================  ==================
Figure                                 Typical             Slow                Fast
=====================================  ==================  ==================  ==================
gm and win codes at N = 32             2, 1                3, 0                0, 3
vtune_lo, vtune_hi (V)                 0.2240, 0.4481      0.2111, 0.4222      0.2362, 0.4724
K_pd, nominal (mV/ps)                  −14.9               −8.76               −25.4
Sampled jitter, one sigma (ps)         0.95                1.64                0.81
Charge per volt, worst seed (fC/V)     9.54 (seed 8, hi)   13.28 (seed 8, lo)  3.43 (seed 8, hi)
Charge per volt, nominal there (fC/V)  14.81               16.79               7.74
Lock point, nominal (mV from vref)     −1.5, +2.3          −9.2, −2.4          −1.0, +2.3
Lock point, seeds' mean (mV)           −4.0, +0.1          −9.5, −2.8          −2.1, +1.2
Lock point, seeds' sigma (mV)          6.2, 5.7            6.0, 5.3            10.9, 12.1
Upper threshold, mean, sigma (mV)      +78.8, 12.5         +51.9, 12.6         +167.9, 12.4
Lower threshold, mean, sigma (mV)      −76.0, 11.0         −50.6, 11.6         −163.7, 12.6
Window margin, nominal (mV)            60.6                28.7                143.1
Window margin, worst seed (mV)         33.8 (seed 13, hi)  3.6 (seed 14, lo)   99.8 (seed 13, hi)
Seeds without a lock point             0                   0                   0
Spur, nominal (dBc)                    −81.1               −66.3               −100.6
Spur, worst seed (dBc)                 −75.9 (seed 7, lo)  −64.1 (seed 7, hi)  −81.3 (seed 7, hi)
Kick, nominal and kept fit (fs)        −11.3, −23.7        −60.6, −75.2        −1.2, −17.7
CPU of the bench (min)                 32.8                37.8                31.8
=====================================  ==================  ==================  ==================

Where a row holds two values, the first is at vtune_lo and the second at
vtune_hi; lo and hi name the end of a worst seed. Both mismatch rows are
met at every corner, and every seed has a lock point at both ends. The
sign-off run of section 10, with the kept fits made again since on the same
netlists, gave worst margins of 33.7, 3.5 and 99.5 mV and the same worst
spurs within 0.01 dB. The
margin is thinnest at slow, where the window is narrowest (win code 0,
about ±51 mV): seed 14 locks 17.3 mV below vref with its lower threshold
close by. The thresholds' sigma of 11 to 12.6 mV takes most of the window
there, against 5.3 to 6.2 mV for the lock point; the comparators are not
yet sized for offset (``signoff/pending``, comparator_offset). The weakest
seed at fast, seed 8, keeps 0.44 of the nominal's charge per volt, above
the share of 0.3. The kick of the nominal devices is smaller than the kept
fit's, as in the previous bench (below); it is not resolved.

Before these netlists, the same bench stopped or failed on the steered
transconductor (note on current steering): the 2-fin tail bias mirror
spread the charge per volt from 0.2 to 1.7 times the nominal's over seeds,
the bias core's 8-fin PMOS mirror ran seed 8 at a third of its current at
fast, and at slow the first reference period's comparator clock came
2023 ps after the sample, after the hold, because its RC delay started
from a rail (note on the detector's first period). Each detector run now
starts ref_buffer's nodes in the state of a running clock, taken from a
run of ref_buffer alone two periods in.

Where the nominal devices have no lock point at an end, no seed can have
one there, so the bench does not run the seeds. It prints 0 dBc as the
worst spur, the spur that a draw without a lock point is given, and the
nominal draw's margin, with a note that says so; every seed's held value
there would lie at a rail, outside its own window, so both rows fail on
either figure. The rest of the noise estimate is then not run, so the
margin printed leaves the sampled jitter out and no kick is given. The
planted fault ``fault_circuit`` (the filter-side steering switches'
sources left on dump) is caught this way: at typical the nominal devices
had no lock point at either end, and the bench printed 0 dBc and
−391.9 mV in 3.8 CPU minutes (``python3 -m censa.detector_mismatch
--corner typical`` on a copy with ``tests/faults/gm_switch_to_dump.patch``
applied; −409.2 mV in 6.6 CPU minutes with the jitter's share, when the
estimate still ran first).

The previous transconductor, whose tail was held at vss between pulses,
gave at typical on this bench a worst margin of −367.4 mV and 0 dBc, with
seeds 2 and 8 without a lock point (1.07 fC/V worst against 12.28 nominal;
commit d9a085a, 33.2 CPU minutes). Two seeds of it on patched copies
(``python3 -m censa.detector_mismatch --seeds 2 --workers 1`` with
SIGNOFF_HEADER and SIGNOFF_NETLIST naming the copy, typical, bench at
commit d9a085a) showed that the bench can fail: with every tail source's
gate on vdd, a dead transconductor, no draw had a lock point, and the
figures were 0 dBc and −363.6 mV; with the pair's inputs swapped in every
slice, the search moved to the falling edge and the nominal devices locked
at −6.5 and +6.2 mV from vref, as a detector of that sign does. The older
bench, with one random stream and the ideal ring pulse, gave −65.4, −32.7
and −348.1 mV and −59.2, −57.5 and 0 dBc at typical, slow and fast (note on
the transconductor's tail).

The detector runs now step at 1.5 ps and the threshold searches at 2 ps,
where the table's runs stepped at 1 ps (note on the sign-off's CPU time).
At typical that moved every lock point by less than 0.07 mV, the worst
margin by 0.01 mV and the worst spur from −75.9 to −75.0 dBc, the kick of
a single draw by up to 6 dB of its spur, and two of 42 thresholds by one
bisection step (0.47 mV). In the sign-off run of section 10 (commit
f9dff8b) the bench gave worst margins of 33.7, 3.5 and 99.6 mV, worst
spurs of −75.0, −64.2 and −81.2 dBc and worst charges per volt of 9.53,
13.28 and 3.45 fC/V, in 23.0, 25.9 and 20.5 CPU minutes at typical, slow
and fast. A threshold search with a 4 ps largest step moved five of 42
thresholds by one step, and 3 ps three.

4.2 Window comparator
---------------------

The comparator bench (``python3 -m censa.ngspice
benches/window_comparator.sp --corner C``, transistors, nominal devices
only) holds a value through a switch on the loop's hold node, 5 fF scaled
by cap_scale and 2 fF of gates and wire that do not scale, clocks
the comparator twice and reads the second decision. The first sample lies
50 mV on the far side of the threshold under test, so that every decision
flips the result latch. Each threshold is found by bisection in seven steps
over 10 mV either side of its tap (0.16 mV). The bench searches each latch
at the nominal ladder taps (0.463 and 0.197 of vdd) and at the window taps
of win codes 0 and 3, with the other latch at its nominal tap. Code 0 gives
the lowest upper tap, 0.270 V at slow, and code 3 the lowest lower tap. At
the ends of each reference range a held value 5 mV to either side of the
tap must give the right result. The floors lie about 4 mV below the corner's
lowest taps and the tops are 0.55 V for vhi and 0.25 V for vlo, above
vtune_hi and vtune_lo, so every window tap and both tuning monitor taps of
the corner lie inside. A search that ends on one of its bounds is counted
in searches_out_of_range. The bench draws no mismatch, and the thresholds'
spread under mismatch is given in section 4.1.

Each reference reaches its latch through a replica of the hold node, split
as the node is (replica_cap of 5 fF scaled and replica_fixed of 2 fF), with
unscaled kick copies of 0.10 and 0.08 fF set so that each replica steps
with vhold during a decision at the nominal tap (note on the comparator's
references). The table gives the figures at each corner, from transistors,
each from one run of the command above on the comparator netlist of commit
8b90ac4. Offsets are the threshold less the tap, and of two decision times
the first is the upper latch's. The tuning monitor's rows come from the
same bench with the instance parameters of the tuning monitor
(replica_cap = 1 pF, replica_fixed = 0, no kick copies) and an input held
by an ideal source and ramped 1 mV a clock through each tap (0.640 and
0.320 of vdd), to ±0.5 mV.

===========================================  ==============  ==============  ==============
Figure                                       Typical         Slow            Fast
===========================================  ==============  ==============  ==============
Upper offset at the nominal tap (mV)         −0.08           +0.08           −0.08
Upper tap, code 0 (V)                        0.284           0.270           0.298
Upper offset at codes 0 and 3 (mV)           −3.05, +0.55    −1.64, +0.55    −4.77, +0.55
Lower offset at the nominal tap (mV)         +0.08           −0.08           +0.08
Lower tap, code 3 (V)                        0.075           0.071           0.079
Lower offset at codes 0 and 3 (mV)           +0.08, +0.08    +0.08, −0.08    +0.08, +0.08
Range floors, vhi and vlo (V)                0.280, 0.0700   0.266, 0.0665   0.294, 0.0735
Range ends failing the 5 mV check            0 of 4          0 of 4          1 of 4 (vhi
                                                                             floor)
Searches ending on a bound                   0               0               0
Decision at 2 mV, nominal taps (ps)          73, 88          96, 125         55, 62
Decision at 2 mV, code 0 taps (ps)           100, 89         120, 127        82, 63
Kick on vhold, upper and lower search (mV)   2.4, 16.8       2.8, 10.8       2.0, 24.7
Kick at the lock point, end and peak (mV)    7.6, 13.2       6.5, 9.6        10.0, 18.1
Step on vhold and on its replica, upper      −2.97, −2.96    −2.16, −2.04    −4.20, −4.21
latch's decision (mV)
Step on vhold and on its replica, lower      7.95, 7.91      6.38, 6.33      10.3, 10.3
latch's decision (mV)
Tuning monitor, threshold less tap, upper    0, 0            0, 0            0, 0
and lower (mV)
CPU of the bench (s)                         108             110             117
===========================================  ==============  ==============  ==============

With the previous replica of 6.5 fF scaled and kick copies of 0.15 and
0.12 fF scaled, the same bench put the upper offset at the nominal tap at
+1.80, +2.58 and +0.70 mV and the lower at −1.17, −1.95 and −0.55 mV, and
the tuning monitor's thresholds 5 and 3 mV (typical), 3 and 1 mV (slow) and
8 and 6 mV (fast) inside its taps. At slow, where the NMOS input pair is
weakest at its lowest tap, the upper latch turns 1.6 mV below 0.270 V and
decides 2 mV of overdrive in 122 ps,
and the range floor of 0.266 V passes. At slow the nominal taps' figures
equal those of the bench before its range was extended, which was not run
at typical and fast. At fast the upper offset falls
from −0.1 mV at the nominal tap to −4.8 mV at the code 0 tap (0.298 V),
and the check 4 mV below that tap fails, as it did with the previous
replica (−4.3 mV). The lower latch's kick on vhold
grows as vhold falls, while its copy onto the upper latch's replica node is
a fixed capacitor (note on the cross kick). The loop setting gives win code
3 at fast at every N (section 2), whose upper tap sits 0.55 mV high. The
bench has not been run at the crossings on this range.

With the upper latch's reference taken from vlo, the same bench at slow
(the command above on copies of the bench and netlist, not kept) ended in
an error, because no 2 mV decision of the upper latch was found. Its upper offsets read −9.9 mV at every tap,
the search's lower bound, three searches ended on a bound and two range
ends failed.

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

5.1 Clock buffers and loop filter
---------------------------------

Each of these blocks has a short bench of its own, loaded by its next
stages (``python3 -m censa.ngspice benches/B.sp --corner C`` for B in
ref_buffer, out_buffer and loop_filter; transistors, no mismatch; the
ref_buffer rows at commit 8b90ac4, the others from earlier runs on blocks
that have not changed since). The reference buffer drives the sampler and
the transconductor's reference sampler and flop chain, which clocks both
window comparators, the helper PFD in reset and 1 fF of logic input. The
output buffer is driven through an inverter sized like the ring's phase
buffer from a ring-stage swing (0.1 V to vdd) and drives 30 fF. The filter
carries the ring's two tuning transistors and the tuning comparator, is
preset for 384 ns as the sequencer does, and takes a 10 fC pulse at 900 ns.

===============================================  ========  ========  ========
Figure                                           Typical   Slow      Fast
===============================================  ========  ========  ========
ref_in to clk_ref, rising (ps)                   35.9      46.7      27.6
ref_in to the sampling edge (ps)                 26.2      33.0      20.8
Sampling edge, 80% to 20% (ps)                   4.4       6.0       3.7
cmp_clk after the sample, after the pulse (ps)   485, 28   505, 40   472, 21
cmp_clk after the pulse at 6 GHz, least (ps)     28.5      39.6      20.9
ref_buffer supply (µA)                           1.35      1.25      1.52
out_buffer delay at 8 GHz (ps)                   31.9      42.8      23.3
clk_out 20–80% rise and fall at 8 GHz (ps)       14.1,     21.5,     9.4,
                                                 11.9      17.1      8.4
clk_out high at 8 and 6 GHz (%)                  61, 58    63, 59    60, 58
out_buffer power at 8 and 6 GHz (µW)             180, 136  155, 120  206, 154
vctrl short of vpreset at release (mV)           −7.8      −24.1     −1.0
vctrl step at the preset gate's release (mV)     −6.7      −15.3     −1.1
10 fC step, run and 10 fC/(C1 + C2) (mV)         0.296,    0.247,    0.371,
                                                 0.299     0.249     0.373
Preset gate off leakage at 0.15 V (nA)           0.053     0.017     0.059
===============================================  ========  ========  ========

The comparator clock comes 21 to 40 ps after the transconductor's pulse has
closed, at 8 and at 6 GHz, timed by the same ring edges, so the latches
judge a settled vhold. ref_buffer no longer holds the clock's RC delay, so
its supply current fell from 7.6 to 1.35 µA at typical; the clock's driver
is now counted in ss_gm. In this bench ph0 comes from an ideal drive, and
the detector bench of section 4 gives 19 to 38 ps. With the stand-in drive
clk_out is high 60 to 63% of the 8 GHz cycle; in the whole transistor deck,
driven by the ring itself, it was high 55.7, 58.3 and 56.2% at typical,
slow and fast (transistor run of the sign-off run in section 10). The
preset gate leaves vctrl 24 mV short of vpreset at slow after 384 ns and
steps it down by 15 mV as it opens, about 1.5% of the ring's frequency
at the start of the band search; no run has yet shown what that does to
the search at slow. The 10 fC step matches the filter's capacitance within
1%.

6. Loop model
=============

The loop model (``model/censa/model.py``) works edge by edge, in Python,
with every parameter taken from block runs that the same bench makes at its
corner through the netlist under test (``model/censa/blocks.py``). Nothing
is cached between runs and no figure is typed in.

6.1 Equations
-------------

Between reference edges the ring phase Φ, in cycles, advances by the
integral of the band's tuning curve f(vctrl), by the trapezoidal rule on
steps of at most 125 ps. The loop filter is advanced by its exact solution
for a constant current i into vctrl over each step h. With the total charge
q = C1·v1 + C2·v2 and the difference d = v2 − v1,

    q(t+h) = q(t) + i·h
    d(t+h) = d(t)·e^(−h/τ) + (i·τ/C2)·(1 − e^(−h/τ)),   τ = R·C1·C2/(C1 + C2)

At each sampling instant the phase φ = Φ mod 1 is read, and the detector's
measured transfer gives the charge Q(φ) for the gm code in use. Q is
delivered as a rectangular current over three ring periods, starting where
the centroid of the measured pulse puts it, and the measured kick is taken
off Φ. Between pulses every block's static current into vctrl, measured in
the same run, flows into the filter. The helper's PFD acts on divider
edges, which come when Φ passes the divider's count, with the measured dead
zones and pump currents.

Bandwidth and phase margin come from the same equations linearised at the
lock point. Over one reference period the filter state x = (v2, v1) and the
integral of v2 follow

    x[k+1] = A·x[k] + B·Q[k],   ∫v2 dt = C·x[k] + D·Q[k]

where A, B, C and D are found by running the exact solution over the period
for each unit state and for a unit charge pulse. With G = dQ/dφ at the lock
point and K_vco = df/dvctrl, the open loop from reference phase to output
phase is

    L(z) = −G·K_vco·(C·(zI − A)⁻¹·B + D) / (z − 1)

The loop bandwidth is the first frequency where the magnitude of L/(1 + L) falls below
1/√2, the crossover the one where L has magnitude 1, and the phase margin 180° plus
the phase of L there.

6.2 Block runs behind the parameters
------------------------------------

The table below lists the runs that the ``model`` and ``loop`` benches make
at each corner before the model runs.

==========================  ===================================================
Parameter                   Run
==========================  ===================================================
f(vctrl) of every band      the ring bench's tuning curves (5 points a band),
                            a cubic a band
Detector transfer           the whole analog deck with vctrl held by a
                            source, the ring a 24th of a cycle a period off
                            N·f_ref, 24 samples over the ring period: held
                            voltage at cmp_clk, charge into the source over
                            the whole period, pulse timing from ss_gm's
                            pulse gate; at N = 24 and N = 32, interpolated
                            in frequency between them (the ``loop`` bench
                            takes the kept fit of its corner); the helper
                            PFD, held in reset, is the stand-in of the
                            settling run, and the N = 24 sweep, which reads
                            no divider edge, leaves the swallow counter out
                            and holds the prescaler's modulus low
Kick                        clk_out's shift between the N = 32 detector run
                            and its twin with the reference held, over each
                            reference period, averaged over the swept
                            period; the twin runs 28 ns and its edges are
                            carried on by their fitted period; one constant
                            kick for both detectors
Charge of each gm code      ss_gm and bias_cgm alone, held voltage stepped by
                            ±12 mV around vref, one run a code
Window and tuning taps      the same runs, vhi − vref and vref − vlo by win
                            code, vtune_lo and vtune_hi
Helper                      fll_pfd and fll_cp with leads of ±600 and ±800 ps
                            (dead zones, pump currents) and the isolated state
Divider phase               clk_div against ph0 in the detector run
Loop filter                 R1, C1 and C2 read from the netlist under test,
                            with res_scale and cap_scale
==========================  ===================================================

6.3 Fitted parameters
---------------------

The table gives the parameters that the ``model`` bench fitted at each
corner (``python3 -m censa.model_bench --corner C``, the
command of the sign-off's ``model`` bench, all from transistor runs). G is
the slope of the charge per sample at the lock point, in fC per ring cycle,
for the gm code that the detector run used.

=====================================  =================  =================  =================
Parameter                              Typical            Slow               Fast
=====================================  =================  =================  =================
Band, vctrl and K_vco at N = 32        9, 0.342 V,        14, 0.349 V,       5, 0.385 V,
                                       3.16 GHz/V         3.06 GHz/V         3.39 GHz/V
Detector at 8 GHz: code, G, K_pd       1, −24.1, 15.0     3, −24.3, 8.9      0, −28.9, 29.8
Detector at 6 GHz: code, G, K_pd       0, −31.0, 15.4     2, −29.1, 8.7      0, −52.3, 29.5
Charge per sample, largest +/−, 8 GHz  1.54/−1.15 fC      2.85/−2.74 fC      0.99/−0.66 fC
Pulse delay and width at 8 GHz         19, 348 ps         28, 360 ps         14, 345 ps
Kick at 8 GHz (kick_fs)                −42 fs             −114 fs            −37 fs
gm ratio, codes 0, 1, 2 to code 3      0.29, 0.46, 0.66   0.32, 0.49, 0.69   0.29, 0.46, 0.66
Half-window, win codes 0 to 3 (mV)     53, 76, 109, 156   50, 71, 102, 146   56, 81, 115, 165
Helper dead zone up/dn, pump current   325/315 ps,        378/367 ps,        277/267 ps,
                                       183 µA             169 µA             190 µA
Filter R, C1, C2                       2.0 kΩ, 32 pF,     2.4 kΩ, 38.4 pF,   1.6 kΩ, 25.6 pF,
                                       1.5 pF             1.8 pF             1.2 pF
=====================================  =================  =================  =================

The kick is the shift of clk_out between the 8 GHz detector run and its
twin with the reference held, averaged over the swept period, from the
sign-off run of this datasheet (section 10): −42.2, −113.5 and −36.9 fs.
The twin runs 28 ns and its edges are carried on by their fitted period;
on the full-length twins of the sign-off run at 733aa36 that gave the kick
within 0.5 fs of −42.0, −113.8 and −37.2 fs (note on the sign-off time).
It is negative at every corner: each sample advances the ring by a few
tens of femtoseconds, where the earlier reading from ph0's edges gave
+25 fs at typical with the buffer's delay in it. The other rows are from
an earlier sign-off run; the detector runs behind them have not changed.
The kept fits that the loop and logic benches run on were made after the
run at 733aa36 (``python3 -m censa.snapshot``, commit f9686dc) and carry
the full twins' kicks.

C2 is 4.69% of C1 at every corner (c2_c1_pct). The detector's charge per
cycle at 6 GHz is larger than at 8 GHz, because the pulse of three ring
periods is longer, while K_vco/f stays near 0.4/V. So the loop gain falls
with N at a fixed code, and the table of section 2 moves one code over the N
range where that helps.

6.4 Bandwidth and phase margin
------------------------------

The table gives the closed-loop bandwidth and phase margin of the
linearised model at every N, in the band and with the loop setting that the
calibration chooses, on the steered transconductor (``python3 -m
censa.model_bench --corner C`` at commit 583ef77). The rows are
loop_bandwidth_low (at least 5 MHz), loop_bandwidth_high (at most 20 MHz)
and phase_margin (at least 50°). ratio_error_ppm, the locked f_out against
N·f_ref over 1,000 reference periods of the edge-by-edge model, was at most
2·10⁻⁵ ppm.

====  ======================  ======================  ======================
N     Typical: band, gm,      Slow: band, gm,         Fast: band, gm,
      MHz, degrees            MHz, degrees            MHz, degrees
====  ======================  ======================  ======================
24    4, 1, 10.1, 61.5        9, 3, 11.0, 64.5        0, 0, 9.7, 53.2
25    5, 1, 10.0, 61.4        9, 3, 9.8, 64.3         1, 0, 9.7, 53.2
26    5, 2, 13.1, 63.3        10, 3, 9.6, 64.3        2, 0, 9.7, 53.2
27    6, 2, 12.6, 63.1        11, 3, 8.5, 63.7        2, 0, 9.6, 52.9
28    7, 2, 11.5, 62.6        12, 3, 8.1, 63.5        3, 0, 9.1, 52.0
29    7, 2, 10.5, 61.9        12, 3, 8.0, 63.3        3, 0, 9.2, 52.2
30    8, 2, 10.4, 61.9        13, 3, 8.2, 63.6        4, 0, 9.1, 51.9
31    8, 2, 10.2, 61.7        13, 3, 7.6, 63.0        4, 0, 9.1, 52.0
32    9, 2, 11.5, 62.7        14, 3, 7.9, 63.3        5, 0, 9.4, 52.6
====  ======================  ======================  ======================

The bandwidth stays between 7.6 and 13.1 MHz, and the crossover between
5.2 and 8.7 MHz. The phase margin is thinnest at fast, 51.9° at N = 30,
where R·C1 is 0.64 of typical and the zero lies closer to a crossover that
code 0 keeps low. The table chooses codes by bandwidth alone, so this margin
of 1.9° over the limit is a weak point of the present table. The loop
setting table was made again on these netlists (``python3 -m
censa.loop_table``) with every code and band as before. Sections 6.3 and
6.5 give the fits of the previous transconductor and have not been made
again.

6.5 Model cases
---------------

The plot gives the edge-by-edge model's response to a 10 ps phase step at
fast N = 24 and at slow and typical N = 32, from the ``model`` bench's runs
at each corner. The model settles within 0.3 ps in 152 ns (fast, N = 24),
208 ns (typical, N = 32) and 220 ns (slow, N = 32), after overshoots of 20%,
17% and 15%.

.. image:: plots/model_steps.png

For R12 the bench also starts the loop with the helper and sampler both
running at N = 32 and the divider edge at leads from one dead zone plus
150 ps before the reference edge to as far after it, in 50 ps steps, and
runs 300 reference periods. At typical 16 of 20 leads end locked inside the
window with the helper quiet. The four others, the leads of −475 ps and
275 to 375 ps, end with the sampler saturated 8.9 ps from lock and the
helper pumping against it, the balance of R12. At slow all 22 leads end
inside the window (four with the helper still pumping, 1.7 ps from lock).
At fast 10 of 18 lock, 7 end in such a balance 32 to 42 ps from lock, and
one (−327 ps) is still 7 ps from lock after 300 periods with the helper
quiet. The balance is what the handover time-out of the control logic must
detect.

6.6 Phase noise and jitter
--------------------------

The integrated jitter is an estimate from simulated sensitivities and
device noise, because ngspice has no periodic noise analysis and its
devices are silent in transient. Each source is found on transistors at
8 GHz and the lock point of N = 32, and the model's linearised loop
(section 6.1) shapes it: the ring and the sources on vctrl reach the output
through 1 − H, the reference path, sampler, transconductor and bias through
H, with H = L/(1 + L) at the fit's gain, K_vco and filter. Each is then
integrated from 100 kHz to 125 MHz. The equations are in
``model/censa/noise.py`` and the decks in ``benches/``.

The ring's impulse sensitivity h(θ) comes from transients of ring_vco
with its next stages (``benches/ring_isf.sp``), at the band and vctrl of the
lock point, with the trapezoidal method at 200 steps a period. 32 charge
kicks of 0.1 fC, 5 ps long and about four periods apart, go into ring1 with
alternating signs, and a second run takes the opposite signs. The
difference of the two runs' later edges across each kick gives h, and the
kicks are spread evenly over the cycle by the ring's period measured in the
same bench. A twin run with no charge checks six kicks for linearity: their
even part was at most 1.5% of the largest shift. The other nodes' h is that
of ring1, delayed by each node's measured phase. At 24 points of the cycle
the three ring nodes are held at their transient voltages
(``benches/ring_noise.sp``), and .noise gives the noise current into each,
weighted by its h and summed, so that a device's share in several nodes is
added with its sign. The white part enters as the cycle's mean of h²S_i and
each device's flicker as the square of the cycle's mean of the magnitude of h times √S_i, which
is an upper bound, since .noise gives no sign.

The table below lists the other sources and how each is taken.

==============  =====================================================================
Source          Run and conversion
==============  =====================================================================
Reference       each inverter of the sampling edge's path held at its voltages at
                its crossing (``benches/ref_noise.sp``, from a transient of the
                ref_buffer bench): noise current over the transition, over the
                stage's drive, independent from edge to edge; the 50 Ω input's
                noise voltage over its slope
Sampler         the hold node's noise voltage through the switch, tracking the
                lock point (``benches/detector_noise.sp``), and the transconductor's
                reference replica's own kT/C through its switch, over K_pd
Transconductor  the output current noise of ss_gm's devices with the slices of the
                gm code on, times the pulse width, over the charge per volt and
                K_pd
Bias            bias_cgm's share of the same current (vref through the pair, the
                tail current)
Helper          shot noise of the isolated pump's leakage, 2q|I|, through the
                filter's impedance onto vctrl
Filter          .noise of loop_filter on vctrl with the preset gate off
                (``benches/filter_noise.sp``), through K_vco
Thresholds      vhi and vlo of bias_cgm over K_pd, for the sampled jitter alone
==============  =====================================================================

The table gives the rms jitter of each source at the output and in total,
from ``make noise CORNER=C`` (``python3 -m censa.noise --corner C``), which
runs the same estimate as the ``model`` bench on the kept model fit of the
corner. All figures are from the model with its sources from transistor
runs. The sign-off row is jitter_integrated (at most 4 ps at slow, 3 ps as
a stretch). The sampled jitter is the rms phase error that the sampler and
the window comparators see: every source through 1 − H, and the
thresholds' noise unshaped (``noise.sampled_jitter``).

=====================================  ===========  ===========  ===========
Jitter, 100 kHz to 125 MHz (ps rms)    Typical      Slow         Fast
=====================================  ===========  ===========  ===========
Ring (jitter_ring_ps)                  0.884        1.562        0.823
Filter                                 0.162        0.238        0.172
Transconductor                         0.030        0.060        0.015
Sampler                                0.079        0.110        0.039
Reference path                         0.056        0.064        0.038
Bias                                   0.005        0.011        0.001
Helper leakage                         0.0005       0.0008       0.0005
Total (jitter_rms_ps)                  0.904        1.587        0.842
Sampled jitter (sampled_jitter_ps)     0.945        1.655        0.858
Ring h, peak (ps/fC)                   1.36         2.13         0.90
Even part of the kicks                 0.8%         1.5%         0.5%
CPU of the estimate (noise_cpu_s)      126 s        158 s        173 s
=====================================  ===========  ===========  ===========

The figures are from ``make noise CORNER=C`` on the kept fits of commit
8b90ac4 (the detector with its clock from the ring, run at 5aa2bc9 for
typical after the noise deck's fix). The sampler's row now holds the
transconductor's reference replica's kT/C beside the hold node's. The ring
gives about 95% of the variance at every corner, and the estimate at slow
holds the specification's 4 ps with 2.5 times margin, the stretch row's 3 ps
as well. Its phase noise at the output is plotted below by source at slow.
Ring phase noise at a fixed frequency and swing falls as the ring's power
rises, so doubling the ring's devices and bank would take its share at slow
to about 1.10 ps and the total to about 1.14 ps.

.. image:: plots/phase_noise_slow.png

The plot is made by ``python3 -m censa.plots --phase-noise
build/runs/noise/slow/noise/phase_noise.csv --corner slow --out
doc/plots/phase_noise_slow.png``. The reference path and the flicker of the
ring are upper bounds, as stated above. Not included are the ring's phase
buffers and the output buffer, the comparators' own input noise, supply
noise and the helper's PFD and the divider, which are idle in lock.

7. Closed loop on transistors
=============================

7.1 Two-run loop bench
----------------------

The whole transistor deck (549 devices) took 41.6 to 45.4 minutes of CPU a
corner, run alone, for the length that the settling needs, above the 30
minutes at which the specification allows two runs in its place. The
``loop`` bench (``python3 -m censa.loop_bench --corner C``, the command of
the sign-off's ``loop`` bench) therefore makes these two runs at N = 32.
Its model, band and loop setting are the kept fit of the corner
(``model/censa/fits``, made by ``python3 -m censa.snapshot`` with the model
bench's runs), which the bench refuses if the block netlists have changed
since it was made.

- The settling run has the ring and both dividers behavioural, the helper
  PFD as a stand-in that holds up and dn low (the loop keeps it in reset
  in this run), and every other block on transistors, the helper pump
  included. The behavioural ring follows the cubic f(vctrl) that the kept
  fit's ring bench gives for the calibrated band, and the divider's output
  delay is set so that clk_div follows ph0 as on the whole deck (within
  2 ps). It starts 10 ps from lock. After 92 reference periods, which the
  bench checks against the model's settling time plus 16 periods, the
  reference edges move 2 ps later, and the run goes on for 30 more
  periods, 122 in all, by which the lock monitor has made two count checks
  in lock. The lock and clock figures are read over the first 92 periods,
  and the 2 ps step is kept for the model agreement. censa_ctrl drives the
  analog controls of this run, and the run is refused unless its lock
  monitor declares lock after the handover and holds it to the end
  (section 8.7).
- The transistor run is the whole transistor deck, trimmed open-loop to
  8 GHz and started at the settled state, for eleven reference periods.
  Its reference delay puts the first sample at the held voltage where the
  model's detector, swept on the whole deck, delivers no charge, which is
  where the loop settles. The first two periods are left out, because the
  first samples of a deck started with uic are not those of lock, and the
  reference spur and periodic jitter are read over the eight periods after
  them. Every one of those samples must lie inside the lock window, as the
  monitor judges lock, and the ring's drift over them is printed. The run
  must count 32 ring periods in every reference period and in every
  divider period. A one-sample probe started 2 ps late of lock shows the
  correction's sign: vctrl must step against the error across its
  transconductor pulse.

In both runs the band and loop setting are those of the calibration
(section 2), the reference delay of the lock point is found with the
transconductor running, and the helper's pump is isolated with its PFD in
reset. The phase error is measured from clk_out's edges against clk_ref,
relative to the settled phase, and from the held voltage. In the settling
run the lock error and frequency error come from the periods after the
edge-timed error stays within 0.3 ps, and the bench fails when fewer than
16 remain before the 2 ps step. Its spur and periodic jitter are printed
as settle_spur_dbc and settle_pj_pp_ps, because its behavioural ring cannot
feel the sampler's kick. The supply power is the settling run's in lock
plus the share of the ring, dividers and helper PFD, which is the
transistor run less the settling run over the same periods (see the note
on the pump's start).

Periodic jitter is the peak to peak of the time interval error averaged
edge by edge over whole reference periods, so white jitter averages out
of it. The raw range of the time interval error is printed beside it as
tie_range_ps.

The model is compared with the settling run on both steps
(model_agreement). For each step the 90% to 10% rise time and the
overshoot past the final value are read from both responses, and
step_error_pct is the largest relative difference. The 2 ps step is taken
from lock, so its final value is the settled error before it and its
record need not settle. The model starts at its lock point's vctrl with
the run's step.

The table gives the bench at each corner, each figure with its run, from
one run of ``python3 -m censa.loop_bench --corner C`` a corner on the
netlists and kept fits of commit 583ef77 (transistors, with the ring,
dividers and helper PFD behavioural in the settling run). The sign-off run
of section 10 runs the same command.

===================================================  ============  ============  ============  ============
Figure                                               Run           Typical       Slow          Fast
===================================================  ============  ============  ============  ============
Band, gm code, win code                                            9, 2, 1       14, 3, 0      5, 0, 3
Detector gain, gm running (mV/ps)                    settling      −14.0         −8.92         −21.1
Start error, edge-timed (ps)                         settling      9.96          9.71          9.84
Tail within 0.3 ps from (ns)                         settling      180           228           252
Periods in lock after the tail                       settling      47            35            29
Settled error, held (ps)                             settling      0.10          0.31          0.13
Settled error, edge-timed (ps)                       settling      0.04          0.10          0.04
Window excursions in lock                            settling      0 of 47       0 of 35       0 of 29
Frequency error (ppm)                                settling      1.1           2.6           3.0
Spur, behavioural ring (dBc)                         settling      −82.2         −85.3         −75.7
Periodic jitter, behavioural ring (ps)               settling      0.042         0.040         0.051
10 ps step: rise, run and model (ns)                 settling      34.9, 35.7    40.9, 42.9    49.2, 53.2
10 ps step: overshoot, run and model (%)             settling      19.1, 17.4    16.5, 15.7    27.8, 26.3
2 ps step: rise, run and model (ns)                  settling      27.5, 25.5    37.3, 37.5    30.7, 30.6
2 ps step: overshoot, run and model (%)              settling      19.6, 18.8    17.8, 18.5    24.6, 27.9
step_error_pct                                       settling      9.0           5.2           13.4
Monitor: lock declared (ns), flags                   settling      304, 0        304, 0        308, 0
settled_offset_mv                                    settling      2.15          −1.72         0.05
window_hi_mv, window_lo_mv                           settling      76.3, −76.3   50.2, −50.2   164.7, −164.6
window_room_mv                                       settling      74.2          48.5          164.6
Error at the start (ps)                              transistor    0.14          0.51          −0.41
Largest held voltage when read (mV)                  transistor    5.6           4.3           5.1
Ring drift while read (ppm)                          transistor    −12           −3.7          4.7
Reference spur (dBc)                                 transistor    −77.2         −68.9         −76.2
Periodic jitter, pk-pk (ps)                          transistor    0.157         0.048         0.218
Range of the time interval error (ps)                transistor    0.24          0.06          0.24
Ring periods per reference and per divider period    transistor    32, 32        32, 32        32, 32
vctrl step, sample 2 ps late (mV)                    probe         −0.28         −0.14         −0.24
Supply power (mW)                                    both          1.04          0.83          1.35
Wall time, settling and transistor run (min)         each          16.9, 3.2     16.4, 3.2     18.2, 3.6
CPU of the bench (min)                               all           24.7          23.9          25.6
===================================================  ============  ============  ============  ============

lock_error_ps is the larger of the held and edge-timed errors over the last
16 periods before the 2 ps step. The held error settles 0.1 to 0.3 ps from
zero because the loop locks where the charge per period is zero, a few mV
from vref (section 4). The settling run is compared with the model
without its kick, which its behavioural ring cannot feel. Every step in
this table agrees within 13.4%, so model_agreement was met at every corner
on the previous comparator clock; on the present clock from the ring the
sign-off run of 5aa2bc9 gave 23.1% at typical and no value at slow
(section 10.1, ``signoff/pending``). With the previous transconductor
the 2 ps step at typical overshot 26.8% against the model's 21.2% (20.9%,
note on the small step). The wall times are
ngspice's transient analysis time, which is elapsed time; the four runs of
this table went side by side with other benches. The monitor raised no
flag through the 2 ps step, and no sample fell outside the window.

The edge-timed error is taken against the settled phase, and false_flags
counts flags only in lock, so neither shows a loop that settles with its
held samples far from vref. The settling run therefore also prints the
held sample against the window comparator's thresholds, over the same
samples in lock before the 2 ps step, as window_excursions.
settled_offset_mv is the mean of vhold − vref where the comparator judges
it, and offset_samples the number of samples in that mean (47, 35 and 29).
window_hi_mv and window_lo_mv are vhi − vref and vlo − vref at the same
instants, and window_room_mv is the distance from settled_offset_mv to the
nearer of the two, negative when the mean lies outside the window. No row
of the limits judges these figures. The offset lies in the range of lock
points given in section 4, and the window agrees with the bias bench's
half-window for the code in use.

The spur on the transistor ring is −68.9 to −77.2 dBc, against −71.2 to
−92.3 dBc with the previous transconductor (sign-off run of 09bbeec), and
the periodic jitter 0.05 to 0.22 ps; the cause of the change has not been
traced. Both stay far inside their rows (−32 dBc and 2.5 ps).

.. image:: plots/step_typical.png

The second plot is the 2 ps step at typical from the same run, with the
run's error drawn as measured and the model's about its own lock point.
Both plots are made by ``python3 -m censa.plots --step`` from the run
folder's ``large_step_compare.csv`` and ``small_step_compare.csv``.

.. image:: plots/step_small_typical.png

7.2 Whole transistor deck
-------------------------

``make loop-deck CORNER=C`` runs the same bench on the whole transistor deck
for 92 periods from a 10 ps step
(``python3 -m censa.loop_bench --whole-deck --corner C``), with the model,
kick included, fitted beside it. The table gives its runs at the three
corners at commit 7252c8c, after the replica's start was corrected and with
periodic jitter folded over the reference period. The three runs went side by
side with other benches on the machine, so their CPU times are about twice
those of a run alone.

===================================================  ============  ============  ============
Figure                                               Typical       Slow          Fast        
===================================================  ============  ============  ============
Settled error, held (ps)                             0.71          0.88          0.23
Settled error, edge-timed (ps)                       0.05          0.10          0.07
Tail within 0.3 ps from (ns)                         208           208           168
Ring periods per reference and per divider period    32, 32        32, 32        32, 32
Reference spur (dBc)                                 −82.5         −76.8         −75.5
Periodic jitter, folded, pk-pk (ps)                  0.035         0.038         0.023
Range of the time interval error (ps)                0.30          0.15          0.47
Frequency error (ppm)                                0.9           2.3           0.7
Supply power (mW)                                    1.02          0.80          1.34
Rise time 90% to 10%, run and model (ns)             36.0, 51.3    26.3, 40.7    47.9, 61.7
Overshoot, run and model (%)                         28.7, 17.5    23.4, 9.5     24.8, 16.1
step_error_pct                                       42.7          59.5          35.0
CPU of the transistor run (min)                      91.9          89.3          94.4
===================================================  ============  ============  ============

On the whole deck the 10 ps step rises faster and overshoots more than the
model predicts, at every corner, so the model does not yet stand for the
transistor loop (see the note on the small step). The model of these runs
took the kick of each sample by its phase. That kick scattered by some
40 fs from sample to sample between the twin runs' time steps, which the
model turned into a false feedback path, so the model now takes the mean
kick as a constant. These runs have not been made again since. Lock, spur, jitter,
frequency and power are read after the tail and are not moved by the
comparison.

.. image:: plots/lock_transistor_typical.png

7.3 First-cut swap sequence
---------------------------

The loop was first closed at typical and N = 32 on behavioural blocks
(``benches/behavioural/``), then each block was replaced by its transistors in
turn, keeping the earlier ones (``python3 -m censa.swap --steps 0-12``). Each
step starts 3 ps from lock with the detector gain calibrated for that step,
and runs 60 ns.

Every step locked (``python3 -m censa.swap --steps 0-12``, typical). The start error is the first sampled error; the last column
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

This sequence ran on the first-cut blocks, before the repairs of R13 to
R16, and has not been rerun since.

8. Control logic
================

censa_ctrl starts the loop cold, finds its band and loop setting, hands
over from the helper to the sampler, and watches lock. It is synthesisable
SystemVerilog under ``rtl/`` with three clock domains: the reference
(clk_ref) for the sequence, the search, the handover and the window
history, the divider (clk_div) for lock, lol and ref_lost, and the host's
bus (bus_clk) for the registers. Configuration crosses into the reference
domain by a toggle handshake that carries events with it, status crosses
back by the same handshake, and single flags by two-flop synchronisers.
``make rtl`` lints it with Verilator (``-Wall``) and synthesises it with
Yosys (``read_slang``, generic cells), and fails on any warning that
``rtl/waivers.txt`` does not list with its reason. The synthesis gives
2772 generic cells. The loop setting table (``rtl/loop_table.sv``) is
generated from ``model/censa/loop_setting.py`` by
``python3 -m censa.rtl_table``, and ``make rtl`` fails if the two differ.

8.1 Sequence
------------

The sequencer runs the states below on clk_ref. Every NDIV write, a start
bit in CTRL, and a reference that returns after ref_lost send it back to
PRESET. A count error in lock does the same. With enable low it rests in
OFF, with every analog enable low.

=========  ==========================================================  ===================================
State      Action                                                      Leaves after
=========  ==========================================================  ===================================
OFF        Everything off                                              enable, one period
BIAS       en_bias on                                                  24 periods (0.1 µs)
PRESET     Ring on, vctrl held on vpreset (0.47·vdd)                   96 periods, three RC of R1·C1
SEARCH     Binary band search, four steps of 4 + 32 periods, each      4 steps; a fifth count at band
           keeping the bit when the divider counts no more than 32     0 or 15, which raises cal_fail
                                                                       above 34 at band 0 or below 30
                                                                       at band 15
HELPER     Helper PFD and pump on, transconductor off                  32 periods with no up or dn pulse;
                                                                       after 160 periods one band step
                                                                       towards the dominant pulse, then
                                                                       FAILED
TUNE       Tuning monitor read once                                    vctrl outside the taps: one band
                                                                       step and HELPER again; else
                                                                       HANDOVER
HANDOVER   Transconductor on with the helper still on                  lock; a balance after 32 periods;
                                                                       PRESET after 512, or FAILED at
                                                                       the second such limit
SAMPLER    Helper isolated after a balance                             lock; PRESET after 512 periods,
                                                                       or FAILED at the second limit
LOCKED     Sampler alone, monitor watching                             count error: PRESET; window-only
                                                                       loss: RECOVER
RECOVER    Sampler alone after a window-only loss                      lock; HANDOVER after 64 periods
FAILED     vctrl on vpreset, cal_fail set                              a restart
=========  ==========================================================  ===================================

The calibration takes at most one band step after the search, either the
helper's retry or the tuning monitor's. Each step of the search opens its
count window 4 periods after choosing a band, once the band has passed the
sequencer's register and the count's pipeline of two and a half periods.
The check count after a search that ends at band 0 or 15 is one-sided. A
search ends at band 0 only when band 1 is too fast, so a low count there
means a target within band 1's fine tune, and only a count above the
target fails. At band 15 only a count below fails. The tolerance of two
counts comes from the fine tune's reach of at least 6.1% beyond vpreset at
both ends of the bank at every corner. The handover and sampler limits
restart the calibration once. A second restart from either limit since the
last lock, NDIV write or start bit raises cal_fail instead.

The helper is on in HELPER, TUNE and HANDOVER. Its PFD's reset is released
on the falling edge of clk_ref and the pump is connected one period later,
and both drop together on a falling edge. The handover logic
(``rtl/handover.sv``) keeps the counts below on clk_ref. The PFD's pulses
are caught asynchronously and synchronised to clk_ref, and the window flags
pass through two-flop synchronisers. The counts advance only while the
pump is connected, and a helper restart clears them. A restart comes at the
end of PRESET or of the search, at each band step of HELPER or TUNE, and on
the return from RECOVER to HANDOVER. quiet also clears whenever the pump is
disconnected. The four histories (up, dn, win_hi and win_lo) cover
the last 32 periods counted.

=======  ================================================  =================================================
Counter  Counts                                            Used by
=======  ================================================  =================================================
quiet    periods in a row without an up or dn pulse        HELPER, which ends at 32 (the helper has settled)
up       periods with an up pulse from the PFD             the band step at HELPER's limit (up if up exceeds
                                                           dn, else down) and the balance in HANDOVER
dn       periods with a dn pulse from the PFD              the band step at HELPER's limit and the balance
                                                           in HANDOVER
win_hi   samples with win_hi set (vhold above the window)  the balance in HANDOVER, paired with dn
win_lo   samples with win_lo set (vhold below the window)  the balance in HANDOVER, paired with up
=======  ================================================  =================================================

A balance is declared when all four histories hold 32 periods and either
up and win_lo or dn and win_hi are both at least 24. The transconductor
sinks current from vctrl while vhold lies below vref, so win_lo means that
the sampler pulls vctrl down while the helper's up pulses pull it up, and
win_hi pairs with dn in the same way. The histories are not cleared
between TUNE and HANDOVER. HANDOVER accepts a balance only after its first
32 periods, and a balance then isolates the helper (SAMPLER).

The lock monitor declares lock when at least 24 of the last 32 samples lie
inside the window, the last 16-period count was exact, and both have held
for 32 more periods. It declares loss at 20 of 32 outside, or at once on a
count that differs from 16 in a 16-period window opened and closed on the
falling edge of clk_ref. The 32 periods of confirmation guard against the
samples near the unstable crossing, which the window also passes (see
the note on the false lock). In RECOVER, where the count stayed
right, lock is taken without them.

A resume (CTRL bit 5 with a manual band) goes from OFF straight to
SAMPLER with the stored band and loop setting, for a loop whose analog part
is already running. After reset the sequencer leaves OFF on the first
reference edge with the reset configuration, before any write has crossed,
so a resume from reset writes CTRL with enable low first (see
the note on the resume from reset). The transistor loop run uses it
(section 8.7).

8.2 Registers
-------------

The register port is 16 bits wide on bus_clk. Read data appears one bus_clk
after the address. Fields not listed read 0.

=======  ==========  ===========================================================================  ===============
Address  Name        Fields                                                                       Reset
=======  ==========  ===========================================================================  ===============
0        CTRL        [0] enable, [1] start (event), [2] self-test start (event),                  enable
                     [3] manual band, [4] manual loop setting, [5] resume
1        NDIV        [5:0] N, 24 to 32; a value outside sets bad_n and is ignored; every          32
                     valid write restarts calibration
2        BAND        write [3:0] manual band; read the band in use                                8
3        STATUS      [0] lock, [1] lol, [2] ref_lost, [3] wrong_band, [4] cal_fail, [5] bad_n,    0
                     [6] tune_edge, [7] self-test done, [8] self-test pass
4        EXCURSIONS  samples outside the window in the last self-test                             0
5        FREQ_ERROR  divider less reference periods in the last self-test, signed                 0
6        ST_WINDOW   [3:0] self-test length, 2^k reference periods                                10
7        ST_LIMITS   [7:0] excursions allowed, [15:8] frequency error allowed                     0, 0
8        CLEAR       write 1 to clear: [1] lol, [2] ref_lost, [3] wrong_band, [5] bad_n           —
9        LOOP        write [1:0] gm, [3:2] win of the manual setting; read the setting in use     gm 1, win 2
=======  ==========  ===========================================================================  ===============

lock, lol and ref_lost are driven from the divider domain, which runs on
when the reference stops, and reach STATUS through synchronisers on
bus_clk. lol and ref_lost stay set until cleared. When the reference
returns after ref_lost, lock stays low until the reference domain has
seen the loss and dropped its own lock state, so no stale lock reaches the
pin. The divider domain stops with the ring, so the reference domain
clears lock, lol and ref_lost asynchronously while enable is low, while
the ring is disabled, or when the divider count has not moved for 8
reference periods. The clear is released through a synchroniser on
clk_div. On a disable by the host it rises one period before the
reference domain drops its lock state, so no lol is raised. wrong_band is
set by a count error while locked. tune_edge is set while locked with vctrl
outside the tuning monitor's taps, as a warning of drift. The self-test's
done and pass bits clear on an NDIV write, a start bit and every new
calibration.

8.3 Flags and latencies
-----------------------

The latencies below were measured by the logic bench
(``python3 -m censa.logic_bench``), in reference periods of 4 ns, with
censa_ctrl in Icarus around the typical model.

===========  ============  =====================================================  ==========================
Flag         Domain        Set by                                                 Latency
===========  ============  =====================================================  ==========================
lock         divider       lock condition held for 32 more periods; cleared at    see 8.4; low 6 periods
                           once with the part disabled or the divider stopped     after a disable write,
                                                                                  13 after the ring stops
lol          divider       lock falling while enabled and running; sticky until   with lock
                           CLEAR
ref_lost     divider       8 divider periods with no reference edge; clears lock  11 periods from the last
                                                                                  edge (limit 64)
wrong_band   reference     a count error while locked; sticky until CLEAR         17 periods from the ring
                                                                                  leaving its band (limit 64)
cal_fail     reference     the check count at band 0 or 15 beyond its side's      1.19 µs after reset release
                           tolerance, the helper not settling after its retry,    (2.33 µs for a dead pump,
                           or a second restart from the handover or sampler       6.81 to 6.92 µs for the
                           limit                                                  second limit)
tune_edge    reference     vctrl outside the tuning monitor's taps while locked   one period
===========  ============  =====================================================  ==========================

STATUS reflects a flag about 16 reference periods after it is set, through
the handshake or the synchronisers on bus_clk. With the reference stopped,
STATUS read over bus_clk gave lock 0, lol 1 and ref_lost 1. With the part
disabled it gave lock 0, lol 0 and ref_lost 0, and lol stayed 0 after the
part was enabled and locked again. With the ring stopped while locked it
gave lock 0, lol 0, wrong_band 1 and cal_fail 1.

8.4 Cold start
--------------

The cold start runs from the release of reset to a sampled phase error that
stays within 5 ps. The table gives it from the logic bench, with
censa_ctrl in Icarus around the model fitted at each corner. The model's
parameters are kept in ``model/censa/fits/`` by ``make fits``
(``python3 -m censa.snapshot``), which fits the model at typical, slow and
fast from block runs on transistors, as the ``model`` bench does. The
``model`` bench runs the same cold starts on the fit it has just made, and
prints the worst as cold_start_lock.

====  ======================  ======================  ======================
N     Typical (µs, band)      Slow (µs, band)         Fast (µs, band)
====  ======================  ======================  ======================
24    2.43, 4                 1.67, 9                 1.91, 1
25    1.92, 5                 1.79, 9                 1.82, 1
26    1.82, 5                 1.86, 10                2.31, 2
27    1.86, 6                 2.07, 11                2.51, 2
28    1.87, 7                 2.56, 11                2.02, 3
29    2.27, 7                 1.88, 12                2.16, 3
30    2.03, 8                 2.30, 14                2.16, 4
31    2.06, 8                 1.66, 13                2.01, 5
32    1.99, 9                 1.27, 14                2.44, 5
====  ======================  ======================  ======================

The table is from the logic bench run of section 8.5. The worst is
2.56 µs against the limit of 3 µs. The lock flag follows 0.15 to 0.49 µs
later. About 1.1 µs is fixed (bias 0.1 µs, preset 0.38 µs, search
0.58 µs), and the rest is the helper and the handover. At typical N = 32
the divider edge lies 338 ps after the reference edge at the sampler's
lock point, beyond the helper's dead zone of 325 ps, so the helper and the
sampler balance with the error near 8 ps until the balance evidence
isolates the helper, 0.41 µs after handover. The figure below shows the
same sequence from the sign-off run of section 10, made before the search
guard grew from 3 to 4 periods.

.. image:: plots/cold_start_typical.png

8.5 Logic bench
---------------

The logic bench (``python3 -m censa.logic_bench``, the ``logic`` bench of
the sign-off) drives censa_ctrl under cocotb in Icarus from the model's
clocks, PFD pulses and comparator decisions, and the model takes band, N,
the enables, the preset and the loop setting from the RTL. The model
advances half a reference period at a time and places the edges of clk_div,
up and dn, and the comparators' decisions, at the times it computes. Every
case starts from reset with a fresh model and checks its own result. Every
output port is read once a reference period, and an X or Z on any of them
fails the case (the tests put an X on en_gm and require the case to fail).
The kept fits carry the SHA-256 of the block netlists they were made from,
and the bench refuses to run, with a non-zero exit, on fits whose digest is
missing or differs from the netlists in ``spice/``. The run made for this
section (``python3 -m censa.logic_bench --workers 3``, by hand) passed all 79
cases on three simulators in 3.1 minutes. After the fits were made again
with the kick of section 6.3, ``python3 -m censa.logic_bench`` at commit
f9686dc passed all 79 again, with wrong_band after 15 periods instead of 17
and the other figures unchanged. On the steered transconductor's fits
(``python3 -m censa.logic_bench``, commit 9fb6515, 3.43 CPU minutes) it
failed 0 of 79, with wrong_band after 17 periods. Its band_bottom cases,
whose ring runs up to 3% faster than the fast fit, then took up to 3.13 µs
to lock (2.76 µs on the previous fits). The case asks for lock without
cal_fail; the 3 µs of cold_start_lock is judged on the fit's own ring by the
model bench (2.65 µs at fast in the sign-off run of section 10).

===========================  ===================================================================  ===================================
Cases                        What is done                                                         Result
===========================  ===================================================================  ===================================
cold_<corner>_n24 to n32     cold start at every N and corner                                     table of 8.4
cal_fail_ring_slow,          ring 37% too slow for N = 32 or 44% too fast for N = 24, a ring      cal_fail in all four, STATUS read
_ring_fast, _ring_stopped,   that never starts, a helper pump that gives no current
_helper_dead
cal_fail_gm_dead,            transconductor charge at zero, or win_hi stuck high (R29)            cal_fail after one restart, at
_window_stuck                                                                                     6.92 and 6.81 µs
disable_while_locked         enable written low while locked, held off for 4 µs, then enabled     lock low after 6 periods, no
                             again (R27)                                                          lol, pin and STATUS; relock, no
                                                                                                  lol
ring_stopped_while_locked    ring stopped while locked (R27)                                      lock low after 13 periods,
                                                                                                  cal_fail, never with lock
ref_removed_n32, _n24        reference stopped while locked, STATUS read over bus_clk, then       ref_lost after 11 periods, relock,
                             restored and flags cleared                                           flags clear
wrong_band_up, _down         ring moved one band while locked                                     wrong_band after 17 periods,
                                                                                                  relock on the right band
ndiv_28_to_29, _28_to_27,    NDIV written while locked                                            lock drops in 8 to 10 periods,
_24_to_32, _32_to_24                                                                              relock in 1.67 to 2.02 µs at the
                                                                                                  new N
divider_across_reference     divider edge swept across the reference edge while locked (R2)       lock held, no count error
handover_balance             divider edge moved as the helper starts, to lie 25 ps beyond the     balance found, helper isolated,
                             dead zone at the sampler's lock point (R18)                          lock with the edge beyond the dead
                                                                                                  zone, no restart
handover_drift               ring frequency stepped by 2.5·10⁻³ at handover (R18)                 lock, no restart, the helper
                                                                                                  isolated, if at all, only after its
                                                                                                  pulses and with the lock point
                                                                                                  beyond the dead zone
window_loss_inside,          every sample pushed outside the window while locked, by an offset    sampler alone relocks; beyond the
_beyond                      with the sign of a late sample's held voltage, with the lock point   dead zone the helper returns and
                             inside and 40 ps beyond the dead zone (R19)                          the error stays within 44 ps
band_edge_above, _below      target 1.8% above band k or below band k+1 at the search's           lock with vctrl inside the taps
                             vctrl (R20)
jitter_hold                  2.5 ps rms of sampled jitter and a 2.26 ps offset for 1,000          no loss of lock
                             windows, slow fit (R5, R10)
slip_caught                  transconductor dead and the ring 0.4% off (R10)                      loss within 1.03 windows
selftest_good,               self-test over 1,024 periods on a good loop, with every sample       pass; fail (907 excursions);
_excursions, _frequency      outside, and on a slipping loop                                      fail (frequency error 7)
selftest_cleared_by_ndiv     NDIV written after a passed self-test                                done and pass read 0
band_bottom_fast_n24_000     cold start at fast, N = 24, ring 0 to 3% faster than the fit in      lock, no cal_fail; the search
to _300                      steps of 0.25% (R28)                                                 ends at band 0 in 11 of 13,
                                                                                                  worst 3.13 µs
reset_in_<state>             reset in the middle of each of the ten states after OFF              every output low in reset, then
                                                                                                  a cold start to lock
===========================  ===================================================================  ===================================

The jitter case runs on the slow fit with the largest lock offset of any
seed of the mismatch bench, taken in time: seed 2 at slow and vtune_lo,
−19.13 mV at −8.46 mV/ps, or 2.26 ps (section 4.1), in place of the 2 ps
of finding R10. It held lock over the 1,000 windows (``python3 -m
censa.logic_bench``, 0 of 79 cases failed, 3.43 CPU minutes, on the steered
transconductor's fits).

8.6 Drift after calibration
---------------------------

The ``model`` bench locks the loop at N = 32 with censa_ctrl and then ramps
the ring's frequency by 3·10⁻⁶ a period, slow enough to leave the loop less
than 1 ps of tracking error, until lock is lost or the ramp reaches 8%. The
ring model is held at the ends of its measured vctrl span, 0.15 to 0.50 V,
so the fine tune ends there. The table gives the drift held and the drift
at which tune_edge rose (``drift_<corner>_up`` and ``_down``, from the
``model`` bench at each corner in the sign-off run of section 10).

=======  ======================  ======================  ======================  ======================
Corner   Ring faster: held       Ring faster: tune_edge  Ring slower: held       Ring slower: tune_edge
=======  ======================  ======================  ======================  ======================
typical  8% (end of the ramp)    4.9%                    5.8%                    4.0%
slow     7.8%                    5.6%                    5.1%                    2.6%
fast     8% (end of the ramp)    6.6%                    4.8%                    3.6%
=======  ======================  ======================  ======================  ======================

At the ring's −0.128%/K and +173%/V (section 3), 4.8% is about 28 mV of
supply or 37 K, so a calibration at one end of the supply and temperature
ranges does not hold lock to the other end. Lock is then lost on a count
error and the calibration restarts. tune_edge warns in every case before
the loss.

8.7 The monitor in the transistor loop run
------------------------------------------

In the loop bench's settling run (section 7.1) censa_ctrl runs in Icarus
through ngspice's d_cosim and drives the deck's analog controls. A wrapper
(``tb/ctrl_cosim.sv``) holds its bus: it releases reset at 2 ns, before the
first reference edge, writes CTRL with enable low, then N, the run's band
and loop setting, and CTRL with enable, manual band, manual loop and resume,
so the sequencer goes from OFF to the sampler state with the lock monitor
running. clk_ref, clk_div, up, dn, win_hi, win_lo, tune_hi and tune_lo
reach it through adc_bridges at vdd/2 with 1 ps delays, from the circuit's
own nets. Its outputs leave d_cosim 20 ps after the event, above the run's
largest time step of 2.5 ps. band[3:0], s[3:0], the seven enables,
gm[1:0] and win[1:0] reach the deck through dac_bridges with 20 ps edges,
into the same 1 kΩ resistors that the deck's sources drive in the other
runs.

The run starts at a phase step near lock with the analog part running,
while the logic is still in reset. Its reference domain needs about ten
reference edges to leave reset, take the registers and enter the sampler
state. The table gives what drives the controls through the run.

=======================================  ==========================================================
Interval                                 Controls
=======================================  ==========================================================
From t = 0 to logic_drives_from_ns       The operating point: the run's band, S = N − 24, its gm and
                                         win codes, en_bias, en_ring, en_gm and en_out high, en_pfd,
                                         en_cp and preset low
From logic_drives_from_ns to the end     censa_ctrl's outputs
=======================================  ==========================================================

logic_drives_from_ns is the first instant at which the logic's own outputs
show the sampler state (the enables of the operating point), counted from
the first reference edge. The wrapper sends each control as its departure
from the operating point, and the bridge of a control whose level is 1 maps
no departure to vdd. d_cosim's outputs read 0 until its first event, so
the controls stand at the operating point from t = 0 (see
the note on the logic driving the controls).

The bench refuses the settling run, and the loop bench exits with an
error, in the cases below.

=========================  ==================================================================
Case                       Refused when
=========================  ==================================================================
Dead co-simulation         The logic's count of clk_ref or clk_div edges differs from the
                           analog nets, the log shows a co-simulation error, or the register
                           writes never finished
No handover                The logic's outputs never show the sampler state
Control departs            A control sent to a bridge departs from the operating point at
                           any time, or one of the logic's own outputs differs from it at or
                           after logic_drives_from_ns
Lock never declared        lock is never asserted before the end of the run
Lock before handover only  lock is asserted only at or before logic_drives_from_ns, and not
                           again after it
Lock lost                  lock falls or goes unknown after its first assertion after
                           logic_drives_from_ns, up to the end of the run, even if it is
                           asserted again
Too few count checks       Fewer than two 16-period count windows of the lock monitor close
                           while lock is asserted
=========================  ==================================================================

A run that does not hold lock in one of these three ways ends the loop
bench with a one-line message that begins ``loop_bench: the settling run
does not hold lock`` and a non-zero exit. lock_declared_ns is the
assertion after logic_drives_from_ns, from which lock must hold to the end,
and lock_drops counts every fall of lock from the release of reset, so it
shows a declaration before the handover that was withdrawn.

false_flags counts every rise of lol, ref_lost and wrong_band, and every
unknown level on them, from the release of reset to the end of the run.
control_mismatch_periods counts the reference periods in which a control
differed, so it is 0 in every run that the bench accepts.

In the sign-off run of section 10 the logic drove the controls from 40.1 ns
after the first reference edge at every corner, declared lock at 308 ns and
held it to the end of the run. Three count windows closed in lock. It
raised no lol, ref_lost or wrong_band (false_flags 0), no output was
unknown, and no control left the operating point in any of the 124 periods
compared. The 2 ps step after period 92 raised no flag, and no sample fell
outside the window in the 30 periods from it. The settling run took 24.2 to
26.6 minutes of wall time for 122 periods in that run, at full priority,
with the helper PFD as a stand-in in reset. The typical run of section 7.1
on commit 7be6625, made with the lock refusals above, gave the same 40.1 ns
and 308 ns, held lock for the last 180 ns of the run (monitor_locked_ns)
and never dropped it (lock_drops 0). Slow and fast have not been run with
these refusals.

8.8 Reset test
--------------

The logic bench also compiles and runs the reset test (``tb/reset_test.sv``,
also ``make reset-test``): 24 reset episodes under random register writes
with a fixed seed. Every output is checked for X or Z on both edges of each
clock and of rst_n, a few ps after each, and on a free-running 0.997 ns
tick, from the first reset on. While rst_n is low the analog enables, the
preset, lock, lol, ref_lost and read_data must also be low. In every fourth
episode in turn clk_ref, clk_div or bus_clk stops up to 200 reference
periods before reset and starts again as long after its release. The run
of section 8.5 checked 9,516,225 samples, 1,394 of them in reset and 37,162
with a clock stopped, and found no unknown output and no output away from
its reset value (x_outputs 0, reset_mismatches 0). ``make reset-test`` fails
on either.

8.9 Planted fault
-----------------

fault_logic (``tests/faults/monitor_counts_inside.patch``) makes the lock
monitor count samples inside the window for loss, a slip in one
comparison. ``signoff run`` applies it to a copy and runs the logic bench
there. Its result is in section 10.

9. Block benches at the crossings
=================================

``make -j8 crossings`` runs the ring, detector, helper, divider, bias,
comparator, reference buffer, output buffer and loop filter benches and the
model bench at the six crossings of the project and keeps one record a
bench and corner with its exit status (60 records). The tables are from its
run on commit 8b90ac4, with the comparator clock from the ring, the split
comparator replicas and the loop setting table made again, all from
transistors except the model bench's loop figures. Every run completed with
exit status 0. It ran beside three loop bench runs, which were stopped
before they ended.

==================  ============  =========  ========  ==========  =========  ========  ===========  ==========  ======
Crossing            Bands (GHz)   Least      K_pd      Dead zone   Pump       Leakage   ibias_gm     Comparator  Divider
                                  overlap    (mV/ps)   (ps)        mismatch   onto      (µA)         offset max  ratio
                                                                   (%)        vctrl                  (mV)
                                                                              (nA)
==================  ============  =========  ========  ==========  =========  ========  ===========  ==========  ======
slow_cold           4.24–10.38    60.0%      −10.5     360         0.6        0.11      2.98         4.1         32
fast_hot_low        3.90–12.12    50.7%      −16.6     282         5.9        0.24      7.80         2.7         32
typical_passive_hi  4.37–12.04    56.6%      −12.9     371         2.5        0.16      4.04         2.6         32
typical_passive_lo  4.36–12.05    56.6%      −16.8     259         2.3        0.16      6.05         3.5         32
slow_passive_lo     3.46–8.83     57.2%      −11.3     261         2.9        0.21      7.63         2.1         32
fast_passive_hi     5.26–16.35    48.9%      −18.6     389         2.2        0.12      3.23         3.5         32
==================  ============  =========  ========  ==========  =========  ========  ===========  ==========  ======

K_pd is the slope of the held voltage over the three middle delays of the
detector bench, the leakage the worst of the helper bench's cases with the
pump isolated, and the comparator offset the largest of the comparator
bench's offsets at the nominal taps and at the taps of win codes 0 and 3.
The detector's charge per volt at code 3 lies between 16.8 fC/V
(slow_cold) and 24.4 fC/V (typical_passive_lo). The bias current follows
the core resistor and temperature, as a constant-gm bias must, from
2.98 µA at slow_cold to 7.80 µA at fast_hot_low, and it starts within 6.4
to 14.0 ns. The helper's dead zone follows the RC of its delay, from 259 to
389 ps, so at the passive_lo crossings it is narrower than the 300 ps of
the plan (``signoff/pending``, crossings_helper_dead_zone). At slow_cold
the upper latch takes 232 ps to decide 2 mV at the lowest upper tap,
against 120 ps at slow. No comparator range end failed its 5 mV check and
no search ended on its bound at any crossing. The largest comparator offset
is now the upper latch's at the code 0 tap, −4.1 mV at slow_cold, from the
lower latch's kick (section 4.2), and the tuning monitor's thresholds lie
on its taps, to ±0.5 mV, at every crossing. The detector bench's comparator
clock rises 25.1 to 39.6 ps after the pulse closes at 8 GHz and at 6 GHz at
every crossing, with en low it rose in both periods, and with en_ring low
it stayed below 0.05 mV.

=====================  ===============  ===============  =============  ==============  ============  ==============
Crossing               cmp_clk after    cmp_clk after    clk_out high   out_buffer      vctrl short   vctrl step at
                       the pulse at     the pulse at     at 8 GHz (%)   power (µW)      at release    release (mV)
                       8 GHz (ps)       6 GHz (ps)                                      (mV)
=====================  ===============  ===============  =============  ==============  ============  ==============
slow_cold              35.9             35.9             63             157             −25.3         −15.4
fast_hot_low           26.9             26.9             62             168             −1.8          −1.5
typical_passive_hi     28.5             28.5             61             180             −14.8         −13.4
typical_passive_lo     28.5             28.5             61             180             −2.7          −2.0
slow_passive_lo        39.6             39.6             63             155             −6.5          −3.4
fast_passive_hi        21.0             21.0             60             206             −8.5          −11.4
=====================  ===============  ===============  =============  ==============  ============  ==============

The second table gives the reference buffer, output buffer and loop filter
benches of section 5.1 at the crossings. The comparator clock follows the
transconductor's pulse by 21 to 40 ps at every crossing, the same at 8 and
6 GHz within 0.1 ps, since both are timed by the ring's edges; before the
clock came from the ring, its RC delay left it only 13 ps behind the pulse
at 6 GHz at slow_passive_lo. The preset leaves vctrl
25 mV short at slow_cold and the gate's release takes 15 mV more, 40 mV in
all; the 10 fC step agrees with 10 fC/(C1 + C2) within 1.2% at every
crossing, and the gate's off leakage stays below 0.06 nA.

The third table gives the model bench at the crossings: the blocks fitted
at each crossing, the loop figures over N = 24 to 32, and the cold start
with censa_ctrl in Icarus around that fit, all from the model.

==================  ============  =======  ============  ==========  =========
Crossing            Bandwidth     Least    Cold start,   Cold-start  Kick at
                    (MHz)         margin   worst N (µs)  failures    8 GHz (fs)
==================  ============  =======  ============  ==========  =========
slow_cold           3.73–19.40    51.3°    3.15          0 of 9      −24.8
fast_hot_low        8.81–17.77    51.2°    2.13          0 of 9      −28.2
typical_passive_hi  7.65–28.84    57.4°    3.14          0 of 9      −24.4
typical_passive_lo  8.40–13.18    50.2°    2.03          0 of 9      −22.4
slow_passive_lo     9.24–12.65    52.2°    2.63          0 of 9      −62.6
fast_passive_hi     3.28–7.46     48.2°    (2 of 9)      7 of 9      −19.2
==================  ============  =======  ============  ==========  =========

The limits are 5 to 20 MHz, at least 50° and at most 3 µs. On the loop
setting table made again for this detector, slow_cold falls to 3.73 MHz at
N = 28 to 30 (gm code 1) and typical_passive_hi rises to 28.8 MHz at N = 24
to 26 (gm code 2), where the previous table met both (5.46 to 7.39 and 9.06
to 13.01 MHz); the cause is not found (note on the crossings after the
table was made again). Every N locks at both, but their cold starts take
longer than 3 µs. At fast_passive_hi the band search and the tuning monitor end in
the lowest bands, where the loop setting gives gm code 0, and calibration
fails at 7 of 9 N (only N = 25 and 30 lock), so no worst time over every N
is given. The loop setting is chosen from the band alone, which tells how
fast the ring is but not how strong the transconductor is, so these rows
stand in ``signoff/pending`` (note on the crossings' loop setting).

10. Sign-off status
===================

``signoff run signoff/censa.toml`` judges the ring rows, the model rows,
the loop rows and the mismatch rows at typical, slow and fast, the twelve
model rows at the crossings slow_cold, fast_passive_hi and
typical_passive_hi, the logic rows once, and runs the planted faults
fault_circuit, fault_circuit_gm and fault_logic on patched copies
(fault_circuit_model runs with ``--release``). Its ``loop``, ``model``,
``ring``, ``detector_mismatch`` and ``logic`` benches are the commands of
sections 7.1, 6, 3, 4.1 and 8.5.

The run made for this datasheet, by ``bash .ci/run`` on a clean clone of
commit f9dff8b with an empty HOME, ended in SIGNOFF OPEN with 32 of 43
spec items passed and 3 of 3 faults caught. The figures read from it are
these. spur_mismatch and window_margin_mismatch were met at every corner:
−75.0, −64.2 and −81.2 dBc and 33.7, 3.5 and 99.6 mV at typical, slow and
fast, every seed with a lock point, and the worst seed's charge per volt
9.53, 13.28 and 3.45 fC/V against 14.81, 16.79 and 7.74 fC/V for the
nominal devices at the same end. The loop run held lock to its end at every
corner, with lock_error_ps 0.10, 0.31 and 0.13 ps, the settled vhold − vref
at 2.15, −1.72 and 0.05 mV with 74.2, 48.5 and 164.6 mV of room to the
window, and reference_spur −77.2, −68.9 and −76.2 dBc on the transistor
run. model_agreement was met at every corner (9.0, 5.2 and 13.4%). The
model rows at typical, slow and fast were met: loop bandwidth 7.60 to
13.09 MHz, least phase margin 51.9° (fast), cold_start_lock 2.34, 2.47 and
2.65 µs, jitter_integrated 1.57 ps at slow. logic_bench failed 0 of 79
cases, and flag_wrong_band took 17 periods. Of the twelve crossing rows
seven were met (at slow_cold 5.44 to 7.39 MHz and 58.9°, at
typical_passive_hi 9.06 to 13.01 MHz and 64.2°, and 8.30 MHz greatest at
fast_passive_hi). The cold start took 3.255 µs at slow_cold and 3.043 µs
at typical_passive_hi; at fast_passive_hi the loop reached 3.23 to
8.30 MHz and 47.8°, and calibration ended in FAILED at 7 of 9 N, so no cold
start time was printed. The six rows of the logic's flow were not met,
because the flow is not built. Each unmet row stands in ``signoff/pending``
with its reason.

fault_circuit (the transconductor's filter-side steering switches left on
the dump node) was caught by window_margin_mismatch: at every corner the
nominal devices had no lock point, and the mismatch bench, without running
the seeds or the rest of the noise estimate, printed 0 dBc and −391.9,
−396.9 and −325.6 mV at typical, slow and fast (margins without the
jitter's share), in 2.9 to 3.5 CPU minutes a corner. fault_circuit_gm (the
transconductor's pulse closing on the first ring edge) was caught by the
code runs against the kept fit (``python3 -m censa.gm_check``, charge per
volt 63% below the kept fit at every code), and fault_logic (the lock
monitor counting samples inside the window for loss) by logic_bench, with
73 cases failed. fault_circuit_model, the same patch as fault_circuit_gm
caught by loop_bandwidth_low at every corner, was not run in this sign-off
run. The verdict was SIGNOFF OPEN, which is not a sign-off; only SIGNOFF
PASS is.

10.1 Run time
-------------

The clean-clone run of commit 5aa2bc9, the first on the comparator clock
from the ring, the split replicas and the loop setting table made again,
did not end in SIGNOFF OPEN: its spec group ended in ERROR with 22 of 43
items passed after 3280 s. The loop bench at slow refused its settling run,
whose divider edge lay 2.18 ps from the whole deck's (the kept fit's
divider delay sits 1.4 ps off on these netlists), and the mismatch bench at
typical and fast stopped where a threshold search on the detector deck
ended at an end of its span; at slow it gave −64.4 dBc, a margin of
2.23 mV and the clock 29.8 ps (9.8 σ) after the pulse's close for its worst
seed. model_agreement rose to 23.1% at typical, and two crossing rows were
no longer met (section 9). The search's span has since been widened, and
each of these stands in ``signoff/pending``. Its faults group then failed fault_circuit, since window_margin_mismatch gave no value without the fault, and the run ended in SIGNOFF FAIL after 59.7 minutes and 324.4 CPU minutes (322.9 user and 1.5 system), with the benches that stopped early counted only up to their stop. Its benches took, in CPU
minutes at typical, slow and fast: model 26.5, 25.4 and 26.7, model at the
crossing 22.3, 22.4 and 23.3, loop 25.4 and 26.5 at typical and fast, and
the mismatch bench 61.0 at slow, where its threshold searches on the
detector deck (sixteen detector runs a draw) more than double its time.
The CPU aim of 1.2 times is further away than before (signoff_cpu_time).
The earlier runs follow.

The run of commit f9dff8b took 51.6 minutes of wall time and 333.4
minutes of CPU (332.1 user and 1.3 system, as ``time`` printed them) on
eight cores that nothing else used. The spec group took about 44 minutes
and the faults 6.3. The aim is 60 minutes of wall time and 1.2 times the
CPU of the run of commit b91b059 (273 CPU minutes, so 327.6): the wall time
is met and the CPU is 1.22 times, against 1.60 times for the run of commit
5ec5a04 (437.5 CPU minutes, 69.5 minutes). The cuts are listed in the note
on the sign-off's CPU time: the detector sweeps hold the PFD held in reset
by a stand-in and leave the swallow counter out of the sweep at N = 24, the
model bench leaves the noise estimate out at the crossings, the mismatch
bench's detector runs step at 1.5 ps and its threshold searches at 2 ps,
and it runs the noise estimate only once the nominal devices lock. The
table gives each bench's CPU time in that run, as the bench printed it
(bench_cpu_min, or cpu_s for the ring bench). The benches ran side by
side; the model, mismatch and logic benches and the loop bench's
transistor run at nice 5.

=====================================  =========  =========  =========
Bench (CPU minutes)                    Typical    Slow       Fast
=====================================  =========  =========  =========
ring                                   1.5        1.8        1.2
model                                  27.4       26.2       27.5
model at the crossing of the corner    24.5       24.4       23.5
loop                                   26.2       25.1       28.5
detector_mismatch                      23.0       25.9       20.5
fault_circuit (mismatch bench)         3.2        3.5        2.9
logic (once)                           3.8
fault_logic (logic bench, once)        1.9
=====================================  =========  =========  =========

The crossing of each corner is typical_passive_hi, slow_cold and
fast_passive_hi. After that run the model bench at a crossing also leaves
out the drift cases, about 1.8 CPU minutes a run at typical. The
clean-clone run of that commit, 02c742d, alone on the machine, gave every
figure of section 10 unchanged, took 52.4 minutes of wall time and 339.7
minutes of CPU (338.3 user and 1.4 system), 1.24 times the run of b91b059,
and its faults took 6.1 minutes. Its model runs at the crossings took 23.2
to 24.3 CPU minutes, but every other bench took 3 to 8% more than in the
run of f9dff8b on the same code (the ring bench 94.9, 116.3 and 82.2 CPU
seconds against 87.7, 107.0 and 74.9). The same model bench run alone
twice on this machine an hour apart took 134 and 169 CPU seconds for its
noise estimate, which did not change between the runs, so a bench's CPU
time here moves by up to a quarter from run to run, and the sign-off's
with it. The aim of 1.2 times is not met in either run, and stands in
``signoff/pending`` (signoff_cpu_time).

A clean-clone run of commit b91b059, before the crossing rows and before
the mismatch bench ran both ends of the tuning monitor's range, took 273
CPU minutes, so the run of 09bbeec took 1.31 times as much. The three
model runs at the crossings (about 88 CPU minutes) and the mismatch
bench's second end account for the rise. The run of commit 30307f7 took
32.0 minutes of wall time, with 26.8, 25.6 and 27.5 CPU minutes for the
model bench and 23.9, 27.7 and 22.2 for the mismatch bench.

The clean-clone runs of commit 4325d2c, before the mismatch bench and the
noise estimate, took 32.3 minutes, and that of 52b282b 21.6 minutes with
the same figures, so the run time moves by a third from run to run on this
machine.

The sign-off run of commit 733aa36 took 83 minutes (benches 59, faults
22). Since then the loop bench takes the kept fit of its corner instead of
running the ring bench and the 8 GHz detector sweep again, the twin with
the reference held runs 28 ns instead of the sweep's 112, the settling run
holds the helper PFD (in reset there) as a stand-in and starts its probes
beside the whole deck's operating point, the loop bench's settling runs go
at full priority and the rest at nice 5, and the planted transconductor
fault is caught in every run by the code runs, in under a minute, instead
of by the model bench at every corner (note on the sign-off time). The
figures that these changes touch moved little: the kick by 0.5 fs or less,
the held voltages of the settling run by less than 1 µV over its first
60 ns, and, against the run at 733aa36, the lock error by 0.05 ps or less,
the spur by 0.1 dB or less and the small step's error at typical from 22.4
to 20.9%. A clean-clone run of commit
89156e9, with the settling run's small step moved to period 80 and the run
cut to 114 periods, took 42.7 minutes; that step was put back at 92,
because the first step's tail moved the small step's overshoot. A detector
run with 12 phases a cycle instead of 24 would halve its cost, but in a fit
made by hand at typical with that step it moved the loop bandwidth at
N = 32 from 9.15 to 7.67 MHz, so it was not taken.
