# ============================================================================
# test_bands.py                     Band coverage on hand-built tables
# ============================================================================

import math

import numpy as np
import pytest

from censa import bands

VCTRL = np.linspace(0.15, 0.50, 8)


def table(overlaps, low=5.8e9, width=0.2e9, growth=1.02):
    """Bands of growing width, each overlapping the next by the given % of the narrower."""
    curves = {}
    for code in range(len(overlaps) + 1):
        curves[code] = (VCTRL, low + width * ((VCTRL - VCTRL[0]) / (VCTRL[-1] - VCTRL[0])) ** 1.2)
        if code < len(overlaps):
            low += width - overlaps[code] / 100 * width
            width *= growth
    return curves


def flat(low, high):
    return (VCTRL, np.linspace(low, high, len(VCTRL)))


# ----------------------------------------------------------------------------
# Covering sets
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("overlaps, pair", [([22] + [35] * 14, (0, 1)), ([35] * 14 + [22], (14, 15))])
def test_covering_set(overlaps, pair):
    found = bands.coverage(table(overlaps))

    assert found.overlap_min_pct == pytest.approx(22, abs=1e-9)
    assert found.worst_pair == pair
    assert found.overlaps_pct == pytest.approx(overlaps, abs=1e-9)
    assert found.gaps_hz == ()
    assert found.misordered == ()
    assert found.f_low_hz == pytest.approx(5.8e9, rel=1e-12)
    assert found.f_high_hz > 8.0e9
    assert found.covers(6.0e9, 8.0e9)
    assert not found.covers(5.0e9, 8.0e9)
    assert not found.covers(6.0e9, 9.0e9)


def test_overlap_is_share_of_narrower_band():
    found = bands.coverage({0: flat(6.0e9, 7.0e9), 1: flat(6.8e9, 7.2e9)})

    assert found.overlaps_pct == pytest.approx((50.0,), abs=1e-9)
    assert found.f_low_hz == 6.0e9
    assert found.f_high_hz == 7.2e9


def test_curve_shape_does_not_matter():
    falling = (VCTRL, np.linspace(7.0e9, 6.0e9, len(VCTRL)))
    bumped = (VCTRL, np.array([6.9, 6.8, 7.3, 7.1, 7.0, 7.2, 7.8, 7.1]) * 1e9)
    found = bands.coverage({0: falling, 1: bumped})

    assert found.overlaps_pct == pytest.approx((20.0,), abs=1e-9)


# ----------------------------------------------------------------------------
# Gaps and misordered bands
# ----------------------------------------------------------------------------

def test_gap():
    curves = table([35] * 7 + [-10] + [35] * 7)
    top_of_7, bottom_of_8 = curves[7][1].max(), curves[8][1].min()
    found = bands.coverage(curves)

    assert found.overlap_min_pct == pytest.approx(-10, abs=1e-9)
    assert found.worst_pair == (7, 8)
    assert len(found.gaps_hz) == 1
    assert found.gaps_hz[0] == pytest.approx((top_of_7, bottom_of_8), rel=1e-12)
    assert bottom_of_8 - top_of_7 == pytest.approx(0.1 * np.ptp(curves[7][1]), rel=1e-9)
    assert found.f_low_hz < 6.0e9 and found.f_high_hz > 8.0e9
    assert not found.covers(6.0e9, 8.0e9)
    assert found.covers(6.0e9, top_of_7)
    assert found.covers(bottom_of_8, 8.0e9)


def test_wide_band_bridges_a_pair_gap():
    found = bands.coverage({0: flat(6.0e9, 8.0e9), 1: flat(6.5e9, 6.6e9), 2: flat(7.0e9, 7.1e9)})

    assert found.overlaps_pct == pytest.approx((100.0, -400.0), abs=1e-9)
    assert found.gaps_hz == ()
    assert found.covers(6.0e9, 8.0e9)


def test_band_wholly_below_its_lower_neighbour():
    found = bands.coverage({0: flat(6.0e9, 6.5e9), 1: flat(7.0e9, 7.5e9), 2: flat(6.4e9, 6.8e9)})

    assert found.overlaps_pct == pytest.approx((-100.0, -50.0), abs=1e-9)
    assert found.worst_pair == (0, 1)
    assert found.misordered == (1,)
    assert len(found.gaps_hz) == 1
    assert found.gaps_hz[0] == pytest.approx((6.8e9, 7.0e9), rel=1e-12)
    assert found.covers(6.0e9, 6.8e9)
    assert not found.covers(6.0e9, 7.5e9)


