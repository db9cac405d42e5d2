import multiprocessing
import sys
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import shared_runs  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
HEADER = "* tt_25C_1v80 quad_ps=15.0\n.option seed=1\n.temp 25\n.param vdd=1.8\n.param quad_ps=15.0\n"


def project(tmp_path):
    """A project tree with one file for each source pattern."""
    root = tmp_path / "project"
    for pattern in shared_runs.SOURCES:
        path = root / pattern.replace("*", "x")
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(f"source {pattern}\n")
    return root


def run_env(tmp_path, point, header=HEADER, netlist=".subckt a\n.ends\n"):
    folder = tmp_path / "out" / "spec" / point.split("/")[0] / point.split("/")[1]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(netlist)
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(folder / "header.spice"),
            "SIGNOFF_NETLIST": str(folder / "cells.spice")}


def writer(env, value, calls):
    def compute():
        calls.append(value)
        folder = Path(env["SIGNOFF_DIR"]) / "clock"
        folder.mkdir(exist_ok=True)
        (folder / "alternating_32.raw").write_text(f"raw {value}")
        (folder / "alternating_32.log").write_text(f"log {value}")
        (folder / "alternating_3.raw").write_text("another run")
        return {"w2_w1_ps": value}, 1.5
    return compute


def test_second_bench_takes_the_kept_run_and_its_files(tmp_path):
    root = project(tmp_path)
    first, second = run_env(tmp_path, "skew/tt_quad_0"), run_env(tmp_path, "lane/tt")
    calls = []
    files = ("clock", "alternating_32.*")
    result, source = shared_runs.Store(first, root).run("clock path", {"trim": 32}, files, writer(first, 1.0, calls))
    assert result == ({"w2_w1_ps": 1.0}, 1.5) and source is None
    result, source = shared_runs.Store(second, root).run("clock path", {"trim": 32}, files, writer(second, 2.0, calls))
    assert result == ({"w2_w1_ps": 1.0}, 1.5)
    assert calls == [1.0]
    assert source == Path(first["SIGNOFF_DIR"]).resolve() / "clock"
    copied = Path(second["SIGNOFF_DIR"]) / "clock"
    assert sorted(path.name for path in copied.iterdir()) == ["alternating_32.log", "alternating_32.raw"]
    assert (copied / "alternating_32.raw").read_text() == "raw 1.0"


def test_the_quadrature_line_alone_is_left_out_of_the_header(tmp_path):
    root = project(tmp_path)
    base = shared_runs.Store(run_env(tmp_path, "skew/a"), root).base
    other_quad = shared_runs.Store(run_env(tmp_path, "skew/b", HEADER.replace("15.0", "-15.0")), root).base
    no_quad = shared_runs.Store(run_env(tmp_path, "model/c", HEADER.replace(".param quad_ps=15.0\n", "")
                                        .replace(" quad_ps=15.0", "")), root).base
    assert base == other_quad == no_quad
    for changed in (HEADER.replace("seed=1", "seed=2"), HEADER.replace(".temp 25", ".temp 105"),
                    HEADER.replace("vdd=1.8", "vdd=1.71"), HEADER + ".param MC_MM_SWITCH=1\n",
                    HEADER.replace(".param quad_ps", ".param quad_ns")):
        assert shared_runs.Store(run_env(tmp_path, "skew/d", changed), root).base != base


def test_comments_that_name_the_bench_do_not_count(tmp_path):
    root = project(tmp_path)
    netlist = "* The cells of bench skew\n.subckt a x\nC1 x 0 1f\n.ends\n"
    skew = shared_runs.Store(run_env(tmp_path, "skew/a", netlist=netlist), root).base
    lane = shared_runs.Store(run_env(tmp_path, "lane/a", netlist=netlist.replace("skew", "lane")), root).base
    assert skew == lane
    bigger = shared_runs.Store(run_env(tmp_path, "lane/b", netlist=netlist.replace("1f", "2f")), root).base
    assert bigger != skew


