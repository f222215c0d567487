# ============================================================================
# setting.py                        Band choice and loop setting
# ============================================================================

from . import model

PRESET_SHARE = 0.47                  # vpreset, share of vdd, where the band search counts
DEFAULT_WIN = 1
LOWEST_N, HIGHEST_N = 24, 32


def search(ring, n, vmid):
    """Binary band search: the highest band that runs no faster than N f_ref at vmid."""
    target = n * model.F_REF
    band = 0
    for bit in (8, 4, 2, 1):
        if ring.frequency(band | bit, vmid) <= target:
            band |= bit
    return band


def calibrated_band(ring, n, tune_taps, vdd=None, vmid=None):
    """Band after the search and at most one step by the tuning monitor, and vctrl at N f_ref in it.

    The monitor steps the band once when the helper settles vctrl outside
    tune_taps (vtune_lo, vtune_hi), towards the middle of the range.
    """
    if vmid is None:
        vmid = PRESET_SHARE * vdd if vdd else sum(tune_taps) / 2
    target = n * model.F_REF
    band = search(ring, n, vmid)
    vctrl = ring.tune(band, target)
    low, high = tune_taps
    rising = ring.gain(band, vmid) > 0
    if vctrl is None or not low <= vctrl <= high:
        above = ring.frequency(band, vmid) < target if vctrl is None else (vctrl > high) == rising
        step = 1 if above else -1
        if 0 <= band + step <= 15 and ring.tune(band + step, target) is not None:
            band += step
            vctrl = ring.tune(band, target)
    if vctrl is None:
        raise ValueError(f"no band reaches N = {n} ({target / 1e9:.3f} GHz)")
    return band, vctrl


def loop_setting(n, band):
    """gm and win codes for N from the band's distance to its typical band, by the generated table."""
    from . import loop_setting as table

    distance = band - table.BAND_TYPICAL[n]
    distance = min(max(distance, min(table.GM_CODE[n])), max(table.GM_CODE[n]))
    return table.GM_CODE[n][distance], table.WIN_CODE[n][distance]
