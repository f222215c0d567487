# ============================================================================
# test_model.py                     Edge-by-edge model and its figures
# ============================================================================

import dataclasses
import math

import numpy as np
import pytest

from censa import analysis, blocks, gm_check, loop, loop_bench, measure, model, ngspice, snapshot

F0 = 8e9
KVCO = 3.3e9
VCTRL = np.array([0.15, 0.2375, 0.325, 0.4125, 0.5])


def ring():
    return model.Ring({band: (VCTRL, F0 * (1 + 0.065 * (band - 9)) + KVCO * (VCTRL - 0.325)) for band in range(16)})


def detector(gain=3e-14, lock=0.3, kick=0.0):
    phase = np.linspace(0, 1, 64, endpoint=False)
    shape = np.sin(2 * np.pi * (phase - lock))
    return model.Detector(f_ring=F0, code=3, phase=phase, charge=-gain / (2 * np.pi) * shape, held=0.1 * shape,
                          kick=np.full(64, kick), pulse_delay=50e-12, pulse_width=375e-12)


def parameters(gain=3e-14, leak=0.0, kick=0.0):
    return model.Parameters(ring=ring(), detectors=(detector(gain, kick=kick),), gm_ratio={0: 0.35, 1: 0.5, 2: 0.7, 3: 1.0},
                            filter=model.Filter(2e3, 32e-12, 1.5e-12), helper=model.Helper(300e-12, 300e-12, 2e-4, 2e-4, leak),
                            divider_phase=0.1, leak=leak, sign=-1)


# ----------------------------------------------------------------------------
# Filter
# ----------------------------------------------------------------------------

def test_filter_matches_fine_integration():
    filter_ = model.Filter(2e3, 32e-12, 1.5e-12)
    v2, v1 = filter_.advance(0.3, 0.32, 20e-6, 1e-9)
    a2, a1, h = 0.3, 0.32, 1e-14
    for _ in range(100000):
        flow = (a2 - a1) / filter_.r
        a2, a1 = a2 + h * (20e-6 - flow) / filter_.c2, a1 + h * flow / filter_.c1
    assert v2 == pytest.approx(a2, abs=2e-6)
    assert v1 == pytest.approx(a1, abs=2e-6)


def test_filter_conserves_charge():
    filter_ = model.Filter(2e3, 32e-12, 1.5e-12)
    v2, v1 = filter_.advance(0.3, 0.3, 1e-3, 100e-12)
    assert filter_.c1 * v1 + filter_.c2 * v2 == pytest.approx(33.5e-12 * 0.3 + 1e-13, rel=1e-12)
    v2, v1 = filter_.advance(v2, v1, 0.0, 1e-6)
    assert v2 == pytest.approx(v1, abs=1e-12)


# ----------------------------------------------------------------------------
# Ring and detector
# ----------------------------------------------------------------------------

def test_ring_tune_and_gain():
    curves = ring()
    assert curves.tune(9, F0) == pytest.approx(0.325, abs=1e-6)
    assert curves.gain(9, 0.3) == pytest.approx(KVCO, rel=1e-6)
    assert curves.tune(9, 20e9) is None
    # beyond the measured range the curve goes on along its tangent
    assert curves.frequency(9, 0.6) == pytest.approx(F0 + KVCO * 0.275, rel=1e-9)


def test_lock_phase_is_the_stable_crossing():
    found = detector(lock=0.3)
    assert found.lock_phase(-1) == pytest.approx(0.3, abs=1e-3)
    assert found.lock_phase(+1) == pytest.approx(0.8, abs=1e-3)
    assert found.slope(0.3) == pytest.approx(-3e-14, rel=0.01)


def test_detector_without_stable_crossing_is_refused():
    flat = detector()
    flat = model.Detector(**{**flat.__dict__, "charge": np.full(64, 1e-15)})
    with pytest.raises(ValueError):
        flat.lock_phase(-1)


# ----------------------------------------------------------------------------
# Linearised loop
# ----------------------------------------------------------------------------

def test_crossover_follows_the_loop_gain():
    """Between the zero and the pole, |L| = |G| K R / (T w), so the crossover is |G| K R / (2 pi T)."""
    filter_ = model.Filter(2e3, 32e-12, 1.5e-12)
    matrices = model.period_matrices(filter_, 50e-12, 375e-12)
    for gain in (1.5e-14, 3e-14):
        response = model.response(-gain, KVCO, matrices)
        expected = gain * KVCO * filter_.r / (2 * math.pi * model.T_REF)
        assert response.crossover == pytest.approx(expected, rel=0.12)
        assert 1.3 < response.bandwidth / response.crossover < 1.9
    assert model.response(-3e-14, KVCO, matrices).margin > model.response(-1.5e-14, KVCO, matrices).margin


