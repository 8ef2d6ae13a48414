import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest

from kotlane import model
from kotlane.measure import MeasureError

CASES = Path(__file__).parent / "cases"
PS = 1e-12
NS = 1e-9
FREF = 600e6
T = 1 / FREF


@pytest.fixture
def params():
    return model.load_params(CASES / "model_params_tt.json")


# PARAMETERS

def test_hand_written_tt_parameters_load(params):
    assert params["corner"] == "tt"
    assert len(params["bands"]) == 4


@pytest.mark.parametrize("edit", [
    lambda p: p.pop("cap_f"),
    lambda p: p["trips_v"].update(in_low="missing: vc_mon has no inner pair"),
    lambda p: p["trips_v"].update(low_release=0.55),
    lambda p: p["bands"][2]["cell_ps"].reverse(),
    lambda p: p["bands"].pop(),
    lambda p: p["pump"]["up_ua"].pop(),
    lambda p: p.update(pulse_ps=float("nan")),
    lambda p: p.pop("charge"),
    lambda p: p["charge"]["600"].pop("offset_ps"),
    lambda p: p["charge"]["300"].pop("chord_dn_ua"),
    lambda p: p["charge"]["600"].update(vc_v=1.6),
    lambda p: p["charge"]["600"].update(gain_ua=0.0),
    lambda p: p["charge"]["300"].update(reach_up_ps=-3.0),
    lambda p: p["charge"]["600"].update(offset_ps=90.0),
    lambda p: p["charge"].update({"450": p["charge"]["600"]}),
    lambda p: p["charge"].clear(),
    lambda p: p.pop("monitor_delay_ns"),
    lambda p: p["monitor_delay_ns"].pop("high_release"),
    lambda p: p["monitor_delay_ns"].update(in_low=-1.0),
    lambda p: p["monitor_delay_ns"].update(in_high="missing: vc_mon has no inner pair"),
])
def test_unusable_parameters_fail(params, edit):
    broken = copy.deepcopy(params)
    edit(broken)
    with pytest.raises(MeasureError):
        model.check_params(broken)


def flat_pump(params, up, dn, offset_ps, near=None, chord=None, reach_ps=0.0):
    """DC currents up and dn at every vc, and a charge curve at both lock points with the
    near and chord slopes in uA (the DC currents when None)."""
    flat = copy.deepcopy(params)
    flat["pump"] = {"vc": [0.4, 1.5], "up_ua": [up, up], "dn_ua": [dn, dn]}
    flat["pulse_ps"] = 181.0
    for curve in flat["charge"].values():
        curve.update(offset_ps=offset_ps, gain_ua=near or up, chord_up_ua=chord or up, chord_dn_ua=chord or dn,
                     reach_up_ps=reach_ps, reach_dn_ps=reach_ps)
    return flat


@pytest.mark.parametrize("up, dn, offset, skew", [
    # The later pulse is the 181 ps pulse less the 1 ps gate, and its DC mismatch alone
    # gives 180 ps * 1 uA / 50 uA = 3.6 ps.
    (50.0, 51.0, 15.0, 3.6 - 15.0),
    (51.0, 50.0, 15.0, -3.6 - 15.0),
    (50.0, 51.0, -15.0, 3.6 + 15.0),
    (50.0, 50.0, 0.0, 0.0),
])
def test_detector_skew_moves_the_zero_to_the_offset(params, up, dn, offset, skew):
    assert model.detector_skew(flat_pump(params, up, dn, offset), FREF) == pytest.approx(skew * PS, abs=1e-15)


@pytest.mark.parametrize("reach_ps, skew", [
    # 1 uA over 180 ps is 0.18 fC, which 100 uA carries in 1.8 ps, all within a 5 ps reach.
    (5.0, 1.8),
    # A 1 ps reach carries 0.1 fC and 60 uA the other 0.08 fC in 1.33 ps.
    (1.0, 1.0 + 0.08 / 0.06),
])
def test_detector_skew_follows_the_shaped_pump(params, reach_ps, skew):
    shaped = flat_pump(params, 50.0, 51.0, 0.0, near=100.0, chord=60.0, reach_ps=reach_ps)
    assert model.detector_skew(shaped, FREF) == pytest.approx(skew * PS, abs=1e-15)


def test_charge_curve_of_the_nearer_lock_point(params):
    edited = copy.deepcopy(params)
    edited["charge"]["300"]["offset_ps"] = -4.0
    assert model.lock_offset(edited, 420e6) == pytest.approx(-4.0 * PS)
    assert model.lock_offset(edited, 430e6) == pytest.approx(15.1 * PS)
    edited["charge"].pop("300")
    with pytest.raises(MeasureError, match="300 MHz"):
        model.lock_offset(edited, 300e6)


def test_tables_carry_the_pump_shape(params):
    shaped = flat_pump(params, 50.0, 40.0, 0.0, near=100.0, chord=60.0, reach_ps=5.0)
    text = model.tables_text(shaped, model.fit_bands(shaped), fref=FREF)
    # Up: chord 60/50 and near 100/50; dn: chord 60/40 and near 100/40.
    assert "(v(up_a) + 0.2*v(up_only_a) + 0.8*v(up_near_a))" in text
    assert "(v(dn_a) + 0.5*v(dn_only_a) + 1*v(dn_near_a))" in text
    assert ".model reach_up d_buffer(rise_delay=5e-12 fall_delay=5e-12)" in text


