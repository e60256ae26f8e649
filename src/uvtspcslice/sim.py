"""ngspice runs: corners, decks, one process per bench.

A failed run raises SimError naming the cause (ngspice's own error lines) and the
deck to rerun by hand.
"""
from __future__ import annotations

import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import pdk


@dataclass(frozen=True)
class Corner:
    name: str          # our short name
    lib: str           # section of cornerMOSlv.lib
    vdd: float
    temp: float
    liberty: str       # kit-style corner name

    @property
    def label(self) -> str:
        return f"{self.name} ({self.lib}, {self.vdd:.2f} V, {self.temp:g} C)"


CORNERS = {
    "tt": Corner("tt", "mos_tt", 1.20, 25, "typ_1p20V_25C"),
    "ss": Corner("ss", "mos_ss", 1.08, 125, "slow_1p08V_125C"),
    "ff": Corner("ff", "mos_ff", 1.32, -40, "fast_1p32V_m40C"),
}


class SimError(RuntimeError):
    pass


def run_deck(deck: str, run_dir: Path, name: str = "bench", timeout: int = 900,
             meas_may_fail: bool = False) -> Path:
    """Write <name>.sp into run_dir, run ngspice -b there, return the run dir.

    meas_may_fail: a failed `meas` (a crossing that did not happen) is data for the
    characterization's pass/fail probes, not an error."""
    run_dir.mkdir(parents=True, exist_ok=True)
    init = pdk.spiceinit()
    if not init.exists():
        raise pdk.SetupError(f"kit .spiceinit missing: {init}")
    shutil.copy(init, run_dir / ".spiceinit")
    path = run_dir / f"{name}.sp"
    path.write_text(deck)
    try:
        proc = subprocess.run([pdk.tool("ngspice"), "-b", path.name], cwd=run_dir,
                              env=pdk.tool_env(), capture_output=True, text=True,
                              timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimError(f"ngspice timed out after {timeout} s on {path}") from None
    log = run_dir / f"{name}.log"
    log.write_text(proc.stdout + proc.stderr)
    text = proc.stdout + proc.stderr
    bad = [l for l in text.splitlines()
           if (l.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in l.lower()
               or "timestep too small" in l.lower())
           and not (meas_may_fail and "measure" in l.lower())]
    if proc.returncode != 0 or bad:
        why = "; ".join(bad[:3]) or f"exit {proc.returncode}"
        raise SimError(f"ngspice failed on {path}: {why} (log: {log})")
    return run_dir


def header(corner: Corner) -> str:
    return (f".lib {pdk.models_lib()} {corner.lib}\n"
            f".temp {corner.temp}\n"
            ".option reltol=1e-4\n")


def read_wrdata(path: Path, names: list[str]) -> dict[str, np.ndarray]:
    """wrdata writes (x, y) pairs per vector; return {'time': t, name: y...}."""
    if not path.exists():
        raise SimError(f"ngspice wrote no data file {path}")
    d = np.loadtxt(path, ndmin=2)
    out = {"time": d[:, 0]}
    for i, n in enumerate(names):
        out[n] = d[:, 2 * i + 1]
    return out


def pwl(times: list[float], values: list[float]) -> str:
    return "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in zip(times, values)) + ")"
