# ============================================================================
# test_noise.py                     Noise estimate against known answers
# ============================================================================

import numpy as np
import pytest

from censa import model, ngspice, noise, snapshot

PERIOD = 125e-12
CHARGE = noise.KICK_CHARGE


def known_isf(phase):
    """0.3 ps/fC mean, 1.2 ps/fC first harmonic, in s/C."""
    return 0.3e3 + 1.2e3 * np.sin(2 * np.pi * phase) + 0.4e3 * np.cos(4 * np.pi * phase)


# ----------------------------------------------------------------------------
# Impulse sensitivity
# ----------------------------------------------------------------------------

def synthetic_runs(even=0.0, scale=1.0):
    """Edges of a clock at PERIOD kicked as the bench kicks ring1, in runs A and B.

    Across kick k run A moves by s_k q h + even and run B by -s_k q h + even,
    so the even part must cancel. Edges are the rising and falling crossings
    of one node.
    """
    starts, signs = noise.kick_plan(PERIOD)
    middles = noise.kick_middles(starts)
    phases = (middles / PERIOD) % 1.0
    stop = starts[-1] + (noise.KICK_SPACING + 0.2) * PERIOD
    rises = np.arange(0, stop, PERIOD)
    falls = rises + PERIOD / 2
    runs = []
    for side in (1, -1):
        # each kick lands at its phase on the edges as already moved
        steps, moved = [], 0.0
        for middle, sign in zip(middles, signs):
            steps.append(scale * side * sign * CHARGE * known_isf(((middle - moved) / PERIOD) % 1.0) + even)
            moved += steps[-1]
        steps = np.array(steps)
        runs.append([edges + np.array([steps[middles < edge].sum() for edge in edges]) for edges in (rises, falls)])
    return runs, starts, signs, phases, rises


def test_impulse_sensitivity_recovers_a_known_isf():
    (a, b), starts, signs, phases, rises = synthetic_runs(even=40e-15)
    phase, found = noise.impulse_sensitivity(a, b, starts, signs, CHARGE, PERIOD, a[0], b[0])
    truth = known_isf(phase)
    peak = np.max(np.abs(truth))
    assert np.max(np.abs(phase - phases)) < 0.02       # the even part has moved the later kicks' phases
    assert np.max(np.abs(found - truth)) < 0.01 * peak
    # the same runs read with the charge doubled, or with A and B swapped, do not pass
    _, doubled = noise.impulse_sensitivity(a, b, starts, signs, 2 * CHARGE, PERIOD, a[0], b[0])
    assert np.max(np.abs(doubled - truth)) > 0.3 * peak
    _, swapped = noise.impulse_sensitivity(b, a, starts, signs, CHARGE, PERIOD, b[0], a[0])
    assert np.max(np.abs(swapped + truth)) < 0.01 * peak


def test_even_part_is_measured_against_the_twin():
    (a, b), starts, signs, phases, rises = synthetic_runs(even=60e-15)
    twin = [rises, rises + PERIOD / 2]
    truth = known_isf(noise.impulse_sensitivity(a, b, starts, signs, CHARGE, PERIOD, a[0], b[0])[0])
    share = noise.even_share(a, b, twin, starts, PERIOD, truth, CHARGE)
    assert share == pytest.approx(60e-15 / np.max(np.abs(truth * CHARGE)), rel=0.01)


def test_slipped_edges_are_refused():
    (a, b), starts, signs, _, _ = synthetic_runs()
    slipped = [a[0][1:], a[1][1:]]
    with pytest.raises(ngspice.SimulationError, match="no longer pair"):
        noise.impulse_sensitivity(slipped, b, starts, signs, CHARGE, PERIOD, slipped[0], b[0])


def test_isf_of_a_later_node_is_the_kicked_one_delayed():
    phase = np.linspace(0, 1, 32, endpoint=False)
    isf = noise.Isf(phase=phase, sensitivity=known_isf(phase), delays=(2 / 3, 0.0, 1 / 3))
    assert isf.at(2, 0.5) == pytest.approx(known_isf(0.5 - 1 / 3), rel=1e-2)
    assert isf.at(0, 0.1) == pytest.approx(known_isf((0.1 - 2 / 3) % 1), rel=1e-2)


# ----------------------------------------------------------------------------
# Conversions
# ----------------------------------------------------------------------------

def bias_point(white, flicker_a, flicker_b, f):
    """A ring noise output: white density and two devices' flicker, as sqrt densities at the output."""
    total = np.sqrt(white + flicker_a + flicker_b)
    return {"frequency": f, "onoise_spectrum": total, "onoise_n.xring.nstage1n": total,
            "onoise_n.xring.nstage1n_1overf": np.sqrt(flicker_a), "onoise_n.xring.nstage1p": total,
            "onoise_n.xring.nstage1p_1overf": np.sqrt(flicker_b)}