def test_deck_carries_the_skew_and_the_monitor_delays(tmp_path, params):
    deck = model.write_deck(tmp_path, flat_pump(params, 50.0, 51.0, 15.0), model.Stimulus(FREF), model.Forced(1),
                            10, 0.9)
    text = deck.read_text()
    assert ".param detector_skew=-1.14e-11\n" in text
    assert ".param delay_high=3e-08\n" in text and ".param delay_in_low_release=1.5e-08\n" in text
    assert "adelay_fb fb_d fb_late feedback_input\n" in text


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "params.json"
    path.write_text((CASES / "model_params_tt.json").read_text()[:200])
    with pytest.raises(MeasureError):
        model.load_params(path)
    with pytest.raises(MeasureError):
        model.load_params(tmp_path / "absent.json")


# BAND TABLES

def test_band_fit_follows_its_table_and_inverts(params):
    fits = model.fit_bands(params)
    for fit, band in zip(fits, params["bands"]):
        cell = fit.line_delay(np.array(band["vc"])) / 8 / PS
        np.testing.assert_allclose(cell, band["cell_ps"], rtol=2e-3)
    vc = fits[1].lock_vc(T, params["vdd"])
    assert fits[1].line_delay(vc) == pytest.approx(T, rel=1e-9)
    assert fits[1].line_gain(vc) < 0


def test_band_fit_continues_on_the_tangent(params):
    fit = model.fit_bands(params)[0]
    step = 0.05
    inside = np.log(fit.line_delay(fit.hi)) - np.log(fit.line_delay(fit.hi - 1e-6))
    outside = np.log(fit.line_delay(fit.hi + step)) - np.log(fit.line_delay(fit.hi))
    assert outside == pytest.approx(inside / 1e-6 * step, rel=1e-3)


def test_band_fit_refuses_a_table_a_cubic_cannot_follow(params):
    broken = copy.deepcopy(params)
    broken["bands"][1]["cell_ps"] = [300.0, 299.0, 200.0, 199.0, 120.0, 119.0, 60.0]
    with pytest.raises(MeasureError):
        model.fit_bands(broken)


def without_offset(params):
    edited = copy.deepcopy(params)
    edited.pop("charge")
    return edited


def test_search_rule_picks_known_bands(params):
    params = without_offset(params)
    at600 = model.search_band(params, 600e6)
    at300 = model.search_band(params, 300e6)
    assert (at600.band, at300.band) == (1, 3)
    assert at600.vc == pytest.approx(0.918, abs=0.005)
    assert at300.vc == pytest.approx(1.004, abs=0.005)
    assert not (at600.one_sided or at600.returned or at300.one_sided or at300.returned)
    assert model.search_band(params, 600e6)[0] == 1


def test_search_rule_leaves_a_band_without_drift_margin(params):
    # Band 1's lock point sits between the outer and inner low trips at this frequency.
    fit = model.fit_bands(params)[1]
    fref = 1 / float(fit.line_delay(0.65))
    assert model.search_band(params, fref)[0] == 2


def test_search_rule_fails_outside_the_range(params):
    with pytest.raises(MeasureError, match="above"):
        model.search_band(params, 1.2e9)
    with pytest.raises(MeasureError, match="below"):
        model.search_band(params, 150e6)


# SEARCH RULE ON SYNTHETIC BANDS
# Each band's cell delay is exponential in vc and meets T at 500 MHz at the vc given for
# it. Trips of the tt case: low 0.597, in_low 0.7, in_high_release 1.18, high_release 1.27.

def placed(params, lock_points, fref=500e6):
    edited = without_offset(params)
    cell = 1 / fref / 8 / PS
    vc = np.linspace(0.4, 1.6, 7)
    for band, point in zip(edited["bands"], lock_points):
        band["vc"] = list(vc)
        band["cell_ps"] = list(cell * np.exp(point - vc))
    return edited


@pytest.mark.parametrize("points, band, one_sided, returned", [
    ([0.90, 1.40, 1.70, 2.00], 0, False, False),
    ([1.22, 1.60, 1.90, 2.20], 0, True, False),      # band 0 in its high gap is kept
    ([0.65, 1.00, 1.40, 1.80], 1, False, False),
    ([0.65, 1.22, 1.60, 1.90], 1, True, False),      # low gap, then high gap: kept above the inner pair
    ([0.65, 1.29, 1.60, 1.90], 0, True, True),       # low gap, then above the high release: return
    ([0.65, 1.90, 2.00, 2.10], 0, True, True),       # the slower band cannot reach T at all
    ([0.30, 0.65, 1.29, 1.60], 1, True, True),
    ([0.20, 0.30, 0.65, 1.29], 2, True, True),
    ([0.20, 0.30, 0.50, 0.65], 3, True, False),      # band 3 is kept below the inner low trip
    ([0.55, 1.22, 1.60, 1.90], 1, True, False),      # band 0 left on vc_low, band 1 in its high gap
])
def test_search_rule_on_synthetic_bands(params, points, band, one_sided, returned):
    choice = model.search_band(placed(params, points), 500e6)
    assert (choice.band, choice.one_sided, choice.returned) == (band, one_sided, returned)
    assert choice.vc == pytest.approx(points[band], abs=1e-4)


@pytest.mark.parametrize("offset_ps", [20.0, -20.0])
def test_search_rule_locks_where_the_line_carries_the_offset(params, offset_ps):
    # Cell delay exp(point - vc) meets T + offset at vc = point - ln(1 + offset / T).
    edited = placed(params, [0.65, 1.00, 1.40, 1.80])
    edited["charge"] = copy.deepcopy(params["charge"])
    edited["charge"]["600"]["offset_ps"] = offset_ps
    choice = model.search_band(edited, 500e6)
    assert choice.band == 1
    assert choice.vc == pytest.approx(1.00 - math.log(1 + offset_ps * PS * 500e6), abs=1e-4)
    assert model.lock_offset(edited, 500e6) == pytest.approx(offset_ps * PS)
    assert model.lock_offset(without_offset(params), 500e6) == 0.0


