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


_TOKEN = None


def numeric_diff(a: str, b: str, rel: float = 2e-3, abs_: float = 1e-6, most: int = 10) -> list[str]:
    """Differences between two generated texts after the documented normalisation:
    the texts are split into tokens; non-numeric tokens must be identical, numbers
    must agree within `rel` (relative) or `abs_` (absolute). ngspice results can
    differ in the last printed digit between machines; a real change moves numbers
    by far more than 0.2 %."""
    import re
    global _TOKEN
    if _TOKEN is None:
        _TOKEN = re.compile(r"-?\d+\.?\d*(?:[eE][-+]?\d+)?|[A-Za-z_][\w.]*|\S")
    ta, tb = _TOKEN.findall(a), _TOKEN.findall(b)
    out = []
    if len(ta) != len(tb):
        out.append(f"token count differs: {len(ta)} vs {len(tb)}")
    for i, (x, y) in enumerate(zip(ta, tb)):
        if x == y:
            continue
        try:
            fx, fy = float(x), float(y)
        except ValueError:
            out.append(f"token {i}: {x!r} vs {y!r}")
        else:
            if abs(fx - fy) > max(abs_, rel * max(abs(fx), abs(fy))):
                out.append(f"token {i}: {x} vs {y}")
        if len(out) >= most:
            break
    return out
