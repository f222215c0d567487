# ============================================================================
# bands.py                          Band coverage of the ring oscillator
# ============================================================================

import dataclasses
import numbers
from collections.abc import Mapping

import numpy as np


@dataclasses.dataclass(frozen=True)
class Coverage:
    f_low_hz: float             # lowest band edge, whatever its code
    f_high_hz: float
    overlap_min_pct: float
    worst_pair: tuple           # codes (k, k + 1) of the least overlap
    overlaps_pct: tuple         # codes k and k + 1, as a share of the narrower band
    gaps_hz: tuple              # ranges that no band reaches
    misordered: tuple           # codes k whose band k + 1 is centred lower

    def covers(self, f_from_hz, f_to_hz):
        """True when every frequency from f_from_hz to f_to_hz is reached by some band."""
        f_from_hz, f_to_hz = float(f_from_hz), float(f_to_hz)
        if not (np.isfinite(f_from_hz) and np.isfinite(f_to_hz)) or f_from_hz > f_to_hz:
            raise ValueError(f"bad frequency range {f_from_hz!r} to {f_to_hz!r}")
        if f_from_hz < self.f_low_hz or f_to_hz > self.f_high_hz:
            return False
        return not any(start < f_to_hz and stop > f_from_hz for start, stop in self.gaps_hz)


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _band(code, curve):
    try:
        vctrl, freq = curve
    except (TypeError, ValueError):
        raise ValueError(f"band {code}: expected a pair (vctrl, frequency)") from None
    try:
        vctrl = np.asarray(vctrl, dtype=float)
        freq = np.asarray(freq, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"band {code}: vctrl and frequency must be numeric") from None

    if vctrl.ndim != 1 or freq.ndim != 1:
        raise ValueError(f"band {code}: vctrl and frequency must be one-dimensional")
    if len(vctrl) != len(freq):
        raise ValueError(f"band {code}: {len(vctrl)} vctrl points against {len(freq)} frequencies")
    if len(freq) < 2:
        raise ValueError(f"band {code}: needs at least 2 points, has {len(freq)}")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(freq))):
        raise ValueError(f"band {code}: holds a value that is not finite")
    if np.any(freq <= 0):
        raise ValueError(f"band {code}: holds a frequency that is not positive")
    if np.any(np.diff(vctrl) <= 0):
        raise ValueError(f"band {code}: vctrl is not strictly increasing")
    if freq.max() == freq.min():
        raise ValueError(f"band {code}: does not tune (its frequency range is zero)")
    return freq.min(), freq.max()


def _ranges(curves):
    if not isinstance(curves, Mapping):
        raise ValueError("curves must map band codes to (vctrl, frequency)")
    if not curves:
        raise ValueError("no bands given")
    codes = list(curves)
    if not all(isinstance(code, numbers.Integral) and not isinstance(code, bool) for code in codes):
        raise ValueError(f"band codes must be integers, got {codes!r}")
    expected = set(range(len(codes)))
    if set(codes) != expected or len(codes) < 2:
        missing = sorted(expected - set(codes))
        extra = sorted(set(codes) - expected)
        raise ValueError(f"band codes must be exactly 0..K-1 with K >= 2 (missing {missing}, extra {extra})")
    return np.array([_band(code, curves[code]) for code in range(len(codes))])


# ----------------------------------------------------------------------------
# Coverage
# ----------------------------------------------------------------------------

def coverage(curves):
    """Reach, overlap and gaps of the bands in {code: (vctrl, frequency in Hz)}."""
    ranges = _ranges(curves)
    low, high = ranges[:, 0], ranges[:, 1]
    width = high - low
    centre = (low + high) / 2

    # Overlap of adjacent codes
    overlap = (np.minimum(high[:-1], high[1:]) - np.maximum(low[:-1], low[1:])) / np.minimum(width[:-1], width[1:]) * 100
    worst = int(np.argmin(overlap))
    misordered = tuple(int(k) for k in np.flatnonzero(centre[1:] < centre[:-1]))

    # Gaps in the union
    gaps = []
    order = np.argsort(low, kind="stable")
    reach = high[order[0]]
    for k in order[1:]:
        if low[k] > reach:
            gaps.append((float(reach), float(low[k])))
        reach = max(reach, high[k])

    return Coverage(f_low_hz=float(low.min()), f_high_hz=float(high.max()), overlap_min_pct=float(overlap[worst]),
                    worst_pair=(worst, worst + 1), overlaps_pct=tuple(float(value) for value in overlap),
                    gaps_hz=tuple(gaps), misordered=misordered)