def test_no_return_without_the_fallback_memory(params):
    # Band 0 is left on vc_low, so band 1 above the high release is kept and times out,
    # and so do bands 2 and 3 after it.
    with pytest.raises(MeasureError, match="timeout"):
        model.search_band(placed(params, [0.55, 1.29, 1.60, 1.90]), 500e6)


def test_a_kept_band_that_times_out_moves_on(params):
    # Tables out of order, so that the band after the timeout can lock.
    choice = model.search_band(placed(params, [0.55, 1.29, 1.00, 1.90]), 500e6)
    assert (choice.band, choice.returned, choice.one_sided) == (2, False, False)
    with pytest.raises(MeasureError, match="timeout"):
        model.search_band(placed(params, [0.55, 1.29, 1.40, 1.50]), 500e6)


@pytest.mark.parametrize("points, match", [
    ([1.29, 1.60, 1.90, 2.20], "above"),
    ([1.90, 2.00, 2.10, 2.20], "above"),
    ([0.20, 0.30, 0.40, 0.55], "below"),
])
def test_search_rule_out_of_range_on_synthetic_bands(params, points, match):
    with pytest.raises(MeasureError, match=match):
        model.search_band(placed(params, points), 500e6)


# BAND-EDGE REFERENCES

def scaled(params, cells_at_zero):
    """Bands with cell delay c exp(-vc) ps."""
    edited = without_offset(params)
    vc = np.linspace(0.4, 1.6, 7)
    for band, cell in zip(edited["bands"], cells_at_zero):
        band["vc"] = list(vc)
        band["cell_ps"] = list(cell * np.exp(-vc))
    return edited


def test_sweep_references_of_a_known_table(params):
    # Edges in MHz: band 1 in_low 599.33 and low 540.67, band 2 in_high_release 691.83 and
    # high_release 756.98, band 2 in_low 428.09 and low 386.19, band 3 in_high_release
    # 494.17 and high_release 540.70; the rest lie above 600 MHz.
    references = model.sweep_references(scaled(params, [300.0, 420.0, 588.0, 823.2]))
    expected = [384.26, 388.13, 425.95, 430.23, 491.69, 496.64, 533.0, 537.97, 543.38, 596.33]
    np.testing.assert_allclose(np.array(references) / 1e6, expected, rtol=0, atol=0.01)


@pytest.mark.parametrize("offset_ps", [15.0, -15.0])
def test_sweep_references_follow_the_offset(params, offset_ps):
    # Band 2's inner low trip edge at 428.09 MHz moves to 1 / (D - offset).
    table = scaled(params, [300.0, 420.0, 588.0, 823.2])
    table["charge"] = copy.deepcopy(params["charge"])
    for curve in table["charge"].values():
        curve["offset_ps"] = offset_ps
    delay = float(model.fit_bands(table)[2].line_delay(table["trips_v"]["in_low"]))
    edge = 1 / (delay - offset_ps * PS)
    assert (edge > 428.09e6) == (offset_ps > 0)
    megahertz = np.array(model.sweep_references(table)) / 1e6
    for side in (-1, 1):
        assert np.min(np.abs(megahertz - edge * (1 + side * 0.005) / 1e6)) < 0.01


def test_sweep_references_merge_and_keep_to_the_range(params):
    table = scaled(params, [300.0, 420.0, 588.0, 823.2])
    references = model.sweep_references(table, extra=(250e6, 533e6, 533.9e6, 535e6))
    megahertz = np.round(np.array(references) / 1e6, 2)
    assert 533.0 in megahertz and 535.0 in megahertz
    assert 533.9 not in megahertz and 250.0 not in megahertz
    assert np.all(np.diff(megahertz) > 0)


def test_first_order_estimate(params):
    fits = model.fit_bands(params)
    vc = 0.918
    beta, f3db = model.loop_estimate(params, fits[1], vc, FREF)
    gain = abs(fits[1].line_gain(vc))
    # The near slope of the 600 MHz curve, 62.8 uA, over the DC current at its vc.
    scale = 62.8e-6 / model.pump_current(params, 0.99)
    assert beta == pytest.approx(gain * model.pump_current(params, vc) * scale / 1e-12)
    slow, _ = model.loop_estimate(params, fits[1], vc, 300e6)
    assert slow / beta == pytest.approx(62.2 / 62.8)
    assert f3db == pytest.approx(beta * FREF / (2 * math.pi))
    assert 0.05 < beta < 0.1


# STIMULUS

def edges_of_phase(phase, stop, fref):
    t = np.linspace(0, stop, int(stop * fref * 400))
    return model.phase_edges(t, phase(t))


def test_tone_gives_its_period_amplitude():
    stimulus = model.Stimulus(FREF)
    fm, amplitude = 10e6, 3 * PS
    a = stimulus.tone_phase(fm, amplitude)
    ref = edges_of_phase(lambda t: FREF * t + a * np.sin(2 * np.pi * fm * t), 1e-6, FREF)
    periods = np.diff(ref)
    assert (periods.max() - periods.min()) / 2 == pytest.approx(amplitude, rel=0.01)