def test_ring_white_noise_takes_the_mean_of_the_points():
    f = np.geomspace(1e3, 1e9, 7)
    points = [bias_point(np.full_like(f, 4e-20), 0 * f + 1e-60, 0 * f + 1e-60, f),
              bias_point(np.full_like(f, 2e-20), 0 * f + 1e-60, 0 * f + 1e-60, f)]
    assert noise.ring_rate(points) == pytest.approx(np.full_like(f, 3e-20), rel=1e-9)


def test_ring_flicker_takes_each_devices_mean_sqrt():
    """Device a gives 1e-18/f and 9e-18/f at two points: (1 + 3)^2 / 4 = 4e-18/f; device b 1e-18/f alone: 0.25e-18/f."""
    f = np.geomspace(1e3, 1e9, 7)
    points = [bias_point(0 * f, 1e-18 / f, 1e-18 / f, f), bias_point(0 * f, 9e-18 / f, 0 * f, f)]
    assert noise.ring_rate(points) == pytest.approx(4.25e-18 / f, rel=1e-9)


def test_white_rate_noise_gives_the_known_jitter():
    """S_y white: S_x = S_y/(2 pi f)^2, so sigma^2 = S_y (1/f1 - 1/f2) / (4 pi^2)."""
    rate = 1e-21
    found = noise.rms(rate / (2 * np.pi * noise.FREQUENCIES) ** 2)
    expected = np.sqrt(rate * (1 / 1e5 - 1 / 125e6) / (4 * np.pi ** 2))
    assert found == pytest.approx(expected, rel=1e-6)
    # the same as phase noise: L = f0^2 S_y / (2 f^2) at the output
    l_dbc = noise.phase_noise_dbc(rate / (2 * np.pi * 1e6) ** 2)
    assert l_dbc == pytest.approx(10 * np.log10(noise.F_OUT ** 2 * rate / (2 * 1e6 ** 2)), abs=1e-9)


def test_pulse_charge_of_white_and_slow_noise():
    """A white 1e-24 A^2/Hz in a 360 ps pulse: sigma_q^2 = S w / 2, spread over f_ref/2."""
    width = 360e-12
    white = noise.pulse_charge(1e-24, 1e-24, width)
    assert white == pytest.approx(1e-24 * width / 2 / (model.F_REF / 2), rel=1e-9)
    slow = noise.pulse_charge(5e-22, 0.0, width)
    assert slow == pytest.approx(5e-22 * width ** 2, rel=1e-9)


def test_edge_from_noise_charge_over_drive():
    """4e-24 A^2/Hz over 20 ps on 50 uA: sigma_t^2 = 4e-24 * 20e-12 / 2 / (50e-6)^2."""
    assert noise.edge_variance(4e-24, 20e-12, 50e-6) == pytest.approx(1.6e-35, rel=1e-9)
    assert noise.edge_wander(1e-22, 20e-12, 50e-6) == pytest.approx(1e-22 * 4e-22 / 2.5e-9, rel=1e-9)


def test_vctrl_noise_through_the_filter():
    """Far below the zero the filter is C1 + C2, so shot noise 2 q I gives 2 q I / (w (C1 + C2))^2."""
    filter_ = model.Filter(r=2e3, c1=32e-12, c2=1.5e-12)
    f = np.array([1e3])
    volts = noise.helper_noise(filter_, -1e-9, f)
    assert volts[0] == pytest.approx(2 * noise.ELECTRON * 1e-9 / (2 * np.pi * 1e3 * 33.5e-12) ** 2, rel=1e-3)
    time = noise.vctrl_to_time(np.array([1e-16]), np.array([1e6]), 3e9)
    assert time[0] == pytest.approx((3e9 / 8e9) ** 2 * 1e-16 / (2 * np.pi * 1e6) ** 2, rel=1e-12)


# ----------------------------------------------------------------------------
# Paths through the loop
# ----------------------------------------------------------------------------

def flat_estimate(**levels):
    f = noise.FREQUENCIES
    sources = {name: np.full_like(f, levels.get(name, 1e-80)) for name in noise.DETECTOR_SIDE + noise.RING_SIDE}
    return noise.Estimate(sources=sources, threshold=np.full_like(f, levels.get("threshold", 1e-80)), figures={})


