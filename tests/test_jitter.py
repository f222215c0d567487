# ============================================================================
# test_jitter.py                    Integrated jitter against known spectra
# ============================================================================

import numpy as np
import pytest

from censa import jitter, model, snapshot, analysis

F_C = 8e9


def test_flat_phase_noise():
    """-120 dBc/Hz from 100 kHz to 125 MHz: variance 2e-12 (125e6 - 1e5) rad^2."""
    f = np.geomspace(1e4, 1e9, 37)
    found = jitter.rms_jitter(f, np.full_like(f, -120.0), F_C)
    expected = np.sqrt(2e-12 * (125e6 - 100e3)) / (2 * np.pi * F_C)
    assert found == pytest.approx(expected, rel=1e-9)
    assert found * 1e15 == pytest.approx(314.4, abs=0.1)        # fs: 15.8 mrad at 8 GHz


def test_one_over_f_squared_phase_noise():
    """-100 dBc/Hz at 1 MHz falling 20 dB a decade: variance 2e-10 (1e6)^2 (1/1e5 - 1/125e6)."""
    f = np.geomspace(1e4, 1e9, 11)
    l_dbc = -100 - 20 * np.log10(f / 1e6)
    found = jitter.rms_jitter(f, l_dbc, F_C)
    expected = np.sqrt(2e-10 * 1e12 * (1 / 1e5 - 1 / 125e6)) / (2 * np.pi * F_C)
    assert found == pytest.approx(expected, rel=1e-9)


def test_one_over_f_density_integrates_to_a_logarithm():
    f = np.array([1e3, 1e6, 1e9])
    assert jitter.integral(f, 1.0 / f, 1e4, 1e8) == pytest.approx(np.log(1e4), rel=1e-12)


def test_band_outside_the_spectrum_is_refused():
    f = np.geomspace(1e6, 1e9, 10)
    with pytest.raises(ValueError, match="outside"):
        jitter.rms_jitter(f, np.full_like(f, -120.0), F_C)


def test_a_wrong_band_gives_a_wrong_figure():
    """The same flat noise integrated to 62.5 MHz gives about 1/sqrt(2) of the figure."""
    f = np.geomspace(1e4, 1e9, 37)
    full = jitter.rms_jitter(f, np.full_like(f, -120.0), F_C)
    half = jitter.rms_jitter(f, np.full_like(f, -120.0), F_C, f_high=62.5e6)
    assert half / full == pytest.approx(np.sqrt((62.5e6 - 1e5) / (125e6 - 1e5)), rel=1e-9)


def test_closed_loop_of_the_kept_fit_passes_the_reference_inside_its_bandwidth():
    fit, vdd = snapshot.load("typical")
    point = analysis.operating_point(fit, 32, vdd)
    gain, kvco, _, response = analysis.linear(fit, 32, point.band, point.vctrl, point.gm)
    matrices = model.period_matrices(fit.parameters.filter, fit.parameters.detector(32 * model.F_REF).pulse_delay,
                                     fit.parameters.detector(32 * model.F_REF).pulse_width)
    f = np.array([1e5, response.bandwidth, 100e6])
    h = np.abs(jitter.closed_loop(f, gain, kvco, matrices))
    assert h[0] == pytest.approx(1.0, abs=0.02)
    assert h[1] == pytest.approx(1 / np.sqrt(2), rel=0.05)
    assert h[2] < 0.2
    # the ring's share is the complement: small in band, whole far out
    ring = np.abs(1 - jitter.closed_loop(f, gain, kvco, matrices))
    assert ring[0] < 0.05 and ring[2] == pytest.approx(1.0, abs=0.2)
