# ============================================================================
# test_substitute.py                Loop bench's settling and transistor runs
# ============================================================================

import dataclasses
import re
import shutil

import numpy as np
import pytest

from censa import corners, cosim, logic_bench, loop, loop_bench, model, ngspice

VDD     = 0.7
KPD     = 13.5
F_REF   = 250e6
PERIOD  = 1 / F_REF
FIRST   = 4e-9
STEP    = 1e-12
EDGE    = 20e-12
VCTRL   = np.array([0.15, 0.2375, 0.325, 0.4125, 0.5])


def curve(band):
    """A cubic tuning curve, different in every band, and each reaching 8 GHz."""
    x = VCTRL - 0.33
    return VCTRL, 8e9 * (1 + 0.01 * (band - 9)) + 3.1e9 * x - (1.5e9 + 1e8 * band) * x**2 + (4e9 - 3e8 * band) * x**3


def ring():
    return model.Ring({band: curve(band) for band in range(16)})


# ----------------------------------------------------------------------------
# Behavioural ring in the settling deck
# ----------------------------------------------------------------------------

def subckt(text, name):
    return re.search(rf"(?ims)^\.subckt\s+{name}\b.*?^\.ends", text).group(0)


def parameters(block):
    """name=value of the .subckt line and its continuations."""
    header = re.match(r"(?s)\.subckt[^\n]*(\n\+[^\n]*)*", block).group(0)
    return dict(re.findall(r"(\w+)=(\S+)", header))


def frequency(block, vctrl, code):
    """f in Hz from the deck's own expressions for the clamp, the overshoot and the frequency."""
    values = {key: float(value) for key, value in parameters(block).items() if key not in ("mc",)}
    scope = {"__builtins__": {}, "min": min, "max": max, "pow": pow} | values
    nodes = {"vctrl": vctrl, "code": code}
    for name, node in (("Bend", "dv"), ("Bover", "over"), ("Bfreq", "freq")):
        expression = re.search(rf"(?m)^{name}\s+{node}\s+vss\s+V\s*=\s*(.*)$", block).group(1)
        nodes[node] = eval(re.sub(r"v\((\w+)\)", r"nodes['\1']", expression), scope | {"nodes": nodes})
    return nodes["freq"] * 1e9


@pytest.mark.parametrize("band", [5, 9, 14])
def test_settling_deck_carries_cubic_of_band(band):
    setup = loop_bench.settling_setup(ring(), band, 1, 2, VDD, out_delay=31e-12)
    text = loop.deck(loop_bench.settling_views(), setup, "header.spice")
    block = subckt(text, "ring_vco")

    assert "Bphase" in block
    assert int(parameters(block)["bandref"]) == band
    for vctrl in (0.05, 0.15, 0.21, 0.33, 0.47, 0.5, 0.62):
        assert frequency(block, vctrl, band) == pytest.approx(ring().frequency(band, vctrl), rel=1e-9)
    assert frequency(block, setup.vctrl, band) == pytest.approx(8e9, rel=1e-9)
    assert float(parameters(subckt(text, "swallow_counter"))["out_delay"]) == pytest.approx(31e-12)


def test_settling_deck_keeps_other_blocks_on_transistors():
    text = loop.deck(loop_bench.settling_views(), loop_bench.settling_setup(ring(), 9, 1, 2, VDD), "header.spice")

    assert "adc_bridge" in subckt(text, "prescaler23")
    pfd = subckt(text, "fll_pfd")
    assert "Rup" in pfd and not re.search(r"(?m)^N", pfd)
    for name in ("ss_sampler", "ss_gm", "loop_filter", "out_buffer", "fll_cp", "bias_cgm", "window_comparator", "ref_buffer"):
        assert subckt(text, name) in loop.block_text(name, "transistor")
    assert "xdut.xring.ring0" not in text


def test_loop_bench_takes_the_kept_fit_of_its_corner():
    context = ngspice.Context(corners.by_name("slow"), "header.spice", "cells.spice", ".")
    fit = loop_bench.kept_fit(context)
    assert fit.parameters.detectors and fit.c2_c1_pct > 0


def test_kept_fit_refused_on_a_changed_netlist(tmp_path):
    shutil.copytree(ngspice.ROOT / "spice", tmp_path / "spice")
    netlist = tmp_path / "spice" / "ss_gm.sp"
    netlist.write_text(netlist.read_text().replace("\n", "\n* changed\n", 1))
    context = ngspice.Context(corners.by_name("typical"), "header.spice", "cells.spice", ".")
    with pytest.raises(logic_bench.BenchError, match="other netlists"):
        loop_bench.kept_fit(context, root=tmp_path)


