# ============================================================================
# test_cosim.py                     Control logic in the loop, without ngspice
# ============================================================================

import subprocess

import numpy as np
import pytest

from censa import cosim, loop
from censa.cosim import CosimError, Trace

PERIOD  = 4e-9
FIRST   = 4e-9
RESET   = 2e-9
STOP    = FIRST + 92 * PERIOD
ACTIVE  = FIRST + 16 * PERIOD + 25e-12
LOCKED  = FIRST + 50 * PERIOD + 25e-12
BAND    = 9
GM      = 1
WIN     = 2

ENABLES = {"en_bias": 1, "en_ring": 1, "en_gm": 1, "en_pfd": 0, "en_cp": 0, "en_out": 1, "preset": 0}
SETUP   = loop.Setup(swallow=8, band=BAND, gm=GM, win=WIN, enables=ENABLES)
LEVELS  = loop.levels(SETUP)
REF     = FIRST + PERIOD * np.arange(92)
DIV     = REF + 50e-12


def steady(value, start=0.0):
    return Trace(np.array([start]), np.array([float(value)]))


def steps(*pairs):
    """A trace from (time, value) pairs, the first at t = 0."""
    times, values = zip(*pairs)
    return Trace(np.array(times, float), np.array(values, float))


def beat(edges):
    """Toggles every eighth edge after the reset, 21 ps late."""
    toggles = edges[cosim.BEAT_EDGES - 1::cosim.BEAT_EDGES] + 21e-12
    values = np.arange(1, len(toggles) + 1) % 2
    return Trace(np.r_[0.0, toggles], np.r_[0.0, values].astype(float))


def run(**changed):
    """The logic's outputs of a quiet locked run, with some traces replaced."""
    traces = {name: steady(0) for name in cosim.OUTPUTS}
    for name in cosim.CONTROLS:
        traces[name] = steps((0.0, 0), (ACTIVE, LEVELS[name]))
    traces["lock"] = steps((0.0, 0), (LOCKED, 1))
    traces["ref_beat"], traces["div_beat"] = beat(REF), beat(DIV)
    return traces | changed


def figures(traces, levels=LEVELS):
    return cosim.monitor_figures(traces, levels, REF, DIV, FIRST, RESET, STOP)


# ----------------------------------------------------------------------------
# Flags and lock
# ----------------------------------------------------------------------------

def test_quiet_run():
    found, notes = figures(run())

    assert notes == []
    assert found["false_flags"] == 0
    assert found["lock_declared_ns"] == pytest.approx(200.025)
    assert found["monitor_active_ns"] == pytest.approx(64.025)
    assert found["monitor_locked_ns"] == pytest.approx((STOP - LOCKED) * 1e9)
    assert found["lock_drops"] == 0
    assert found["control_mismatch_periods"] == 0
    assert found["control_periods"] == 75
    assert found["logic_unknown_outputs"] == 0


def test_every_flag_counts():
    late = LOCKED + 10 * PERIOD
    found, _ = figures(run(lock=steps((0.0, 0), (LOCKED, 1), (late, 0), (late + PERIOD, 1)),
                           lol=steps((0.0, 0), (late, 1)),
                           ref_lost=steps((0.0, 0), (late, 1), (late + PERIOD, 0), (late + 3 * PERIOD, 1)),
                           wrong_band=steps((0.0, 0), (late, 1))))

    assert found["false_flags"] == 4
    assert found["lock_drops"] == 1


def test_flag_before_lock_counts():
    found, _ = figures(run(ref_lost=steps((0.0, 0), (ACTIVE, 1))))

    assert found["false_flags"] == 1


def test_unknown_flag_counts():
    found, _ = figures(run(wrong_band=steps((0.0, 0), (LOCKED + PERIOD, np.nan))))

    assert found["false_flags"] == 1
    assert found["logic_unknown_outputs"] == 1


def test_flag_in_reset_is_not_counted():
    found, _ = figures(run(lol=steps((0.0, np.nan), (1e-12, 0))))

    assert found["false_flags"] == 0


