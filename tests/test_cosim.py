# ============================================================================
# test_cosim.py                     Control logic in the loop
# ============================================================================

import dataclasses
import subprocess

import numpy as np
import pytest

from censa import cosim, loop, measure, ngspice
from censa.cosim import CosimError, LockError, Trace

PERIOD  = 4e-9
FIRST   = 4e-9
RESET   = 2e-9
STOP    = FIRST + 92 * PERIOD
ACTIVE  = FIRST + 16 * PERIOD + 25e-12
LOCKED  = FIRST + 50 * PERIOD + 25e-12
CHECKS  = ACTIVE + 15 * PERIOD + 16 * PERIOD * np.arange(5)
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


def pulses(starts, width=PERIOD):
    return steps((0.0, 0), *[(time + offset, value) for time in starts for offset, value in ((0, 1), (width, 0))])


def run(**changed):
    """The logic's outputs of a quiet locked run, with some traces replaced.

    The logic takes the controls at ACTIVE, and its count windows close 16
    periods apart from there, three of them after LOCKED.
    """
    traces = {name: steady(0) for name in cosim.OUTPUTS}
    for name in cosim.CONTROLS:
        traces[name] = steps((0.0, 0), (ACTIVE, LEVELS[name]))
    traces["in_control"] = steps((0.0, 0), (ACTIVE, 1))
    traces["count_check"] = pulses(CHECKS - PERIOD)
    traces["lock"] = steps((0.0, 0), (LOCKED, 1))
    traces["ref_beat"], traces["div_beat"] = beat(REF), beat(DIV)
    return traces | changed


def figures(traces, levels=LEVELS, step=None):
    return cosim.monitor_figures(traces, levels, REF, DIV, FIRST, RESET, STOP, step)


# ----------------------------------------------------------------------------
# Flags and lock
# ----------------------------------------------------------------------------

def test_quiet_run():
    found = figures(run())

    assert found["false_flags"] == 0
    assert found["lock_declared_ns"] == pytest.approx(200.025)
    assert found["logic_drives_from_ns"] == pytest.approx(64.025)
    assert found["monitor_locked_ns"] == pytest.approx((STOP - LOCKED) * 1e9)
    assert found["lock_drops"] == 0
    assert found["locked_count_windows"] == 2
    assert found["control_mismatch_periods"] == 0
    assert found["control_periods"] == 93
    assert found["logic_unknown_outputs"] == 0
    assert "small_step_flags" not in found


def test_every_flag_counts():
    late = LOCKED + 10 * PERIOD
    found = figures(run(lol=steps((0.0, 0), (late, 1)),
                        ref_lost=steps((0.0, 0), (late, 1), (late + PERIOD, 0), (late + 3 * PERIOD, 1)),
                        wrong_band=steps((0.0, 0), (late, 1))))

    assert found["false_flags"] == 4
    assert found["lock_drops"] == 0


def test_flag_before_lock_counts():
    found = figures(run(ref_lost=steps((0.0, 0), (ACTIVE, 1))))

    assert found["false_flags"] == 1


def test_unknown_flag_counts():
    found = figures(run(wrong_band=steps((0.0, 0), (LOCKED + PERIOD, np.nan))))

    assert found["false_flags"] == 1
    assert found["logic_unknown_outputs"] == 1


def test_flag_in_reset_is_not_counted():
    found = figures(run(lol=steps((0.0, np.nan), (1e-12, 0))))

    assert found["false_flags"] == 0


def test_flags_after_small_step():
    step = REF[70]
    found = figures(run(lol=steps((0.0, 0), (REF[60], 1)), wrong_band=steps((0.0, 0), (REF[75], 1))), step=step)

    assert found["false_flags"] == 2
    assert found["small_step_flags"] == 1
    assert figures(run(), step=step)["small_step_flags"] == 0