def test_wrong_feedback_sign_is_refused():
    matrices = model.period_matrices(model.Filter(2e3, 32e-12, 1.5e-12), 50e-12, 375e-12)
    with pytest.raises(ValueError):
        model.response(3e-14, KVCO, matrices)


# ----------------------------------------------------------------------------
# Edge-by-edge loop
# ----------------------------------------------------------------------------

def test_step_settles_and_counts_n():
    trace = model.Loop(parameters(), 32, 9, 3).start(0.325, 10e-12).run(300)
    assert trace.error[0] == pytest.approx(10e-12, rel=1e-6)
    assert np.all(np.abs(trace.error[-20:]) < 0.05e-12)
    assert np.diff(trace.cycles)[-50:] == pytest.approx(32, abs=1e-6)


def test_step_of_either_sign_is_corrected():
    for error in (8e-12, -8e-12):
        trace = model.Loop(parameters(), 32, 9, 3).start(0.325, error).run(30)
        assert abs(trace.error[10]) < abs(error) / 2


def test_edge_model_matches_the_linear_loop():
    """A small step: the edge-by-edge error and the linearised loop's agree."""
    p = parameters()
    trace = model.Loop(p, 32, 9, 3).start(0.325, 1e-12).run(60)
    a, b, c, d = model.period_matrices(p.filter, 50e-12, 375e-12)
    state, phase, linear = np.zeros(2), 1e-12 * F0, []
    for _ in range(60):
        linear.append(phase / F0)
        charge = -3e-14 * phase
        phase += KVCO * (c @ state + d * charge)
        state = a @ state + b * charge
    assert np.max(np.abs(trace.error - np.array(linear))) < 0.03e-12


def test_lower_gm_code_slows_the_step():
    fast = model.Loop(parameters(), 32, 9, 3).start(0.325, 10e-12).run(12)
    slow = model.Loop(parameters(), 32, 9, 0).start(0.325, 10e-12).run(12)
    assert slow.error[5] > fast.error[5]


def test_leakage_moves_the_lock_point():
    trace = model.Loop(parameters(leak=20e-9), 32, 9, 3).start(0.325, 0.0).run(400)
    # the sampler must return the leaked charge every period: Q = I T
    offset = 20e-9 * model.T_REF / 3e-14 / F0
    assert trace.error[-1] == pytest.approx(offset, rel=0.05)


@pytest.mark.parametrize("kick", [1e-12, -1e-12, 25e-15, -25e-15])
def test_constant_kick_is_made_up_by_vctrl(kick):
    """Each sample delays the ring by kick, so in lock the ring runs N cycles in T - kick.

    The loop is type II, so the sample settles back onto the lock point and
    vctrl carries the whole shift: f = N / (T - kick), N f_ref (1 + kick f_ref)
    to first order. A delay (positive kick) makes the next sample early
    against the ring, and vctrl rises.
    """
    trace = model.Loop(parameters(kick=kick), 32, 9, 3).start(0.325, 0.0).run(300)
    shift = (32 / (model.T_REF - kick) - F0) / KVCO

    assert trace.error[1] == pytest.approx(-kick, rel=1e-4)
    assert abs(trace.error[-1]) < 1e-3 * abs(kick)
    assert trace.vctrl[-1] - 0.325 == pytest.approx(shift, rel=1e-4)
    assert np.sign(trace.vctrl[-1] - 0.325) == np.sign(kick)
    assert np.diff(trace.cycles)[-50:] == pytest.approx(32, abs=1e-6)


def test_helper_pulls_a_far_lead():
    loop = model.Loop(parameters(), 32, 9, 3)
    loop.pfd_on = loop.pump_on = True
    loop.gm_on = False
    trace = loop.start(0.325, lead=600e-12).run(3)
    assert trace.up[0] > 0 and trace.dn[0] == 0
    assert trace.up[0] == pytest.approx(2e-4 * 300e-12, rel=0.1)


# ----------------------------------------------------------------------------
# Figures of the transistor run
# ----------------------------------------------------------------------------

def clocks(step_ps=0.0, settle=10):
    time = np.linspace(0, 30 * model.T_REF, 400001)
    clk_ref = 0.35 + 0.35 * np.sin(2 * np.pi * model.F_REF * (time - 1e-9))
    shift = np.where(time < settle * model.T_REF + 1e-9, step_ps * 1e-12, 0.0)
    clk_out = 0.35 + 0.35 * np.sin(2 * np.pi * F0 * (time + shift))
    return time, clk_ref, clk_out