def test_swapped_bands_are_reported():
    curves = table([35] * 15)
    curves[5], curves[6] = curves[6], curves[5]
    found = bands.coverage(curves)

    assert found.misordered == (5,)
    assert found.overlaps_pct[5] == pytest.approx(35, abs=1e-9)
    assert found.covers(6.0e9, 8.0e9)


# Lowest band at the top code: 6.0-6.4 GHz, below codes 0 to 2 (6.6-7.0, 6.9-7.4, 7.3-7.8 GHz)
LOW_AT_TOP = {0: flat(6.6e9, 7.0e9), 1: flat(6.9e9, 7.4e9), 2: flat(7.3e9, 7.8e9), 3: flat(6.0e9, 6.4e9)}


@pytest.mark.parametrize("reverse", [False, True])
def test_lowest_band_at_another_code(reverse):
    curves = {3 - code: curve for code, curve in LOW_AT_TOP.items()} if reverse else LOW_AT_TOP
    found = bands.coverage(curves)

    # (7.0 - 6.9) / 0.4, (7.4 - 7.3) / 0.5 and (6.4 - 7.3) / 0.4 in code order
    overlaps = (25.0, 20.0, -225.0)
    assert found.overlaps_pct == pytest.approx(overlaps[::-1] if reverse else overlaps, abs=1e-9)
    assert found.overlap_min_pct == pytest.approx(-225.0, abs=1e-9)
    assert found.worst_pair == ((0, 1) if reverse else (2, 3))
    assert found.misordered == ((1, 2) if reverse else (2,))
    assert found.f_low_hz == 6.0e9
    assert found.f_high_hz == 7.8e9
    assert len(found.gaps_hz) == 1
    assert found.gaps_hz[0] == pytest.approx((6.4e9, 6.6e9), rel=1e-12)
    assert found.covers(6.0e9, 6.4e9)
    assert found.covers(6.6e9, 7.8e9)
    assert not found.covers(6.0e9, 7.8e9)
    assert not found.covers(5.9e9, 6.3e9)


def test_covers_rejects_reversed_range():
    with pytest.raises(ValueError):
        bands.coverage(table([35] * 15)).covers(8.0e9, 6.0e9)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def good():
    return {0: flat(6.0e9, 7.0e9), 1: flat(6.8e9, 7.6e9), 2: flat(7.4e9, 8.2e9)}


def changed(code, vctrl=None, freq=None):
    curves = good()
    old_vctrl, old_freq = curves[code]
    curves[code] = (old_vctrl if vctrl is None else vctrl, old_freq if freq is None else freq)
    return curves


def without(code):
    curves = good()
    del curves[code]
    return curves


BAD = {
    "empty":            {},
    "one band":         {0: flat(6.0e9, 7.0e9)},
    "missing code":     without(1),
    "extra code":       {**good(), 4: flat(8.0e9, 8.5e9)},
    "code from one":    {code + 1: curve for code, curve in good().items()},
    "text code":        {0: flat(6.0e9, 7.0e9), "1": flat(6.8e9, 7.6e9)},
    "not a mapping":    [flat(6.0e9, 7.0e9), flat(6.8e9, 7.6e9)],
    "not a pair":       changed(1) | {1: VCTRL},
    "one point":        changed(1, [0.3], [7.0e9]),
    "unequal lengths":  changed(1, freq=np.linspace(6.8e9, 7.6e9, 7)),
    "nan frequency":    changed(1, freq=np.r_[6.8e9, np.nan, np.linspace(7.0e9, 7.6e9, 6)]),
    "inf vctrl":        changed(1, vctrl=np.r_[VCTRL[:-1], np.inf]),
    "zero frequency":   changed(0, freq=np.linspace(0, 7.0e9, 8)),
    "negative freq":    changed(2, freq=-np.linspace(7.4e9, 8.2e9, 8)),
    "vctrl repeated":   changed(1, vctrl=np.r_[VCTRL[:3], VCTRL[2:7]]),
    "vctrl falling":    changed(1, vctrl=VCTRL[::-1]),
    "does not tune":    changed(1, freq=np.full(8, 7.0e9)),
    "text values":      changed(1, freq=["7e9"] * 7 + ["fast"]),
}


@pytest.mark.parametrize("name", BAD)
def test_bad_input(name):
    with pytest.raises(ValueError):
        bands.coverage(BAD[name])


def test_good_input_passes():
    assert math.isclose(bands.coverage(good()).overlap_min_pct, 25.0)