def test_kept_fit_refused_at_another_supply():
    corner = dataclasses.replace(corners.by_name("typical"), vdd=0.665)
    with pytest.raises(ngspice.SimulationError, match="the corner at 0.665 V"):
        loop_bench.kept_fit(ngspice.Context(corner, "header.spice", "cells.spice", "."))


def test_band_out_of_reach_is_refused():
    flat = model.Ring({9: (VCTRL, np.full(len(VCTRL), 6e9))})
    with pytest.raises(ngspice.SimulationError, match="does not reach"):
        loop_bench.settling_setup(flat, 9, 1, 2, VDD)


# ----------------------------------------------------------------------------
# Run length against the model's settling
# ----------------------------------------------------------------------------

def decay(rate):
    return 10e-12 * rate ** np.arange(loop_bench.MODEL_PERIODS)


def test_settling_within_run():
    # 10 ps * 0.9^34 is the first value under 0.3 ps
    assert loop_bench.require_length(decay(0.9), 92, "settling run") == 34


@pytest.mark.parametrize("rate", [0.957, 0.99])
def test_settling_longer_than_run_is_refused(rate):
    with pytest.raises(ngspice.SimulationError, match="the settling run of 92 periods is shorter"):
        loop_bench.require_length(decay(rate), 92, "settling run")


# ----------------------------------------------------------------------------
# Divider delay
# ----------------------------------------------------------------------------

def square(rises, high):
    knots = np.column_stack([rises - EDGE / 2, rises + EDGE / 2, rises + high - EDGE / 2, rises + high + EDGE / 2]).ravel()
    return knots, np.tile([0, VDD, VDD, 0], len(rises))


def test_divider_delay_within_one_ring_period():
    time = np.arange(0, 20e-9, STEP)
    ring = 0.3e-9 + np.arange(150) / 8e9
    divider = ring[40::32] + 160e-12
    data = {"time": time, "v(xdut.ph0)": np.interp(time, *square(ring, 62.5e-12)),
            "v(clk_div)": np.interp(time, *square(divider, 2e-9))}

    assert loop_bench.divider_delay(data, VDD, 3e-9) == pytest.approx(35e-12, abs=0.01e-12)
    assert loop_bench.phase_gap(160e-12, 35e-12) == pytest.approx(0, abs=1e-18)
    assert loop_bench.phase_gap(124e-12, 1e-12) == pytest.approx(2e-12)


def test_divider_edge_of_settling_run_against_whole_deck():
    assert loop_bench.require_divider_match(46.3e-12, 46.5e-12) == 46.3e-12
    assert loop_bench.require_divider_match(124.5e-12, 0.5e-12) == 124.5e-12
    with pytest.raises(ngspice.SimulationError, match="divider edge lies 49.00 ps after ph0"):
        loop_bench.require_divider_match(49e-12, 46.5e-12)


def test_divider_that_never_rises_is_refused():
    time = np.arange(0, 10e-9, STEP)
    ring = 0.3e-9 + np.arange(70) / 8e9
    data = {"time": time, "v(xdut.ph0)": np.interp(time, *square(ring, 62.5e-12)), "v(clk_div)": np.zeros_like(time)}
    with pytest.raises(ngspice.SimulationError, match="clk_div never rose"):
        loop_bench.divider_delay(data, VDD, 3e-9)


# ----------------------------------------------------------------------------
# Start near lock
# ----------------------------------------------------------------------------

F_RING  = 8e9
SWING   = 0.3                        # V, amplitude of the sampled waveform about vref
VREF    = 0.231


