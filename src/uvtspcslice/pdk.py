"""Process-kit and tool discovery.

Every tool the project runs goes through here, so that
- the kit is always ihp-sg13g2 (the shell on these machines sets PDK=sky130A,
  which makes ngspice's kit .spiceinit load the wrong OSDI files),
- a missing kit or tool stops with one line naming it and the fix.
"""
from __future__ import annotations

import os
import shutil
from pathlib import Path

KIT = "ihp-sg13g2"


class SetupError(RuntimeError):
    """A user-fixable problem with the machine: missing kit, tool or venv."""


def pdk_root() -> Path:
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    if not (root / KIT).is_dir():
        raise SetupError(
            f"process kit {KIT} not found under PDK_ROOT={root}; "
            f"set PDK_ROOT to the folder that holds {KIT}/ (e.g. export PDK_ROOT=/opt/pdk)")
    return root


def kit_dir() -> Path:
    return pdk_root() / KIT


def tool_env() -> dict[str, str]:
    """Environment for any kit tool: PDK forced to ihp-sg13g2."""
    env = dict(os.environ)
    env["PDK_ROOT"] = str(pdk_root())
    env["PDK"] = KIT
    # ngspice runs an OpenMP helper thread that spins while it waits; with one ngspice
    # per (cell, corner) in parallel the spinning made 8 concurrent runs 6x slower than
    # with passive waiting (measured: 225 s vs 35 s for 8 delay benches on 8 cores)
    env["OMP_NUM_THREADS"] = "1"
    env["OMP_WAIT_POLICY"] = "PASSIVE"
    return env


def tool(name: str) -> str:
    path = shutil.which(name)
    if path is None:
        raise SetupError(f"tool '{name}' not found on PATH; install it (see README, Set-up) "
                         f"or add its folder to PATH")
    return path


def kit_python() -> str:
    """Python that runs the kit's run_drc.py / run_lvs.py (needs klayout + docopt)."""
    cand = os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python"
    if not Path(cand).exists():
        raise SetupError(f"kit Python '{cand}' (klayout, docopt) not found; "
                         f"set PYTHON_EXE to a Python that can import klayout.db and docopt")
    return cand


def stdcell_dir() -> Path:
    return kit_dir() / "libs.ref" / "sg13g2_stdcell"


def models_lib() -> Path:
    p = kit_dir() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    if not p.exists():
        raise SetupError(f"ngspice model library missing: {p}; the kit install is incomplete")
    return p


def spiceinit() -> Path:
    return kit_dir() / "libs.tech" / "ngspice" / ".spiceinit"


def drc_script() -> Path:
    return kit_dir() / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"


def lvs_script() -> Path:
    return kit_dir() / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"


def magicrc() -> Path:
    return kit_dir() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
