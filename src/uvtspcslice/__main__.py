"""Command line: python -m uvtspcslice <command> [cells...]

  build     GDS of each cell in build/gds/ and the library GDS
  views     all views written from the measured results under results/ (the records):
            LEF, Verilog with specify, Liberty, datasheets (docs/cells/), the macros' views
            and datasheet timing tables; a record missing or stale (its terms moved) is
            measured first. --fresh: every measurement made again (`make views`)
  lef | liberty | verilog | datasheets   one view (liberty and datasheets measure the
            records they read that are missing or stale; --fresh: all of them)
  stale     every record whose terms moved, with the terms; exit 1 if any
  views-check   characterize every cell from scratch (records under build/views-check/)
            and compare the Liberty written from them with the committed Liberty files byte
            for byte (`make test` measures the spec's fixed sample again), with the reference before issue 24's characterizer entry by entry
            (tests/cases/liberty_f9721f8/, verify/libcompare.py), and scan it for
            corrupt delay and transition tables
  png       build/png/<cell>.png pictures, docs/ pictures
  drc | lvs | sim | dc | xor   one check; exit 1 if any row fails
  macro     the decoder macros: GDS + composed schematic (build/macro/), characterization
            of the records missing or stale (--fresh: all), lib/uvtspcslice_macros.{lef,v}
            and lib/uvtspcslice_macros__<corner>.lib
  macro-bench   full acceptance benches of the macros at tt and ss, reports/macro.md
  qcrit     critical charge of every storage node (flops, OR4s, the decoder macros'
            dynamic nodes, sg13g2_dfrbp_1), reports/qcrit.md; exit 1 on a node below the
            floor or a figure off the committed table by more than its tolerance
  diode-sizing  the diode-stacked OR2 with its TLN/TLP pair at the spec's sizes (drawn,
            kit DRC, kit LVS, extracted) beside the conventional OR2 at tt and ss:
            energy, CLK->X delays, idle leakage; reports/diode_sizing.md
  macro-leakage  each decoder macro's idle supply current by instance (tt, 25 and 110 C,
            clock stopped low and high) and its dynamic nodes' levels, and how long the
            word lines hold with the clock stopped (tt, ss, ff), reports/macro_leakage.md,
            reports/macro_leakage.json, the datasheets' clock-stop section (docs/macros/)
  noise     unity noise gain (tt, ss) and supply / ground bounce (tt) of the OR2, OR4 and
            domino AND2, both variants, reports/noise.md
  chain     shift-register chains of every clocked cell (alone, mixed, along the scan
            path; the kit flop beside them) at tt/ss/ff with the CLK slew swept: the lowest
            failing slew, reports/chain.md and reports/chain.json (the Liberty's CLK
            max_transition), OpenSTA's hold check on each chain beside it; exit 1 where a
            chain fails and OpenSTA passes. --sta-only: the committed results, STA again
  block     our row cells and the macro in a block through ORFS (skipped when current),
            kit DRC/LVS and OpenSTA (tt, ss, ff) on the result, reports/block.md
  check     all checks
  report    all checks, then reports/cells.md
"""
from __future__ import annotations

import sys
import time

from . import pdk


def _table(rows) -> None:
    for r in rows:
        print(f"{'ok  ' if r.ok else 'FAIL'} {r.check:7s} {r.cell:22s} {r.detail}")


def _kit_decoder():
    """The kit-cell decoder's figures: its ORFS run (skipped when current) and bench."""
    from .benches import kit_decoder
    print("== the same decoder from sg13g2_stdcell through ORFS (benches/kit_decoder.py)", flush=True)
    kit_decoder.run_flow()
    return kit_decoder.figures()