def test_stimulus_expressions_carry_every_term():
    text = model.Stimulus(FREF, step=100 * PS, step_at=10 * NS, tones=[(1e6, PS)], retune_at=20 * NS,
                          retune_to=620e6, stop_at=30 * NS, vsup=[(0, 1.8), (1e-6, 1.89)]).text(1.8)
    lines = {line.split()[0]: line for line in text.splitlines() if not line.startswith("*")}
    assert set(lines) == {"btheta_ref", "bfreq_ref", "btheta_line", "bfreq_line", "vsup", "vdtemp"}
    assert "(-0.06)*min(max(" in lines["btheta_ref"]
    assert "(time - (1.66666666667e-09 + (-5.37634408602e-11)*u(time - 2.16666666667e-08)))" in lines["btheta_line"]
    assert "u(time - 3e-08)" in lines["bfreq_ref"]
    assert lines["vsup"] == "vsup vsup 0 pwl(0 1.8 1e-06 1.89)"


# EDGES AND ERRORS

def test_phase_edges_are_interpolated():
    t = np.linspace(0, 10 * T, 201)
    edges = model.phase_edges(t, FREF * t - 0.25)
    np.testing.assert_allclose(edges, (np.arange(10) + 0.25) * T, rtol=0, atol=1e-6 * PS)


@pytest.mark.parametrize("phase", [
    lambda t: np.full_like(t, 0.5),
    lambda t: 3 * FREF * t,
])
def test_phase_without_clean_edges_fails(phase):
    t = np.linspace(0, 10 * T, 21)
    with pytest.raises(MeasureError):
        model.phase_edges(t, phase(t))


def test_phase_with_a_hole_fails():
    t = np.linspace(0, 10 * T, 201)
    phase = FREF * t
    phase[50] = np.nan
    with pytest.raises(MeasureError):
        model.phase_edges(t, phase)


def test_tap8_errors_pair_each_edge_with_the_one_a_period_before():
    ref = np.arange(20) * T
    errors = np.where(np.arange(20) % 2, 7 * PS, -12 * PS)
    n8 = ref + T + errors
    times, found = model.tap8_errors(ref, n8, T)
    np.testing.assert_allclose(found, errors, rtol=0, atol=1e-6 * PS)
    np.testing.assert_allclose(times, n8)


def test_tap8_errors_use_the_nominal_period_after_a_step():
    ref = np.arange(20) * T
    ref[10:] += 100 * PS
    n8 = np.arange(20) * T + T
    n8[10:] += 100 * PS
    _, found = model.tap8_errors(ref, n8, T)
    np.testing.assert_allclose(found, 0, atol=1e-6 * PS)


def test_tap8_errors_without_a_reference_edge_fail():
    with pytest.raises(MeasureError):
        model.tap8_errors(np.array([0.0, T]), np.array([10 * T]), T)


# SINUSOIDS AND BANDWIDTH

def test_sine_amplitudes_are_recovered_with_offset_and_slope():
    t = np.arange(600) * T
    x = 5 * NS + 0.3 * t / t[-1] * PS + 2 * PS * np.sin(2 * np.pi * 1e6 * t + 0.4) \
        + 0.5 * PS * np.cos(2 * np.pi * 7e6 * t)
    amplitudes = model.sine_amplitudes(t, x, [1e6, 7e6, 20e6])
    np.testing.assert_allclose(amplitudes, [2 * PS, 0.5 * PS, 0], rtol=0, atol=1e-4 * PS)


def test_sine_fit_shorter_than_a_period_fails():
    t = np.arange(300) * T
    with pytest.raises(MeasureError):
        model.sine_amplitudes(t, np.sin(2 * np.pi * 1e6 * t), [1e6])


def first_order(freqs, corner):
    return 1 / np.sqrt(1 + (np.asarray(freqs) / corner) ** 2)


def test_minus_3db_of_a_first_order_response():
    freqs = np.array(model.TONES)
    assert model.minus_3db(freqs, first_order(freqs, 8e6)) == pytest.approx(8e6, rel=0.03)
    assert model.minus_3db(freqs, first_order(freqs, 3.3e6)) == pytest.approx(3.3e6, rel=0.03)


def test_minus_3db_takes_the_first_fall_after_peaking():
    freqs = np.array([1e6, 2e6, 4e6, 8e6, 16e6, 32e6])
    gains = np.array([1.0, 1.3, 0.6, 0.8, 0.5, 0.2])
    share = (20 * np.log10(1.3) + 10 * np.log10(2)) / (20 * np.log10(1.3) - 20 * np.log10(0.6))
    assert model.minus_3db(freqs, gains) == pytest.approx(2e6 * 2 ** share)


@pytest.mark.parametrize("gains", [[0.9, 0.8, 0.75], [0.6, 0.4, 0.2]])
def test_minus_3db_not_bracketed_fails(gains):
    with pytest.raises(MeasureError):
        model.minus_3db([1e6, 2e6, 4e6], gains)


def modulated_run(gain, delay_ns=1.66):
    """Phase-modulated reference and a line delay that follows the period with a known gain."""
    fref = FREF
    stop = (model.TONE_SKIP_CYCLES + fref / model.TONE_BASE + 4) / fref
    t = np.arange(0, stop, T / 20)
    stimulus = model.Stimulus(fref)
    phase = fref * t
    delay = np.full_like(t, delay_ns)
    for fm, g in zip(model.TONES[:4], gain):
        a = stimulus.tone_phase(fm, 2 * PS)
        phase = phase + a * np.sin(2 * np.pi * fm * t)
        delay = delay + g * 2e-3 * np.cos(2 * np.pi * fm * t + 0.3)
    return {"time": t, "v(theta_ref)": phase, "v(delay)": delay}


