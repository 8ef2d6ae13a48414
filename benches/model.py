import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

from kotlane import bench, loop, model, noise, running
from kotlane.measure import MeasureError

# RUN LENGTHS
# Search runs from reset, in reference cycles. They hold the lock-time limit of 3 us
# at 300 MHz with margin, and a cold start at 600 MHz that takes as long. A run that
# locks ends once the lock has held for HOLD_CYCLES control cycles; one that never
# locks runs to its full length.
SEARCH_CYCLES = {300e6: 1500, 600e6: 1800}
SWEEP_CYCLES = 1800
HOLD_CYCLES = 32


def read_params(run_dir, corner, params_file, drift_runs=True, **parts):
    if params_file:
        params = model.load_params(params_file)
        (run_dir / "params.json").write_text(json.dumps(params, indent=2) + "\n")
        return params
    from kotlane import fit
    return model.check_params(fit.measure(run_dir, corner, drift_runs, **parts))


def loop_reference():
    """Reference of the transistor loop: SIGNOFF_FREF when it is set, else loop.FREF."""
    text = os.environ.get("SIGNOFF_FREF")
    if text is None:
        return loop.FREF
    try:
        fref = float(text)
    except ValueError:
        raise MeasureError(f"fref must be a frequency in Hz, got {text!r}") from None
    if not 300e6 <= fref <= 600e6:
        raise MeasureError(f"fref of {fref / 1e6:g} MHz lies outside 300 to 600 MHz")
    return fref


def search_cycles(fref):
    """Length of a search from reset, that of the nearer of 300 and 600 MHz."""
    return SEARCH_CYCLES[600e6 if fref >= 450e6 else 300e6]


def line_figures(run_dir, params):
    """The line's drift and gain at both lock points, as the block measurements found them."""
    details_file = run_dir / "fit_details.json"
    if not details_file.is_file():
        return {}
    details = json.loads(details_file.read_text())["details"]
    try:
        return {
            "supply208_pct_per_pct": params["supply_pct_per_pct"],
            "tc208_ppm_per_k": params["tc_ppm_per_k"],
            "gain208_per_v": details["gain208_per_v"],
            "gain208_band": details["drift_band"],
            "supply417_pct_per_pct": details["supply417_pct_per_pct"],
            "tc417_ppm_per_k": details["tc417_ppm_per_k"],
            "gain417_per_v": details["gain417_per_v"],
            "gain417_band": details["drift417_band"],
        }
    except KeyError as error:
        raise MeasureError(f"{details_file.name}: no {error}") from None


def table_band(folder, params, fref):
    """Band by the search rules applied to the fitted tables, and vc settled in it."""
    choice = model.search_band(params, fref)
    return choice.band, model.settle(folder, params, fref, choice.band, choice.vc)["vc"]


DRIFT_START = 2.0e-6      # earliest start of the ramp, after most locks from reset
DRIFT_TIME = 3.0e-6
DRIFT_SUPPLY = 0.05
DRIFT_TEMP = 40.0


def drift_start(fref, lock):
    """Start of the drift ramp: DRIFT_START, or later when the search from reset locks
    late, so that the ramp always starts half a microsecond into the lock it found."""
    if lock is None:
        return DRIFT_START
    return max(DRIFT_START, model.RESET_CYCLES * 8 / fref + lock + 0.5e-6)


