# Sign-off: 83 minutes where 45 were aimed at

`bash .ci/run` on a clean clone took 83 minutes on eight cores: 59 for the benches and 22 for the faults. The benches ran side by side, so the total was set by their CPU (about 370 minutes) and by the loop bench's longest chain (ring and code runs, the whole deck's operating point, the settling run's probes, then the settling run, 43 minutes on its own under that load). Three runs were made twice over: the loop bench swept the detector at 8 GHz again for its own fit and ran the ring bench again for its band; the model bench's twin with the reference held ran as long as the sweep; and the fault fault_circuit_model ran the model bench again at every corner (about 160 minutes of CPU). The ngspice figure that the benches printed as settle_cpu_min and transistor_cpu_min was the transient analysis time, which ngspice measures as elapsed time: two runs sharing one core each reported 65 s of analysis time for 32 s of CPU.

Fixes, each shown not to move what it touches:

- The loop bench takes the kept fit of its corner (model/censa/fits, made by `python3 -m censa.snapshot`) for the model, the band and the loop setting, and refuses it when the netlists have changed since, as the logic bench does. At 8 GHz the kept fit's detector is the 8 GHz sweep's, within 0.5% of the 6 GHz one by frequency.
- The twin with the reference held runs 28 ns, and its clk_out edges are carried on by the period fitted to them from 8 ns on. On the last sign-off run's full twins this gives the kick within 0.5 fs at every corner (-42.2 against -42.0 fs at typical, -113.5 against -113.8 at slow, -36.9 against -37.2 at fast); a 20 ns twin was 1 to 3 fs off. `python3 -m pytest -q tests/test_model.py -k twin` holds a short twin against a known kick and a twin of the wrong period.
- The settling run holds the helper PFD, which the loop keeps in reset there, as a stand-in that holds up and dn low through 2 kOhm (benches/behavioural/fll_pfd_reset.sp). Over the first 60 ns of the last sign-off run's settling deck at typical, a behavioural PFD gave the held voltages within 1 uV and the sampling edges within 1 fs of the transistor PFD's, in 217 s instead of 272 s. The behavioural PFD itself then stopped the settling run's divider probe with a time step too small at its output bridge, on a reference edge, so the run takes the stand-in, which loads clk_ref and clk_div as little. The helper pump stays transistors: as behavioural it saved 30% but moved the held voltage by 0.3 to 0.7 mV (its off leakage onto vctrl), and its sources and replica draw 0.4 mA while it is isolated, which the power figure needs.
- The settling run's divider probe and start probes go beside the whole deck's operating point, which they do not use, and its divider edge is placed by the kept fit's 8 GHz sweep (within 0.15 ps of the whole deck's fit run at every corner, which the bench still checks afterwards).
- The model and logic benches and the loop bench's transistor run go at nice 5, so that the three settling runs, the longest chain, keep their cores.
- Tried and not kept: the settling run's second step at period 80 and its end at 114 (two count checks in lock still fit). The first step's tail, still decaying at period 80, moved the small step's overshoot by up to 2.5 points: in the sign-off run of commit 89156e9 the small step's error came out at 12.1% at slow and 14.9% at fast (so model_agreement there), against 3.4% and 2.6% with the step at period 92 in the run of 733aa36. The run stays 122 periods with the step at 92. A time step of 3 or 3.5 ps instead of 2.5 saved 10 to 20% of the settling run but moved held samples by 1 to 3 mV.
- The per-run times are printed as settle_wall_min and transistor_wall_min.
- fault_circuit_gm catches the planted transconductor fault with `python3 -m censa.gm_check` in under a minute (charge per volt 90 to 97% below the kept fit at every code). fault_circuit_model, the same fault caught by loop_bandwidth_low at every corner, runs with `signoff run --release`.

With these, `bash .ci/run` on a clean clone of commit 4325d2c took 32.3 minutes on eight cores (benches 30.0, faults 1.0), with the figures of the run at 733aa36 within 0.05 ps of lock error and 0.1 dB of spur.

    bash .ci/run
    python3 -m censa.loop_bench --corner typical
    python3 -m censa.model_bench --corner typical
    python3 -m censa.gm_check
