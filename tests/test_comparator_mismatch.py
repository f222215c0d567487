# ============================================================================
# test_comparator_mismatch.py       Comparator threshold figures over seeds
# ============================================================================

import numpy as np
import pytest

from censa import comparator_mismatch, detector_mismatch

VHI, VLO = 0.307, 0.155


def found_of(offsets_hi, offsets_lo, nominal=(1.5, -1.0)):
    """{seed: (hi, lo)} in V from offsets in mV, seed 0 the nominal."""
    found = {0: (VHI + nominal[0] * 1e-3, VLO + nominal[1] * 1e-3)}
    for seed, (hi, lo) in enumerate(zip(offsets_hi, offsets_lo), start=1):
        found[seed] = (VHI + hi * 1e-3, VLO + lo * 1e-3)
    return found


def test_same_seeds_as_the_mismatch_bench():
    assert comparator_mismatch.SEEDS == detector_mismatch.SEEDS
    assert comparator_mismatch.N == detector_mismatch.N


def test_offsets_from_the_taps():
    rows = comparator_mismatch.rows_of(found_of([4.0], [-2.0]), VHI, VLO)
    assert [row["seed"] for row in rows] == [0, 1]
    assert rows[0]["offset_hi_mv"] == pytest.approx(1.5)
    assert rows[1]["offset_lo_mv"] == pytest.approx(-2.0)
    assert rows[1]["threshold_hi_v"] == pytest.approx(VHI + 4e-3)


def test_sigma_and_mean_leave_out_the_nominal():
    rng = np.random.default_rng(7)
    upper, lower = rng.normal(2.0, 6.0, 20), rng.normal(-1.0, 11.0, 20)
    rows = comparator_mismatch.rows_of(found_of(upper, lower, nominal=(300.0, -300.0)), VHI, VLO)
    found = comparator_mismatch.figures(rows)
    assert found["threshold_hi_sigma_mv"] == pytest.approx(np.std(upper, ddof=1), rel=1e-9)
    assert found["threshold_lo_sigma_mv"] == pytest.approx(np.std(lower, ddof=1), rel=1e-9)
    assert found["threshold_hi_mean_mv"] == pytest.approx(np.mean(upper), rel=1e-9)
    assert found["offset_hi_nominal_mv"] == pytest.approx(300.0)
    assert found["offset_lo_nominal_mv"] == pytest.approx(-300.0)
    assert found["seeds"] == 20


def test_worst_seed_keeps_its_sign():
    rows = comparator_mismatch.rows_of(found_of([3.0, -9.0, 5.0], [1.0, 2.0, -4.0]), VHI, VLO)
    found = comparator_mismatch.figures(rows)
    assert found["offset_hi_worst_mv"] == pytest.approx(-9.0)
    assert found["offset_lo_worst_mv"] == pytest.approx(-4.0)


def test_equal_thresholds_give_zero_sigma():
    rows = comparator_mismatch.rows_of(found_of([2.0] * 5, [-3.0] * 5), VHI, VLO)
    found = comparator_mismatch.figures(rows)
    assert found["threshold_hi_sigma_mv"] == pytest.approx(0.0, abs=1e-9)
    assert found["threshold_lo_sigma_mv"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("found", [
    {0: (VHI, VLO), 1: (VHI, VLO)},                          # one seed
    {1: (VHI, VLO), 2: (VHI, VLO), 3: (VHI, VLO)},           # no nominal
])
def test_too_few_draws_refused(found):
    with pytest.raises(ValueError):
        comparator_mismatch.figures(comparator_mismatch.rows_of(found, VHI, VLO))


def test_a_threshold_that_is_not_a_number_is_refused():
    found = found_of([1.0, 2.0, 3.0], [1.0, 2.0, 3.0])
    found[2] = (float("nan"), VLO)
    with pytest.raises(ValueError):
        comparator_mismatch.figures(comparator_mismatch.rows_of(found, VHI, VLO))


def test_a_failed_search_stops_the_command(monkeypatch, tmp_path, capsys):
    def failed(setup, seed, vhi, vlo):
        raise detector_mismatch.ngspice.SimulationError(f"seed {seed} comparator: a measure failed")

    monkeypatch.setattr(comparator_mismatch, "search", failed)
    with pytest.raises(SystemExit) as stopped:
        comparator_mismatch.main(["--corner", "typical", "--seeds", "2", "--dir", str(tmp_path)])
    assert stopped.value.code not in (0, None)
    assert "a measure failed" in str(stopped.value.code)
