import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

from wisket.spice import pool

from conftest import REPO


def where():
    return os.getpid(), os.getcwd()


def slow_where():
    # long enough that every worker of the pool takes a job
    time.sleep(0.3)
    return where()


# Counting workers
def test_workers_follow_the_cores_and_wisket_workers_only_below_them(monkeypatch):
    monkeypatch.setattr(pool.os, "sched_getaffinity", lambda pid: {0, 1})
    monkeypatch.delenv("WISKET_WORKERS", raising=False)
    assert pool.workers() == 2
    monkeypatch.setenv("WISKET_WORKERS", "1")
    assert pool.workers() == 1
    monkeypatch.setenv("WISKET_WORKERS", "3")
    assert pool.workers() == 2
    monkeypatch.setenv("WISKET_WORKERS", "two")
    with pytest.raises(ValueError):
        pool.workers()


def test_a_pool_asked_for_more_workers_than_cores_starts_one_per_core(monkeypatch, tmp_path):
    monkeypatch.setattr(pool.os, "sched_getaffinity", lambda pid: {0, 1})
    with pool.Pool(tmp_path, count=3) as workers:
        assert workers.count == 2
    with pool.Pool(tmp_path, count=1) as workers:
        assert workers.count == 1


def test_a_flow_given_two_cores_starts_two_workers(tmp_path):
    cores = sorted(os.sched_getaffinity(0))[:2]
    assert len(cores) == 2, "the test hands a flow two of this machine's cores"
    script = (f"import os, sys; sys.path.insert(0, {str(REPO / 'tests')!r}); os.sched_setaffinity(0, {cores!r})\n"
              "from wisket.spice import pool\n"
              "import test_pool\n"
              f"with pool.Pool({str(tmp_path)!r}) as workers:\n"
              "    found = workers.map(test_pool.slow_where, [()] * 8)\n"
              "print(workers.count, len({pid for pid, _ in found}), len({folder for _, folder in found}))\n")
    done = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    assert done.stdout.split() == ["2", "2", "2"]


# Run folders
def test_two_flows_side_by_side_keep_their_own_run_folders(tmp_path):
    first = pool.Pool(tmp_path, count=1)
    second = pool.Pool(tmp_path, count=1)
    try:
        (_, one), = first.map(where, [()])
        (_, two), = second.map(where, [()])
        assert Path(one).parent != Path(two).parent
        assert Path(one).parent.parent == Path(two).parent.parent == tmp_path.resolve()
        first.close()
        # the second flow's folder outlives the first flow
        assert not Path(one).exists() and Path(two).is_dir()
        assert second.map(where, [()])[0][1] == two
    finally:
        first.close()
        second.close()
    assert not Path(two).exists()
