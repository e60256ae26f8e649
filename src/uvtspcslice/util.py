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
        os.replace(tmp, path)
    finally:
        if os.path.exists(tmp):
            os.unlink(tmp)
    return path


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
