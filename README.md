# CENSA

CENSA is a sub-sampling clock multiplier for the sampling clock of a multi-GHz ADC on an ASAP7 system on chip. It takes a 250 MHz reference and delivers 6.0 to 8.0 GHz in 250 MHz steps (N = 24 to 32) into 30 fF, which stands for the ADC clock tree. It runs from one 0.7 V supply (±5%) from −40 to 110 °C, and carries its own monitor of phase error and frequency.

The phase detector samples the ring oscillator itself at each reference edge, so the divider and the helper's charge pump are out of the locked path. A frequency-locked helper (a PFD and charge pump with a 300 ps dead zone, driven through a pulse-swallow divider) brings the loop into the sampler's capture range, and is isolated from the loop filter once the loop is locked.

```
 ref ─50Ω─► ref_buffer ─┬─ clk_ref ───────────────────────────────► censa_ctrl (calibration, handover, lock monitor)
                        └─ samp ─────────┐
                                         ▼
                          ph0 ─────► ss_sampler ── vhold ──► window_comparator ─► win_hi, win_lo
                                         │ vhold                  ▲ cmp_clk
                          ph0 ─► ss_gm ◄─┘ (pulse of three ring edges, gm[1:0] slices; cmp_clk after its close)
                                    │ i   └─ cmp_clk ─► window_comparator on vctrl (tuning monitor) ─► tune_hi, tune_lo
 fll_pfd ─► fll_cp (isolated) ─ i ─► loop_filter (R–C1–C2, preset gate) ── vctrl
    ▲ clk_div                                                   │
 swallow_counter ◄─ prescaler23 ◄─ ph2 ── ring_vco ◄─────────────┘
                                          │ ph1
                                          └─► out_buffer ─► clk_out (30 fF)
 bias_cgm (constant gm, reference ladder, window taps by win[1:0]) feeds ss_gm, fll_cp and the comparators
```

The loop setting (gm[1:0] and win[1:0]) comes from a table indexed by N and by the band's distance from its typical band for that N, which the edge-by-edge loop model writes from fits at the three corners.

The control logic, censa_ctrl (SystemVerilog under `rtl/`), starts the loop cold: it waits for the bias, presets vctrl, searches the band by frequency count, lets the helper acquire, steps the band once by the tuning monitor if vctrl lies off-centre, hands over to the sampler and declares lock. It then watches lock by the window comparators and a 16-period count, and watches the reference from the divider domain. A host reaches it through ten 16-bit registers on its own bus clock.

## Results