def drift_held(folder, params, fref, library, start=DRIFT_START, name=None):
    """1 when the logic's lock, once asserted from reset, holds through the drift from start."""
    name = name or f"drift{fref / 1e6:g}"
    vdd = params["vdd"]
    sign = 1.0 if params["supply_pct_per_pct"] * params["tc_ppm_per_k"] >= 0 else -1.0
    times = [0.0, start, start + DRIFT_TIME / 4, start + 3 * DRIFT_TIME / 4, start + DRIFT_TIME]
    shape = [0.0, 0.0, 1.0, -1.0, 0.0]
    stimulus = model.Stimulus(fref, vsup=[(t, vdd * (1 + DRIFT_SUPPLY * x)) for t, x in zip(times, shape)],
                              dtemp=[(t, sign * DRIFT_TEMP * x) for t, x in zip(times, shape)])
    cycles = int(round((start + DRIFT_TIME + 0.2e-6) * fref))
    wave, cost = model.run(folder / name, params, stimulus, model.Logic(Path(library).resolve()), cycles, 0.0,
                           fine_step=model.SEARCH_FINE_STEP)
    model.costs[name] = cost
    t, lock = wave["time"], wave["v(lock_m)"]
    before = (t > start - 0.2e-6) & (t < start)
    during = t >= start
    return int(bool(np.all(lock[before] > 0.5) and np.all(lock[during] > 0.5)))


def band_edge_sweep(folder, params, library):
    """Searches from reset at the band edges of the fitted tables, and the drift case at the
    locked reference with the least margin. Returns figures and note lines."""
    results = {}
    for fref in model.sweep_references(params):
        results[fref] = model.search(folder, params, fref, library, SWEEP_CYCLES, name=f"sweep{fref / 1e6:.2f}",
                                     hold_cycles=HOLD_CYCLES)
    sweep = model.sweep_figures(params, results)
    figures = {"sweep_count": sweep["count"], "sweep_misses": len(sweep["misses"]),
               "sweep_one_sided": sweep["one_sided"], "sweep_band_disagree": len(sweep["disagree"]),
               "sweep_margin_bit_disagree": len(sweep["bit_disagree"])}
    notes = []
    if sweep["misses"]:
        notes.append("sweep misses at " + ", ".join(f"{fref / 1e6:.2f}" for fref in sweep["misses"]) + " MHz")
    for fref, found, expected in sweep["disagree"]:
        notes.append(f"band at {fref / 1e6:.2f} MHz: logic {'no lock' if found is None else found}, "
                     f"search rules {'no band' if expected is None else expected}")
    for fref in sweep["bit_disagree"]:
        notes.append(f"margin_low at {fref / 1e6:.2f} MHz differs from the monitor flags")
    if sweep["margin_v"] is None:
        return figures, notes

    # DRIFT AT THE LEAST MARGIN
    fref = sweep["margin_fref"]
    figures["sweep_margin_mv"] = sweep["margin_v"] * 1e3
    figures["drift_edge_mhz"] = fref / 1e6
    figures["drift_edge_held"] = drift_held(folder, params, fref, library, drift_start(fref, results[fref]["lock"]),
                                            "drift_edge")
    return figures, notes


SETTLE_RUN_CYCLES = 900   # preset start to lock flag, about 0.6 us at every corner


def settling_run(run_dir, folder, params, fits, band, vdd, fref):
    """The model with the logic through d_cosim from a preset start in the band, the line
    PRESET_ERROR short of T: it must assert lock and hold it with vc inside the outer trips."""
    period = 1.0 / fref
    name = f"preset{fref / 1e6:g}"
    vpreset = loop.preset_vc(fits[band], period, vdd)
    library = model.build_logic(folder, loop.ctrl_init(band))
    wave, cost = model.run(folder / name, params, model.Stimulus(fref),
                           model.Logic(Path(library).resolve(), loop.ctrl_init(band)), SETTLE_RUN_CYCLES, vpreset)
    model.costs[name] = cost
    result = model.search_figures(wave, params, fref)
    locked = result["lock"] is not None and result["locked"] and not result["fail"] and result["band"] == band

    _, times, errors = model._errors(wave, fref)
    vc = np.interp(times, wave["time"], wave["v(vc)"])
    np.savetxt(run_dir / "lock.csv", np.column_stack([np.arange(errors.size), times, errors, vc]),
               header="cycle time_s error_s vc_v", fmt="%.6e")

    figures = {"settle_locked": int(locked), "settle_vpreset_v": vpreset, "settle_vc_v": result["vc"]}
    if result["lock"] is not None:
        figures["settle_lock_us"] = result["lock"] * 1e6
    return figures