def _macro_views(fresh: bool, run: dict) -> None:
    """The decoder macros: drawn, extracted, measured where missing or stale (all if
    fresh), and their views and datasheet timing tables written from the records."""
    from . import macro_report, macro_views
    from .sim import CORNERS
    print("== decoder macros: build, extract, characterize", flush=True)
    macro_views.characterize_all(list(CORNERS), fresh=fresh, run=run)   # its default is typed: see tests/test_spec.py
    for p_ in macro_views.write_views(list(CORNERS)):
        print(p_)
    for p_ in macro_report.refresh_timing_tables():       # the datasheets' timing tables follow the records
        print(p_)
    from . import macro_hold
    for p_ in macro_hold.refresh():                       # ... their clock-stop section follows reports/macro_leakage.json
        print(p_)


def main(argv: list[str] | None = None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    if not argv or argv[0] in ("-h", "--help"):
        print(__doc__)
        return 0
    cmd, names = argv[0], argv[1:]
    try:
        from . import library
        if cmd == "build":
            from .build import main as build_main
            return build_main(names)
        if cmd in ("views", "lef", "liberty", "verilog", "datasheets"):
            from .views import datasheet, lef, verilog
            from . import charlib
            fresh = "--fresh" in names
            names = [n for n in names if n != "--fresh"]
            if names:
                print(f"error: `{cmd}` takes no cell names (only --fresh): {names}", file=sys.stderr)
                return 2
            from .runstamp import command, stamp
            run = stamp(command())                  # the run as it starts: every record it measures names it
            specs = library.select(None)
            if cmd == "views":
                print(f"== views from the records under results/ ({'every measurement made again' if fresh else 'measuring only what is missing or stale'})", flush=True)
            if cmd in ("views", "lef"):
                print(lef.write(), flush=True)
            if cmd in ("views", "liberty"):
                print("== characterization (ngspice, extracted layouts)", flush=True)
                charlib.run(fresh=fresh, run_stamp=run)
                for p in charlib.write_all():
                    print(p)
            if cmd in ("views", "verilog"):                # its specify numbers: the typical Liberty
                print(verilog.write(), flush=True)
            if cmd in ("views", "datasheets"):
                print("== side-by-side benches against the kit cells", flush=True)
                datasheet.run_compare_all([s for s in specs if s.kind in ("logic", "comb", "domino", "ff")],
                                          fresh=fresh, run=run)
                for p in datasheet.write(run=run):
                    print(p)
            if cmd == "views":
                _macro_views(fresh, run)
            return 0
        if cmd == "stale":
            from .verify.records import stale_lines
            lines = stale_lines()
            for l in lines:
                print(l)
            print(f"{len(lines)} stale record(s)" if lines else "every record's terms are this checkout's")
            return 1 if lines else 0
        if cmd == "views-check":
            from . import charlib
            from .util import text_diff
            from .views import liberty
            from . import BUILD
            scratch = BUILD / "views-check" / "results"     # the committed records stay as they are
            charlib.run(fresh=True, root=scratch)
            specs = library.select(None)
            bad = 0
            from .sim import CORNERS
            for c in CORNERS:
                chars, leak = charlib.load(c, specs, scratch)
                hashes = {s.name: charlib.stored_hash(s.name, c, scratch) for s in specs}
                fresh = liberty.text(c, specs, chars, leak, hashes)
                d = text_diff(liberty.lib_path(c).read_text(), fresh)
                print(f"{'ok  ' if not d else 'FAIL'} {liberty.lib_path(c).name}: "
                      + ("equals the regenerated one" if not d else "; ".join(d[:3])))
                bad += bool(d)
                # every entry within its tolerance of the reference before issue 24's
                # characterizer, but the listed changes (verify/libcompare.py)
                from .verify import libcompare
                extra, wrong = libcompare.against_reference(c, fresh)
                for e in extra[:10]:
                    print(f"FAIL {c}: past its tolerance of the reference and not listed: {e}")
                for w in wrong[:10]:
                    print(f"FAIL {c}: listed in {libcompare.reference_dir().name}/changes.toml, not changed so: {w}")
                print(f"{'ok  ' if not extra and not wrong else 'FAIL'} {c}: "
                      f"{len(libcompare.entries(fresh)[0])} entries against the reference, "
                      f"{len(extra)} unlisted differences, {len(wrong)} listed changes not made")
                bad += bool(extra or wrong)
                corrupt = libcompare.corrupt_tables(fresh)
                for e in corrupt[:10]:
                    print(f"FAIL {c}: {e}")
                bad += bool(corrupt)
            return 1 if bad else 0
        if cmd == "macro":
            from .runstamp import command, stamp
            _macro_views("--fresh" in names, stamp(command()))
            return 0
        if cmd == "macro-bench":
            from . import macro_report
            from .runstamp import stamp
            run = stamp("python -m uvtspcslice macro-bench")     # the run as it starts
            res = macro_report.run_all()
            print(macro_report.write_report(res, _kit_decoder(), run))
            for p_ in macro_report.write_datasheets(res, run):
                print(p_)
            glitches = macro_report.glitch_problems(res)
            from . import unmet
            from . import REPORTS
            fmax = macro_report.fmax_row_problem((REPORTS / "macro.md").read_text(), unmet.PATH.read_text())
            glitches += [fmax] if fmax else []
            for p_ in glitches:
                print(f"FAIL {p_}")
            return 0 if not glitches and all(b["ok"] and r["drc"] == 0 and r["lvs"] == "match"
                                             for r in res.values() for k in ("bench", "random")
                                             for b in r[k].values()) else 1
        if cmd == "qcrit":
            from .benches import qcrit_report
            from .runstamp import stamp
            print("== critical charge of every storage node (use case 2)", flush=True)
            run = stamp("python -m uvtspcslice qcrit")               # the run as it starts
            res = qcrit_report.run_all()
            before = qcrit_report.committed() if qcrit_report.REPORT.exists() else {}
            print(qcrit_report.write_report(res, run=run))
            new = qcrit_report.tables(res)
            probs = qcrit_report.report_problems(new)
            moved = qcrit_report.changes(new, before)
            for p_ in probs:
                print(f"FAIL {p_}")
            for p_ in moved:
                print(f"CHANGED (review and commit reports/qcrit.md) {p_}")
            return 1 if probs or moved else 0
        if cmd == "block":
            from .benches import block
            return block.main(names)
        if cmd == "diode-sizing":
            from .benches import diode_sizing
            print("== diode sizing of the diode-stacked OR2 (use case 3)", flush=True)
            return diode_sizing.main(names)
        if cmd == "macro-leakage":
            from .benches import macro_leakage
            print("== idle leakage of the decoder macros by instance (use case 3)", flush=True)
            return macro_leakage.main(names)
        if cmd == "noise":
            from .benches import noise
            print("== unity noise gain and supply / ground bounce (use case 4)", flush=True)
            return noise.main(names)
        if cmd == "chain":
            from .benches import chain
            print("== shift-register chains of the clocked cells under a slow clock edge", flush=True)
            return chain.main(names)
        if cmd == "png":
            from .docs import pictures
            pictures(names)
            return 0
        from .checks import CHECKS, run
        if cmd in CHECKS:
            rows = run(cmd, names or None)
            _table(rows)
            return 0 if all(r.ok for r in rows) else 1
        if cmd in ("check", "report"):
            from .runstamp import stamp
            run = stamp("python -m uvtspcslice report")             # the run as it starts
            rows = []
            for kind in CHECKS:
                t = time.time()
                print(f"== {kind}", flush=True)
                rows += run(kind, names or None)
                print(f"   {kind} done in {time.time() - t:.0f} s", flush=True)
            _table(rows)
            if cmd == "report":
                from .report import write
                write(library.select(names or None), rows, run)
                print("wrote reports/cells.md")
            return 0 if all(r.ok for r in rows) else 1
        print(f"unknown command '{cmd}'\n{__doc__}", file=sys.stderr)
        return 2
    except library.UnknownCell as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    except pdk.SetupError as e:
        print(f"error: {e}", file=sys.stderr)
        return 3


if __name__ == "__main__":
    sys.exit(main())
