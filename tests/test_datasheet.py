from pathlib import Path

import pytest

from kotlane.datasheet import (budget_tables, fom_db, jitter_table, least_margin, one_value, read_printed,
                               read_statuses, read_stretch_statuses, read_values, replace_between, results_table,
                               status_text)
from kotlane.measure import MeasureError

CASES = Path(__file__).parent / "cases"
DELAY = {"name": "delay_fast", "figure": "line.delay_min_ps", "max": 208, "unit": "ps", "about": "Fastest band"}
SPACING = {"name": "tap_spacing", "figure": "spacing.error_pct", "max": 12, "unit": "%", "about": "Spacing"}
BANDWIDTH = {"name": "bandwidth_600", "figure": "model.bw600_mhz", "min": 2, "max": 20, "unit": "MHz"}


def test_values_by_corner():
    values = read_values(CASES / "datasheet_values.csv")
    assert values["delay_fast"] == {"tt": [136.6], "ss_cold": [177.7]}
    assert values["tap_spacing"] == {"ss": [4.5, 9.75, 6.1]}


def test_least_margin_in_either_order():
    assert least_margin([4.5, 9.75], SPACING) == 9.75
    assert least_margin([9.75, 4.5], SPACING) == 9.75
    low = {"name": "delay_slow", "min": 417}
    assert least_margin([801.1, 606.3], low) == 606.3
    assert least_margin([606.3, 801.1], low) == 606.3
    # two-sided: 3 MHz is 1 from the floor, 18 MHz 2 from the ceiling
    assert least_margin([3.0, 18.0], BANDWIDTH) == 3.0
    assert least_margin([18.0, 3.0], BANDWIDTH) == 3.0
    assert least_margin([19.5, 3.0], BANDWIDTH) == 19.5


def test_table_has_each_corner_in_its_column():
    values = read_values(CASES / "datasheet_values.csv")
    lines = results_table("kotlane", [DELAY, SPACING], values, {"delay_fast": "pass", "tap_spacing": "fail"},
                          {"kotlane:spec:tap_spacing"})
    assert lines[2] == "| Fastest band (`delay_fast`) | at most 208 ps | 136.6 |  |  | 177.7 |  | extracted line | met |"
    assert lines[3] == "| Spacing (`tap_spacing`) | at most 12 % |  | 9.75 |  |  |  | extracted line | missed, open |"


def test_status_words():
    assert status_text(DELAY, "fail", set(), "kotlane") == "missed"
    assert status_text(DELAY, None, set(), "kotlane") == "not run"
    assert status_text({**DELAY, "stretch": True}, "missed", set(), "kotlane") == "stretch, missed, gates nothing"


def test_unknown_bench_fails():
    with pytest.raises(MeasureError, match="no netlist"):
        results_table("kotlane", [{**DELAY, "figure": "odd.delay_ps"}], {}, {}, set())


def test_garbled_value_and_corner_fail():
    with pytest.raises(MeasureError, match="not a number"):
        read_values(CASES / "datasheet_garbled.csv")
    with pytest.raises(MeasureError, match="unknown corner"):
        read_values(CASES / "datasheet_corner.csv")


def test_statuses_and_missing_spec_check(tmp_path):
    assert read_statuses(CASES / "datasheet_report.json") == {"delay_fast": "pass", "tap_spacing": "fail"}
    (tmp_path / "report.json").write_text('{"checks": {}}')
    with pytest.raises(MeasureError, match="no spec check"):
        read_statuses(tmp_path / "report.json")


def test_printed_figures():
    assert read_printed(CASES / "datasheet_model.log", r"rj_\w*ps") == {"rj_ps": 2.41, "rj_cells_ps": 1.9,
                                                                        "rj_pump_ps": 0.35}
    with pytest.raises(MeasureError, match="no figure"):
        read_printed(CASES / "datasheet_model.log", r"pn_\w*")


def test_replace_between_needs_both_markers():
    text = "a\n<!-- x -->\nold\n<!-- y -->\nb\n"
    assert replace_between(text, "<!-- x -->", "<!-- y -->", ["new"]) == "a\n<!-- x -->\nnew\n<!-- y -->\nb\n"
    with pytest.raises(MeasureError, match="needs one"):
        replace_between("a\n<!-- y -->\n<!-- x -->\n", "<!-- x -->", "<!-- y -->", ["new"])


def test_jitter_table_known_rows_and_missing_total():
    printed = read_printed(CASES / "datasheet_model.log", r"rj_\w+")
    lines = jitter_table(printed)
    assert lines[2] == "| delay cells c1 to c8 | 1.9 | 62 |"
    assert lines[3] == "| pump on vc | 0.35 |  |"
    assert lines[4] == "| **total (`rj_ps`)** | **2.41** | 100 |"
    del printed["rj_ps"]
    with pytest.raises(MeasureError, match="no rj_ps"):
        jitter_table(printed)


def test_figure_of_merit_known_answers():
    assert fom_db(1.0, 1.0) == pytest.approx(-240.0)
    assert fom_db(2.0, 1.0) == pytest.approx(-240.0 + 20 * 0.30103, abs=1e-4)
    assert fom_db(1.0, 2.0) == pytest.approx(-240.0 + 10 * 0.30103, abs=1e-4)
    with pytest.raises(MeasureError, match="no figure of merit"):
        fom_db(0.0, 3.6)


def test_budget_tables_add_the_logic_and_the_areas():
    lines = budget_tables(3.0, {200.0: 2.0, 10.0: 1.0}, 1.0, [("line", 100.0, "LVS"), ("logic", 50.0, "flow")])
    assert lines[2] == "| analog top, transistors | 3 | -235.2 |"
    assert lines[3].startswith("| analog top and logic, cfg_clk at 10 MHz (logic estimated) | 4 |")
    assert lines[4].startswith("| analog top and logic, cfg_clk at 200 MHz (logic estimated) | 5 |")
    assert lines[-1] == "| **total** | **150** | |"


def test_one_value_needs_exactly_one():
    values = read_values(CASES / "datasheet_values.csv")
    assert one_value(values, "delay_fast") == 136.6
    with pytest.raises(MeasureError, match="no single value"):
        one_value(values, "tap_spacing", "ss")
    with pytest.raises(MeasureError, match="no single value"):
        one_value(values, "power")


def test_stretch_statuses_from_the_table():
    rows = [{**SPACING, "about": "Spacing"}, {**SPACING, "name": "spacing_stretch", "about": "Spacing, stretch",
                                             "stretch": True},
            {"name": "jitter_stretch", "about": "Jitter, stretch", "max": 2.5, "stretch": True}]
    assert read_stretch_statuses(CASES / "datasheet_table.md", rows) == {"spacing_stretch": "missed",
                                                                         "jitter_stretch": "met"}
    with pytest.raises(MeasureError, match="no line for other_stretch"):
        read_stretch_statuses(CASES / "datasheet_table.md", rows + [{"name": "other_stretch", "about": "Other",
                                                                     "stretch": True}])
    with pytest.raises(MeasureError, match="not marked as a stretch row"):
        read_stretch_statuses(CASES / "datasheet_table.md", [{**rows[0], "stretch": True}])


def test_jitter_table_puts_the_pump_parts_under_the_pump():
    printed = {"rj_pump_dummy_ps": 0.75, "rj_ps": 1.4, "rj_cells_ps": 0.88, "rj_pump_ps": 0.92}
    lines = jitter_table(printed)
    assert [line.split(" | ")[0] for line in lines[2:]] == [
        "| delay cells c1 to c8", "| pump on vc", "| of which the dummy node's noise shared onto vc",
        "| **total (`rj_ps`)**"]
