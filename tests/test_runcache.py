# ---------------------------------------------------------------------------
# test_runcache.py : block runs shared within one sign-off run
# ---------------------------------------------------------------------------
import concurrent.futures
import pathlib
import sys
import threading
import time

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench"))

import runcache  # noqa: E402
import spice  # noqa: E402

CELLS = """\
.subckt leaf a b
r1 a b 1k
.ends
.subckt top in out vss
xl1 in mid leaf
xl2 mid out leaf
.ends
.subckt spare a b
r1 a b 2k
.ends
"""
DECK = '* bench\n.include "{cells}"\nxdut in out 0 top\nc1 out 0 C=1f\n'


def write(folder, name, text):
    path = pathlib.Path(folder) / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def deck_key(folder, cells_text=CELLS, header_text="* typical\n", values=(1.0,)):
    cells = write(folder, "cells.spice", cells_text)
    header = write(folder, "header.spice", header_text)
    return runcache.key("test run", DECK.format(cells=cells), cells, [header], values)


# ---------------------------------------------------------------------------
# Keys
# ---------------------------------------------------------------------------
def test_used_cells_follow_the_hierarchy_and_leave_out_the_rest(tmp_path):
    cells = write(tmp_path, "cells.spice", CELLS)
    used = runcache.used_cells(DECK.format(cells=cells), cells)
    assert ".subckt top" in used and ".subckt leaf" in used and "spare" not in used


def test_key_ignores_paths_and_cells_the_deck_does_not_reach(tmp_path):
    first = deck_key(tmp_path / "lane")
    assert deck_key(tmp_path / "core") == first
    assert deck_key(tmp_path / "vco", CELLS.replace("2k", "3k")) == first


def test_key_follows_a_leaf_the_header_and_the_values(tmp_path):
    first = deck_key(tmp_path / "a")
    assert deck_key(tmp_path / "b", CELLS.replace("1k", "2k")) != first
    assert deck_key(tmp_path / "c", header_text="* slow_hot\n") != first
    assert deck_key(tmp_path / "d", values=(2.0,)) != first


def test_cells_without_subcircuits_fail(tmp_path):
    cells = write(tmp_path, "cells.spice", "* nothing\n")
    with pytest.raises(runcache.CacheError):
        runcache.used_cells(DECK.format(cells=cells), cells)


def test_missing_input_fails(tmp_path):
    cells = write(tmp_path, "cells.spice", CELLS)
    with pytest.raises(OSError):
        runcache.key("test run", DECK.format(cells=cells), cells, [tmp_path / "missing.spice"])


# ---------------------------------------------------------------------------
# Cache folder of a sign-off run
# ---------------------------------------------------------------------------
def test_cache_folder_sits_beside_spec(tmp_path):
    run = tmp_path / "signoff" / "remcdr"
    place = runcache.cache_folder({"SIGNOFF_DIR": str(run / "spec" / "core" / "typical_sample_2")})
    assert place == (run / "run_cache").resolve()


def test_no_cache_outside_a_signoff_run(tmp_path):
    assert runcache.cache_folder({}) is None
    assert runcache.cache_folder({"SIGNOFF_DIR": str(tmp_path / "lane_full")}) is None


# ---------------------------------------------------------------------------
# Shared results
# ---------------------------------------------------------------------------
def counted_run(calls, seconds, result):
    def compute():
        calls.append(1)
        spice.credit(seconds)
        return result
    return compute


def test_second_caller_reads_the_result_and_counts_its_cpu(tmp_path):
    calls = []
    first = runcache.shared("k1", tmp_path / "a", counted_run(calls, 2.5, {"x": 1}), tmp_path / "cache")
    before, reused = spice.cpu_total(), runcache.reused_cpu()
    second = runcache.shared("k1", tmp_path / "b", counted_run(calls, 2.5, {"x": 2}), tmp_path / "cache")
    assert first == second == {"x": 1} and len(calls) == 1
    assert spice.cpu_total() - before == pytest.approx(2.5)
    assert runcache.reused_cpu() - reused == pytest.approx(2.5)
    assert str(tmp_path / "a") in (tmp_path / "b" / "reused.txt").read_text()


def test_cpu_that_the_result_carries_is_counted_as_reused(tmp_path):
    calls = []
    runcache.shared("k2", tmp_path / "a", counted_run(calls, 1.0, {"cpu_s": 7.0}), tmp_path / "cache",
                    own_cpu=lambda result: result["cpu_s"])
    reused = runcache.reused_cpu()
    runcache.shared("k2", tmp_path / "b", counted_run(calls, 1.0, {"cpu_s": 7.0}), tmp_path / "cache",
                    own_cpu=lambda result: result["cpu_s"])
    assert runcache.reused_cpu() - reused == pytest.approx(8.0)


def test_failed_run_stores_nothing(tmp_path):
    def broken():
        raise RuntimeError("no operating point")
    with pytest.raises(RuntimeError):
        runcache.shared("k3", tmp_path / "a", broken, tmp_path / "cache")
    calls = []
    assert runcache.shared("k3", tmp_path / "b", counted_run(calls, 1.0, 5), tmp_path / "cache") == 5
    assert len(calls) == 1


def test_callers_at_once_make_the_run_once(tmp_path):
    calls, started = [], threading.Event()

    def slow():
        started.set()
        time.sleep(0.3)
        calls.append(1)
        return "made"

    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        jobs = [pool.submit(runcache.shared, "k4", tmp_path / f"f{index}", slow, tmp_path / "cache")
                for index in range(3)]
        results = [job.result() for job in jobs]
    assert results == ["made"] * 3 and len(calls) == 1


def test_without_a_cache_every_call_runs(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    calls = []
    for folder in ("a", "b"):
        runcache.shared("k5", tmp_path / folder, counted_run(calls, 0.0, 1))
    assert len(calls) == 2


def test_key_function_is_not_called_outside_a_signoff_run(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)

    def no_key():
        raise AssertionError("a key was made outside a sign-off run")
    assert runcache.shared(no_key, tmp_path, lambda: 3) == 3


def test_fault_runs_share_the_cache_of_their_signoff_run(tmp_path):
    run = tmp_path / "signoff" / "remcdr"
    fault = run / "faults" / "fault_circuit_model" / "run" / "spec" / "blocks" / "typical"
    assert runcache.cache_folder({"SIGNOFF_DIR": str(fault)}) == (run / "run_cache").resolve()