def test_sources_take_their_own_path(monkeypatch):
    """With H = 0.8 a detector-side source keeps 0.64 of its density and a ring-side one 0.04."""
    monkeypatch.setattr(noise, "closed_loop", lambda fit, vdd=None, frequencies=noise.FREQUENCIES:
                        np.full(len(frequencies), 0.8 + 0j))
    band = 125e6 - 1e5
    found = noise.figures(None, flat_estimate(reference=1e-30, ring=4e-30, threshold=2e-31))
    assert found["jitter_reference_ps"] == pytest.approx(np.sqrt(0.64e-30 * band) * 1e12, rel=1e-6)
    assert found["jitter_ring_ps"] == pytest.approx(np.sqrt(0.04 * 4e-30 * band) * 1e12, rel=1e-6)
    assert found["jitter_rms_ps"] == pytest.approx(np.sqrt((0.64e-30 + 0.16e-30) * band) * 1e12, rel=1e-6)
    assert found["sampled_jitter_ps"] == pytest.approx(np.sqrt((0.04 * 5e-30 + 2e-31) * band) * 1e12, rel=1e-6)


def test_kept_fit_shapes_the_ring_out_of_band_and_the_reference_in_band():
    fit, vdd = snapshot.load("typical")
    h = noise.closed_loop(fit, vdd)
    assert abs(h[0]) == pytest.approx(1.0, abs=0.02)
    assert abs(1 - h[0]) < 0.05 and abs(h[-1]) < 0.2


# ----------------------------------------------------------------------------
# Noise outputs
# ----------------------------------------------------------------------------

RAW = """\
Title: * test
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise_n.xring.nstage1n_1overf\tvoltage-density
\t2\tonoise_spectrum\tvoltage-density
Values:
 0\t1.0e3
\t2.0e-9
\t3.0e-9
 1\t1.0e4
\t2.0e-10
\t1.0e-9
"""


def test_raw_file_is_read(tmp_path):
    path = tmp_path / "good.raw"
    path.write_text(RAW)
    vectors = noise.read_raw(path)
    assert vectors["frequency"] == pytest.approx([1e3, 1e4])
    assert vectors["onoise_spectrum"] == pytest.approx([3e-9, 1e-9])
    assert noise.flicker(vectors)["n.xring.nstage1n"] == pytest.approx([4e-18, 4e-20])


@pytest.mark.parametrize("garble", [
    lambda text: text[: text.rindex("1.0e-9")],                        # cut short
    lambda text: text.replace("3.0e-9", "3.0e-9x"),                    # not numeric
    lambda text: text.replace("Noise Spectral Density Curves", "Integrated Noise"),
    lambda text: text.replace("onoise_spectrum", "onoise_other"),
    lambda text: text.replace("No. Points: 2", "No. Points: 3"),
    lambda text: text.replace("Values:", "Valeurs:"),
    lambda text: text.replace("3.0e-9", "nan"),
])
def test_garbled_raw_file_is_refused(tmp_path, garble):
    path = tmp_path / "bad.raw"
    path.write_text(garble(RAW))
    with pytest.raises(ngspice.SimulationError):
        noise.read_raw(path)


def test_missing_raw_file_is_refused(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="was not written"):
        noise.read_raw(tmp_path / "absent.raw")


def test_bench_deck_refuses_an_unknown_parameter(tmp_path):
    context = ngspice.Context(None, tmp_path / "h.spice", tmp_path / "n.spice", tmp_path)
    with pytest.raises(ngspice.SimulationError, match="set nothere"):
        noise.bench_deck("ring_noise", context, params={"nothere": 1})
    deck = noise.bench_deck("ring_noise", context, params={"band": 14, "v1": 0.5})
    assert ".param band=14 " in deck and "v1=0.5 " in deck and "../spice/" not in deck


def test_noise_decks_let_the_gmin_note_through_but_not_an_error():
    assert ngspice.FATAL.search("Warning: Dynamic gmin stepping failed")
    assert not ngspice.FATAL_BUT_GMIN.search("Warning: Dynamic gmin stepping failed")
    assert ngspice.FATAL_BUT_GMIN.search("Error: The operating point could not be simulated successfully.")
    assert ngspice.FATAL_BUT_GMIN.search("doAnalyses: TRAN:  Timestep too small")


def test_a_zero_or_negative_density_is_refused():
    f = np.geomspace(1e3, 1e9, 7)
    with pytest.raises(ngspice.SimulationError, match="zero, negative"):
        noise.regrid(f, np.where(f > 1e6, 1e-20, 0.0))
    with pytest.raises(ngspice.SimulationError, match="cover"):
        noise.regrid(np.geomspace(1e5, 1e9, 7), np.full(7, 1e-20))