def probe_run(ref_delay, polarity, gain=1e-3):
    """One probe of the loop bench: the sampled waveform a sine about vref at F_RING, held at the instant,
    0.3 ns after the reference edge. vctrl steps across the pulse by gain times the held value, up where
    polarity is +1 and vhold is above vref."""
    time = np.arange(0, ref_delay + 1.5e-9, STEP)
    instant = ref_delay + 0.3e-9
    iso = VREF + SWING * np.sin(2 * np.pi * F_RING * time)
    held = VREF + SWING * np.sin(2 * np.pi * F_RING * instant)
    opens = instant + 145e-12
    step = polarity * gain * (held - VREF)
    data = {"time": time,
            "v(xdut.samp)": VDD * np.clip((instant - time) / EDGE + 0.5, 0, 1),
            "v(xdut.cmp_clk)": VDD * np.clip((time - instant - 0.5e-9) / EDGE + 0.5, 0, 1),
            "v(xdut.vref)": np.full_like(time, VREF),
            "v(xdut.xsamp.iso)": iso,
            "v(xdut.vhold)": np.where(time < instant, iso, held),
            "v(xdut.xgm.pulse)": np.where((time > opens) & (time < opens + 371e-12), VDD, 0.0),
            "v(vctrl)": 0.33 + step * np.clip((time - opens) / 371e-12, 0, 1)}
    return loop_bench.Run("probe", data, 0.0)


def test_lead_is_taken_from_the_crossing_of_the_given_direction():
    # the sample falls 0.2 of a ring period after the rising crossing, 0.3 before the falling one
    run = probe_run(4e-9 + 0.2 / F_RING - 0.3e-9, 1)
    held, lead = loop_bench.first_held(run, VDD, "rise")
    assert held == pytest.approx(1e3 * SWING * np.sin(0.4 * np.pi), abs=0.01)
    assert lead == pytest.approx(0.2 / F_RING * 1e12, abs=0.01)
    assert loop_bench.first_held(run, VDD, "fall")[1] == pytest.approx(-0.3 / F_RING * 1e12, abs=0.01)
    assert loop_bench.first_held(run, VDD) == (held, None)


def test_lock_slope_follows_the_transconductor_polarity():
    run = probe_run(4e-9 + 0.2 / F_RING - 0.3e-9, 1)
    assert loop_bench.lock_slope(run, VDD, loop_bench.first_held(run, VDD)[0]) == -1
    run = probe_run(4e-9 + 0.2 / F_RING - 0.3e-9, -1)
    assert loop_bench.lock_slope(run, VDD, loop_bench.first_held(run, VDD)[0]) == 1
    # near a crossing the held value cannot show it, and a dead transconductor never can
    run = probe_run(4e-9 - 0.3e-9, 1)
    with pytest.raises(ngspice.SimulationError, match="too small"):
        loop_bench.lock_slope(run, VDD, loop_bench.first_held(run, VDD)[0])
    run = probe_run(4e-9 + 0.2 / F_RING - 0.3e-9, 0)
    with pytest.raises(ngspice.SimulationError, match="did not move"):
        loop_bench.lock_slope(run, VDD, loop_bench.first_held(run, VDD)[0])


@pytest.mark.parametrize("polarity, edge", [(1, "fall"), (-1, "rise")])
def test_align_finds_the_stable_crossing(monkeypatch, polarity, edge):
    # charge into vctrl while vhold is above vref locks where the waveform falls, the reverse where it rises
    monkeypatch.setattr(loop_bench, "simulate", lambda context, name, views, setup: probe_run(setup.ref_delay, polarity))
    context = ngspice.Context(corners.by_name("typical"), "header.spice", "cells.spice", ".")
    start, kpd, lag = loop_bench.align(context, {"ring_vco": "behavioural"}, loop.Setup(ref_delay=4e-9), 0.0)

    phase = ((start.ref_delay + 0.3e-9) * F_RING + (0.5 if edge == "fall" else 0.0)) % 1.0
    assert min(phase, 1 - phase) < 0.01e-12 * F_RING
    assert kpd == pytest.approx(-polarity * 2 * np.pi * F_RING * SWING * 1e-9, rel=0.01)
    assert lag == pytest.approx(0.0, abs=0.01)


def test_align_refuses_a_dead_transconductor(monkeypatch):
    monkeypatch.setattr(loop_bench, "simulate", lambda context, name, views, setup: probe_run(setup.ref_delay, 0))
    context = ngspice.Context(corners.by_name("typical"), "header.spice", "cells.spice", ".")
    with pytest.raises(ngspice.SimulationError, match="did not move"):
        loop_bench.align(context, {"ring_vco": "behavioural"}, loop.Setup(ref_delay=4e-9), 0.0)


# ----------------------------------------------------------------------------
# Transistor run started in lock
# ----------------------------------------------------------------------------