def test_gains_of_a_known_run():
    gains = [0.95, 0.8, 0.6, 0.3]
    found = model.gains_of(modulated_run(gains), FREF, model.TONES[:4])
    np.testing.assert_allclose(found, gains, rtol=0.01)


# LOCK FROM RESET

def search_run(params, lock_at=1.2e-6, stop=3e-6, vc=0.95, band=1, fail=0.0, band_moves=False, in_low=0.0):
    t = np.arange(0, stop, T / 20)
    vdd = params["vdd"]
    band0 = np.full_like(t, (band & 1) * vdd)
    if band_moves:
        band0[-10:] = vdd - band0[-10:]
    return {
        "v(vc_in_low_m)": np.full_like(t, in_low),
        "v(vc_in_high_m)": np.zeros_like(t),
        "v(rdata)": np.full_like(t, 0x89 if lock_at else 0.0),
        "time": t,
        "v(lock_m)": np.interp(t, [lock_at - 50 * PS, lock_at + 50 * PS], [0, 1]) if lock_at else 0 * t,
        "v(vc)": np.full_like(t, vc),
        "v(band0)": band0,
        "v(band1)": np.full_like(t, (band >> 1) * vdd),
        "v(fail_m)": np.full_like(t, fail),
    }


def test_search_figures_of_a_locked_run(params):
    figures = model.search_figures(search_run(params, band=2), params, FREF)
    release = model.RESET_CYCLES * 8 * T
    assert figures["lock"] == pytest.approx(1.2e-6 - release, abs=1e-12)
    assert (figures["locked"], figures["fail"], figures["band"]) == (1, 0, 2)
    assert figures["vc"] == pytest.approx(0.95)
    assert (figures["one_sided"], figures["status"]) == (0, 0x89)
    assert model.search_figures(search_run(params, vc=0.65, in_low=1.0), params, FREF)["one_sided"] == 1


def test_search_without_lock(params):
    figures = model.search_figures(search_run(params, lock_at=None, fail=1.0), params, FREF)
    assert figures["lock"] is None
    assert (figures["locked"], figures["fail"]) == (0, 1)


def test_search_locked_outside_the_trips_is_not_locked(params):
    assert model.search_figures(search_run(params, vc=1.35), params, FREF)["locked"] == 0


def test_search_with_a_moving_band_fails(params):
    with pytest.raises(MeasureError):
        model.search_figures(search_run(params, band_moves=True), params, FREF)


def test_first_rise():
    t = np.linspace(0, 1e-6, 1001)
    flag = (t > 0.3e-6).astype(float)
    assert model.first_rise(t, flag, 0.1e-6) == pytest.approx(0.3e-6, abs=1e-9)
    assert model.first_rise(t, flag, 0.5e-6) == pytest.approx(0.5e-6)
    assert model.first_rise(t, 0 * t, 0.1e-6) is None


# STEP RESPONSE

@pytest.mark.parametrize("sign", [1, -1])
def test_step_response_peak_and_half(sign):
    level = 2.5 * PS
    cycles = np.arange(64)
    response = sign * 6 * PS * (1 - np.exp(-cycles / 1.5)) * 0.9 ** cycles
    errors = np.concatenate([np.full(32, level), level + response])
    peak, half = model.step_response(errors, 32)
    k = int(np.argmax(np.abs(response)))
    assert peak == pytest.approx(response[k], rel=1e-9)
    after = np.flatnonzero(np.abs(response[k:]) <= abs(response[k]) / 2)[0] + k
    assert half == after


def test_step_response_that_never_halves_fails():
    errors = np.concatenate([np.zeros(32), np.full(40, 5 * PS)])
    with pytest.raises(MeasureError):
        model.step_response(errors, 32)


# RUN FILES

def test_run_file_missing_a_column_fails(tmp_path):
    names = [name for name in model.OUTPUTS if name != "v(lock_m)"]
    rows = np.column_stack([np.linspace(0, 1e-8, 5)] + [np.zeros(5)] * (len(names) - 1))
    np.savetxt(tmp_path / "model.txt", rows, header=" ".join(names), comments="")
    with pytest.raises(MeasureError, match="lock_m"):
        model.read_run(tmp_path / "model.txt", 1e-8)


def test_run_file_that_stops_early_fails(tmp_path):
    rows = np.column_stack([np.linspace(0, 1e-8, 5)] + [np.zeros(5)] * (len(model.OUTPUTS) - 1))
    np.savetxt(tmp_path / "model.txt", rows, header=" ".join(model.OUTPUTS), comments="")
    assert model.read_run(tmp_path / "model.txt", 1e-8)["time"][-1] == pytest.approx(1e-8)
    with pytest.raises(MeasureError, match="before"):
        model.read_run(tmp_path / "model.txt", 2e-8)


def test_run_ended_by_its_held_count(tmp_path):
    t = np.linspace(0, 1e-8, 5)
    columns = {name: np.zeros(5) for name in model.OUTPUTS}
    columns["time"] = t
    columns["v(held)"] = np.array([0, 0, 0.4, 0.8, 1.001])
    np.savetxt(tmp_path / "model.txt", np.column_stack(list(columns.values())), header=" ".join(columns),
               comments="")
    assert model.read_run(tmp_path / "model.txt", 2e-8, held_stop=True)["time"][-1] == pytest.approx(1e-8)
    with pytest.raises(MeasureError, match="before"):
        model.read_run(tmp_path / "model.txt", 2e-8)
    columns["v(held)"][-1] = 0.9
    np.savetxt(tmp_path / "model.txt", np.column_stack(list(columns.values())), header=" ".join(columns),
               comments="")
    with pytest.raises(MeasureError, match="before"):
        model.read_run(tmp_path / "model.txt", 2e-8, held_stop=True)


