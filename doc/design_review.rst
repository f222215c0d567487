=====================
CENSA design review
=====================

The plan was reviewed twice before and during design work, and the first
loop once more. R1 to R12 came with a concrete case worked by hand from the
requirements and the plan, without simulation, R1 to R9 from the first
review and R10 to R12 from the second. R13 to R21 came from reading the
first loop's netlists, benches and measurement code, with short block
simulations at one corner. R22 to R34 came from reading the netlists,
benches, model, measurements and RTL of the loop with its control logic,
with block simulations, model runs on loops and clocks of known answer,
and RTL runs of sequences that the logic bench did not make. R35 to R45
came from reading the mismatch bench, the noise estimate and the crossings
with their records, and from a review of the changed plan. R46 to R52 came
from reading the steered transconductor, the window comparators,
ref_buffer, bias_cgm and the top level against the datasheet, with short
block simulations of ref_buffer and the comparator. This table gives each in the project's words,
with what the design does about it. Where the covering test belongs to a part that is
not built yet, the part is named and the item stands in ``signoff/pending``.

.. list-table:: Findings
   :header-rows: 1
   :widths: 6 40 10 40 30

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A binary 4-bit bank of ideal capacitors over the 3.7:1 span cannot
       step evenly in log frequency, and at the slow corner N = 29
       (7.25 GHz) falls between bands 1 and 2.
     - Breaks band_low, band_overlap, cold_start_lock
     - Bank of FinFET gate capacitors (2.8:1), 15 thermometer segments of
       geometric size decoded from band[3:0], fine tune of 1.3 times the
       largest step.
     - ``ring`` bench rows at every corner; ring bench at the crossings
       (``make crossings``).
   * - R2
     - Inside the dead zone the divider edge drifts across the reference
       edge that opens the count window, so a locked loop counts 31 or 33
       and calibration fails.
     - Breaks cold_start_lock
     - Count windows open and close on the falling edge of clk_ref. Helper
       settled means no up or dn pulse for 32 periods.
     - Logic bench case ``divider_across_reference`` (the divider edge
       swept from 338 ps after to 40 ps before the reference edge and back
       while locked); cold starts ``cold_<corner>_n24`` to ``_n32`` in the
       logic bench and cold_start_lock in the model bench.
   * - R3
     - Locked at N = 31, NDIV is written to 32. The count differs by one,
       under the old threshold, and lock stays asserted on the wrong
       harmonic.
     - Breaks flag_wrong_band
     - Every NDIV write is a loss of lock and restarts calibration. Any
       count difference in a 16-period window is a loss of lock.
     - Logic bench cases ``ndiv_28_to_29``, ``ndiv_28_to_27``,
       ``ndiv_24_to_32`` and ``ndiv_32_to_24``; ``wrong_band_up`` and
       ``wrong_band_down`` for flag_wrong_band.
   * - R4
     - With the reference removed, flags and status are clocked by the
       stopped clk_ref, so lock stays asserted.
     - Breaks flag_reference_loss
     - lock, lol and ref_lost are driven from the divider domain. The
       register port runs on bus_clk.
     - flag_reference_loss from logic bench cases ``ref_removed_n32`` and
       ``ref_removed_n24``, which read STATUS over bus_clk with the
       reference stopped.
   * - R5
     - A +-3 ps window against about 2.2 ps rms of sampled loop error puts
       17% of samples outside, and 4 of 32 trips in most windows.
     - False loss of lock in use
     - +-6 ps window, loss of lock at 8 of 32 outside (see R10, which
       raises this).
     - Logic bench case ``jitter_hold`` (2.5 ps rms of sampled jitter and
       the worst seed's 2.26 ps offset over 1,000 windows, slow fit);
       monitor_quiet in the loop bench.
   * - R6
     - With two-fin input pairs a seed with +40 mV in the transconductor
       and -40 mV in the upper latch puts the locked sample beyond vhi.
       100 nA of leakage onto vctrl at 110 C moves the lock point by 25 mV.
     - Breaks window_margin_mismatch, risks monitor_quiet
     - Input pairs of 8 fins in ss_gm and both latches, a series switch
       isolating the helper pump, at most 20 nA onto vctrl.
     - The detector_mismatch bench (``python3 -m censa.detector_mismatch
       --corner C``, row window_margin_mismatch at typical, slow and fast),
       with each seed's own current after the pulse and the helper's
       isolated-pump leakage from the kept fit; leakage figure of the helper
       bench at the slow corner (``benches/helper.sp``). The row is not met:
       under mismatch the transconductor's current after the pulse reaches
       up to 193 nA and some seeds deliver almost no charge (datasheet
       section 4.1, ``signoff/pending``).
   * - R7
     - With C2 at 9% of C1 the fast corner leaves 47 degrees of phase
       margin, and a gate-timed pulse shrinks to 238 ps there.
     - Breaks phase_margin
     - C2 at 4.7% of C1, pulse timed by three ring edges, crossover kept
       between 6.5 and 20 MHz.
     - phase_margin, loop_bandwidth_low and loop_bandwidth_high at every
       corner and N in the model bench.
   * - R8
     - The helper crosses at 3.35 MHz, reaches its dead zone after
       0.53 us, and a 0.5 us slot hands over with four times the
       sampler's lock-in range of frequency error.
     - Breaks cold_start_lock
     - The helper stays on through handover until lock is declared, with a
       300 ps dead zone. Settling is judged by absent PFD pulses.
     - cold_start_lock worst over N = 24 to 32 at each corner in the model
       bench; the retry a band step away in logic bench case
       ``cal_fail_helper_dead``, which spends it and raises cal_fail.
   * - R9
     - From a 20 ps step the settling tail stays above 0.35 ps until
       290 ns, so a 300 ns noiseless run reports the tail as periodic
       jitter. The CPU time of 180,000 steps was not known.
     - Breaks periodic_jitter, monitor_quiet and the CI time
     - 450 ns from a 10 ps step, spur and periodic jitter taken after the
       tail is below 0.3 ps. The CPU time is measured on the whole deck
       first.
     - The whole deck took 42 to 45 minutes of CPU a corner, so the
       ``loop`` bench makes the two-run substitute and ``make loop-deck``
       keeps the whole deck; CPU times in the datasheet, section 7.
   * - R10
     - Locked with 2.5 ps rms of sampled jitter, a 45 mV offset and 5 mV of
       leakage shift, the lock point sits 2 ps off centre and 5.5% of
       samples fall outside. 8 of 32 outside then happens about once in
       4,000 windows, so lock drops every 0.5 ms or so, and no row shows
       it.
     - False loss of lock in use
     - The lock monitor declares loss at 20 of 32 samples outside (a
       slipping loop gives about 26) and lock at 24 of 32 inside. The
       reported window margin subtracts one sigma of jitter, and the model's
       jitter case runs with the worst seed's offset.
     - Logic bench cases ``jitter_hold`` (no loss of lock over 1,000
       windows) and ``slip_caught`` (loss within two windows). The jitter
       case takes the largest lock offset of any seed of the
       detector_mismatch bench, in time (seed 2 at slow, 2.26 ps, datasheet
       sections 4.1 and 8.5).
   * - R11
     - The fine tune covers about +-4% around a band's centre. After
       calibration near a band edge, a supply droop of 1% or a temperature
       change moves the ring past the end of vctrl, lock is lost, and
       recalibration sweeps the ADC clock across bands. A centred band also
       fails for the full supply span.
     - Loss of lock under drift
     - The band search keeps the band whose vctrl is nearest mid-range.
       The fine tune must cover half a band step plus a fixed band's drift
       over supply and temperature. The drift figures of the ring are in
       the datasheet, section 3.
     - Model bench cases ``drift_<corner>_up`` and ``_down``: lock at
       N = 32, then the ring's frequency ramped until lock is lost, with
       the drift held and the drift at the tuning monitor's flag printed.
   * - R12
     - At 8 GHz the helper settles with the divider edge 290 ps from the
       reference. The sampler pulls towards its lock point at 340 ps,
       beyond the dead zone, the helper pushes back, and the two balance
       short of lock. The count is right and handover has no time-out, so
       lock is never declared and nothing restarts.
     - Calibration hangs short of lock
     - If lock is not declared 32 periods after handover while the count is
       right, the helper is isolated so that the sampler can finish.
     - The model bench's handover sweep; logic bench case
       ``handover_balance``, and every cold start at typical N = 32, where
       the lock point lies beyond the dead zone and the balance path
       isolates the helper.
   * - R13
     - With the pump isolated and the PFD running, up drives the floating
       pump node to vdd and the off isolation switch leaks 0.7 to 0.96 uA
       onto vctrl at the slow corner with up held, 20 nA on average with
       50 ps up pulses.
     - Breaks the leakage budget behind window_margin_mismatch and
       monitor_quiet
     - With en low the pump steers both sources into its dump path, and the
       loop decks hold the PFD in reset while the pump is isolated.
     - Leakage section of ``benches/helper.sp`` (separate en_pfd and en_cp)
       at slow and fast_hot_low; the model takes the leakage from
       ``helper_fit`` at every corner.
   * - R14
     - At slow the transconductor's input pair has 75 to 81 mV across it,
       and its charge per volt falls from 25 to 14 fC/V.
     - Breaks loop_bandwidth_low at slow
     - Loads that keep the pair in saturation at slow and slow_passive_lo.
     - ``benches/detector.sp`` at slow and slow_passive_lo with the real
       bias; loop_bandwidth_low (``model`` bench).
   * - R15
     - The loop gain spreads 6.4:1 over corners, bands and K_vco, and a
       tail code moves a pair's gm only as the square root of its current.
     - Breaks loop_bandwidth_low and loop_bandwidth_high
     - gm[1:0] switches slices of the pair with their tails, chosen with
       win[1:0] from the loop setting table by the band's distance from its
       typical band for N. Bandwidth is the closed-loop -3 dB figure.
     - loop_bandwidth_low, loop_bandwidth_high and phase_margin at every
       corner over every band that N = 24 to 32 uses (``model`` bench);
       model cases at fast N = 24 and slow N = 32 (datasheet).
   * - R16
     - The lock window is fixed in volts, so it spans +-3.8 ps at fast and
       +-10 ps at slow.
     - Risks window_margin_mismatch and monitor_quiet at fast
     - win[1:0] picks ladder taps in steps of about 1.43 from the same
       table, holding the window near +-6 ps.
     - The ``model`` bench prints the window in ps at every N
       (window_min_ps, window_max_ps); window_margin_mismatch at every
       corner in the detector_mismatch bench, against each seed's measured
       thresholds (datasheet section 4.1).
   * - R17
     - From a 10 ps step the loop needs 80 to 250 ns to settle within
       0.3 ps, so a 200 ns run ends before the 16 periods that spur and
       jitter need.
     - Breaks reference_spur, periodic_jitter and lock_corners
     - The transistor run lasts the model's settling time plus 16 periods
       and more. The bench fails when fewer than 16 periods follow the
       tail.
     - ``loop`` bench, settling run and whole deck
       (``lock_figures.require_window``, ``loop_bench.require_length``),
       with the CPU time of each run printed.
   * - R18
     - A helper that never acted is removed by the handover time-out while
       the sampler slips.
     - Breaks cold_start_lock at slow
     - The time-out isolates the helper only on evidence of a balance.
     - Logic bench cases ``handover_balance`` and ``handover_drift``; the
       model's handover sweep shows where a balance forms.
   * - R19
     - A PFD released just after a divider edge gives a 4 ns up pulse,
       which throws the loop off by 1% of frequency.
     - Recovery from a window-only loss of lock
     - The PFD reset is released on the falling edge of clk_ref and the
       pump connected a period later.
     - Logic bench cases ``window_loss_inside`` and
       ``window_loss_beyond``.
   * - R20
     - A count of 3.1% resolution cannot choose between bands 6.5% apart.
     - Breaks cold_start_lock
     - A second window comparator on vctrl (the tuning monitor, taps at
       vtune_lo and vtune_hi) steps the band once towards the middle.
     - The model's band choice (``setting.calibrated_band``) uses the
       measured taps; logic bench cases ``band_edge_above`` and
       ``band_edge_below``.
   * - R21
     - A clock with a missing edge, a run that stopped early, an old data
       file, a missing comparator clock, a dead output or zero supply
       current all give passing figures, and the editable install is shared
       between checkouts.
     - Any row can pass on a broken run
     - Each measurement refuses them. The phase error is also measured from
       clk_out's edges, and the detector gain with the transconductor
       running. The package is installed into build/venv.
     - pytest: ``test_measure.py``, ``test_ngspice.py``, ``test_loop.py``,
       ``test_lock_figures.py``, ``test_bands.py``, ``test_model.py`` and
       ``test_install.py``.
   * - R22
     - The reference spur was read from the settling run, whose behavioural
       ring is driven from ideal sources and cannot feel the sampler's kick
       (25 fs a period on the transistor ring, 0.004 fs on the behavioural
       one).
     - The product's key figure measured without its mechanism
     - The ten-period run of the whole transistor deck starts at the
       settled state (band, vctrl, the model's settled held voltage and
       phase), and spur_dbc and pj_pp_ps come from its last eight periods,
       which must lie within 0.3 ps of lock. The settling run's figures are
       printed as settle_spur_dbc and settle_pj_pp_ps.
     - ``loop`` bench, transistor run (``loop_bench.transistor_figures``,
       tests in ``test_substitute.py``); ``make loop-deck`` at every
       corner, datasheet section 7.2.
   * - R23
     - The kick was read from ph0's edges across the rise of samp, where
       ph0's buffer delay moves with the switch, and came out with the
       wrong sign.
     - The model's kick term and the plant
     - The kick is clk_out's shift between the 8 GHz detector sweep and a
       twin run with the reference held, over each reference period.
     - ``blocks.kicks`` with tests of a known shift, unpaired edges and a
       drifting twin; the model's constant-kick test in ``test_model.py``;
       the fitted kick in datasheet section 6.3.
   * - R24
     - The largest difference over the run, as a share of the first
       sample, passed a model with 0.7 of the detector's charge and one
       with three times C2, and a 10 ps step tests slewing.
     - model_agreement could not catch the error it exists for
     - The rise time (90% to 10%) and the overshoot are read from both
       responses, on the 10 ps step and on a 2 ps step, and
       step_error_pct is the worst relative difference.
     - ``test_agreement.py`` (both wrong models fail on the kept typical
       fit) and ``test_model.py`` (``loop_bench.model_agreement`` on two
       steps).
   * - R25
     - Periodic jitter was the range of the time interval error about one
       line, so 0.4 ps rms of white jitter read 2.51 ps.
     - periodic_jitter measured another quantity
     - The error is averaged edge by edge over whole reference periods, and
       the peak to peak of that mean is pj_pp_ps. The raw range is
       tie_range_ps.
     - ``test_measure.py`` and ``test_lock_figures.py``: a known periodic
       part with white jitter at two lengths, white jitter alone, and a
       wrong fold.
   * - R26
     - Mutants of the loop analysis (gm ratio inverted, K_pd halved, the
       margin read at half the crossover) passed every test, and response()
       returned the top of its grid when the loop never fell to −3 dB.
     - The bandwidth, margin and loop setting rows rested on untested code
     - Tests against a sampled type-II loop written out by hand, at gm
       codes other than 3. response() refuses a loop with no −3 dB point.
     - ``test_analysis.py``, ``test_model.py`` and ``test_lock_figures.py``.
   * - R27
     - Lock, lol and ref_lost lived only in the divider domain, so lock
       stayed high with the part disabled or the ring stopped.
     - The ADC kept a lock flag on a dead clock
     - The reference domain clears them at once when the part is disabled
       or the divider count stands still for 8 periods, released through a
       synchroniser on clk_div. A disable raises no lol.
     - Logic bench cases ``disable_while_locked`` and
       ``ring_stopped_while_locked`` (pin and STATUS).
   * - R28
     - The check count after the search failed on either side, so a ring
       0.5% fast at fast and N = 24 raised cal_fail at band 0.
     - False cal_fail on a working part
     - The check is one-sided at bands 0 and 15.
     - Logic bench cases ``band_bottom_fast_n24_000`` to ``_300``.
   * - R29
     - The handover and sampler limits restarted calibration without end,
       so a dead transconductor raised nothing.
     - A broken part reported nothing
     - The second restart since the last lock or NDIV write raises
       cal_fail.
     - Logic bench cases ``cal_fail_gm_dead`` and ``cal_fail_window_stuck``.
   * - R30
     - In the settling run the logic's outputs went only to a waveform
       file, the deck's sources kept every analog control, and false_flags
       covered 15 locked periods, less than one count window.
     - The loop was signed off without the logic that acts during it
     - censa_ctrl drives every control net through dac_bridges with 20 ps
       edges. The testbench wrapper holds the operating point only until
       the logic's own outputs show the sampler state. The run is 122
       periods long, so that at least two 16-period count windows close in
       lock.
     - monitor_quiet at every corner; the bench refuses a run whose logic
       never reaches the sampler state, whose controls leave the operating
       point, or with fewer than two windows in lock (``test_cosim.py``).
   * - R31
     - Two handover cases asserted nothing, unknown levels read as 0, and
       the reset test never looked at outputs during reset or with a
       clock stopped.
     - logic_bench and logic_reset passed on unchecked behaviour
     - Every case asserts its outcome, an X or Z output fails the case, and
       the reset test checks outputs during reset and with each clock
       stopped in turn.
     - logic_bench, logic_reset, the case ``harness_unknown_output`` run
       by pytest, and fault_logic still caught.
   * - R32
     - The bias bench stops at slow and cold, and no block bench has run at
       the crossings since ss_gm, bias_cgm and fll_cp changed.
     - Start-up and loop gain at slow and cold unverified
     - Every block bench, with new benches for ref_buffer, out_buffer and
       loop_filter, ran at the six crossings on the current netlists. The
       bias bench stopped at slow_cold and typical_passive_hi with a 20 ps
       largest step; at 5 ps, with its 1 ns ramp kept, it starts at every
       crossing (2.98 µA of ibias_gm at slow_cold). The model bench, with
       its fits and cold start, ran at the crossings too. It misses rows at
       slow_cold, fast_passive_hi and typical_passive_hi, because the loop
       setting follows the band alone; these stand in ``signoff/pending``.
     - ``make -j8 crossings``, with its 60 records (datasheet section 9).
   * - R33
     - The sign-off took 70 minutes with a third of the benches still to
       come.
     - Every CI run took over an hour
     - Each bench prints its CPU time, which the datasheet lists. The ring
       bench runs its bands in four decks side by side, and the ring and
       code runs of a fit run side by side. The loop bench takes the kept
       fit of its corner (refused on changed netlists) instead of running
       the ring bench and the 8 GHz detector sweep again; the twin with the
       reference held runs 28 ns and is carried on by its fitted period
       (kick within 0.5 fs of the full twin at every corner); the settling
       run holds the helper PFD, kept in reset there, as a stand-in (held
       voltages within 1 µV), its probes go beside the whole deck's
       operating point, and the model and logic benches and the transistor
       run go at a lower priority beside it.
       The planted transconductor fault is caught in CI by the code runs
       against the kept fit (fault_circuit_gm), and by loop_bandwidth_low
       at every corner with ``--release`` (fault_circuit_model). With the
       mismatch bench, the noise estimate and the crossings added, the
       detector sweeps hold the PFD in reset by the same stand-in and leave
       the swallow counter out at N = 24, the crossings skip the noise
       estimate and the drift cases, and the mismatch bench steps at 1.5 ps
       (2 ps in its threshold searches) and stops after the nominal devices
       where they have no lock point.
     - The run-time table of the datasheet, from the sign-off run (32.3
       minutes on a clean clone of 4325d2c; 51.6 minutes and 333.4 CPU
       minutes for f9dff8b, datasheet section 10.1); the notes on the
       sign-off time and on its CPU time; ``test_model.py`` (short twin, twin
       of a wrong period, codes check, the sweeps' stand-ins and the
       divider's phase) and ``test_substitute.py`` (kept fit refused on a
       changed netlist or another supply).
   * - R34
     - A relative run folder reached the decks' .include lines, so
       ``make loop`` and ``make ring`` failed on a fresh clone.
     - A new user's first command failed
     - The corner context makes its header, netlist and run folder
       absolute.
     - ``test_ngspice.py`` runs a deck through a context on a relative
       folder; ``make test`` and ``make ring`` on a fresh clone.

   * - R35
     - In weak inversion each of the eight devices of a unit in the old
       transconductor's signal path added its threshold offset one for one,
       and its tail started each pulse from vss, so at fast 5 of 20 seeds
       had no lock point and the worst seed sat outside the window at every
       corner.
     - A quarter of the dies at fast did not lock
     - ss_gm steers its output current. The tails stay on, the pair
       (4 fins a unit a side, 40 at code 3) takes its gates out of the hold
       capacitor, and the loads, sinks and sources are stacked at l=40n off
       the hold node. The tail bias mirror is stacked at l=40n, 12 fins a
       device, over 60 mV of degeneration (the 2-fin mirror spread the
       charge per volt from 0.2 to 1.7 times the nominal's over seeds), and
       bias_cgm's PMOS mirror is 16 fins a side over 40 mV (an 8-fin pair
       ran seed 8's core at a third of its current at fast).
     - window_margin_mismatch and spur_mismatch at every corner
       (``python3 -m censa.detector_mismatch --corner C`` on the final
       netlists: 33.8, 3.6 and 99.8 mV and −75.9, −64.1 and −81.3 dBc at
       typical, slow and fast, every seed locked, datasheet section 4.1);
       the detector bench (``python3 -m censa.ngspice benches/detector.sp
       --corner C``, datasheet section 4).
   * - R36
     - The comparators' own offsets take the slow window: the 8-fin input
       pairs give thresholds with σ of 9 to 14 mV.
     - The window margin cannot be met by mending the transconductor
       alone
     - Open. With the steered transconductor the margin is met at every
       corner, but at slow by 3.6 mV (seed 14), with the thresholds' σ at
       11.0 to 12.6 mV against the lock point's 5.3 to 6.2 mV. Comparators
       with 40-fin inputs gave about 7.3 and 5.8 mV over seven seeds at
       typical in an experiment that was not adopted, and 48-fin inputs
       with larger latch pairs 5.7 and 4.3 mV at typical and 6.1 and 4.6 mV
       at slow over 20 seeds, at block level, with three to four times the
       kick on vhold (``signoff/pending``, comparator_offset). The comparator bench now measures each latch at
       the taps of win codes 0 and 3 and checks 5 mV beyond the lowest:
       at slow the upper latch turns 1.33 mV above the 0.270 V tap, and at
       fast its offset falls to −4.3 mV at the code 0 tap, from the lower
       latch's kick (note on the comparators' cross kick).
     - window_margin_mismatch at slow (``python3 -m
       censa.detector_mismatch --corner slow``, which prints each
       threshold's mean and σ over the seeds and the nominal draw's
       margin); the comparator bench at slow (``python3 -m censa.ngspice
       benches/window_comparator.sp --corner slow``, datasheet section
       4.2).
   * - R37
     - Charges of (+0.33, −0.24) fC and (−0.33, +0.24) fC at the mismatch
       bench's two delays, the second with the pair's inputs swapped, gave
       the same lock point, margin and spur. Charges of (0.012, 0.010) fC
       were extrapolated 16.5 ps to a lock point 270 mV above vref.
     - The mismatch rows could pass on an inverted or dead detector
     - A seed has a lock point only where its charge per period changes
       sign with the nominal draw's slope and at least 0.3 of the nominal's
       charge per volt, between its runs or within one 1.5 ps step of them.
       The nominal's slope takes either sign: where its charge does not
       pull the loop back on the isolation inverter's rising edge, the
       search moves to the falling edge. A seed without a lock point gets
       a margin at a rail and 0 dBc. The bench prints the worst seed's
       charge per volt in the nominal's direction beside the nominal's.
     - ``test_mismatch.py``: a swapped pair and a dead transconductor give
       no lock point and fail both figures, in either polarity, and a good
       seed keeps its lock point, spur and margin; the refined runs, fed by
       a stand-in deck, reach an off-balance seed's own lock point and stop
       at once on a swapped one. ``python3 -m censa.detector_mismatch
       --corner typical``, and two seeds on copies with a dead
       transconductor (no lock point, 0 dBc) and with the pair swapped
       (lock on the falling edge), datasheet section 4.1. The planted fault
       fault_circuit (the filter-side steering switches' sources left on
       dump) fails window_margin_mismatch in ``signoff run``: the nominal
       devices have no lock point, so no seed has one, and the bench stops
       before the seeds and the rest of the noise estimate (0 dBc and
       −391.9, −396.9 and −325.6 mV without the jitter's share at typical,
       slow and fast in the sign-off run of f9dff8b, 2.9 to 3.5 CPU minutes;
       ``test_mismatch.py``: the seeds are not run without a nominal lock
       point at either end, and both figures then fail).
   * - R38
     - With one 2-fin device added to bias_cgm, seed 16's draws changed in
       146 of 180 devices, because one random stream dealt every device in
       order.
     - A fix or a planted fault was judged on other dice than the clean
       run
     - Each device's delvtrand comes from its own generator, seeded by a
       SHA-256 digest of the seed and the device's instance path within its
       block (``ss_gm.xf1.np1``), with σ = 15 mV·√(2/fins) as before.
     - ``test_mismatch.py``: a device added to a nested subcircuit and one
       at the top leave every other device's draw unchanged, and another
       seed changes them all.
   * - R41
     - With the tail on, the pair follows the ring through the track, so
       the mirrors relax inside a pulse that opens at once.
     - Every seed could lock outside its window
     - The pulse opens on the first ring edge after the hold (145 ps after
       the sampling instant at typical, from samp delayed by two inverters
       so that the edge at the hold never catches it) and lasts three ring
       periods. The comparator clock was moved 30% later so that it stays
       behind the pulse at 6 GHz (48 ps at fast, note on the pulse and the
       clock at 6 GHz). The detector decks judge a reference period after a
       running one: the mismatch bench starts ref_buffer's nodes from a run
       of the buffer alone, and the detector bench judges its second
       period, because from the operating point the comparator clock's RC
       node starts at a rail and at slow its first edge came after the hold
       (note on the detector's first period).
     - The detector bench prints the charge per volt against
       I_T/(8 n V_T) times the pulse (0.57 to 0.70 of it over codes and
       corners); the reference buffer bench at 6 GHz; window_margin_mismatch.
   * - R42
     - The window margin had no room for systematic offsets: with σ of 10
       and 7 mV the worst of 20 seeds sits about 2.1σ out of 3.0σ of room.
     - A row that passes or fails by the draw
     - Open. The lock point's σ is within its 8.5 mV budget at typical and
       slow (6.2 and 6.0 mV) and not at fast (12.1 mV, where the window is
       widest and the margin 99.8 mV); the thresholds' σ (11.0 to 12.6 mV)
       is not within 6 mV, and the systematic offset is not within 5 mV at
       slow and fast (``signoff/pending``, comparator_offset and
       gm_systematic_offset). The win codes were not moved.
     - window_margin_mismatch at every corner (``python3 -m
       censa.detector_mismatch --corner C``, datasheet section 4.1).
   * - R43
     - The output devices see vdd − vctrl and vctrl, so the lock point
       moves with vctrl, and every bench measured it at one vctrl.
     - A seed passing at mid-range could sit outside the window at an end
     - Stacked l=40n sinks and sources and a follower with l=40n inputs
       (note on the lock point against vctrl). The lock point still moves
       2.8 to 10.3 mV between the ends, and its mean from −6.4 mV at slow
       to +5.0 mV at fast, so the 5 mV budget for the systematic offset is
       not met (``signoff/pending``, gm_systematic_offset).
     - The detector bench prints the offset at both ends of the tuning
       monitor's range. The mismatch bench runs every seed at vctrl equal
       to the bias's vtune_lo and vtune_hi and each row takes the worse
       end, which it prints (``test_mismatch.py``: the worse end picked and
       named).
   * - R45
     - The lock figure is the phase error against the settled phase, so a
       constant offset of the held sample does not show, and monitor_quiet
       counts flags only while locked. A loop whose held samples sit
       outside the window would rest on the bench's check that lock was
       declared once.
     - The transistor loop could be signed off with its monitor never at
       rest
     - The loop bench refuses the settling run, with a one-line message and
       a non-zero exit, unless the lock monitor declares lock after the
       handover and holds it to the end of the run. It prints the settled
       vhold − vref against the window comparator's thresholds
       (settled_offset_mv, window_hi_mv, window_lo_mv, window_room_mv and
       offset_samples).
     - The loop bench's refusals, tested: ``test_cosim.py`` (held_lock
       accepts a lock held to the end and refuses one never declared,
       declared only before the handover, or lost before the end, and the
       monitor figures refuse each), ``test_substitute.py`` (the bench's
       one-line exit on each refusal, the window figures from a record's
       judged samples, and refused on a record without vhi) and
       ``test_lock_figures.py`` (window_offset on a record of known offset
       and thresholds, and refused on an empty or unparsable one); one run
       of ``python3 -m censa.loop_bench --corner typical`` (datasheet
       sections 7.1 and 8.7). Slow and fast have not been run with the
       refusals.
   * - R46
     - cmp_clk came from ref_buffer's 25 kΩ and 65 fF through a 1-fin
       inverter, racing the transconductor's pulse, which closes four ring
       edges after the hold. At 6 GHz it followed the close by 13 to 48 ps
       at fast and at the crossings, with a spread of about 50 ps under the
       specification's mismatch, and the RC node kept a history from one
       period to the next.
     - A share of dies judge and kick vhold inside the pulse, and a clock
       after the hold judges a tracking node
     - The clock is made in ss_gm from q4, the flop that closes the pulse,
       through a NOR with the inverted en_ring and six inverters, so it
       follows the ring at every N and needs no RC (note on the comparator
       clock from the ring). ref_buffer keeps the squarer, the sampling
       clock and clk_ref, and its devices are drawn in the mismatch bench.
     - The mismatch bench prints the worst seed's clock after the pulse's
       close and before the hold's end, each in sigmas of the clock's
       spread, and refuses a run whose clock rises inside the pulse or
       after the hold (``test_mismatch.py``: a clock inside the pulse or
       after the hold refused, in the figures and in the detector runs).
       The detector and ref_buffer benches print the clock against the
       pulse at 8 and 6 GHz at each corner, and ``make -j8 crossings`` at
       each crossing (datasheet sections 4, 4.1, 5.1 and 9).
   * - R47
     - Each latch's reference reached it through a replica of 6.5 fF
       scaled by cap_scale, while vhold is 5 fF scaled and about 2 fF of
       gates and wire that do not scale, and the thresholds were searched
       on an ideal switch into 6.5 fF scaled.
     - About 1 mV of the window margin, unseen
     - The replica is split into replica_cap (5 fF, scaled) and
       replica_fixed (2 fF), and the kick copies are set again, unscaled,
       so that each replica steps with vhold during a decision (note on
       the comparator's references).
     - The mismatch bench searches every draw's thresholds on the detector
       deck's own vhold by bisecting the reference delay, and prints the
       nominal's difference from a search on the comparator alone
       (threshold_shift_hi_mv and threshold_shift_lo_mv);
       ``test_mismatch.py`` bisects a latch of known threshold and refuses
       an undecided latch and a threshold beyond the search.
   * - R48
     - The tuning monitor judged vctrl, which cannot be kicked, against
       references that took the latches' full kick through their replicas,
       so its thresholds sat 4 and 7 mV inside its taps at typical.
     - The band step after the helper and the tune_edge warning act a few
       mV inside the taps
     - The tuning monitor's instance takes replica_cap = 1 pF,
       replica_fixed = 0 and no kick copies.
     - The comparator bench runs the tuning monitor's instance with a stiff
       input at every corner and prints its thresholds against vtune_lo and
       vtune_hi (datasheet section 4.2).
   * - R49
     - The datasheet described the previous detector in several places: the
       pulse's close and flop count in section 1, the loop setting table of
       section 2, the pairing of helper pulses and window flags in section
       8.1, the comparator clock delays of section 5.1 and the jitter table
       of section 6.6, and device comments claimed three flops and a 7.5 mV
       pair.
     - A reader designs against figures that are not the circuit's
     - Sections 1, 2, 5.1, 6.6 and 8.1 and the comments in ss_gm, ref_buffer
       and window_comparator are written from the netlists and the runs
       they name; the loop setting table is written by the generator of the
       RTL copy (``python3 -m censa.rtl_table --datasheet``).
     - ``test_rtl_table.py``: the datasheet's table equals the generator's
       output from the model's table, and a table changed by one distance
       does not match.
   * - R51
     - A comparator clock made from the pulse's close would give the tuning
       monitor no edge in HELPER and TUNE, where en is low, and with the ring
       stopped a clock buffered from a flop's dynamic output drifts to mid
       rail.
     - Cold start and every NDIV write could fail calibration, and a
       stopped part would draw crowbar current
     - The clock is taken from q4, the flop ahead of the en gate, and a NOR
       with the inverted en_ring holds it low while the ring is stopped.
     - The detector bench runs two reference periods with en low and checks
       that cmp_clk rises in each while the pulse stays below 2 mV, and
       reads cmp_clk with en_ring low over two periods (datasheet section
       4); the model and logic benches' cold starts.
   * - R52
     - README and datasheet section 7.1 called model_agreement met at every
       corner; on the shipped netlists it is 23.1% at typical.
     - An unmet row read as met
     - Both give the shipped figure and cite ``signoff/pending``.
     - ``signoff/pending``, model_agreement