def model_response(folder, params, band, vstart, fref=loop.FREF, hold=loop.HOLD_CYCLES):
    """The model's response to the step from the transistor run's band, preset vc and
    cycles: vc read half a period after each reference edge and the tap8 error, each from
    the run with the step less the run without it."""
    period = 1.0 / fref
    step_at = (loop.step_edge(hold) - 0.25) * period
    cycles = loop.total_cycles(hold) + 2
    runs = {}
    for name, step in (("hold_step", loop.STEP), ("hold_still", 0.0)):
        wave, cost = model.run(folder / name, params, model.Stimulus(fref, step=step, step_at=step_at),
                               model.Forced(band), cycles, vstart)
        model.costs[name] = cost
        ref, times, errors = model._errors(wave, fref)
        stepped = int(np.searchsorted(ref, step_at))
        first = int(np.searchsorted(times - period - errors, step_at))
        if stepped + loop.RESPONSE_CYCLES > ref.size or first + loop.RESPONSE_CYCLES > errors.size:
            raise MeasureError(f"{name}: {errors.size} cycles do not hold the response after the step")
        reads = ref[stepped:stepped + loop.RESPONSE_CYCLES] + period / 2
        runs[name] = {"vc": np.interp(reads, wave["time"], wave["v(vc)"]),
                      "error": errors[first:first + loop.RESPONSE_CYCLES]}
    return {key: runs["hold_step"][key] - runs["hold_still"][key] for key in ("vc", "error")}


def simulate_loop(run_dir, deck, name):
    start = model.cpu_seconds()
    bench.simulate(run_dir, deck, "ngspice.log")
    model.costs[name] = model.costs.get(name, 0.0) + model.cpu_seconds() - start


def supply_step_share():
    """Share of vdd of the supply step after the step response: SIGNOFF_SUPPLY_STEP when it
    is set (0 for none), else loop.SUPPLY_STEP at tt alone."""
    text = os.environ.get("SIGNOFF_SUPPLY_STEP")
    if text is None:
        return loop.SUPPLY_STEP if os.environ.get("SIGNOFF_CORNER", "tt") == "tt" else None
    try:
        share = float(text)
    except ValueError:
        raise MeasureError(f"supply_step must be a share of vdd, got {text!r}") from None
    return share or None


def stepped_window(run_dir, params, vdd, share):
    """The sampler's window in s at the stepped supply: the fit's own at loop.SUPPLY_STEP,
    otherwise measured here."""
    window = params.get("window_step_ps") if share == loop.SUPPLY_STEP else None
    if window is None:
        from kotlane import fit
        runner = fit.Runner(run_dir)
        window = fit.window(runner, round(vdd * (1 + share), 4), fit.window_near(params["window_ps"], 1 + share),
                            "window_supply")
        model.costs["window_supply"] = runner.costs["window_supply"]
    try:
        sides = {side: float(window[side]) * 1e-12 for side in ("early", "late")}
    except (KeyError, TypeError, ValueError):
        raise MeasureError(f"the window at the stepped supply needs 'early' and 'late': {window!r}") from None
    return sides