def test_held_count_sets_its_rate(tmp_path, params):
    model.write_deck(tmp_path / "plain", params, model.Stimulus(FREF), model.Forced(1), 10, 0.9)
    deck = model.write_deck(tmp_path / "held", params, model.Stimulus(FREF), model.Forced(1), 10, 0.9, 16)
    assert ".param hold_rate=0\n" in (tmp_path / "plain" / "model_run.sp").read_text()
    # 16 control cycles of eight reference cycles at 600 MHz
    assert ".param hold_rate=4687500\n" in deck.read_text()
    assert "stop when v(held) > 1" in deck.read_text()


def test_deck_pieces_are_written(tmp_path, params):
    deck = model.write_deck(tmp_path, params, model.Stimulus(FREF), model.Forced(1), 10, 0.9)
    text = deck.read_text()
    assert ".param vdd=1.8\n" in text and ".param tstop=1.66666666667e-08\n" in text
    tables = (tmp_path / "tables.sp").read_text()
    assert "b1=" in tables and "bpump 0 vc i={pwl(v(vc), 0, 7.06e-05" in tables
    controls = (tmp_path / "controls.sp").read_text()
    assert "vband0 band0 0 1.8" in controls and "vband1 band1 0 0" in controls
    with pytest.raises(MeasureError):
        model.Forced(4).text(1.8, T)


def test_logic_pins_are_listed_most_significant_first(tmp_path):
    text = model.Logic(tmp_path / "logic.so").text(1.8, T)
    line = next(line for line in text.splitlines() if line.startswith("actrl"))
    din, dout = [part.split() for part in line[line.index("[") + 1:line.rindex("]")].split("] [")]
    assert len(din) == 21 and len(dout) == 14
    assert din[-1] == "clk_ctl" and din[-2] == "rst_n" and din[20 - 9] == "cfg_clk"
    assert dout[-1] == "band0_d" and dout[-3] == "park" and dout[-5] == "lock"


def test_register_accesses_take_one_cfg_clk_edge_each(tmp_path):
    logic = model.Logic(tmp_path / "logic.so", writes=[(30e-9, 2, 0x1B), (41e-9, 0, 0x2D)], reads=[(60e-9, 1)])
    lines = {line.split()[0]: line for line in logic.bus(1.8)}
    # Falling edges of the 100 MHz cfg_clk at 35, 45 and 65 ns; writes back to back.
    assert lines["vcfg_we"] == "vcfg_we cfg_we_a 0 pwl(0 0 3.5e-08 0 3.501e-08 1.8 5.5e-08 1.8 5.501e-08 0)"
    assert lines["vcfg_addr1"] == "vcfg_addr1 cfg_addr1_a 0 pwl(0 0 3.5e-08 0 3.501e-08 1.8 4.5e-08 1.8 4.501e-08 0)"
    assert lines["vcfg_addr0"] == ("vcfg_addr0 cfg_addr0_a 0 pwl(0 0 6.5e-08 0 6.501e-08 1.8 7.5e-08 1.8 "
                                   "7.501e-08 0)")
    assert lines["vcfg_wdata5"].endswith("pwl(0 0 4.5e-08 0 4.501e-08 1.8 5.5e-08 1.8 5.501e-08 0)")
    assert lines["vcfg_wdata2"].endswith("pwl(0 0 4.5e-08 0 4.501e-08 1.8 5.5e-08 1.8 5.501e-08 0)")
    assert lines["vcfg_wdata1"].endswith("pwl(0 0 3.5e-08 0 3.501e-08 1.8 4.5e-08 1.8 4.501e-08 0)")


def test_idle_address_shows_status(tmp_path):
    lines = {line.split()[0]: line for line in model.Logic(tmp_path / "logic.so", idle_address=1).bus(1.8)}
    assert lines["vcfg_addr0"] == "vcfg_addr0 cfg_addr0_a 0 pwl(0 1.8)"
    assert lines["vcfg_addr1"] == "vcfg_addr1 cfg_addr1_a 0 pwl(0 0)"
    logic = model.Logic(tmp_path / "logic.so", writes=[(30e-9, 2, 0x1B)], idle_address=1)
    lines = {line.split()[0]: line for line in logic.bus(1.8)}
    assert lines["vcfg_addr0"] == "vcfg_addr0 cfg_addr0_a 0 pwl(0 1.8 3.5e-08 1.8 3.501e-08 0 4.5e-08 0 4.501e-08 1.8)"


@pytest.mark.parametrize("accesses", [
    {"writes": [(30e-9, 0, 1)], "reads": [(33e-9, 1)]},
    {"writes": [(30e-9, 4, 1)]},
    {"writes": [(30e-9, 0, 256)]},
])
def test_register_accesses_that_do_not_fit_fail(tmp_path, accesses):
    with pytest.raises(MeasureError):
        model.Logic(tmp_path / "logic.so", **accesses).bus(1.8)


def test_stopped_reference_holds_its_phase_until_it_resumes():
    text = model.Stimulus(FREF, stop_at=100 * NS, resume_at=200 * NS).text(1.8)
    lines = {line.split()[0]: line for line in text.splitlines() if not line.startswith("*")}
    assert lines["btheta_ref"].endswith("v={600000000*(min(time, 1e-07) + max(time - 2e-07, 0))}")
    assert lines["bfreq_ref"].endswith("v={(0.6)*(1 - u(time - 1e-07) + u(time - 2e-07))}")


