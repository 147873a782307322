"""A pool of N workers, each running one ngspice process at a time in its own folder.

Every run is `ngspice -b deck.sp` in batch, one thread (OMP_NUM_THREADS=1 and the deck's
`set num_threads=1`), with the kit's .spiceinit beside the deck. A run has no wall-clock limit:
its length is set by its stop time and step. A non-zero exit, an error line in its log or a
measure that fails stops the pool: runs not yet started are cancelled and the error is raised.
"""

import os
import re
import subprocess
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from .deck import KIT

# Lines of an ngspice log that void a run.
ERROR_LINE = re.compile(r"(^|\s)(error|fatal)\b|timestep too small|singular matrix|"
                        r"aborted|no convergence|could not find|unknown (device|model|parameter)"
                        r"|can't find|cannot open|not found", re.I)


class RunError(RuntimeError):
    """An ngspice run that failed, with its folder and the first lines that say why."""


@dataclass
class Job:
    """One ngspice run: its folder (deck.sp and .spiceinit already written) and the function
    that reads its output once it ended; `cost` orders the queue, largest first."""
    name: str
    folder: Path
    read: Callable
    cost: float = 1.0


def ngspice_env() -> dict:
    env = dict(os.environ)
    env["OMP_NUM_THREADS"] = "1"
    env["PDK"] = KIT   # the kit's .spiceinit loads $PDK_ROOT/$PDK/.../psp103.osdi
    return env


def check_log(log: Path) -> None:
    """RunError for an ngspice log that holds an error line (the first three are quoted)."""
    bad = [ln.strip() for ln in log.read_text(errors="replace").splitlines()
           if ERROR_LINE.search(ln)]
    if bad:
        raise RunError(f"{log}: " + " | ".join(bad[:3]))


def run_one(job: Job, ngspice: str = "ngspice"):
    """Run a job's deck and read it; RunError for a failed run."""
    log = job.folder / "ngspice.log"
    with open(log, "w") as out:
        try:
            proc = subprocess.run([ngspice, "-b", "deck.sp"], cwd=job.folder, stdout=out,
                                  stderr=subprocess.STDOUT, env=ngspice_env())
        except OSError as err:
            raise RunError(f"{job.folder}: cannot start {ngspice}: {err}") from None
    if proc.returncode != 0:
        raise RunError(f"{job.folder}: ngspice exited {proc.returncode}; see {log}")
    check_log(log)
    try:
        return job.read(job.folder)
    except Exception as err:
        raise RunError(f"{job.folder}: {err}") from err


def run_all(jobs: list[Job], workers: int, report=print) -> dict:
    """Results of every job by name, run on `workers` at a time; the first failure is raised
    after the runs already started have ended."""
    if workers < 1:
        raise ValueError(f"{workers} workers")
    names = [j.name for j in jobs]
    if len(set(names)) != len(names):
        raise ValueError("two jobs of one name")
    results = {}
    queue = sorted(jobs, key=lambda j: -j.cost)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        started = time.monotonic()
        futures = {pool.submit(_timed, job): job for job in queue}
        done, pending = wait(futures, return_when=FIRST_EXCEPTION)
        for f in pending:
            f.cancel()
        wait(pending)
        for f in futures:
            if f in done and f.exception() is not None:
                raise f.exception()
        for f, job in futures.items():
            results[job.name], seconds = f.result()
            report(f"ngspice {job.name}: {seconds:.1f} s")
        report(f"ngspice: {len(jobs)} runs on {workers} workers in "
               f"{time.monotonic() - started:.1f} s")
    return results


def _timed(job: Job):
    t0 = time.monotonic()
    result = run_one(job)
    return result, time.monotonic() - t0