def test_refuses_run_that_never_locked():
    with pytest.raises(LockError, match="never declared lock"):
        figures(run(lock=steady(0)))


def test_refuses_lock_declared_only_before_the_handover():
    with pytest.raises(LockError, match="only before the handover"):
        figures(run(lock=steps((0.0, 0), (ACTIVE - PERIOD, 1))))


def test_refuses_lock_lost_before_the_end():
    with pytest.raises(LockError, match="lost it at 304.025 ns"):
        figures(run(lock=steps((0.0, 0), (LOCKED, 1), (LOCKED + 25 * PERIOD, 0))))


def test_lock_declared_again_after_the_handover_counts_from_there():
    again = LOCKED + PERIOD
    found = figures(run(lock=steps((0.0, 0), (ACTIVE - 2 * PERIOD, 1), (ACTIVE - PERIOD, 0), (again, 1))))

    assert found["lock_declared_ns"] == pytest.approx((again - FIRST) * 1e9)
    assert found["lock_drops"] == 1


def test_refuses_one_count_window_in_lock():
    late = CHECKS[-2] - PERIOD / 2
    with pytest.raises(CosimError, match="1 count checks in lock, 2 needed"):
        figures(run(lock=steps((0.0, 0), (late, 1))))


def test_count_windows_before_the_declaration_are_not_in_lock():
    with pytest.raises(CosimError, match="0 count checks in lock"):
        figures(run(lock=steps((0.0, 0), (CHECKS[-2] + PERIOD / 2, 1))))


def test_refuses_count_check_that_never_moved():
    with pytest.raises(CosimError, match="0 count checks in lock"):
        figures(run(count_check=steady(0)))


# ----------------------------------------------------------------------------
# Lock held from the handover
# ----------------------------------------------------------------------------

HANDOVER = 60e-9
END      = 400e-9


def test_held_lock_accepts_lock_held_to_the_end():
    assert cosim.held_lock(steps((0.0, np.nan), (1e-12, 0), (200e-9, 1)), HANDOVER, END) == 200e-9


HELD_LOCK_REFUSED = {
    "never declared":                 (steps((0.0, np.nan), (1e-12, 0)), "never declared lock"),
    "never known":                    (steady(np.nan), "never declared lock"),
    "declared after the end":         (steps((0.0, 0), (END + 4e-9, 1)), "never declared lock"),
    "declared before the handover":   (steps((0.0, 0), (40e-9, 1)), "only before the handover at 60.000 ns"),
    "at the handover":                (steps((0.0, 0), (HANDOVER, 1)), "only before the handover"),
    "high from the start":            (steady(1), "only before the handover"),
    "before the handover, then lost": (steps((0.0, 0), (40e-9, 1), (100e-9, 0)), "only before the handover"),
    "lost":                           (steps((0.0, 0), (200e-9, 1), (300e-9, 0)), "lost it at 300.000 ns"),
    "lost and declared again":        (steps((0.0, 0), (200e-9, 1), (300e-9, 0), (340e-9, 1)), "lost it at 300.000 ns"),
    "unknown":                        (steps((0.0, 0), (200e-9, 1), (250e-9, np.nan), (251e-9, 1)), "lost it at 250"),
    "lost at the end":                (steps((0.0, 0), (200e-9, 1), (END, 0)), "lost it at 400.000 ns"),
    "glitch at the declaration":      (steps((0.0, 0), (200e-9, 1), (200e-9, 0)), "lost it at 400.000 ns"),
}


@pytest.mark.parametrize("name", HELD_LOCK_REFUSED)
def test_held_lock_refused(name):
    lock, message = HELD_LOCK_REFUSED[name]
    with pytest.raises(LockError, match=message):
        cosim.held_lock(lock, HANDOVER, END)


def test_held_lock_ignores_events_after_the_end():
    assert cosim.held_lock(steps((0.0, 0), (200e-9, 1), (END + 1e-9, 0)), HANDOVER, END) == 200e-9


