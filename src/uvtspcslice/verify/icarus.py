"""An Icarus testbench of timed events: the benches that hold a netlist's samples to the
Verilog models (flops, chains) write their stimulus and sample instants as statements at
times and read back what the statements printed."""
from __future__ import annotations

import subprocess
from pathlib import Path

from .. import pdk


def run_timed(head: list[str], events: list[tuple[float, str]], models: list[Path], run_dir: Path) -> str:
    """Write run_dir/tb.v: `timescale 1ps/1ps, the head lines (module tb and its
    declarations and instances), one initial block running each (time ps, statement) in
    time order (times rounded to 1 ps), $finish; compile it with the models and run it.
    Returns what the run printed; a compile error raises, naming the testbench."""
    run_dir.mkdir(parents=True, exist_ok=True)
    tb = ["`timescale 1ps/1ps"] + head + ["  initial begin"]
    now = 0
    for t, stmt in sorted(events, key=lambda e: e[0]):
        ps = int(round(t))
        if ps > now:
            tb.append(f"    #{ps - now};")
            now = ps
        tb.append(f"    {stmt}")
    tb += ["    $finish;", "  end", "endmodule"]
    (run_dir / "tb.v").write_text("\n".join(tb) + "\n")
    exe = run_dir / "tb.vvp"
    p = subprocess.run([pdk.tool("iverilog"), "-g2012", "-o", str(exe), str(run_dir / "tb.v"), *map(str, models)],
                       capture_output=True, text=True)
    if p.returncode:
        raise RuntimeError(f"iverilog failed on {run_dir / 'tb.v'}: {p.stderr.strip()[:400]}")
    p = subprocess.run([pdk.tool("vvp"), "-n", str(exe)], capture_output=True, text=True, cwd=run_dir)
    (run_dir / "icarus.log").write_text(p.stdout + p.stderr)
    return p.stdout