def test_no_lock_gives_no_flag_count():
    found, notes = figures(run(lock=steady(0)))

    assert "false_flags" not in found
    assert "lock_declared_ns" not in found
    assert any("never declared lock" in note for note in notes)


# ----------------------------------------------------------------------------
# Controls
# ----------------------------------------------------------------------------

def test_control_mismatch_periods():
    later = REF[60] + 30e-12
    traces = run(en_cp=steps((0.0, 0), (later, 1), (REF[63] + 30e-12, 0)),
                 band0=steps((0.0, 0), (ACTIVE, 1), (later, np.nan)))

    assert figures(traces)[0]["control_mismatch_periods"] == 31


def test_controls_against_another_band():
    other = loop.levels(loop.Setup(swallow=8, band=BAND + 1, gm=GM, win=WIN, enables=ENABLES))

    assert figures(run(), other)[0]["control_mismatch_periods"] == 75


def test_no_sampler_state():
    found, notes = figures(run(en_gm=steady(0)))

    assert "control_mismatch_periods" not in found
    assert any("sampler" in note for note in notes)


# ----------------------------------------------------------------------------
# Dead co-simulation
# ----------------------------------------------------------------------------

def test_refuses_outputs_that_never_moved():
    with pytest.raises(CosimError, match="clk_ref"):
        figures({name: steady(0) for name in cosim.OUTPUTS})


def test_refuses_missed_divider_edges():
    with pytest.raises(CosimError, match="clk_div"):
        figures(run(div_beat=beat(DIV[::2])))


def test_refuses_a_run_too_short_to_judge():
    with pytest.raises(CosimError, match="too few"):
        cosim.monitor_figures(run(), LEVELS, REF[:10], DIV[:10], FIRST, RESET, STOP)


def test_refuses_reset_after_first_edge():
    with pytest.raises(CosimError, match="reset"):
        cosim.monitor_figures(run(), LEVELS, REF, DIV, FIRST, FIRST + 1e-12, STOP)


@pytest.mark.parametrize("log, message", [
    ("Warning: mismatched XSPICE/co-simulator input counts: 8/0.\n" + cosim.WRITTEN, "mismatched"),
    ("Error: time reversal (1e-9->2e-9) in Icarus Shim VPI!\n" + cosim.WRITTEN, "time reversal"),
    ("Transient analysis time = 1.0\n", "register writes")])
def test_refuses_log(log, message):
    with pytest.raises(CosimError, match=message):
        cosim.check_log(log)


# ----------------------------------------------------------------------------
# Waveform file
# ----------------------------------------------------------------------------

def vcd(extra=""):
    codes = [chr(33 + index) for index in range(len(cosim.OUTPUTS))]
    lines = ["$timescale 1 fs $end"]
    lines += [f"$var wire 1 {code} logic_{name} $end" for code, name in zip(codes, cosim.OUTPUTS)]
    lines += ["$enddefinitions $end", "$dumpvars", *[f"0{code}" for code in codes], "$end",
              "#21279", f"x{codes[0]}", "#2000000", f"0{codes[0]}", "#204086000", f"1{codes[0]}", extra]
    return "\n".join(lines) + "\n"


def test_read_vcd(tmp_path):
    path = tmp_path / cosim.VCD
    path.write_text(vcd())
    traces = cosim.read_vcd(path)

    assert set(traces) == set(cosim.OUTPUTS)
    lock = traces["lock"]
    assert lock.time == pytest.approx([0.0, 21.279e-12, 2e-9, 204.086e-9], rel=1e-12)
    assert np.isnan(lock.value[1])
    assert lock.changes(0.0, 1.0) == pytest.approx([204.086e-9])
    assert np.isnan(lock.at([1e-9])[0])
    assert lock.at([3e-9, 204.086e-9, 205e-9]).tolist() == [0.0, 0.0, 1.0]


def test_read_vcd_refuses_missing_file(tmp_path):
    with pytest.raises(CosimError, match="was not written"):
        cosim.read_vcd(tmp_path / cosim.VCD)