# ----------------------------------------------------------------------------
# Controls
# ----------------------------------------------------------------------------

def test_refuses_logic_control_off_the_operating_point():
    later = REF[60] + 30e-12
    traces = run(en_cp=steps((0.0, 0), (later, 1), (REF[63] + 30e-12, 0)),
                 band0=steps((0.0, 0), (ACTIVE, 1), (later, np.nan)))

    with pytest.raises(CosimError, match=r"band0, en_cp left the operating point in 32 of 93 reference periods, "
                                         r"the first 61"):
        figures(traces)


def test_refuses_control_off_the_operating_point_at_the_handover():
    with pytest.raises(CosimError, match="win1 left the operating point in 76 of 93"):
        figures(run(win1=steady(0)))


def test_logic_controls_before_the_handover_are_not_compared():
    found = figures(run(band0=steps((0.0, 0), (REF[3], 1), (REF[4], 0), (ACTIVE, 1))))

    assert found["control_mismatch_periods"] == 0


def test_refuses_departure_of_a_bridged_control():
    glitch = steps((0.0, 0), (REF[80] + 20e-12, 1), (REF[80] + 20e-12, 0))
    with pytest.raises(CosimError, match="preset left the operating point in 1 of 93 reference periods, the first 81"):
        figures(run(departure_preset=glitch))


def test_refuses_unknown_bridged_control_before_the_handover():
    with pytest.raises(CosimError, match="gm1 left the operating point in 1 of 93 reference periods, the first 0"):
        figures(run(departure_gm1=steps((0.0, 0), (1e-9, np.nan), (1.5e-9, 0))))


def test_controls_against_another_band():
    other = loop.levels(loop.Setup(swallow=8, band=BAND + 1, gm=GM, win=WIN, enables=ENABLES))

    with pytest.raises(CosimError, match="band1, band0 left the operating point in 76 of 93"):
        figures(run(), other)


def test_refuses_no_sampler_state():
    with pytest.raises(CosimError, match="never showed the sampler state"):
        figures(run(in_control=steady(0)))


def test_departures():
    trace = steps((0.0, 0), (1.0, 1), (2.0, 0), (3.0, np.nan), (4.0, 1))

    assert cosim.departures(trace, 1.0, 0.0, 5.0) == [(0.0, 1.0), (2.0, 3.0), (3.0, 4.0)]
    assert cosim.departures(trace, 1.0, 2.5, 3.5) == [(2.5, 3.0), (3.0, 3.5)]
    assert cosim.departures(trace, 0.0, 1.5, 5.0) == [(1.5, 2.0), (3.0, 4.0), (4.0, 5.0)]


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
    path.write_text(vcd("1@@"))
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
    assert 'd_cosim simulation="ivlng" sim_args=["ctrl_cosim.vvp"] delay=2e-11' in text
    assert "in_low={0.5*vdd} in_high={0.5*vdd}" in text
    assert "Alogic_sense [clk_ref clk_div up dn win_hi win_lo tune_hi tune_lo] [logic_clk_ref " in text
    assert "eprvcd logic_lock logic_lol " in text and f"> {cosim.VCD}" in text
    assert text.index("wrdata") < text.index("eprvcd") < text.index(".endc")
    assert ("Alogic_drive1 [logic_departure_band3 logic_departure_band0 logic_departure_s3 logic_departure_en_bias "
            "logic_departure_en_ring logic_departure_en_gm logic_departure_en_out logic_departure_gm0 "
            "logic_departure_win1] [l_band3 l_band0 l_s3 l_en_bias l_en_ring l_en_gm l_en_out l_gm0 l_win1] "
            "logic_drive1") in text
    assert "Alogic_drive0 [logic_departure_band2 " in text
    assert (".model logic_drive1 dac_bridge out_low={vdd} out_high=0 out_undef={0.5*vdd} input_load=1e-15 "
            "t_rise=2e-11 t_fall=2e-11") in text
    assert ".model logic_drive0 dac_bridge out_low=0 out_high={vdd} " in text
    for name in loop.levels(SETUP):
        assert f"V{name} l_{name} " not in text
        assert f"R{name} l_{name} {name} 1k" in text