def transistor_loop(run_dir, folder, params, fits, band, vdd, fref):
    """The specification's two runs: the model settles from a preset start with the logic,
    and the whole transistor deck, started at its static error in the same band, shows the
    right count and a correction of the right sign, with its 100 ps step response against
    the model's. At tt a supply step follows the response in the same deck.
    Returns the figures and the failures."""
    period = 1.0 / fref
    figures = {"band": band, "fref_mhz": fref / 1e6}
    failures = []

    # SETTLING ON THE MODEL
    figures.update(settling_run(run_dir, folder, params, fits, band, vdd, fref))

    # TRANSISTORS FROM THE PRESET START
    # A few cycles only, for the first detector event after release.
    release_dir = run_dir / "release"
    release_dir.mkdir(exist_ok=True)
    vpreset = figures["settle_vpreset_v"]
    deck = loop.write_deck(release_dir, band, vpreset, vdd, loop.RELEASE_RUN_CYCLES, None, loop.PRESET_RELEASE_EDGE,
                           period)
    simulate_loop(release_dir, deck, "release")
    figures["first_event_dn"] = loop.evaluate_release(release_dir, vdd)

    # TRANSISTORS FROM THE FITTED D = T
    # The fitted line misses the running line by tens of picoseconds, so a short run from
    # the fitted lock point gives the charge balance that the main run is preset from.
    probe_dir = run_dir / "probe"
    probe_dir.mkdir(exist_ok=True)
    vtable = loop.preset_vc(fits[band], period, vdd, loop.HOLD_ERROR)
    deck = loop.write_deck(probe_dir, band, vtable, vdd, loop.probe_cycles(), None, loop.RELEASE_EDGE, period)
    simulate_loop(probe_dir, deck, "probe")
    probe = loop.evaluate_probe(probe_dir, vdd, period)
    vhold = loop.represet_vc(fits[band], probe["vc"], probe["error"], probe["balance"], vdd, period)
    figures.update(probe_vpreset_v=vtable, probe_error_ps=probe["error"] * 1e12,
                   probe_balance_ps=probe["balance"] * 1e12, probe_pump_gain_uv_per_ps=probe["slope"] * 1e-6,
                   hold_vpreset_v=vhold)

    # TRANSISTORS FROM THE STATIC ERROR
    # Held cycles that still drift are run again with a longer hold before the step.
    share = supply_step_share()
    gain = float(fits[band].line_gain(vhold))
    window = min(params["window_ps"]["early"], params["window_ps"]["late"]) * 1e-12
    for extra in range(loop.HOLD_WINDOWS + 1):
        hold_cycles = loop.HOLD_CYCLES + extra * loop.HOLD_WINDOW
        supply = None if share is None else (loop.supply_start(period, hold_cycles), share)
        cycles = loop.total_cycles(hold_cycles) + (0 if share is None else loop.SUPPLY_CYCLES)
        deck = loop.write_deck(run_dir, band, vhold, vdd, cycles, loop.step_edge(hold_cycles), loop.RELEASE_EDGE,
                               period, supply)
        simulate_loop(run_dir, deck, "transistors")
        hold, response = loop.evaluate(run_dir, vdd, gain, window, period)
        trend = hold["held_trend_ps_per_cycle"] * 1e-12
        figures[f"held{hold_cycles}_trend_ps_per_cycle"] = trend * 1e12
        if abs(trend) <= loop.TREND_LIMIT:
            break
    figures["held_windows"] = extra
    figures["settled"] = int(abs(trend) <= loop.TREND_LIMIT)
    figures["hold_locked"] = hold.pop("locked")
    figures.update(hold)
    figures["model_spe_ps"] = model.model_spe(folder, params, band, vhold, fref) * 1e12
    figures["locked"] = int(figures["settle_locked"] and figures["hold_locked"])
    figures.update(cycles_release=loop.RELEASE_RUN_CYCLES, cycles_probe=loop.probe_cycles(), cycles_transistors=cycles)

    # AGREEMENT ON THE STEP
    expected = model_response(folder, params, band, vhold, fref, hold_cycles)
    figures["agreement_pct"], figures["agreement_vc_pct"], figures["agreement_sum_pct"] = \
        loop.agreement_pct(response, expected)
    for name, values in (("step", response), ("model_step", expected)):
        figures[f"{name}_peak_ps"] = float(values["error"][np.argmax(np.abs(values["error"]))]) * 1e12
        figures[f"{name}_vc_peak_mv"] = float(values["vc"][np.argmax(np.abs(values["vc"]))]) * 1e3
    figures["tail_gain_uv_per_ps"] = loop.tail_gain(response) * 1e-6
    figures["model_tail_gain_uv_per_ps"] = loop.tail_gain(expected) * 1e-6
    np.savetxt(run_dir / "step.csv",
               np.column_stack([np.arange(loop.RESPONSE_CYCLES), response["vc"], expected["vc"], response["error"],
                                expected["error"]]),
               header="cycle transistor_vc_v model_vc_v transistor_error_s model_error_s", fmt="%.6e")

    # UNSETTLED
    # The static error and the agreement rest on a settled hold, so without one they are
    # not printed and their rows fail.
    if not figures["settled"]:
        for name in ("spe_ps", "agreement_pct"):
            figures[f"unsettled_{name}"] = figures.pop(name)
        failures.append(f"the held tap8 error still moves {trend * 1e12:.4f} ps a cycle after "
                        f"{loop.HOLD_WINDOWS} more windows of {loop.HOLD_WINDOW} cycles, over the "
                        f"{loop.TREND_LIMIT * 1e12:g} ps limit")

    # SUPPLY STEP
    if share is not None:
        step = loop.evaluate_supply_step(run_dir, vdd, supply[0], period)
        sides = stepped_window(run_dir, params, vdd, share)
        side, margin = loop.supply_margin_pct(step["peak"], sides)
        figures.update(supply_step_pct=share * 100, supply_step_peak_ps=step["peak"] * 1e12,
                       supply_step_peak_cycle=step["cycle"], supply_step_window_ps=sides[side] * 1e12,
                       supply_step_margin_pct=margin,
                       supply_step_early=step["early"], supply_step_late=step["late"])
    return figures, failures