def test_read_vcd_refuses_unknown_line(tmp_path):
    path = tmp_path / cosim.VCD
    path.write_text(vcd("1?"))
    with pytest.raises(CosimError, match="cannot read"):
        cosim.read_vcd(path)


def test_read_vcd_refuses_missing_output(tmp_path):
    path = tmp_path / cosim.VCD
    path.write_text(vcd().replace("logic_wrong_band", "logic_other"))
    with pytest.raises(CosimError, match="wrong_band"):
        cosim.read_vcd(path)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def test_deck_text(tmp_path):
    logic = cosim.Logic(tmp_path / cosim.VVP, BAND, GM, WIN, RESET)
    header = tmp_path / "header.spice"
    text = loop.deck({name: "transistor" for name in loop.BLOCKS}, SETUP, header, logic=logic)

    assert "rise_delay=1e-12 fall_delay=1e-12" in text
    assert f'd_cosim simulation="ivlng" sim_args=["{tmp_path / cosim.VVP}"] delay=2e-11' in text
    assert "in_low={0.5*vdd} in_high={0.5*vdd}" in text
    assert "Alogic_sense [clk_ref clk_div up dn win_hi win_lo tune_hi tune_lo] [logic_clk_ref " in text
    assert "eprvcd logic_lock logic_lol " in text and f"> {cosim.VCD}" in text
    assert text.index("wrdata") < text.index("eprvcd") < text.index(".endc")
    for name in loop.levels(SETUP):
        assert f"V{name} l_{name} 0 " in text


def test_deck_without_logic_is_unchanged(tmp_path):
    text = loop.deck({name: "transistor" for name in loop.BLOCKS}, SETUP, tmp_path / "header.spice")

    assert "d_cosim" not in text
    assert "Alogic" not in text
    assert "eprvcd" not in text


# ----------------------------------------------------------------------------
# Wrapper under Icarus
# ----------------------------------------------------------------------------

DRIVER = """\
`timescale 1ps / 1ps
module driver;
  logic        clk_ref = 1'b0;
  logic        clk_div = 1'b0;
  logic [25:0] outputs;

  ctrl_cosim #(.BAND(9), .GM(1), .WIN(2)) cosim (
      .inputs ({clk_ref, clk_div, 6'b0}),
      .outputs(outputs)
  );

  initial begin #4000; forever #2000 clk_ref = ~clk_ref; end
  initial begin #4050; forever #2000 clk_div = ~clk_div; end
  always @(outputs) $display("%0d %b", $time, outputs);
  initial #400000 $finish;
endmodule
"""


def test_wrapper_compiles(tmp_path):
    logic = cosim.build(tmp_path, BAND, GM, WIN, RESET)

    assert logic.vvp.is_file()
    assert logic.vvp.parent == tmp_path


def test_wrapper_reaches_lock(tmp_path):
    """Ideal clocks and quiet comparators: the preset leads to the sampler state and to lock.

    Lock takes 32 samples of history and 32 periods of confirmation."""
    (tmp_path / "driver.sv").write_text(DRIVER)
    command = ["iverilog", "-g2012", "-Wno-timescale", "-s", "driver", "-o", str(tmp_path / "driver.vvp"),
               str(tmp_path / "driver.sv"), *map(str, cosim.sources())]
    subprocess.run(command, check=True)
    lines = subprocess.run(["vvp", "-n", str(tmp_path / "driver.vvp")], check=True, capture_output=True,
                           text=True).stdout.splitlines()

    assert any(line.startswith(cosim.WRITTEN) for line in lines)
    rows = [line.split() for line in lines if line[:1].isdigit()]
    values = {int(time): dict(zip(cosim.OUTPUTS, bits)) for time, bits in rows}
    active = [time for time, row in values.items() if row["en_gm"] == "1"]
    declared = [time for time, row in values.items() if row["lock"] == "1"]
    assert active and active[0] < 6000 + 12 * 4000
    assert declared and declared[0] < active[0] + 68 * 4000
    final = values[max(values)]
    assert {name: int(final[name]) for name in cosim.CONTROLS} == LEVELS
    assert final["lol"] == final["ref_lost"] == final["wrong_band"] == "0"
