# ============================================================================
# test_plant.py                     Analog loop as the logic sees it
# ============================================================================

import json

import numpy as np
import pytest

from censa import blocks, model, plant, setting, snapshot


def synthetic_fit():
    """A ring of two bands near 8 GHz and a sine detector, enough to move every edge."""
    vctrl = [0.1, 0.3, 0.5, 0.6]
    ring = model.Ring({8: (vctrl, [7.4e9, 7.8e9, 8.2e9, 8.4e9]), 9: (vctrl, [7.9e9, 8.3e9, 8.7e9, 8.9e9])})
    phase = np.linspace(0, 1, 64, endpoint=False)
    detector = model.Detector(f_ring=8e9, code=3, phase=phase, charge=-2e-15 * np.sin(2 * np.pi * phase),
                              held=0.1 * np.sin(2 * np.pi * phase), kick=np.zeros(64), pulse_delay=100e-12,
                              pulse_width=375e-12)
    parameters = model.Parameters(ring=ring, detectors=(detector,), gm_ratio={0: 0.25, 1: 0.5, 2: 0.75, 3: 1.0},
                                  filter=model.Filter(2e3, 32e-12, 1.5e-12),
                                  helper=model.Helper(300e-12, 300e-12, 180e-6, 180e-6, 0.0),
                                  divider_phase=0.25, sign=-1)
    return blocks.Fit(parameters=parameters, charge_per_volt={3: 1e-14}, windows={0: 0.05, 1: 0.076, 2: 0.11, 3: 0.156},
                      tune_taps=(0.22, 0.45), sweeps={32: (8, 0.3, 0.0)}, c2_c1_pct=4.7)


def running(**changes):
    values = dict(band=8, s=8, en_bias=1, en_ring=1, en_gm=0, en_pfd=0, en_cp=0, en_out=1, preset=0, gm=3, win=1)
    return plant.Controls(**(values | changes))


def run(loop, controls, periods):
    edges = []
    for k in range(periods):
        start = loop.time
        _, first = loop.advance(start + model.T_REF / 2, controls, reference=True)
        _, second = loop.advance(start + model.T_REF, controls)
        edges += first + second
    return edges


def test_ring_stopped_gives_no_divider_edges():
    loop = plant.Plant(synthetic_fit(), 0.7)
    edges = run(loop, plant.Controls(), 20)
    assert not [edge for edge in edges if edge[1] == "clk_div"]


def test_divider_rises_every_n_ring_cycles():
    loop = plant.Plant(synthetic_fit(), 0.7)
    loop.v2 = loop.v1 = 0.3
    edges = run(loop, running(s=8), 40)
    rises = np.array([time for time, name, value in edges if name == "clk_div" and value == 1])
    period = np.diff(rises)
    assert np.allclose(period, 32 / loop.frequency(0.3), rtol=1e-6)


def test_preset_pulls_vctrl_to_the_preset_level():
    loop = plant.Plant(synthetic_fit(), 0.7)
    run(loop, running(preset=1), 400)      # ten time constants of R1 and the gate into C1
    assert loop.v2 == pytest.approx(setting.PRESET_SHARE * 0.7, abs=2e-3)


def test_comparators_judge_the_held_sample():
    fit = synthetic_fit()
    loop = plant.Plant(fit, 0.7)
    loop.v2 = loop.v1 = 0.3
    loop.controls = running()
    loop.use_detector(loop.frequency(0.3))
    loop.phase = 0.25                # held 0.1 V, above the 76 mV half-window
    assert loop.sample()["win_hi"] == 1
    loop.phase = 0.0
    decisions = loop.sample()
    assert decisions["win_hi"] == decisions["win_lo"] == 0


def test_pfd_pulse_only_beyond_the_dead_zone():
    fit = synthetic_fit()
    loop = plant.Plant(fit, 0.7)
    loop.v2 = loop.v1 = 0.3
    controls = running(en_pfd=1, en_cp=1)
    edges = run(loop, controls, 30)
    ups = [edge for edge in edges if edge[1] == "up"]
    downs = [edge for edge in edges if edge[1] == "dn"]
    # the ring runs 8.1 GHz against 8 GHz, so the divider drifts ahead and dn pulses come first
    assert ups or downs
    for (rise, _, high), (fall, _, low) in zip(downs[::2], downs[1::2]):
        assert high == 1 and low == 0 and fall > rise


def test_band_offset_moves_the_ring():
    loop = plant.Plant(synthetic_fit(), 0.7)
    loop.controls = running()
    before = loop.frequency(0.3)
    loop.fault.band_offset = 1
    assert loop.frequency(0.3) > before * 1.05


def test_kept_fit_round_trip(tmp_path):
    fit = synthetic_fit()
    snapshot.save(fit, "typical", 0.7, tmp_path / "typical.json")
    again, vdd = snapshot.load("typical", tmp_path)
    assert vdd == 0.7
    assert again.parameters.ring.frequency(9, 0.4) == pytest.approx(fit.parameters.ring.frequency(9, 0.4))
    assert again.windows == fit.windows and again.tune_taps == fit.tune_taps


def test_kept_fit_refuses_another_corner(tmp_path):
    snapshot.save(synthetic_fit(), "typical", 0.7, tmp_path / "slow.json")
    with pytest.raises(ValueError):
        snapshot.load("slow", tmp_path)
    with pytest.raises(FileNotFoundError):
        snapshot.load("fast", tmp_path)


def test_kept_fits_are_generated():
    for corner in snapshot.CORNERS:
        data = json.loads((snapshot.FOLDER / f"{corner}.json").read_text())
        assert data["generator"] == snapshot.GENERATOR and data["corner"] == corner


def test_stuck_comparator_holds_its_side():
    loop = plant.Plant(synthetic_fit(), 0.7)
    loop.v2 = loop.v1 = 0.3
    loop.fault.window_stuck = "win_hi"
    run(loop, running(), 8)
    start = loop.time
    decisions, _ = loop.advance(start + model.T_REF / 2, running(), reference=True)
    assert decisions["win_hi"] == 1