def test_edge_errors_see_a_phase_step():
    time, clk_ref, clk_out = clocks(step_ps=5.0)
    references, errors = loop_bench.edge_errors(time, clk_ref, clk_out, 0.7, 12)
    assert np.abs(errors[-5:]).max() < 0.05e-12
    # the output ran 5 ps early, which a late sample means
    assert errors[3] == pytest.approx(5e-12, abs=0.05e-12)


def test_edge_errors_refuse_a_dead_output():
    time, clk_ref, clk_out = clocks()
    clk_out[len(time) // 2:] = 0.0
    with pytest.raises(ValueError):
        loop_bench.edge_errors(time, clk_ref, clk_out, 0.7, 12)


@pytest.mark.parametrize("wrong, fails", [(1.0, False), (0.7, True)])
def test_model_agreement_on_both_steps(wrong, fails, tmp_path):
    """The run is the kept typical fit's own model from 10 ps, then from 2 ps; the model compared has wrong times its charge."""
    fit, vdd = snapshot.load("typical")
    point = analysis.operating_point(fit, 32, vdd)
    large = model.Loop(fit.parameters, 32, point.band, point.gm).start(point.vctrl, 10e-12).run(70).error
    small = model.Loop(fit.parameters, 32, point.band, point.gm).start(point.vctrl, 2e-12).run(60).error
    scaled = dataclasses.replace(fit, parameters=dataclasses.replace(
        fit.parameters, detectors=tuple(dataclasses.replace(item, charge=wrong * item.charge)
                                        for item in fit.parameters.detectors)))

    found = loop_bench.model_agreement("run", np.r_[large, small], {"large_step": (0, 70), "small_step": (70, 130)},
                                       scaled, point, tmp_path)

    assert (found["step_error_pct"] > 20) == fails
    assert found["step_error_pct"] == max(found["large_step_step_error_pct"], found["small_step_step_error_pct"])
    assert (tmp_path / "small_step_compare.csv").is_file()


# ----------------------------------------------------------------------------
# Netlist values
# ----------------------------------------------------------------------------

def test_filter_values_follow_the_corner():
    class Corner:
        res_scale, cap_scale = 1.2, 0.8

    text = (".subckt loop_filter vdd vss vctrl vpreset preset mc=0\nR1 vctrl nc1 {2e3*res_scale}\n"
            "C1 nc1 vss {32e-12*cap_scale}\nC2 vctrl vss 1.5p\n.ends loop_filter\n")
    found = blocks.filter_values(text, Corner)
    assert (found.r, found.c1, found.c2) == pytest.approx((2.4e3, 25.6e-12, 1.5e-12))


def test_unreadable_value_is_refused():
    with pytest.raises(Exception):
        blocks.spice_value("{__import__('os')}", {})
    with pytest.raises(Exception):
        blocks.spice_value("two", {})
    with pytest.raises(Exception):
        blocks.filter_values(".subckt other a b\n.ends\n", None)


def test_ring_phase_counts_cycles():
    edges = np.arange(10) * 125e-12
    assert blocks.ring_phase(edges, np.array([0.0, 62.5e-12, 300e-12])) == pytest.approx([0.0, 0.5, 2.4])
    with pytest.raises(Exception):
        blocks.ring_phase(edges, np.array([-1e-12]))
    with pytest.raises(Exception):
        blocks.ring_phase(edges, np.array([2e-9]))


def test_transfer_refuses_a_short_sweep():
    time = np.linspace(0, 20e-9, 2001)
    square = lambda period, delay=0.0: 0.7 * (((time - delay) % period) < period / 2)
    data = {"time": time, "v(xdut.ph0)": square(125e-12), "v(xdut.samp)": square(4e-9, 2e-9),
            "v(clk_ref)": square(4e-9), "v(xdut.cmp_clk)": square(4e-9, 1e-9), "v(clk_div)": square(4e-9),
            "v(xdut.vhold)": np.zeros_like(time), "v(xdut.vref)": np.zeros_like(time),
            "v(xdut.xgm.pulse)": np.zeros_like(time), "i(vhold)": np.zeros_like(time)}
    with pytest.raises(Exception, match="sampling instants"):
        blocks.transfer(data, 0.7, 3)


def test_divider_turn_reads_a_known_phase():
    # clk_div rises 30 ps after every 32nd ph0 edge, and the PFD sees it 5 ps later
    time = np.arange(0, 20e-9, 0.5e-12)
    ring_edges = np.arange(0.1e-9, 20e-9, 125e-12)
    clk_div = 0.7 * (((time - ring_edges[0] - 30e-12) % 4e-9) < 2e-9) * (time > ring_edges[0] + 30e-12)
    turn = blocks.divider_turn(time, clk_div, ring_edges, 1e-9, 5e-12, 0.7)
    assert turn == pytest.approx(35 / 125, abs=0.01)
    later = blocks.divider_turn(time, np.roll(clk_div, 20), ring_edges, 1e-9, 5e-12, 0.7)
    assert later == pytest.approx(45 / 125, abs=0.01)
    with pytest.raises(ngspice.SimulationError, match="no edge"):
        blocks.divider_turn(time, np.zeros_like(time), ring_edges, 1e-9, 5e-12, 0.7)


@pytest.mark.parametrize("divider", [True, False])
def test_sweep_views_leave_out_only_what_does_not_act(divider):
    views = blocks.sweep_views(divider)
    assert set(views) == set(loop.BLOCKS)
    assert views["fll_pfd"] == "reset"
    assert views["swallow_counter"] == ("transistor" if divider else "idle")
    assert all(view == "transistor" for name, view in views.items() if name not in ("fll_pfd", "swallow_counter"))


@pytest.mark.parametrize("name, view", [("fll_pfd", "reset"), ("swallow_counter", "idle")])
def test_stand_ins_have_the_ports_of_their_block(name, view):
    def ports(text):
        lines = text.splitlines()
        start = next(index for index, line in enumerate(lines) if line.lower().startswith(f".subckt {name} "))
        words = lines[start].split()[2:]
        for line in lines[start + 1:]:
            if not line.startswith("+"):
                break
            words += line[1:].split()
        return [word for word in words if "=" not in word]

    assert ports(loop.block_text(name, view)) == ports(loop.block_text(name, "transistor"))


def test_pulse_timing_takes_the_pulse_after_each_sample():
    # a stray pulse, as the flops may give at start-up, opens 50 ps before the first sample;
    # each sample's own opens 145 ps after it
    time = np.arange(0, 12e-9, 1e-12)
    instants = np.array([4.3e-9, 8.3e-9])
    pulse = np.zeros_like(time)
    for start, stop in [(4.25e-9, 4.4e-9), *zip(instants + 145e-12, instants + 516e-12)]:
        pulse[(time > start) & (time < stop)] = 0.7
    delays, widths = blocks.pulse_timing(time, pulse, instants, 0.7)
    assert delays == pytest.approx([145e-12, 145e-12], abs=2e-12)
    assert widths == pytest.approx([371e-12, 371e-12], abs=2e-12)
    with pytest.raises(Exception, match="did not open"):
        blocks.pulse_timing(time, np.where(time < 9e-9, 0.0, 0.7), instants, 0.7)


# ----------------------------------------------------------------------------
# Kick against the twin with the reference held
# ----------------------------------------------------------------------------

def clock(edges, stop, step=1e-12, ramp=10e-12):
    """A clock through vdd = 0.7 with straight 10 ps edges centred on the given times, sampled every step."""
    time = np.arange(0, stop, step)
    corners = np.sort(np.r_[edges - ramp / 2, edges + ramp / 2])
    levels = 0.7 * np.tile([0, 1, 1, 0], len(edges) // 2 + 1)[:len(corners)]
    return time, np.interp(time, corners, levels)


def twin_edges(kick, periods=6, f_ring=8e9):
    """Rising and falling edges of a clock at f_ring, and the same clock delayed by kick at each sample."""
    samples = 4e-9 + 4e-9 * np.arange(periods) + 0.3e-9
    rising = 0.05e-9 + np.arange(int(max(30e-9, samples[-1] + 2e-9) * f_ring)) / f_ring
    delayed = rising + kick * np.searchsorted(samples, rising)
    square = lambda edges: np.sort(np.r_[edges, edges + 0.5 / f_ring])
    return samples, square(rising), square(delayed)


def held_twin(free, sweep_time, sweep, stop=30e-9):
    """The twin's clk_out edges as the bench takes them: its own run's up to stop, carried on by their fitted
    period to as many rising edges as the sweep has."""
    free = free[free < stop - 0.1e-9]
    time, held = clock(free[:len(free) // 2 * 2], stop)
    return blocks.free_edges(time, held, 0.7, len(measure.crossings(sweep_time, sweep, 0.35, "rise")))


@pytest.mark.parametrize("kick", [25e-15, -25e-15, 1e-12])
def test_kick_from_twin_with_known_shift(kick):
    samples, free, kicked = twin_edges(kick)
    time, sweep = clock(kicked, 30e-9)

    found = blocks.kicks(time, sweep, held_twin(free, time, sweep), samples, 0.7)

    assert found == pytest.approx(np.full(len(samples) - 1, kick), rel=0.02, abs=2e-16)


@pytest.mark.parametrize("kick", [25e-15, -40e-15])
def test_kick_from_a_short_twin_carried_on(kick):
    """A twin of blocks.TWIN_LENGTH gives the kick over a sweep almost three times as long."""
    samples, free, kicked = twin_edges(kick, periods=20)
    time, sweep = clock(kicked, 88e-9)
    found = blocks.kicks(time, sweep, held_twin(free, time, sweep, blocks.TWIN_LENGTH), samples, 0.7)

    assert samples[-1] > 2.5 * blocks.TWIN_LENGTH
    assert np.mean(found) == pytest.approx(kick, rel=0.02, abs=2e-16)


def test_short_twin_of_a_wrong_period_gives_a_wrong_kick():
    """The carried-on edges follow the twin's own period: a twin 1 fs a cycle slow moves the kick by 32 fs."""
    samples, free, kicked = twin_edges(-40e-15, periods=20)
    time, sweep = clock(kicked, 88e-9)
    slow = free[0] + (free - free[0]) * (1 + 1e-15 * 8e9)
    found = blocks.kicks(time, sweep, held_twin(slow, time, sweep, blocks.TWIN_LENGTH), samples, 0.7)
    assert np.mean(found) == pytest.approx(-40e-15 - 32e-15, abs=3e-15)


def test_twin_too_short_to_fit_is_refused():
    _, free, _ = twin_edges(0.0)
    short = free[free < blocks.TWIN_FIT_FROM + 2e-9]
    time, held = clock(short[:len(short) // 2 * 2], blocks.TWIN_FIT_FROM + 2e-9)
    with pytest.raises(ngspice.SimulationError, match="too few to fit"):
        blocks.free_edges(time, held, 0.7, 200)


def test_kick_with_unpaired_edges_is_refused():
    samples, free, kicked = twin_edges(0.0)
    time, sweep = clock(kicked[:-40], 30e-9)
    twin = held_twin(free, time, sweep)
    with pytest.raises(ngspice.SimulationError, match="rising edges against"):
        blocks.kicks(time, sweep, np.r_[twin, twin[-1] + np.arange(1, 21) * 125e-12], samples, 0.7)


def test_kick_with_drifting_twin_is_refused():
    samples, free, kicked = twin_edges(10e-12)
    time, sweep = clock(kicked, 30e-9)
    with pytest.raises(ngspice.SimulationError, match="no longer pair"):
        blocks.kicks(time, sweep, held_twin(free, time, sweep), samples, 0.7)


def test_settling_run_model_leaves_the_kick_out():
    fit, _ = snapshot.load("typical")
    quiet = loop_bench.without_kick(fit)
    assert all(not np.any(item.kick) for item in quiet.parameters.detectors)
    assert any(np.any(item.kick) for item in fit.parameters.detectors)
    assert [item.charge.tolist() for item in quiet.parameters.detectors] == \
        [item.charge.tolist() for item in fit.parameters.detectors]


def test_model_agreement_that_cannot_be_read_leaves_its_figure_out(tmp_path, capsys):
    fit, vdd = snapshot.load("typical")
    point = analysis.operating_point(fit, 32, vdd)
    large = model.Loop(fit.parameters, 32, point.band, point.gm).start(point.vctrl, 10e-12).run(70).error
    flat = np.full(30, 2e-12)        # a run whose loop never answered the step

    found = loop_bench.model_agreement("run", np.r_[large, flat], {"large_step": (0, 70), "small_step": (70, 100, 0.0)},
                                       fit, point, tmp_path)

    assert "step_error_pct" not in found and "large_step_step_error_pct" in found
    assert "small step: the model agreement cannot be read" in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Transconductor codes against the kept fit
# ----------------------------------------------------------------------------

def test_gm_check_passes_codes_equal_to_the_kept_fit():
    kept = gm_check.kept_charge("typical")
    assert all(row[4] for row in gm_check.compare(dict(kept), kept))


def test_gm_check_fails_a_code_moved_past_its_tolerance():
    kept = gm_check.kept_charge("typical")
    moved = dict(kept) | {2: kept[2] * (1 - gm_check.TOLERANCE - 0.01)}
    rows = gm_check.compare(moved, kept)
    assert [row[0] for row in rows if not row[4]] == [2]
    slight = dict(kept) | {2: kept[2] * (1 - gm_check.TOLERANCE + 0.01)}
    assert all(row[4] for row in gm_check.compare(slight, kept))
