"""ngspice runs: corners, decks, one process per bench.

A failed run raises SimError naming the cause (ngspice's own error lines) and the
deck to rerun by hand.
"""
from __future__ import annotations

import subprocess
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import pdk
from .spec import load as load_spec, spec


@dataclass(frozen=True)
class Corner:
    name: str          # our short name
    lib: str           # section of cornerMOSlv.lib
    vdd: float
    temp: float
    liberty: str       # kit-style corner name
    extraction: str = "magic_nominal"
    rc_rules: str = "rcx_patterns.rules"

    @property
    def label(self) -> str:
        return f"{self.name} ({self.lib}, {self.vdd:.2f} V, {self.temp:g} C)"

    def at(self, temp: float) -> "Corner":
        """The same process and supply at another temperature."""
        return replace(self, temp=temp)


def corners_from(data: dict) -> dict[str, Corner]:
    """The corners of a spec (spec/uvtspcslice.toml [corners.*])."""
    return {n: Corner(n, c["model"], float(c["vdd_v"]), float(c["temp_c"]), c["liberty"],
                      c["extraction"], c["rc_rules"])
            for n, c in data["corners"].items()}


CORNERS = corners_from(load_spec())


class SimError(RuntimeError):
    pass


def spiceinit_text() -> str:
    """The kit's .spiceinit plus `set num_threads=1`: ngspice 45 runs two threads with
    OMP_NUM_THREADS=1 alone (measured: /proc/<pid>/status Threads 2), one with this
    line (Threads 1). One thread per run keeps parallel workers from oversubscribing
    the cores and makes every result repeat to the last digit."""
    init = pdk.spiceinit()
    if not init.exists():
        raise pdk.SetupError(f"kit .spiceinit missing: {init}")
    n = int(spec("runs.ngspice_threads"))
    return init.read_text() + f"\n* uvtspcslice: one thread per run\nset num_threads={n}\n"


def run_deck(deck: str, run_dir: Path, name: str = "bench", meas_may_fail: bool = False) -> Path:
    """Write <name>.sp into run_dir, run ngspice -b there, return the run dir. No
    wall-clock limit: a result never depends on the machine's speed.

    meas_may_fail: a failed `meas` (a crossing that did not happen) is data for the
    characterization's pass/fail probes, not an error."""
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text(spiceinit_text())
    path = run_dir / f"{name}.sp"
    path.write_text(deck)
    proc = subprocess.run([pdk.tool("ngspice"), "-b", path.name], cwd=run_dir,
                          env=pdk.tool_env(), capture_output=True, text=True)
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
            f".option reltol={spec('runs.reltol'):g}\n")


def read_wrdata(path: Path, names: list[str]) -> dict[str, np.ndarray]:
    """wrdata writes (x, y) pairs per vector; return {'time': t, name: y...}."""
    if not path.exists():
        raise SimError(f"ngspice wrote no data file {path}")
    d = np.loadtxt(path, ndmin=2)
    out = {"time": d[:, 0]}
    for i, n in enumerate(names):
        out[n] = d[:, 2 * i + 1]
    return out


def pulse(v: float, delay: float, edge: float, period: float) -> str:
    """A 50 % duty square wave from 0 to v (s): first rising edge starts at delay."""
    return f"PULSE(0 {v} {delay:.6g} {edge:.6g} {edge:.6g} {period / 2 - edge:.6g} {period:.6g})"


def pwl(times: list[float], values: list[float]) -> str:
    return "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in zip(times, values)) + ")"


_TOOLCHAIN: str | None = None


def toolchain_digest() -> str:
    """What every ngspice result depends on besides its deck: the ngspice version, the
    kit's model files (cornerMOSlv.lib and the files it includes) and OSDI binaries,
    the kit .spiceinit, and this module (deck header, thread count, reltol)."""
    global _TOOLCHAIN
    if _TOOLCHAIN is None:
        import hashlib
        h = hashlib.sha256()
        proc = subprocess.run([pdk.tool("ngspice"), "-v"], capture_output=True, text=True,
                              env=pdk.tool_env())
        # the version and the build (its solver: "Compiled with KLU ...")
        ver = [l for l in proc.stdout.splitlines() if "ngspice-" in l or "Compiled with" in l]
        h.update(("\n".join(ver) or proc.stdout).encode())
        models = pdk.models_lib().parent
        for f in sorted(models.glob("*.lib")) + sorted((models.parent / "osdi").glob("*.osdi")):
            h.update(f.name.encode() + b"\0" + f.read_bytes())
        h.update(spiceinit_text().encode())
        h.update(Path(__file__).read_bytes())
        h.update(repr((spec("runs.reltol"), spec("runs.ngspice_threads"))).encode())
        _TOOLCHAIN = h.hexdigest()
    return _TOOLCHAIN


def logic_bit(val: float, vdd: float) -> str:
    """A sampled voltage read as a logic value: '1' above logic_high_frac VDD, '0'
    below logic_low_frac VDD, else 'x' (spec [tolerances])."""
    if val > float(spec("tolerances.logic_high_frac")) * vdd:
        return "1"
    if val < float(spec("tolerances.logic_low_frac")) * vdd:
        return "0"
    return "x"
