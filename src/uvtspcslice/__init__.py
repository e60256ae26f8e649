"""uvtspcslice: TSPC dynamic cells for IHP SG13G2 on a 3.78 um slice."""
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build"
LIB = ROOT / "lib"
NETLISTS = ROOT / "netlists"
REPORTS = ROOT / "reports"
