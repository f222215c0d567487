# ============================================================================
# test_logic_bench.py               Logic bench figures and one short case
# ============================================================================

import pytest

from censa import logic_bench


def test_figures_over_cases():
    rows = [{"case": "cold_typical_n24", "pass": True, "cold_lock_us": 2.1},
            {"case": "cold_slow_n24", "pass": False, "note": "no lock"},
            {"case": "cal_fail_ring_slow", "pass": True, "cal_fail": 1},
            {"case": "cal_fail_ring_fast", "pass": False},
            {"case": "ref_removed_n32", "pass": True, "ref_loss_cycles": 11},
            {"case": "ref_removed_n24", "pass": True, "ref_loss_cycles": 13}]
    found = logic_bench.figures(rows)
    assert found["failures"] == 2 and found["cases"] == 6
    assert found["cal_fail_cases"] == 1
    assert found["ref_loss_cycles"] == 13
    assert found["cold_lock_us_typical"] == 2.1


def test_a_figure_whose_cases_all_failed_is_left_out():
    rows = [{"case": "wrong_band_up", "pass": False}, {"case": "wrong_band_down", "pass": False}]
    assert "wrong_band_cycles" not in logic_bench.figures(rows)


def test_reset_log_read():
    assert logic_bench.reset_figures("samples = 12\nx_outputs = 0\n") == {"samples": 12, "x_outputs": 0}


@pytest.mark.parametrize("text", ["samples = 12\n", "x_outputs = 0\n", "samples = 0\nx_outputs = 0\n",
                                  "samples = 5\nx_outputs = 0\nx_outputs = 0\n"])
def test_reset_log_refused(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.reset_figures(text)


def test_every_case_has_a_unique_name():
    names = logic_bench.case_names()
    assert len(names) == len(set(names))
    assert not [name for name in names if name.startswith("drift_")]


def test_one_cold_start(tmp_path):
    rows = logic_bench.run_all(tmp_path, ["cold_typical_n32"], logic_bench.ROOT / "model" / "censa" / "fits", workers=1)
    assert rows[0]["pass"], rows[0].get("note")
    assert 1.0 < rows[0]["cold_lock_us"] < 3.0