def locked_wave(params, error=3 * PS, vc=0.9):
    t = np.arange(0, 40 * T, T / 20)
    return {"time": t, "v(theta_ref)": FREF * t, "v(phase8)": FREF * (t - T - error), "v(vc)": np.full_like(t, vc)}


def settling_wave(level, drift=0.0, cycles=240):
    t = np.arange(0, cycles * T, T / 20)
    error = level + drift * t / t[-1]
    return {"time": t, "v(theta_ref)": FREF * t, "v(phase8)": FREF * (t - T - error), "v(vc)": np.full_like(t, 0.9)}


@pytest.mark.parametrize("level", [12 * PS, -3 * PS])
def test_model_spe_is_the_mean_over_the_held_cycles(monkeypatch, params, level):
    monkeypatch.setattr(model, "_simulate", lambda *arguments, **keywords: settling_wave(level))
    assert model.model_spe(None, params, 1, 0.99) == pytest.approx(level, abs=0.01 * PS)


def test_model_spe_of_a_run_still_settling_fails(monkeypatch, params):
    monkeypatch.setattr(model, "_simulate", lambda *arguments, **keywords: settling_wave(12 * PS, 8 * PS))
    with pytest.raises(MeasureError, match="does not settle"):
        model.model_spe(None, params, 1, 0.99)
    with pytest.raises(MeasureError, match="do not fit"):
        model.model_spe(None, params, 1, 0.99, cycles=32, held=32)


def test_check_window_takes_a_locked_run(params):
    model.check_window(locked_wave(params), params, FREF, 5 * T, "run")


@pytest.mark.parametrize("error, vc", [(95 * PS, 0.9), (-95 * PS, 0.9), (3 * PS, 0.5), (3 * PS, 1.4)])
def test_check_window_refuses_a_run_out_of_lock(params, error, vc):
    with pytest.raises(MeasureError):
        model.check_window(locked_wave(params, error, vc), params, FREF, 5 * T, "run")


def test_osdi_cards_open_with_a_space(params):
    """ngspice drops an OSDI model's first parameter when it follows the parenthesis."""
    other = dict(params, vdd=1.71)
    text = model.tables_text(other, model.fit_bands(other))
    assert ".model line vcdl_line( vdd=1.71 " in text
    assert ".model reference_clock phase_clock( vdd=1.71)" in text
    assert "fine_step" not in text


def test_search_edge_step_reaches_both_models(params):
    text = model.tables_text(params, model.fit_bands(params), 1e-12)
    assert ".model line vcdl_line( vdd=1.8 fine_step=1e-12 " in text
    assert ".model reference_clock phase_clock( vdd=1.8 fine_step=1e-12)" in text


# SWEEP FIGURES

def swept(vc, band=1, locked=1, one_sided=0, status=None):
    if status is None:
        status = (band << 3 | locked) | (one_sided << 7)
    return {"locked": locked, "band": band, "vc": vc, "one_sided": one_sided, "status": status, "lock": 1e-6}


@pytest.mark.parametrize("order", [1, -1])
def test_sweep_margin_takes_the_nearest_outer_trip(params, order):
    # low 0.597 and high 1.3: 0.62 is 23 mV inside, 1.29 is 10 mV inside.
    vcs = [0.62, 1.29][::order]
    results = {600e6: swept(vcs[0]), 590e6: swept(vcs[1])}
    figures = model.sweep_figures(params, results)
    assert figures["margin_v"] == pytest.approx(0.010)
    assert figures["margin_fref"] == (590e6 if order == 1 else 600e6)


def test_sweep_counts_misses_and_band_disagreements(params):
    # The tt case keeps band 1 at 600 MHz and band 3 at 300 MHz.
    results = {600e6: swept(0.918), 300e6: swept(1.0, band=3, locked=0), 310e6: swept(1.05, band=2)}
    figures = model.sweep_figures(params, results)
    assert figures["count"] == 3
    assert figures["misses"] == [300e6]
    assert [case[0] for case in figures["disagree"]] == [300e6, 310e6]
    assert figures["disagree"][0] == (300e6, None, 3)


def test_sweep_one_sided_from_status(params):
    results = {600e6: swept(0.918, one_sided=1), 590e6: swept(0.9, one_sided=0, status=0x89),
               580e6: swept(0.9, one_sided=1, status=0x09), 570e6: swept(0.9)}
    figures = model.sweep_figures(params, results)
    assert figures["one_sided"] == 2
    assert figures["bit_disagree"] == [580e6, 590e6]


def test_sweep_without_searches_fails(params):
    with pytest.raises(MeasureError):
        model.sweep_figures(params, {})


# BANDWIDTH

def fake_tones(monkeypatch, gains):
    freqs = np.array([1e6, 3e6, 5e6, 7e6])
    monkeypatch.setattr(model, "tone_gains", lambda *arguments, **keywords: (freqs, np.array(gains)))


def test_bandwidth_between_tones(monkeypatch, params):
    fake_tones(monkeypatch, [1.0, 0.9, 0.75, 0.6])
    result = model.bandwidth(None, params, 300e6, 2, 0.9)
    assert not result["above"]
    assert 5e6 < result["bw"] < 7e6


def test_bandwidth_above_the_tones_is_their_highest(monkeypatch, params):
    fake_tones(monkeypatch, [1.0, 0.95, 0.9, 0.8])
    result = model.bandwidth(None, params, 300e6, 2, 0.9)
    assert result["above"]
    assert result["bw"] == 7e6


