import subprocess
import sys

import pytest

from kotlane import bench
from kotlane.measure import MeasureError

TEMPLATE = "title line\n.include spice/vcdl.spice\n.param band0=0\n.param band1=0\nVdd vdd 0 1.8\n"


def test_params_are_set():
    text = bench.set_params(TEMPLATE, {"band0": 1, "band1": 0}, "t.sp")
    assert ".param band0=1\n" in text and ".param band1=0\n" in text


def test_missing_param_fails():
    with pytest.raises(MeasureError, match="vpreset"):
        bench.set_params(TEMPLATE, {"vpreset": 1.1}, "t.sp")


def test_repeated_param_fails():
    with pytest.raises(MeasureError, match="band0"):
        bench.set_params(TEMPLATE + ".param band0=0\n", {"band0": 1}, "t.sp")


def test_deck_reads_the_kit_after_its_title(tmp_path, kit):
    deck = bench.write_run_deck(tmp_path, "run.sp", TEMPLATE, 1, "t.sp")
    lines = deck.read_text().splitlines()
    assert lines[0] == "title line"
    assert lines[1] == f".include {tmp_path / 'SIGNOFF_HEADER'}"
    assert lines[2] == f".include {tmp_path / 'SIGNOFF_NETLIST'}"
    assert f".include {bench.ROOT / 'spice' / 'vcdl.spice'}" in lines


def test_wrong_include_count_fails(tmp_path, kit):
    with pytest.raises(MeasureError, match="expected 2 block includes, found 1"):
        bench.write_run_deck(tmp_path, "run.sp", TEMPLATE, 2, "t.sp")


def test_failed_simulation_is_refused(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text("bad deck\nR1 a 0 1k\nXundefined a b nosuchcell\n.end\n")
    with pytest.raises(MeasureError, match="ngspice failed"):
        bench.simulate(tmp_path, deck, "bad.log")
    assert (tmp_path / "bad.log").is_file()


def test_drawn_block_comes_from_the_netlist(tmp_path, kit):
    (kit / "SIGNOFF_NETLIST").write_text(".SUBCKT vcdl in n0 vdd vss\n.ends\n.subckt tap_buf in out vdd vss\n.ends\n")
    text = TEMPLATE + ".include spice/vcdl_cell.spice\n"
    lines = bench.write_run_deck(tmp_path, "run.sp", text, 2, "t.sp").read_text().splitlines()
    assert f".include {bench.ROOT / 'spice' / 'vcdl.spice'}" not in lines
    assert "* vcdl from the sign-off netlist" in lines
    assert f".include {bench.ROOT / 'spice' / 'vcdl_cell.spice'}" in lines


def test_missing_netlist_fails(tmp_path, kit):
    (kit / "SIGNOFF_NETLIST").unlink()
    with pytest.raises(MeasureError, match="sign-off netlist not found"):
        bench.write_run_deck(tmp_path, "run.sp", TEMPLATE, 1, "t.sp")


def test_schematic_deck_reads_no_netlist(tmp_path, kit):
    (kit / "SIGNOFF_NETLIST").write_text(".subckt vcdl in n0 vdd vss\n.ends\n")
    lines = bench.write_run_deck(tmp_path, "run.sp", TEMPLATE, 1, "t.sp", netlist=False).read_text().splitlines()
    assert f".include {tmp_path / 'SIGNOFF_NETLIST'}" not in lines
    assert f".include {bench.ROOT / 'spice' / 'vcdl.spice'}" in lines


def test_cpu_seconds_counts_a_finished_child():
    before = bench.cpu_seconds()
    subprocess.run([sys.executable, "-c", "import time\nend = time.process_time() + 0.3\n"
                    "while time.process_time() < end: pass"], check=True)
    spent = bench.cpu_seconds() - before
    assert 0.3 <= spent < 3.0
