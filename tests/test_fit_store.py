import json
import threading

import pytest

from kotlane import fit
from kotlane.measure import MeasureError

CORNER = {"name": "tt", "vdd": 1.8, "temp": 27.0}


@pytest.fixture
def netlists(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* tt\n.param vdd=1.8\n")
    netlist.write_text("* The cells of bench model\n.subckt vcdl a b\n.ends\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    return header, netlist


def counting_blocks(monkeypatch, delay_ps=208.0, gate=None):
    calls = []

    def blocks(run_dir, corner):
        calls.append(str(run_dir))
        if gate is not None:
            gate.wait()
        return {"params": {"corner": corner["name"], "delay_ps": delay_ps}, "details": {"drift_band": 0},
                "cpu_s": {"line": 140.0}}

    monkeypatch.setattr(fit, "blocks", blocks)
    return calls


def test_second_bench_takes_the_first_benches_measurement(tmp_path, netlists, monkeypatch):
    calls = counting_blocks(monkeypatch)
    store = tmp_path / "store"
    first = fit.shared_blocks(tmp_path / "model", CORNER, store)
    second = fit.shared_blocks(tmp_path / "loop", CORNER, store)
    assert calls == [str(tmp_path / "model")]
    assert (first["reused"], second["reused"]) == (False, True)
    assert second["params"] == first["params"]
    assert second["measured_in"] == str((tmp_path / "model").resolve())


def test_bench_comment_lines_do_not_change_the_key(tmp_path, netlists, monkeypatch):
    _, netlist = netlists
    key = fit.store_key(CORNER)
    netlist.write_text(netlist.read_text().replace("bench model", "bench loop"))
    assert fit.store_key(CORNER) == key


def test_changed_netlist_corner_or_deck_measures_again(tmp_path, netlists, monkeypatch):
    _, netlist = netlists
    key = fit.store_key(CORNER)
    netlist.write_text(netlist.read_text().replace("a b", "a b c"))
    changed = fit.store_key(CORNER)
    assert changed != key
    assert fit.store_key({**CORNER, "name": "ss"}) != changed
    assert fit.store_key({**CORNER, "vdd": 1.71}) != changed

    calls = counting_blocks(monkeypatch)
    store = tmp_path / "store"
    fit.shared_blocks(tmp_path / "one", CORNER, store)
    netlist.write_text(netlist.read_text() + ".subckt pump x\n.ends\n")
    assert fit.shared_blocks(tmp_path / "two", CORNER, store)["reused"] is False
    assert len(calls) == 2


def test_a_waiting_bench_gets_the_result_of_the_one_measuring(tmp_path, netlists, monkeypatch):
    gate = threading.Event()
    calls = counting_blocks(monkeypatch, gate=gate)
    store = tmp_path / "store"
    results = {}

    def bench(name):
        results[name] = fit.shared_blocks(tmp_path / name, CORNER, store)

    threads = [threading.Thread(target=bench, args=(name,)) for name in ("model", "loop")]
    for thread in threads:
        thread.start()
    gate.set()
    for thread in threads:
        thread.join()
    assert len(calls) == 1
    assert sorted(result["reused"] for result in results.values()) == [False, True]
    assert results["model"]["params"] == results["loop"]["params"]


def test_garbled_store_fails(tmp_path, netlists, monkeypatch):
    counting_blocks(monkeypatch)
    store = tmp_path / "store"
    store.mkdir()
    (store / f"{fit.store_key(CORNER)}.json").write_text("{not json")
    with pytest.raises(MeasureError):
        fit.shared_blocks(tmp_path / "run", CORNER, store)


def test_missing_netlist_fails(tmp_path, netlists, monkeypatch):
    _, netlist = netlists
    netlist.unlink()
    with pytest.raises(OSError):
        fit.store_key(CORNER)


def test_measure_books_only_its_own_runs(tmp_path, netlists, monkeypatch):
    counting_blocks(monkeypatch)
    store = tmp_path / "store"
    for name in ("loop", "bandwidth"):
        (tmp_path / name).mkdir()
        fit.measure(tmp_path / name, CORNER, drift_runs=False, store=store)
    first = json.loads((tmp_path / "loop" / "fit_details.json").read_text())
    second = json.loads((tmp_path / "bandwidth" / "fit_details.json").read_text())
    assert first["cpu_s"] == {"line": 140.0} and first["details"]["blocks_reused"] == 0
    assert second["cpu_s"] == {} and second["details"]["blocks_reused"] == 1
    assert json.loads((tmp_path / "bandwidth" / "params.json").read_text())["delay_ps"] == 208.0