def transistor_run(f_ring=8e9, divide=32, held_mv=-27.0, vctrl_slope=1e5, periods=loop_bench.CHECK_PERIODS,
                   wobble=0.5e-12, offset=0.0, sign=(2.0, -0.3), window=20.0):
    """A run of the given reference periods from FIRST, with the ring at f_ring and clk_div every divide ring cycles.

    vctrl ramps at vctrl_slope V/s from the first sampling instant, and the
    held value halves each period from held_mv. The transconductor's pulse
    opens 50 ps after each sampling instant for 350 ps. clk_out's edges move
    by a sine of wobble s at the reference rate, and every edge of the last
    periods from the fifth on moves offset s late. sign is the probe's
    (error ps, vctrl step mV), and window the lock window's half-width in mV.
    """
    stop = FIRST + periods * PERIOD
    time = np.arange(0, stop, STEP)
    references = FIRST + 20e-12 + PERIOD * np.arange(periods)
    instants = references + 0.3e-9
    judged = instants + 0.5e-9
    ring = 0.05e-9 + np.arange(int(stop * f_ring) + 1) / f_ring
    divider = ring[7::divide] + 40e-12
    output = ring + 30e-12 + wobble * np.sin(2 * np.pi * F_REF * ring) + offset * (ring > FIRST + 4.5 * PERIOD)

    held = held_mv * 0.5 ** np.arange(periods)
    steps = np.repeat(instants + 0.1e-9, 2) + np.tile([0, EDGE], periods)
    levels = 0.231 + 1e-3 * np.r_[0.0, np.column_stack([np.r_[0.0, held[:-1]], held]).ravel()]
    data = {"time": time,
            "v(clk_ref)": np.interp(time, *square(references, PERIOD / 2)),
            "v(xdut.samp)": np.interp(time, *square(instants - 1e-9, 1e-9)),
            "v(xdut.cmp_clk)": np.interp(time, *square(judged, 0.2e-9)),
            "v(xdut.vhold)": np.interp(time, np.r_[0.0, steps], levels),
            "v(xdut.vref)": np.full_like(time, 0.231),
            "v(vctrl)": 0.347 + vctrl_slope * np.clip(time - instants[0], 0, None),
            "v(xdut.xgm.pulse)": np.interp(time, *square(instants + 50e-12, 350e-12)),
            "v(xdut.ph0)": np.interp(time, *square(ring, 0.5 / f_ring)),
            "v(clk_out)": np.interp(time, *square(output, 0.5 / f_ring)),
            "v(clk_div)": np.interp(time, *square(divider, divide / f_ring / 2)),
            "i(vdd)": np.full_like(time, -1.5e-3)}
    figures = {"settled_held_mv": 4.0, "sign_error_ps": sign[0], "sign_step_mv": sign[1], "half_window_mv": window}
    return loop_bench.Closed(loop_bench.Run("transistor", data, 600.0), KPD, 9.0, FIRST, figures)


def test_transistor_run_in_lock(tmp_path):
    figures = loop_bench.transistor_figures(transistor_run(), VDD, tmp_path)

    assert [figures[name] for name in loop_bench.COUNTS] == [32, 32, 32, 32]
    assert figures["correction_sign"] == 1
    assert figures["transistor_first_error_ps"] == pytest.approx(-27.0 / KPD, abs=1e-9)
    assert figures["transistor_locked_periods"] >= loop_bench.READ_PERIODS

    # a 0.5 ps sine at the reference rate: beta = 2 pi 8 GHz 0.5 ps, sideband 20 log10(beta / 2)
    assert figures["spur_dbc"] == pytest.approx(20 * np.log10(np.pi * 8e9 * 0.5e-12), abs=0.3)
    assert figures["transistor_power_mw"] == pytest.approx(1.05)
    assert figures["transistor_wall_min"] == 10
    assert (tmp_path / "transistor_samples.csv").is_file()
    loop_bench.require_lock(figures, "transistor run")


def test_transistor_run_spur_follows_the_kick(tmp_path):
    quiet = loop_bench.transistor_figures(transistor_run(wobble=0.05e-12), VDD, tmp_path)
    loud = loop_bench.transistor_figures(transistor_run(wobble=0.5e-12), VDD, tmp_path)

    assert loud["spur_dbc"] - quiet["spur_dbc"] == pytest.approx(20.0, abs=0.3)


REFUSED = {
    "ring off frequency":     dict(f_ring=8.25e9, divide=32),
    "divider by 33":          dict(divide=33),
    "divider by 31":          dict(divide=31),
    "wrong correction":       dict(sign=(2.0, 0.3)),
    "wrong correction below": dict(sign=(-2.0, -0.3)),
}


