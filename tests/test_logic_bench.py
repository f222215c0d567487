# ============================================================================
# test_logic_bench.py               Logic bench figures and one short case
# ============================================================================

import json
import shutil

import pytest

from censa import logic_bench, snapshot

FITS = logic_bench.ROOT / "model" / "censa" / "fits"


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
    assert (logic_bench.reset_figures("samples = 12\nx_outputs = 0\nreset_mismatches = 0\n")
            == {"samples": 12, "x_outputs": 0, "reset_mismatches": 0})


@pytest.mark.parametrize("text", ["samples = 12\nreset_mismatches = 0\n", "x_outputs = 0\nreset_mismatches = 0\n",
                                  "samples = 0\nx_outputs = 0\nreset_mismatches = 0\n",
                                  "samples = 5\nx_outputs = 0\nx_outputs = 0\nreset_mismatches = 0\n",
                                  "samples = 5\nx_outputs = 0\n"])
def test_reset_log_refused(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.reset_figures(text)


def test_every_case_has_a_unique_name():
    names = logic_bench.case_names()
    assert len(names) == len(set(names))
    assert not [name for name in names if name.startswith("drift_")]


def test_cold_cases_leave_the_drift_out_where_asked():
    assert logic_bench.cold_cases("slow") == [f"cold_slow_n{n}" for n in range(24, 33)] + ["drift_slow_up",
                                                                                             "drift_slow_down"]
    assert logic_bench.cold_cases("slow", drift=False) == [f"cold_slow_n{n}" for n in range(24, 33)]


def test_one_cold_start(tmp_path):
    rows = logic_bench.run_all(tmp_path, ["cold_typical_n32"], logic_bench.ROOT / "model" / "censa" / "fits", workers=1)
    assert rows[0]["pass"], rows[0].get("note")
    assert 1.0 < rows[0]["cold_lock_us"] < 3.0


# ----------------------------------------------------------------------------
# Kept fits against the netlists
# ----------------------------------------------------------------------------

def test_kept_fits_match_the_netlists():
    logic_bench.check_fits(FITS)


def test_fits_refused_on_a_changed_netlist(tmp_path):
    shutil.copytree(logic_bench.ROOT / "spice", tmp_path / "spice")
    netlist = tmp_path / "spice" / "ss_gm.sp"
    netlist.write_text(netlist.read_text().replace("\n", "\n* changed\n", 1))
    with pytest.raises(logic_bench.BenchError, match="other netlists"):
        logic_bench.check_fits(FITS, root=tmp_path)


def test_fits_refused_without_a_digest(tmp_path):
    for path in FITS.glob("*.json"):
        data = json.loads(path.read_text())
        data.pop("netlist")
        (tmp_path / path.name).write_text(json.dumps(data))
    with pytest.raises(logic_bench.BenchError, match="no netlist digest"):
        logic_bench.check_fits(tmp_path)


def test_bench_exits_nonzero_on_stale_fits(tmp_path, capsys):
    fits = tmp_path / "fits"
    fits.mkdir()
    data = json.loads((FITS / "typical.json").read_text())
    data["netlist"]["sha256"] = "0" * 64
    (fits / "typical.json").write_text(json.dumps(data))
    assert logic_bench.main(["--fits", str(fits), "--dir", str(tmp_path / "run"), "--case", "cold_typical_n32"]) == 1
    assert "logic bench refused" in capsys.readouterr().err


def test_stamp_adds_the_digest_once(tmp_path):
    data = json.loads((FITS / "typical.json").read_text())
    data.pop("netlist")
    path = tmp_path / "typical.json"
    path.write_text(json.dumps(data))
    snapshot.stamp(path)
    stamped = json.loads(path.read_text())["netlist"]
    assert stamped["sha256"] == snapshot.netlist_digest() and stamped["written_by"] == snapshot.STAMPER
    with pytest.raises(ValueError):
        snapshot.stamp(path)


def test_a_fit_is_held_to_the_named_blocks_alone(tmp_path):
    shutil.copytree(logic_bench.ROOT / "spice", tmp_path / "spice")
    netlist = tmp_path / "spice" / "ss_gm.sp"
    netlist.write_text(netlist.read_text().replace("\n", "\n* changed\n", 1))
    snapshot.check_blocks("typical", ("ring_vco", "loop_filter"), FITS, root=tmp_path)
    with pytest.raises(ValueError, match="other netlists of ss_gm"):
        snapshot.check_blocks("typical", ("ring_vco", "ss_gm"), FITS, root=tmp_path)
    # the whole digest is the join of the blocks' texts that the block digests hash
    assert snapshot.netlist_digest() == json.loads((FITS / "typical.json").read_text())["netlist"]["sha256"]


def test_block_digests_refused_where_missing_or_stale(tmp_path):
    data = json.loads((FITS / "typical.json").read_text())
    data["netlist"].pop("block_sha256")
    path = tmp_path / "typical.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError, match="no digest of each block"):
        snapshot.check_blocks("typical", ("ring_vco",), tmp_path)
    with pytest.raises(FileNotFoundError):
        snapshot.check_blocks("slow", ("ring_vco",), tmp_path)
    snapshot.stamp_blocks(path)
    snapshot.check_blocks("typical", snapshot.loop.BLOCKS, tmp_path)
    with pytest.raises(ValueError, match="already carries"):
        snapshot.stamp_blocks(path)
    data["netlist"]["sha256"] = "0" * 64
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError, match="other netlists"):
        snapshot.stamp_blocks(path)


# ----------------------------------------------------------------------------
# Unknown levels and the reset test
# ----------------------------------------------------------------------------

def test_an_unknown_output_fails_the_case(tmp_path):
    rows = logic_bench.run_all(tmp_path, ["harness_unknown_output"], FITS, workers=1)
    assert not rows[0]["pass"]
    assert "unknown level on an output: en_gm" in rows[0]["note"]


def test_reset_test_catches_an_output_set_in_reset(tmp_path):
    files = []
    for source in logic_bench.sources():
        text = source.read_text()
        if source.name == "sequencer.sv":
            text = text.replace("en_out   <= 1'b0;", "en_out   <= 1'b1;", 1)
            assert "en_out   <= 1'b1;" in text
        files.append(tmp_path / source.name)
        files[-1].write_text(text)
    with pytest.raises(logic_bench.BenchError, match="exited with 1"):
        logic_bench.reset_test(tmp_path, files=files, episodes=4)
    assert "reset_mismatches = " in (tmp_path / "reset_test.log").read_text()