def test_bandwidth_with_a_zero_gain_fails(monkeypatch, params):
    fake_tones(monkeypatch, [1.0, 0.0, 0.9, 0.8])
    with pytest.raises(MeasureError):
        model.bandwidth(None, params, 300e6, 2, 0.9)


# SUPPLY STEP

@pytest.mark.parametrize("edit, message", [
    (lambda p: p.pop("supply_curve"), "no 'supply_curve'"),
    (lambda p: p.update(supply_fast_pct_per_pct="0.4"), "not a finite number"),
    (lambda p: p.update(supply_fast_tau_ns=0.0), "outside"),
    (lambda p: p.update(supply_fast_tau_ns=float("inf")), "not a finite number"),
])
def test_supply_step_terms_missing_or_garbled_fail(params, edit, message):
    broken = copy.deepcopy(params)
    edit(broken)
    with pytest.raises(MeasureError, match=message):
        model.check_params(broken)


def test_line_card_carries_the_supply_step_terms(params):
    text = model.tables_text(params, model.fit_bands(params))
    assert "+ supply=-0.83 tc=-3.1e-05\n+ supply_curve=2 supply_fast=0.4 supply_tau=5e-10\n" in text


def test_line_model_follows_the_fitted_supply_terms(tmp_path):
    from kotlane import fit
    model.compile_models(tmp_path)
    (tmp_path / "line.sp").write_text((CASES / "model_line_supply.sp").read_text())
    model.bench.simulate(tmp_path, tmp_path / "line.sp", "line.log")
    wave = model.measure.read_wrdata(tmp_path / "line.txt")
    t = wave["time"]
    expected = 8 * math.exp(5) * 1e-3 * (1 + fit.supply_response(t, wave["v(vsup)"] / 1.8 - 1, -0.6, 2.0, 0.5, 0.6 * NS))
    change = expected.max() - expected.min()
    assert change > 0.03
    assert np.max(np.abs(wave["v(delay)"] - expected)) < 0.002 * change
    # A positive fast term holds the delay back while the supply falls and pushes it on as
    # the supply recovers.
    static = 8 * math.exp(5) * 1e-3 * (1 + fit.supply_response(t, wave["v(vsup)"] / 1.8 - 1, -0.6, 2.0, 0.0, NS))
    assert np.interp(15 * NS, t, wave["v(delay)"]) < np.interp(15 * NS, t, static) - 0.001
    assert np.interp(31 * NS, t, wave["v(delay)"]) > np.interp(31 * NS, t, static) + 0.001


def supply_errors(peaks, before=40, after=80, level=10 * PS):
    """tap8 errors of a locked run with a supply step after 'before' cycles, and the
    given (cycle after the step, error) pairs."""
    errors = np.full(before + after, level)
    for cycle, error in peaks:
        errors[before + cycle] = error
    times = (np.arange(errors.size) + 1) * T
    return times, errors, before * T + T / 2


@pytest.mark.parametrize("peaks, side, margin", [
    ([(6, 80 * PS), (12, -40 * PS)], "late", (90 - 80) / 90 * 100),
    ([(6, 40 * PS), (12, -55 * PS)], "early", (60 - 55) / 60 * 100),
    ([(6, -55 * PS), (12, 40 * PS)], "early", (60 - 55) / 60 * 100),
    ([(6, -40 * PS), (12, 95 * PS)], "late", (90 - 95) / 90 * 100),
])
def test_supply_step_peak_takes_the_window_on_its_side(peaks, side, margin):
    times, errors, step_at = supply_errors(peaks)
    found = model.supply_step_peak(times, errors, step_at, {"early": 60.0, "late": 90.0})
    assert found["side"] == side
    assert found["peak_ps"] == pytest.approx(max((e for _, e in peaks), key=abs) / PS)
    assert found["margin_pct"] == pytest.approx(margin)
    assert found["before_ps"] == pytest.approx(10.0)


def test_supply_step_peak_before_the_step_is_not_taken():
    times, errors, step_at = supply_errors([(6, 30 * PS)])
    errors[20] = 85 * PS
    assert model.supply_step_peak(times, errors, step_at, {"early": 60.0, "late": 90.0})["peak_ps"] == pytest.approx(30)


@pytest.mark.parametrize("window, message", [
    ({"early": 60.0}, "no late window"),
    ({"early": 60.0, "late": "90"}, "not a positive number"),
    ({"early": 60.0, "late": 0.0}, "not a positive number"),
    (None, "no late window"),
])
def test_supply_step_peak_without_a_usable_window_fails(window, message):
    times, errors, step_at = supply_errors([(6, 80 * PS)])
    with pytest.raises(MeasureError, match=message):
        model.supply_step_peak(times, errors, step_at, window)


def test_supply_step_peak_of_a_short_or_garbled_run_fails():
    times, errors, step_at = supply_errors([(6, 80 * PS)], before=20)
    with pytest.raises(MeasureError, match="fewer than"):
        model.supply_step_peak(times, errors, step_at, {"early": 60.0, "late": 90.0})
    times, errors, step_at = supply_errors([(6, 80 * PS)])
    with pytest.raises(MeasureError, match="n8 edges"):
        model.supply_step_peak(times[:-1], errors, step_at, {"early": 60.0, "late": 90.0})
    errors[50] = float("nan")
    with pytest.raises(MeasureError, match="NaN"):
        model.supply_step_peak(times, errors, step_at, {"early": 60.0, "late": 90.0})