def test_deck_refuses_step_above_the_logic_delay(tmp_path):
    logic = cosim.Logic(tmp_path / cosim.VVP, BAND, GM, WIN, RESET)
    setup = loop.Setup(swallow=8, band=BAND, gm=GM, win=WIN, enables=ENABLES, tmax=cosim.OUTPUT_DELAY)

    with pytest.raises(CosimError, match="largest step"):
        loop.deck({name: "transistor" for name in loop.BLOCKS}, setup, tmp_path / "header.spice", logic=logic)


def test_deck_without_logic_is_unchanged(tmp_path):
    text = loop.deck({name: "transistor" for name in loop.BLOCKS}, SETUP, tmp_path / "header.spice")

    assert "d_cosim" not in text
    assert "Alogic" not in text
    assert "eprvcd" not in text
    assert "Vsrc src 0 PULSE(0 {vdd} 1e-09 5e-11 5e-11 1.95e-09 4e-9)" in text
    for name, level in loop.levels(SETUP).items():
        assert f"V{name} l_{name} 0 {{{level}*vdd}}" in text


# ----------------------------------------------------------------------------
# Reference step
# ----------------------------------------------------------------------------

def reference_points(setup):
    text = loop.reference(setup)
    numbers = [float(word) for word in text.split("PWL(")[1].rstrip(")").replace("+", " ").replace("{vdd}", "1").split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def test_reference_step_moves_edges_from_its_period():
    setup = loop.Setup(ref_delay=4.2e-9, tstop=4.2e-9 + 40 * PERIOD, ref_step=2e-12, ref_step_period=30)
    time, value = reference_points(setup)
    rises = measure.crossings(time, value, 0.5, "rise")
    falls = measure.crossings(time, value, 0.5, "fall")
    ideal = 4.2e-9 + 25e-12 + PERIOD * np.arange(len(rises))

    assert np.all(np.diff(time) > 0)
    assert len(rises) >= 41 and time[-1] > setup.tstop
    assert rises[:30] - ideal[:30] == pytest.approx(np.zeros(30), abs=1e-18)
    assert rises[30:] - ideal[30:] == pytest.approx(np.full(len(rises) - 30, 2e-12), abs=1e-18)
    assert falls - rises[:len(falls)] == pytest.approx(np.full(len(falls), PERIOD / 2), abs=1e-18)


@pytest.mark.parametrize("step, period", [(-1e-12, 30), (3e-9, 30), (2e-12, 0)])
def test_reference_step_refused(step, period):
    with pytest.raises(ValueError, match="cannot be placed"):
        loop.reference(loop.Setup(ref_step=step, ref_step_period=period))


# ----------------------------------------------------------------------------
# Wrapper under Icarus
# ----------------------------------------------------------------------------

DRIVER = """\
`timescale 1ps / 1ps
module driver;
  logic        clk_ref = 1'b0;
  logic        clk_div = 1'b0;
  logic [27:0] outputs;
  logic [18:0] departure;

  ctrl_cosim #(.BAND(9), .GM(1), .WIN(2)) cosim (
      .inputs   ({clk_ref, clk_div, 6'b0}),
      .outputs  (outputs),
      .departure(departure)
  );

  initial begin #4000; forever #2000 clk_ref = ~clk_ref; end
  initial begin #4050; forever #2000 clk_div = ~clk_div; end
  always @(outputs or departure) $display("%0d %b%b", $time, outputs, departure);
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

    # controls handed over with the sampler state, and never away from the operating point
    taken = [time for time, row in values.items() if row["in_control"] == "1"]
    assert taken and taken[0] == active[0]
    assert all(row[name] == "0" for row in values.values() for name in cosim.DEPARTURES)
    times = sorted(values)
    checks = [time for before, time in zip(times, times[1:])
              if values[before]["count_check"] != "1" and values[time]["count_check"] == "1"]
    assert len(checks) >= 4 and set(np.diff(checks)) == {16 * 4000}


# ----------------------------------------------------------------------------
# Wrapper in ngspice
# ----------------------------------------------------------------------------

def logic_deck(logic, setup):
    """Ideal clocks and quiet comparators around the logic, each control net loaded by 1k and 1 fF."""
    lines = ["* control logic alone", ".param vdd=0.7", "Vdd vdd 0 {vdd}", loop.reference(setup), "Rsrc src clk_ref 50",
             "Vdiv clk_div 0 PULSE(0 {vdd} 4.1e-9 20p 20p 1.98e-9 4e-9)"]
    lines += [f"V{name} {name} 0 0" for name in ("up", "dn", "win_hi", "win_lo", "tune_hi", "tune_lo")]
    for name in cosim.CONTROLS:
        lines += [f"R{name} l_{name} {name} 1k", f"C{name} {name} 0 1f"]
    lines.append(logic.netlist(setup.tmax, loop.levels(setup)))
    vectors = " ".join(f"v({name})" for name in ("clk_ref", "clk_div", *("l_" + name for name in cosim.CONTROLS)))
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12", f"save {vectors}",
              f"tran 1p {setup.tstop} 0 {setup.tmax} uic", f"wrdata loop.data {vectors}", logic.control(),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("n", [32, 33])
def test_logic_drives_the_deck(tmp_path, n):
    """The controls stand at the operating point from t = 0, and follow the logic once it shows the sampler state.

    N = 33 puts s = 9 in the wrapper's operating point, while the logic
    ignores the write and keeps s = 8, so the logic moves the deck's s0 net
    and the run is refused."""
    setup = dataclasses.replace(SETUP, ref_delay=FIRST, tstop=120e-9, tmax=5e-12)
    subprocess.run(cosim.compile_command(tmp_path / cosim.VVP, BAND, GM, WIN, RESET, n), check=True)
    logic = cosim.Logic(tmp_path / cosim.VVP, BAND, GM, WIN, RESET)
    log = ngspice.run(logic_deck(logic, setup), tmp_path, "logic")
    cosim.check_log(log)
    data = ngspice.read_wrdata(tmp_path / "loop.data", tstop=setup.tstop)
    traces = cosim.read_vcd(tmp_path / cosim.VCD)
    time = data["time"]
    taken = traces["in_control"].changes(RESET, 1.0)
    assert len(taken) == 1 and FIRST + 5 * PERIOD < taken[0] < FIRST + 15 * PERIOD

    settled = time > taken[0] + 200e-12
    for name, level in LEVELS.items():
        wanted = np.where(settled, 1, level) if name == "s0" and n == 33 else level
        assert np.abs(data[f"v(l_{name})"] - wanted * 0.7)[(time < taken[0]) | settled].max() < 1e-3, name

    ref = measure.crossings(time, data["v(clk_ref)"], 0.35, "rise")
    div = measure.crossings(time, data["v(clk_div)"], 0.35, "rise")
    wrong, names = cosim.mismatch_periods(traces, LEVELS, ref, taken[0], time[-1])
    if n == 32:
        assert not wrong.any()
        with pytest.raises(CosimError, match="never declared lock"):
            cosim.monitor_figures(traces, LEVELS, ref, div, FIRST, RESET, time[-1])
    else:
        assert names == ["s0"] and not wrong[:int(np.searchsorted(ref, taken[0]))].any() and wrong[-1]
        with pytest.raises(CosimError, match="s0 left the operating point"):
            cosim.monitor_figures(traces, LEVELS, ref, div, FIRST, RESET, time[-1])
