"""Small helpers shared by the view writers and benches."""
from __future__ import annotations

import os
import tempfile
from pathlib import Path


def atomic_write(path: Path, data: str) -> Path:
    """Write via a temporary file in the same folder, then rename: a failed run never
    leaves a half-written view."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(prefix=f".{path.name}.", dir=path.parent)
    try:
        with os.fdopen(fd, "w") as f:
            f.write(data)
        os.chmod(tmp, 0o644)
        os.replace(tmp, path)
    finally:
        if os.path.exists(tmp):
            os.unlink(tmp)
    return path


def cpus() -> int:
    """The CPUs this process may run on: os.cpu_count(), or fewer when it is bound to
    fewer (taskset, a CI runner's cgroup affinity)."""
    n = os.cpu_count() or 1
    if hasattr(os, "sched_getaffinity"):
        n = min(n, len(os.sched_getaffinity(0)))
    return max(1, n)


def euler_pairs(n: int) -> list[int]:
    """A cyclic sequence over 0..n-1 holding every ordered pair (a, b) adjacently
    (Eulerian circuit of the complete directed graph with loops): n*n+1 entries."""
    if n == 1:
        return [0, 0]
    out_edges = {i: list(range(n)) for i in range(n)}
    stack, circuit = [0], []
    while stack:
        v = stack[-1]
        if out_edges[v]:
            stack.append(out_edges[v].pop())
        else:
            circuit.append(stack.pop())
    circuit.reverse()
    return circuit


def text_diff(a: str, b: str, most: int = 10) -> list[str]:
    """The lines where two generated texts differ (byte equality, no tolerance: with
    one ngspice thread per run a characterization repeats to the last digit, measured
    on three concurrent runs of a cell and of a flop)."""
    if a == b:
        return []
    la, lb = a.splitlines(), b.splitlines()
    out = [f"line {i + 1}: {x!r} vs {y!r}" for i, (x, y) in enumerate(zip(la, lb)) if x != y][:most]
    if len(la) != len(lb):
        out.append(f"line count differs: {len(la)} vs {len(lb)}")
    return out or ["texts differ in line endings or trailing bytes"]


def parallel(fn, jobs: list) -> list:
    """fn(*job) for every job, one process per usable CPU (cpus()), results in job
    order. Each job must use its own run folder."""
    from concurrent.futures import ProcessPoolExecutor
    if not jobs:
        return []
    with ProcessPoolExecutor(max_workers=max(1, min(cpus(), len(jobs)))) as ex:
        return list(ex.map(fn, *zip(*jobs)))


def pool_progress(fn, jobs: list, describe, workers: int | None = None, initializer=None,
                  initargs: tuple = ()) -> list:
    """fn(*job) for every job in a process pool (cpus() workers unless given; each worker
    first calls initializer(*initargs) if given), in the order they finish; prints
    describe(result) with a count as each one ends and a line at least every minute while
    they run (the wait bounds only the printing)."""
    import time
    from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
    workers = max(1, min(workers or cpus(), len(jobs) or 1))
    print(f"  {len(jobs)} jobs on {workers} workers", flush=True)
    out, t0 = [], time.time()
    with ProcessPoolExecutor(max_workers=workers, initializer=initializer, initargs=initargs) as ex:
        pending = {ex.submit(fn, *j) for j in jobs}
        while pending:
            done, pending = wait(pending, timeout=60, return_when=FIRST_COMPLETED)
            for f in done:
                out.append(f.result())
                print(f"  [{len(out)}/{len(jobs)}] {describe(out[-1])}", flush=True)
            if not done:
                print(f"  ... {len(out)}/{len(jobs)} done after {time.time() - t0:.0f} s; "
                      f"{len(pending)} running or queued", flush=True)
    return out


def save_png(fig, path: Path) -> Path:
    """A matplotlib figure as a PNG written whole (a temporary file renamed), without the
    software stamp that would change its bytes from one matplotlib to the next; the figure
    is closed."""
    import matplotlib.pyplot as plt
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".tmp.png")
    fig.savefig(tmp, dpi=90, metadata={"Software": None})
    plt.close(fig)
    tmp.replace(path)
    return path