def report(run_dir, figures, notes=(), failures=(), fitted=True):
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    for name, seconds in model.costs.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"cpu_model_s = {sum(model.costs.values()):.1f}")
    details_file = run_dir / "fit_details.json"
    if fitted and details_file.is_file():
        record = json.loads(details_file.read_text())
        print(f"cpu_fit_s = {sum(record['cpu_s'].values()):.1f}")
    for note in notes:
        print(f"model: {note}")
    for failure in failures:
        print(f"model: {failure}", file=sys.stderr)


def bandwidth_only(run_dir, folder, params, figures, fitted, fref=300e6):
    """The bandwidth at fref without the logic, as a short bench for the model's rows."""
    band, vc = table_band(folder, params, fref)
    result = model.bandwidth(folder, params, fref, band, vc)
    name = f"{fref / 1e6:g}"
    figures.update({f"band{name}": band, f"vc{name}": vc, f"bw{name}_mhz": result["bw"] / 1e6,
                    f"bw{name}_above_tones": int(result["above"])})
    notes = [f"band{name} and vc{name} come from the search rules applied to the fitted tables"]
    if fitted:
        notes.append("the monitor's delays and the window at the stepped supply were not measured, as the "
                     "forced run reads no flag")
    notes += above_note(name, result)
    report(run_dir, figures, notes, fitted=fitted)
    return 0


