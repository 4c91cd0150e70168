"""Worker processes, each with one ngspice session in a run folder of its own."""

import multiprocessing
import os
import shutil
import tempfile
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from .. import kit
from .ngspice import Session

_session = None


def _start(counter, root, kit_name):
    with counter.get_lock():
        index = counter.value
        counter.value += 1
    local_session(Path(root) / f"w{index:02d}", kit_name)


def local_session(folder, kit_name=kit.KIT):
    """Start this process's ngspice session in its own run folder."""
    global _session
    if _session is not None:
        return _session
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit.spiceinit_path(kit_name), folder / ".spiceinit")
    os.environ["PDK"] = kit_name
    os.environ["OMP_NUM_THREADS"] = "1"
    os.chdir(folder)
    _session = Session()
    return _session


def session():
    """The ngspice session of this worker."""
    if _session is None:
        raise RuntimeError("no ngspice session: not inside a worker")
    return _session


def cores():
    """The cores that this process may run on."""
    return len(os.sched_getaffinity(0)) or 1


def workers():
    """One worker per core this process may run on, or WISKET_WORKERS if that is fewer."""
    asked = int(os.environ.get("WISKET_WORKERS", 0))
    return min(asked, cores()) if asked > 0 else cores()


class Pool:
    """A fixed set of workers; jobs are module-level functions with picklable arguments.

    A pool never starts more workers than its process has cores. It keeps its
    run folders in a folder of its own under root, which it removes when it
    closes, so two flows started on one root neither share nor wipe a run
    folder. A fresh pool starts a new process, session and run folder for
    every job, so that no job runs after another in the same session.
    """

    def __init__(self, root="build/run", count=None, kit_name=kit.KIT, fresh=False):
        self.count = min(count or workers(), cores())
        parent = Path(root).resolve()
        parent.mkdir(parents=True, exist_ok=True)
        self.root = Path(tempfile.mkdtemp(prefix=f"pool{os.getpid()}.", dir=parent))
        context = multiprocessing.get_context("spawn")
        counter = context.Value("i", 0)
        self._executor = ProcessPoolExecutor(
            max_workers=self.count,
            mp_context=context,
            initializer=_start,
            initargs=(counter, str(self.root), kit_name),
            max_tasks_per_child=1 if fresh else None,
        )

    def map(self, function, jobs):
        """Run every job and return the results in order; the first failure stops the step."""
        futures = [self._executor.submit(function, *job) for job in jobs]
        try:
            return [future.result() for future in futures]
        except BaseException:
            for future in futures:
                future.cancel()
            raise

    def close(self):
        self._executor.shutdown(wait=True, cancel_futures=True)
        shutil.rmtree(self.root, ignore_errors=True)

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