The figures below are from the ring, model, loop and detector mismatch benches and the noise estimate, with the commands given, which are also those of `signoff run signoff/censa.toml`, run one corner at a time. The loop bench takes the model, band and loop setting from the kept fit of its corner (`model/censa/fits`, made by `make fits` from the model bench's runs), and refuses it if the block netlists have changed since. Transistor figures come from the schematics (ASAP7 BSIM-CMG, junction areas and 0.15 fF wire loads, nothing drawn). Model figures come from the edge-by-edge loop model, whose parameters the same bench run measures on the transistor blocks at its corner. The whole transistor deck took 42 to 45 minutes of CPU a corner, so the loop bench makes the specification's two runs instead: a settling run from a 10 ps phase step with the ring and dividers behavioural (fitted to the ring bench and to the whole deck's divider edge at the corner), the helper PFD as a stand-in held in reset, and every other block on transistors, and eleven periods of the whole transistor deck started at the settled state, which give the reference spur and the periodic jitter on the transistor ring. censa_ctrl drives the settling run's analog controls in d_cosim.

| Figure | Typical | Slow | Fast | Limit | Run | From |
|---|---|---|---|---|---|---|
| Bands reach (GHz) | 4.37 to 12.04 | 3.46 to 8.83 | 5.26 to 16.35 | 6.0 to 8.0 covered | `python3 -m censa.ring_bench --corner C` | transistors |
| Least band overlap | 56.6% | 57.2% | 48.9% | at least 20% | same | transistors |
| Loop bandwidth over N = 24 to 32 (MHz) | 9.26 to 12.81 | 7.58 to 10.71 | 8.84 to 13.34 | 5 to 20 | `python3 -m censa.model_bench --corner C` | model |
| Least phase margin | 60.6° | 63.0° | 51.4° | at least 50° | same | model |
| C2 as a share of C1 | 4.69% | 4.69% | 4.69% | 2% to 10% | same, read from the netlist | schematic |
| Locked f_out against N·f_ref, worst N | 7·10⁻⁸ ppm | 5·10⁻⁶ ppm | 1·10⁻⁵ ppm | at most 1 ppm | same | model |
| Cold start to within 5 ps, worst over N = 24 to 32 | 2.83 µs | 2.46 µs | 2.64 µs | at most 3 µs | same, censa_ctrl in Icarus around the fit it made | model |
| Kick of a sample on the ring at 8 GHz | −24 fs | −75 fs | −22 fs | | same, detector run against its 28 ns twin with the reference held | transistors |
| Settled phase error, larger of held and edge-timed (lock_typical, lock_corners) | 0.10 ps | 0.31 ps | 0.13 ps | at most 5 ps | `python3 -m censa.loop_bench --corner C`, settling run | transistors, ring, dividers and helper PFD behavioural |
| Frequency error in lock | 1.1 ppm | 2.6 ppm | 3.0 ppm | at most 100 ppm | same, settling run | same |
| Reference spur at 8 GHz | −77.2 dBc | −68.9 dBc | −76.2 dBc | at most −32 dBc | same, transistor run | transistors |
| Periodic jitter, folded over the reference period, peak to peak | 0.157 ps | 0.048 ps | 0.218 ps | at most 2.5 ps | same, transistor run | transistors |
| Ring periods per reference and per divider period | 32 and 32 | 32 and 32 | 32 and 32 | 32 | same, transistor run | transistors |
| vctrl step across the pulse of a sample 2 ps late of lock (mV) | −0.28 | −0.14 | −0.24 | against the error | same, transistor run's probe | transistors |
| Supply power at 8 GHz | 1.04 mW | 0.83 mW | 1.35 mW | at most 20 mW | same, both runs | transistors |
| Model against transistors, worse of the 10 ps and 2 ps steps (rise time and overshoot) | 23.1%, not met | no value (settling run refused) | not copied here | at most 20% | `python3 -m censa.loop_bench --corner C` in the sign-off run of 5aa2bc9, settling run; see `signoff/pending` | model and transistors, ring, dividers and helper PFD behavioural |
| Monitor flags raised, over three 16-period count windows in lock | 0 | 0 | 0 | 0 | same, settling run with censa_ctrl driving the analog controls | transistors, ring, dividers and helper PFD behavioural, censa_ctrl in d_cosim |
| Settled vhold − vref in lock, and its room to the nearer window threshold (mV) | 2.15 and 74.2 | −1.72 and 48.5 | 0.05 and 164.6 | not judged | same, settling run | transistors, ring, dividers and helper PFD behavioural |
| Logic bench cases failed, of 79 | 0 | | | 0 | `python3 -m censa.logic_bench` | RTL around the model |
| Cases where calibration cannot succeed that raise cal_fail | 6 | | | at least 1 | same | RTL around the model |
| Removed reference to ref_lost | 11 periods | | | at most 64 | same | RTL around the model |
| Ring on a wrong band to wrong_band | 17 periods | | | at most 64 | same | RTL around the model |
| Outputs unknown after reset, of 9,516,225 samples | 0 | | | 0 | same (reset test, also `make reset-test`) | RTL |
| Integrated jitter at 8 GHz, 100 kHz to 125 MHz (estimate) | 0.90 ps | 1.59 ps | 0.84 ps | at most 4 ps at slow (3 ps stretch) | `python3 -m censa.noise --corner C` on the kept fit; the model bench prints the same | model, its sources from .noise and the ring's impulse sensitivity on transistors |
| Sampled jitter, one sigma (estimate) | 0.94 ps | 1.65 ps | 0.86 ps | | same | same |
| Reference spur at 8 GHz under mismatch, worst of 20 seeds and both ends of the tuning range | −75.0 dBc | −64.2 dBc | −81.2 dBc | at most −32 dBc | `python3 -m censa.detector_mismatch --corner C` | transistors, with the ring's sensitivity and K_vco |
| Lock window margin under mismatch, worst of 20 seeds and both ends, less one sigma of sampled jitter | 33.7 mV | 3.5 mV | 99.6 mV | at least 0 | same | transistors, the jitter from the model's estimate |

Every figure above but the model against transistors comes from one sign-off run, `bash .ci/run` on a clean clone of commit f9dff8b with an empty HOME (SIGNOFF OPEN, 32 of 43 spec items and 3 of 3 faults passed, 51.6 minutes and 333.4 CPU minutes on eight cores, datasheet section 10; the run of 02c742d gave the same figures in 52.4 minutes and 339.7 CPU minutes, section 10.1), whose benches are the commands given, on the netlists and kept fits of the steered transconductor. The noise rows are the model bench's figures, which `python3 -m censa.noise` gives too. model_agreement is not met at typical (23.1%), and in the sign-off run of 5aa2bc9 the two mismatch rows had no value at typical and fast on these netlists (`signoff/pending`). In the run of f9dff8b the window margin was thin at slow (3.5 mV), where the comparators' thresholds spread with a sigma of about 12 mV against a budget of 6 mV (datasheet section 4.1, `signoff/pending`, comparator_offset). Five model rows at the crossings of the specification's ranges are not met (two cold starts over 3 µs, and bandwidth, margin and cold start at fast with the passives 20% high) and stand in `signoff/pending` with the logic's flow, which is not built yet. Three planted faults are run in the sign-off: the transconductor's pulse closing one ring edge early, caught by the code runs against the kept fit (fault_circuit_gm; caught by the loop bandwidth row at every corner it is fault_circuit_model, which runs with `signoff run --release`); its filter-side steering switches left on the dump node, caught by window_margin_mismatch (fault_circuit); and a monitor that counts inside the window, caught by the logic bench (fault_logic). The whole transistor deck remains a make target (`make loop-deck CORNER=C`), and its figures are in datasheet section 7.2. The run time by bench is in datasheet section 10.1.

## Tools

The project needs these tools on the machine: ngspice 45 with OSDI, the ASAP7 PDK under `$PDK_ROOT` (`asap7/models`), Icarus Verilog 13, Verilator 5, Yosys with `read_slang` built in, Python 3.11, GNU make, and `signoff`, the project's sign-off command (`signoff help`). The Python packages that the project imports (numpy 2, matplotlib, cocotb 2.1, pytest) are installed from `pyproject.toml` into a virtual environment in the checkout, `build/venv`, so that the tests and benches import this checkout's package and no other.

`signoff run signoff/censa.toml` is the sign-off. Its last line gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

## Commands

On a fresh machine, the main job (the typical loop bench, printing its figures) and the tests are:

```
make loop
make test
```

`make test` runs `build/venv/bin/python -m pytest -q`. Other targets run a bench by hand (`make model CORNER=slow`, `make ring CORNER=fast`, `make loop-deck CORNER=slow` for the whole transistor deck, `make swap`, `make logic`, `make gm-check` for the transconductor's code runs against the kept fit, `make noise` and `make mismatch` for the noise estimate and the detector under mismatch, `make -j8 crossings` for every block bench at the six crossings, with one record a run in `build/runs/crossings`), lint and synthesise the control logic (`make rtl`) and run its reset test (`make reset-test`), write the loop setting table from model fits at the three corners (`make table`), keep the model fits that the loop and logic benches use (`make fits`, after any change to the block netlists), or run the sign-off (`make signoff`). `bash .ci/run` is what CI runs: it makes the virtual environment, installs the package, runs the tests, builds the control logic from source (`make rtl reset-test`), prints the pending list and runs the sign-off whole.

## Layout

| Folder | Contents |
|---|---|
| `spice/` | one block a file, and `censa_analog.sp`, the analog top level |
| `benches/` | plain ngspice decks of the block benches, and the behavioural blocks in `benches/behavioural/` |
| `model/censa/` | the Python package: measurements, the block runs behind the model (`blocks.py`), the edge-by-edge model (`model.py`), the loop setting and its generated table, the noise estimate (`noise.py`, `jitter.py`), the fixed-seed mismatch draws (`mismatch.py`), the ring, model, loop, detector mismatch and logic benches, the analog loop as the logic sees it (`plant.py`, `harness.py`), the kept model fits (`fits/`, generated by `censa.snapshot`), the swap sequence and plots |
| `rtl/` | censa_ctrl, one module a file, its generated loop table and the lint waivers |
| `tb/` | the logic bench's cases (cocotb) and the reset test (Icarus) |
| `signoff/` | `censa.toml`, the copied `censa.limits.toml` and `pending` |
| `tests/` | pytest for the package, and the planted fault patches in `tests/faults/` |
| `doc/` | the datasheet, `design_review.rst`, `notes/` (one short note a design failure) and `plots/` |