def above_note(name, result):
    if not result["above"]:
        return []
    return [f"bw{name}: the gain stays above -3 dB up to the highest tone, so bw{name}_mhz is a lower bound"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="kotlane loop model at one corner")
    parser.add_argument("--params", help="model parameters (JSON) in place of the block measurements")
    parser.add_argument("--run-dir", help="run folder, when not run by signoff")
    parser.add_argument("--loop", action="store_true",
                        help="go on to the transistor loop at SIGNOFF_FREF (600 MHz unless set) and compare it "
                             "with the model")
    parser.add_argument("--bandwidth", action="store_true",
                        help="only the 300 MHz bandwidth, in the band and at the vc of the search rules")
    args = parser.parse_args(argv)
    if args.loop and args.bandwidth:
        parser.error("--loop and --bandwidth are separate benches")

    run_dir = Path(args.run_dir or os.environ["SIGNOFF_DIR"])
    run_dir.mkdir(parents=True, exist_ok=True)
    corner = {"name": os.environ.get("SIGNOFF_CORNER", "tt"),
              "vdd": float(os.environ.get("SIGNOFF_VDD", "1.8")),
              "temp": float(os.environ.get("SIGNOFF_TEMP", "27"))}
    # The transistor loop and the bandwidth alone ramp neither supply nor temperature, so
    # they skip the drift runs. The loop takes the pump's charge at its own reference, and
    # the bandwidth alone at 300 MHz, without the flags' timing that its forced run never reads.
    reference = loop_reference() if args.loop else 600e6
    if args.loop:
        parts = {"references": (reference,)}
    elif args.bandwidth:
        parts = {"references": (300e6,), "flag_timing": False}
    else:
        parts = {}
    params = read_params(run_dir, corner, args.params, not (args.loop or args.bandwidth), **parts)
    fits = model.fit_bands(params)
    line = {} if args.loop or args.bandwidth else line_figures(run_dir, params)

    folder = run_dir / "model"
    folder.mkdir(exist_ok=True)
    model.compile_models(folder)
    notes = []
    figures = {"table_fit_pct": max(fit.error for fit in fits) * 100, **line}
    if args.bandwidth:
        return bandwidth_only(run_dir, folder, params, figures, fitted=not args.params)

    # TABLES AGAINST THE RUNNING LINE
    # The transistor line at the fitted lock points of 600 and 300 MHz. Parameters from a
    # file come with no netlist to run.
    if not args.loop and args.params:
        notes.append("table_error not run: the parameters come from a file")
    elif not args.loop:
        errors, cost = running.table_error(run_dir, params)
        figures.update(errors)
        figures["cpu_table_error_s"] = cost

    try:
        library = model.build_logic(folder)
    except MeasureError as error:
        library = None
        missing = str(error)

    # BAND, VC AND LOCK FROM RESET
    # Without the logic, or without a lock, the band comes from the search rules applied
    # to the fitted tables, so the loop runs below still go ahead.
    # The transistor loop needs only the 600 MHz search and the model's step response, and
    # the model's own rows are judged from the model bench.
    frequencies = (reference,) if args.loop else (600e6, 300e6)
    found, lock_times, failures = {}, {}, []
    for fref in frequencies:
        name = f"{fref / 1e6:g}"
        result = None
        if library is not None:
            result = model.search(folder, params, fref, library, search_cycles(fref), hold_cycles=HOLD_CYCLES)
            if fref == 600e6:
                figures["cold600_locked"] = result["locked"]
            if result["lock"] is None or result["fail"]:
                failures.append(f"no lock at {name} MHz within {search_cycles(fref)} cycles (fail {result['fail']})")
            elif not result["locked"] and fref == 300e6:
                failures.append(f"lock at {name} MHz did not hold to the end of the run")
            elif fref == 600e6:
                figures["cold600_us"] = result["lock"] * 1e6
            else:
                figures["lock_us"] = result["lock"] * 1e6
        if result is not None and result["locked"]:
            found[fref] = (result["band"], result["vc"])
            lock_times[fref] = result["lock"]
        else:
            found[fref] = table_band(folder, params, fref)
            notes.append(f"band{name} and vc{name} come from the search rules applied to the fitted tables")
        figures[f"band{name}"], figures[f"vc{name}"] = found[fref]

    # DRIFT WHILE LOCKED
    # Supply over +-5 % and temperature over +-40 K in one triangle, in the directions in
    # which both move the line the same way, after lock from reset with the search.
    if library is not None and not args.loop:
        for fref in frequencies:
            start = drift_start(fref, lock_times.get(fref))
            figures[f"drift{fref / 1e6:g}_held"] = drift_held(folder, params, fref, library, start)

    # BAND-EDGE SWEEP
    if library is not None and not args.loop:
        sweep, sweep_notes = band_edge_sweep(folder, params, library)
        figures.update(sweep)
        notes += sweep_notes
        if "sweep_margin_mv" not in sweep:
            failures.append("no swept search locked, so the sweep has no margin or drift case")
        model.costs["sweep"] = sum(model.costs.pop(name) for name in list(model.costs) if name.startswith("sweep"))

    # BANDWIDTH
    for fref in () if args.loop else frequencies:
        name = f"{fref / 1e6:g}"
        band, vc = found[fref]
        result = model.bandwidth(folder, params, fref, band, vc)
        beta, estimate = model.loop_estimate(params, fits[band], vc, fref)
        figures[f"bw{name}_mhz"] = result["bw"] / 1e6
        figures[f"bw{name}_above_tones"] = int(result["above"])
        notes += above_note(name, result)
        figures[f"bw{name}_first_order_mhz"] = estimate / 1e6
        figures[f"beta{name}"] = beta
        for fm, gain in zip(result["freqs"], result["gains"]):
            figures[f"gain{name}_at_{fm / 1e6:g}mhz"] = gain

    # NOISE BUDGET
    # The random jitter row holds at tt alone, so no other corner spends CPU on it.
    if not args.loop:
        if os.environ.get("SIGNOFF_CORNER") != "tt":
            notes.append("the noise budget runs at tt only")
        elif args.params:
            notes.append("noise budget not run: the parameters come from a file")
        else:
            try:
                budget = noise.budget(run_dir, params, fits, *found[600e6], model.costs)
            except (MeasureError, KeyError, OSError) as error:
                failures.append(f"noise budget: {error}")
            else:
                figures.update(budget.figures)
                notes += budget.notes

    # PHASE STEP AT 600 MHZ
    if not args.loop:
        errors = model.model_step(folder, params, *found[600e6], before=model.MEASURED_CYCLES)
        peak, half = model.step_response(errors, model.MEASURED_CYCLES)
        figures["model_step_peak_ps"] = peak * 1e12
        figures["model_step_cycles_to_half"] = half
        figures["model_step_level_ps"] = errors[:model.MEASURED_CYCLES].mean() * 1e12

    # SUPPLY STEP AT 600 MHZ
    # A model figure to set beside the transistor loop's step at tt, gating nothing.
    if not args.loop:
        window = params.get("window_step_ps")
        if window is None:
            window = params["window_ps"]
            notes.append("the supply step's margin takes the sampler's window at vdd, as the parameters "
                         "hold none at the stepped supply")
        step = model.supply_step_peak(*model.supply_step(folder, params, *found[600e6]), window)
        figures["model_supply_step_peak_ps"] = step["peak_ps"]
        figures["model_supply_step_margin_pct"] = step["margin_pct"]
        figures["model_supply_step_before_ps"] = step["before_ps"]
        figures.update({key: params[key] for key in ("supply_curve", "supply_fast_pct_per_pct", "supply_fast_tau_ns")})
        if (run_dir / "fit_details.json").is_file():
            details = json.loads((run_dir / "fit_details.json").read_text())["details"]
            figures["supply_step_fit_pct"] = details["step_fit_error_pct"]

    # TRANSISTOR LOOP
    if args.loop:
        if library is None:
            raise MeasureError(f"the transistor loop needs the logic: {missing}")
        transistors, unsettled = transistor_loop(run_dir, folder, params, fits, found[reference][0], corner["vdd"],
                                                 reference)
        figures.update(transistors)
        failures += unsettled

    if library is None:
        failures.append(f"no lock time or cold start: {missing}")
    report(run_dir, figures, notes, failures, fitted=not args.params)
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, KeyError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