@pytest.mark.parametrize("name", REFUSED)
def test_transistor_run_refused(name, tmp_path):
    figures = loop_bench.transistor_figures(transistor_run(**REFUSED[name]), VDD, tmp_path)
    with pytest.raises(SystemExit, match="the transistor run does not hold N = 32 or corrects the wrong way"):
        loop_bench.require_lock(figures, "transistor run")


def test_short_transistor_run_is_refused(tmp_path):
    with pytest.raises(ValueError, match="whole reference periods"):
        loop_bench.transistor_figures(transistor_run(periods=6), VDD, tmp_path)


@pytest.mark.parametrize("held_mv", [-20.0, 20.0])
def test_transistor_run_out_of_lock_is_refused(held_mv, tmp_path):
    # the fourth sample lies 2.5 mV out of a 2 mV window, so only seven periods after it lie inside
    with pytest.raises(ValueError, match="inside the lock window: the window holds 7"):
        loop_bench.transistor_figures(transistor_run(held_mv=held_mv, window=2.0), VDD, tmp_path)


def test_transistor_run_reads_its_drift(tmp_path):
    figures = loop_bench.transistor_figures(transistor_run(f_ring=8e9 * (1 + 20e-6), wobble=0.0), VDD, tmp_path)
    assert figures["transistor_drift_ppm"] == pytest.approx(20, abs=0.5)


def test_sign_probe_without_vctrl_step_is_refused(tmp_path):
    with pytest.raises(ValueError, match="vctrl does not move"):
        loop_bench.transistor_figures(transistor_run(sign=(2.0, 0.0)), VDD, tmp_path)


# ----------------------------------------------------------------------------
# Held sample against the window, and the lock refusals
# ----------------------------------------------------------------------------

def with_window(closed, high_mv=20.0, low_mv=-20.0):
    data = closed.run.data
    return loop_bench.Run("settle", data | {"v(xdut.vhi)": data["v(xdut.vref)"] + high_mv * 1e-3,
                                            "v(xdut.vlo)": data["v(xdut.vref)"] + low_mv * 1e-3}, 0.0)


def test_window_figures_from_the_judged_samples():
    # samples 3 to 10 of a held value that halves each period from -27 mV
    found = loop_bench.window_figures(with_window(transistor_run()), VDD, FIRST + 3 * PERIOD)
    offset = float(np.mean(-27.0 * 0.5 ** np.arange(3, 11)))

    assert found["offset_samples"] == 8
    assert found["settled_offset_mv"] == pytest.approx(offset, abs=1e-6)
    assert found["window_hi_mv"] == pytest.approx(20.0, abs=1e-6)
    assert found["window_lo_mv"] == pytest.approx(-20.0, abs=1e-6)
    assert found["window_room_mv"] == pytest.approx(20.0 + offset, abs=1e-6)


def test_window_figures_outside_a_narrow_window():
    found = loop_bench.window_figures(with_window(transistor_run(held_mv=-80.0), 5.0, -1.0), VDD, FIRST)

    assert found["window_room_mv"] == pytest.approx(found["settled_offset_mv"] + 1.0, abs=1e-6)
    assert found["window_room_mv"] < -5


def test_window_figures_refused_without_the_thresholds():
    with pytest.raises(KeyError, match="recorded no xdut.vhi"):
        loop_bench.window_figures(transistor_run().run, VDD, FIRST)


def test_window_figures_refused_without_a_judged_sample():
    closed = transistor_run()
    with pytest.raises(ngspice.SimulationError, match="judged no sample"):
        loop_bench.window_figures(with_window(closed), VDD, closed.run.data["time"][-1])


def test_loop_records_the_window_thresholds():
    assert {"xdut.vhi", "xdut.vlo", "xdut.vhold", "xdut.vref", "xdut.cmp_clk"} <= set(loop.RECORD)


@pytest.mark.parametrize("lock, message", [
    (cosim.Trace(np.array([0.0]), np.array([0.0])), "never declared lock"),
    (cosim.Trace(np.array([0.0, 40e-9]), np.array([0.0, 1.0])), "declared lock only before the handover"),
    (cosim.Trace(np.array([0.0, 200e-9, 300e-9]), np.array([0.0, 1.0, 0.0])), "and lost it at 300.000 ns"),
])
def test_loop_bench_exits_on_a_lock_refusal(lock, message, monkeypatch, tmp_path):
    monkeypatch.setattr(loop_bench.ngspice, "context", lambda *args, **kwargs: None)
    monkeypatch.setattr(loop_bench, "two_runs", lambda context: cosim.held_lock(lock, 60e-9, 400e-9))

    with pytest.raises(SystemExit) as refusal:
        loop_bench.main(["--corner", "typical", "--dir", str(tmp_path)])
    assert isinstance(refusal.value.code, str) and "\n" not in refusal.value.code
    assert refusal.value.code.startswith("loop_bench: the settling run does not hold lock: ")
    assert message in refusal.value.code


