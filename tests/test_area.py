from pathlib import Path

import pytest

from kotlane.area import block_um2, cell_sizes, estimate, read_subckts
from kotlane.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def blocks(name="area_blocks.spice"):
    return read_subckts([(CASES / name).read_text()])


def sizes():
    return cell_sizes((CASES / "area_cells.lef").read_text())


def test_cell_sizes():
    assert sizes() == pytest.approx({"sky130_fd_sc_hd__inv_1": 3.7536, "sky130_fd_sc_hd__buf_2": 7.5072})


def test_known_footprints():
    found = blocks()
    # gate 1.0 and diffusion 1.16, body 10
    assert block_um2("cell", found, sizes()) == pytest.approx((12.16, 0.0))
    assert block_um2("line", found, sizes()) == pytest.approx((2 * 12.16 + 3.7536, 0.0))
    # two 1 x 1 gates; a 10 x 10 plate grown by 1 um a side
    assert block_um2("filter", found, sizes()) == pytest.approx((2.0, 144.0))
    # continuation line carries the diffusion
    assert block_um2("amp", found, sizes()) == pytest.approx((25.8, 9.0))


def test_estimate_takes_the_larger_of_devices_and_plates_in_either_block():
    packing, areas = estimate(blocks(), sizes(), "top", "line", 2 * (2 * 12.16 + 3.7536))
    assert packing == pytest.approx(2.0)
    # plates larger than the packed devices, then packed devices larger than the plates
    assert areas["filter"] == pytest.approx(144.0)
    assert areas["amp"] == pytest.approx(2 * 2.0 * 25.8)
    assert "line" not in areas


def test_garbled_parameter_fails():
    with pytest.raises(MeasureError, match="not a number"):
        block_um2("cell", blocks("area_garbled.spice"), sizes())


def test_missing_ends_fails():
    with pytest.raises(MeasureError, match="no .ends"):
        blocks("area_no_ends.spice")


def test_unknown_cell_and_block_fail():
    found = blocks()
    found["odd"] = [["Xq", "a", "b", "sky130_fd_sc_hd__nand2_1"]]
    with pytest.raises(MeasureError, match="not in the cell LEF"):
        block_um2("odd", found, sizes())
    with pytest.raises(MeasureError, match="no .subckt"):
        estimate(found, sizes(), "top", "nothing", 10.0)


def test_empty_lef_fails():
    with pytest.raises(MeasureError, match="no cell size"):
        cell_sizes("VERSION 5.7 ;\nEND LIBRARY\n")
