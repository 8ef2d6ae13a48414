from kotlane import fit, model
from kotlane.measure import MeasureError

REFERENCES = (600e6, 300e6)


def lock_points(params, references=REFERENCES):
    """Band that the search rules keep at each reference, and the vc where its cubic gives D = T."""
    fits = model.fit_bands(params)
    points = []
    for fref in references:
        band = model.search_band(params, fref).band
        vc = fits[band].lock_vc(1 / fref, params["vdd"])
        if vc is None:
            raise MeasureError(f"band {band} holds no lock point at {fref / 1e6:g} MHz")
        points.append((fref, band, vc))
    return points


def error_figures(points, delays_ps):
    """Signed error of each settled line delay from T, in % of T, and the larger magnitude."""
    figures = {}
    for (fref, band, vc), cell_ps in zip(points, delays_ps):
        name = f"{fref / 1e6:g}"
        error = (8 * cell_ps * 1e-12 * fref - 1) * 100
        figures.update({f"table_error{name}_pct": error, f"table_error{name}_band": band,
                        f"table_error{name}_vc": vc, f"table_error{name}_ps": 8 * cell_ps - 1e12 / fref})
    errors = [figures[f"table_error{fref / 1e6:g}_pct"] for fref, _, _ in points]
    figures["table_error_pct"] = max(abs(error) for error in errors)
    return figures


def table_error(run_dir, params, references=REFERENCES):
    """The transistor line run at each reference's lock point of the fitted tables.

    Returns the figures and the CPU seconds of the one ngspice session.
    """
    points = lock_points(params, references)
    runner = fit.Runner(run_dir)
    measured = fit.running_line(runner, "table_error", params["vdd"],
                                [(band, vc, 1 / fref, 1e12 / fref / 8) for fref, band, vc in points])
    return error_figures(points, [delay for delay, _ in measured]), runner.costs["table_error"]