def test_netlist_sources_and_arguments_each_change_the_key(tmp_path):
    root = project(tmp_path)
    store = shared_runs.Store(run_env(tmp_path, "skew/a"), root)
    key = store.key("clock path", {"tag": "alternating_32", "quad_ps": 15.0})
    assert store.key("clock path", {"tag": "alternating_32", "quad_ps": -15.0}) != key
    assert store.key("clock path", {"tag": "alternating_31", "quad_ps": 15.0}) != key
    assert store.key("trim deck", {"tag": "alternating_32", "quad_ps": 15.0}) != key
    extracted = shared_runs.Store(run_env(tmp_path, "skew/b", netlist=".subckt a\nC1 a 0 1f\n.ends\n"), root)
    assert extracted.key("clock path", {"tag": "alternating_32", "quad_ps": 15.0}) != key
    (root / "bench" / "x.sp").write_text("changed deck\n")
    edited = shared_runs.Store(run_env(tmp_path, "skew/a"), root)
    assert edited.key("clock path", {"tag": "alternating_32", "quad_ps": 15.0}) != key


def test_a_failed_run_keeps_nothing(tmp_path):
    root = project(tmp_path)
    env = run_env(tmp_path, "skew/a")
    store = shared_runs.Store(env, root)

    def fails():
        raise RuntimeError("ngspice failed")

    with pytest.raises(RuntimeError):
        store.run("trim deck", {}, ("trim", "*"), fails)
    calls = []
    result, source = store.run("trim deck", {}, ("clock", "alternating_32.*"), writer(env, 3.0, calls))
    assert source is None and calls == [3.0]


def test_a_kept_run_whose_files_are_gone_fails(tmp_path):
    root = project(tmp_path)
    first, second = run_env(tmp_path, "skew/a"), run_env(tmp_path, "lane/b")
    shared_runs.Store(first, root).run("clock path", {}, ("clock", "alternating_32.*"), writer(first, 1.0, []))
    for path in (Path(first["SIGNOFF_DIR"]) / "clock").glob("alternating_32.*"):
        path.unlink()
    with pytest.raises(shared_runs.SharedRunError, match="left no"):
        shared_runs.Store(second, root).run("clock path", {}, ("clock", "alternating_32.*"), writer(second, 2.0, []))


def test_missing_header_source_or_folder_fails(tmp_path):
    root = project(tmp_path)
    env = run_env(tmp_path, "skew/a")
    with pytest.raises(FileNotFoundError):
        shared_runs.Store({**env, "SIGNOFF_HEADER": str(tmp_path / "none.spice")}, root)
    (root / "build" / "channel" / "channel.spice").unlink()
    with pytest.raises(shared_runs.SharedRunError, match="channel"):
        shared_runs.Store(env, root)
    with pytest.raises(shared_runs.SharedRunError, match="not a signoff run folder"):
        shared_runs.store_folder(tmp_path / "elsewhere" / "run")


def slow_run(env, root, value, queue):
    def compute():
        time.sleep(1.0)
        folder = Path(env["SIGNOFF_DIR"]) / "trim"
        folder.mkdir(exist_ok=True)
        (folder / "trim.log").write_text(str(value))
        return value, 1.0
    result, source = shared_runs.Store(env, root).run("trim deck", {}, ("trim", "*"), compute)
    queue.put((value, result, source is None))


def test_a_run_in_progress_is_waited_for_not_repeated(tmp_path):
    root = project(tmp_path)
    envs = [run_env(tmp_path, "skew/a"), run_env(tmp_path, "skew/b")]
    queue = multiprocessing.Queue()
    processes = [multiprocessing.Process(target=slow_run, args=(env, root, (index + 1) * 10.0, queue))
                 for index, env in enumerate(envs)]
    for process in processes:
        process.start()
    for process in processes:
        process.join(30)
        assert process.exitcode == 0
    outcomes = [queue.get(timeout=5) for _ in processes]
    computed = [outcome for outcome in outcomes if outcome[2]]
    assert len(computed) == 1
    assert {outcome[1] for outcome in outcomes} == {(computed[0][0], 1.0)}


def test_no_project_deck_reads_the_quadrature_parameter():
    # The header's quad_ps line is left out of the key, so no deck may use that parameter.
    for path in sorted((ROOT / "bench").glob("*.sp")):
        assert "quad_ps" not in path.read_text().lower(), path
    assert "quad_ps" not in (ROOT / "bench" / "detector.py").read_text()
    # the clock-path deck writes the quadrature error as a number, never as a parameter
    assert "{{quad_ps" not in (ROOT / "bench" / "clockpath.py").read_text()