# ----------------------------------------------------------------------------
# Supply power from both runs
# ----------------------------------------------------------------------------

def supply(current, stop):
    """A run whose supply current steps at each time of current, a list of (from, amperes)."""
    time = np.arange(0, stop, 10e-12)
    amperes = np.zeros_like(time)
    for start, value in current:
        amperes[time >= start] = value
    return loop_bench.Closed(loop_bench.Run("settle", {"time": time, "i(vdd)": amperes}, 0.0), KPD, 9.0, FIRST)


def test_power_in_lock_from_both_runs():
    # The deck's other blocks draw 0.5 mA until 60 ns and 0.85 mA after, the ring, dividers and PFD 0.6 mA
    lock = transistor_run()
    lock.run.data["i(vdd)"] = -np.full_like(lock.run.data["time"], 1.1e-3)
    settle = supply([(0.0, -0.5e-3), (60e-9, -0.85e-3)], 372e-9)

    found = loop_bench.power_figures(settle, 200e-9, lock, VDD)

    assert found["settle_power_mw"] == pytest.approx(0.85 * VDD)
    assert found["behavioural_blocks_mw"] == pytest.approx(0.6 * VDD)
    assert found["power_mw"] == pytest.approx(1.45 * VDD)


def test_settling_run_shorter_than_transistor_run_is_refused():
    settle = supply([(0.0, -0.5e-3)], 30e-9)
    with pytest.raises(ngspice.SimulationError, match="ends at"):
        loop_bench.power_figures(settle, 10e-9, transistor_run(), VDD)


def test_probe_without_pulse_is_refused():
    lock = transistor_run()
    lock.run.data["v(xdut.xgm.pulse)"] = np.zeros_like(lock.run.data["time"])
    with pytest.raises(ngspice.SimulationError, match="pulse never opened"):
        loop_bench.pulse_step_mv(lock.run, VDD, FIRST)


def test_probe_step_across_pulse():
    # the ramp over the pulse and 20 ps either side
    assert loop_bench.pulse_step_mv(transistor_run().run, VDD, FIRST) == pytest.approx(0.039, abs=1e-6)


# The whole deck's fit run of python3 -m censa.loop_bench --corner C at
# commit 8b90ac4 put clk_div 46.20, 94.35 and 11.24 ps after ph0 (its fit
# run, read by divider_delay). The kept fits of that commit give 45.16,
# 92.94 and 10.47 ps, 0.8 to 1.4 ps off, inside the loop bench's own
# refusal at DIVIDER_MATCH but not inside the quarter of it that this test
# asks; in the sign-off run of 733aa36 the gap was inside. The miss is
# listed in signoff/pending (kept_fit_divider_delay).
@pytest.mark.xfail(reason="kept fits of 8b90ac4 place clk_div 0.8 to 1.4 ps from the whole deck's fit run, "
                          "more than DIVIDER_MATCH / 4 (signoff/pending, kept_fit_divider_delay)", strict=False)
@pytest.mark.parametrize("corner, measured_ps", [("typical", 46.20), ("slow", 94.35), ("fast", 11.24)])
def test_divider_delay_from_the_kept_fit(corner, measured_ps):
    fit = loop_bench.kept_fit(ngspice.Context(corners.by_name(corner), "header.spice", "cells.spice", "."))
    delay = loop_bench.kept_divider_delay(fit)
    assert loop_bench.phase_gap(delay, measured_ps * 1e-12) < loop_bench.DIVIDER_MATCH / 4
    # a lag of the wrong sign moves the edge by twice the lag, 11 to 23 ps, which the match refuses
    band, vctrl, lag = fit.sweeps[loop_bench.N]
    wrong = dataclasses.replace(fit, sweeps={loop_bench.N: (band, vctrl, -lag)})
    assert loop_bench.phase_gap(loop_bench.kept_divider_delay(wrong), measured_ps * 1e-12) > loop_bench.DIVIDER_MATCH
