# The macro acceptance bench in CI: one merged run per macro and corner (issue 48)

CI's slowest item was the `benches` fixture of tests/test_macro.py: twelve ngspice runs of
the two extracted decoder macros (conventional, diode-stacked) at tt, ss and ff on the
reduced ordered set (26 cycles) and the reduced random set (42 cycles). It now runs one
merged set per (macro, corner), `macro_bench.ci_vectors` (48 cycles), with the KLU solver
and a 40 ps largest step (spec `[macro_bench]` `ci_options`, `ci_tstep_ns`), six runs side
by side, beside a planted fault that the reduced sets let pass (a register flop whose reset
is tied off). This page gives what the settings change in the waves, what each run costs
against the two it replaces, and the fixture's time before and after.

All times are ngspice wall times of one run, one ngspice thread (the project's
`.spiceinit`, `OMP_NUM_THREADS=1`), each run under `taskset -c <core>` on a core of its own
among cores 2-7 of the 8-core VM (cores 0-1 held another timing run). Those cores were not
quite idle: every one of them held one of these runs at a time, and another session ran
KLayout DRC pinned to core 7 (and, by the CPU times, something on core 5) while some of
them ran. Where the run recorded it, the ngspice process's CPU time (user + system) is
given beside the wall time; a wall time well above it marks a run that shared its core.
Two runs of the same deck differed by up to 50 % in wall time where one of them shared its
core; the CPU times lie within about 10 % of the wall time of a run that had its core to
itself, so read the ratios to about that.

## Solver and step: what each candidate does to the waves (uts_dec5to32_dio, ss)

The merged set (48 cycles, 2970 samples compared) on the extracted diode-stacked macro at
ss, once with the reduced sets' settings (Sparse 1.3, trapezoidal, reltol 1e-4 from
sim.header, 20 ps largest step) and once with each candidate: an `.options` card after the
header (`klu`; `reltol=1e-3`, which overrides the header's, checked on a small deck whose
`option` listing reads 0.001; `method=gear`) and/or a larger step. The differences are
each run's against the base run: each sample's logic value (logic_bit, the bench's
check), its voltage at the sample instant, the highest unselected word line (the glitch
the bench judges), and the CLK->WL delays (50 % points; the bench reads a delay at the
first output point past 50 %, so its reading moves with the points ngspice writes; the
last column also gives the difference of the crossing interpolated between points, which
is what the wave itself did).

| setting | ngspice (s) | speed-up | samples compared, logic values differing | largest difference at a sample (mV) | glitch (mV), difference | CLK->WL rise mean / max (ps), difference | CLK->WL fall mean (ps), difference | largest difference of one edge's delay, bench reading / interpolated (ps) |
|---|---|---|---|---|---|---|---|---|
| Sparse, 20 ps (base) | 499 | 1.00 | 2970, - | - | 21.09 | 635.2 / 644.8 | 695.2 | - |
| klu, 20 ps | 476 | 1.05 | 2970, 0 | 0.00 | 21.09, +0.00 | 635.2 / 644.8, +0.0 / +0.0 | 695.2, +0.0 | 0.0 / 0.0 |
| Sparse, 40 ps | 411 | 1.21 | 2970, 0 | 4.10 | 19.48, -1.62 | 641.6 / 659.4, +6.4 / +14.6 | 700.2, +5.1 | 24.2 / 1.9 |
| Sparse, 80 ps | 377 | 1.32 | 2970, 0 | 5.39 | 18.48, -2.62 | 646.5 / 659.2, +11.3 / +14.4 | 704.4, +9.2 | 33.5 / 4.5 |
| reltol=1e-3, 20 ps | 486 | 1.03 | 2970, 0 | 1.15 | 21.24, +0.14 | 635.0 / 635.0, -0.2 / -9.8 | 698.0, +2.9 | 14.1 / 0.2 |
| method=gear, 20 ps | 496 | 1.00 | 2970, 0 | 3.03 | 19.75, -1.35 | 637.2 / 641.5, +2.0 / -3.3 | 695.9, +0.7 | 17.4 / 0.9 |
| klu, 40 ps | 279 | 1.79 | 2970, 0 | 5.51 | 19.90, -1.19 | 640.7 / 662.0, +5.5 / +17.2 | 695.7, +0.6 | 32.6 / 2.0 |
| klu, 80 ps | 287 | 1.73 | 2970, 0 | 2.10 | 18.67, -2.43 | 648.9 / 666.2, +13.7 / +21.4 | 702.7, +7.6 | 26.8 / 4.0 |

Run: `settings.py <name> dio ss <step ns> <options>` (the script below; eight runs, four at a time on cores 4-7, one per core under `taskset -c <core>`: base, klu, 40 ps and reltol first, then Gear, 80 ps, klu 40 ps and klu 80 ps), commit c28ddd0, 2026-12-20 23:55 UTC. These runs started shortly before c28ddd0 was committed; each of their eight decks is byte-equal to the deck c28ddd0's code writes for its setting (written again from c28ddd0 and compared), and the model and comparison code is d195c23's, which c28ddd0 keeps.

Second runs of four of the decks (commit 1017b96, same decks), wall / CPU where recorded:

| setting | first run, wall (s) | second run, wall / CPU (s) |
|---|---|---|
| Sparse, 20 ps (base) | 499 | 493 / - |
| klu, 20 ps | 476 | 398 / 393 |
| Sparse, 40 ps | 411 | 574 / 431 |
| klu, 40 ps (kept) | 279 | 316 / - |

Run: `settings.py s2_base dio ss 0.02`, commit 1017b96, 2026-12-21 00:35 UTC.

Run: `settings.py s2_klu_t40 dio ss 0.04 klu`, commit 1017b96, 2026-12-21 00:43 UTC.

Run: `settings.py s2_klu dio ss 0.02 klu`, commit 1017b96, 2026-12-21 00:49 UTC.

Run: `settings.py s2_t40 dio ss 0.04`, commit 1017b96, 2026-12-21 00:55 UTC.

Kept: KLU and a 40 ps largest step (`ci_options = "klu"`, `ci_tstep_ns = 0.04`). Every
sampled logic value equal, no sample more than 5.5 mV off, the glitch reading 1.2 mV lower
(19.9 against 21.1 mV; the limit at ss is 108 mV), and no edge's interpolated crossing more
than 2.0 ps off (the bench's own point reading, which CI does not judge, up to 33 ps). KLU
alone changed nothing in the waves (largest difference at a sample 2e-11 V) and saved
5-20 %; a 40 ps step alone saved up to 20 %, the two together much more: 1.6-1.8 times
less time than the base in two runs each (the runs wrote about as many points, 4183 against 4224 with
Sparse at 40 ps and 6394 at 20 ps; why the two combine so well was not looked into). Not kept: 80 ps (with KLU no faster than 40 ps, the
glitch reading 2.4 mV lower and edges up to 4 ps off), reltol 1e-3 (at most 1.03x) and
Gear (no faster). Trapezoidal integration and reltol 1e-4 stay.

The reading of the glitch falls with a coarser step (fewer points on the peak): 21.1 mV at
20 ps, 19.9 mV at 40 ps here; the reduced sets at 20 ps already read it about 1 mV under
the full set's 5 ps (spec comment of `tstep_reduced_ns`). CI's glitch check only flags
a glitch over the limit (`judge_listed=False`); the figures reports/unmet.md holds come
from `make bench`, which keeps its 5 ps step and Sparse.

## One merged run against the two it replaces

Per macro and corner: the two reduced runs of d195c23 (their decks as the before fixture
wrote them, run again one per core, with the ngspice process's CPU time) and the merged run
of c28ddd0 / 1017b96 (run twice: first while the machine was less loaded, wall time only;
then with its CPU time). The last column gives the same runs' ngspice wall times inside
the before and after fixture runs below.

| macro | corner | reduced ordered: wall / CPU (s) | reduced random: wall / CPU (s) | both: wall / CPU (s) | merged: wall, first run (s) | merged: wall / CPU, second run (s) | CPU ratio, both / merged | in the fixtures (2 cores): ordered + random -> merged (s) |
|---|---|---|---|---|---|---|---|---|
| uts_dec5to32_conv | tt | 364 / 271 | 437 / 411 | 802 / 682 | 306 | 256 / 255 | 2.67 | 272 + 356 = 629 -> 342 |
| uts_dec5to32_conv | ss | 556 / 259 | 404 / 381 | 960 / 640 | 248 | 286 / 259 | 2.47 | 263 + 333 = 595 -> 275 |
| uts_dec5to32_conv | ff | 318 / 288 | 582 / 461 | 900 / 749 | 375 | 371 / 361 | 2.07 | 284 + 373 = 657 -> 371 |
| uts_dec5to32_dio | tt | 444 / 328 | 457 / 447 | 901 / 775 | 351 | 379 / 376 | 2.06 | 299 + 422 = 721 -> 392 |
| uts_dec5to32_dio | ss | 472 / 316 | 449 / 438 | 920 / 754 | 283 | 408 / 307 | 2.46 | 276 + 410 = 686 -> 319 |
| uts_dec5to32_dio | ff | 479 / 357 | 709 / 513 | 1188 / 870 | 401 | 595 / 351 | 2.48 | 314 + 490 = 804 -> 424 |
| both macros | all | | | 5672 / 4471 | 1965 | 2295 / 1909 | 2.34 | 4092 -> 2123 |

The merged run has 48 cycles against 26 + 42 and takes 2.1-2.7 times less CPU time than the
two runs it replaces together (2.3 times over both macros and the three corners): fewer
cycles, each cheaper with KLU and the 40 ps step than at 20 ps with Sparse, and one process
start and one idle tail instead of two. Inside the fixtures (two runs at a time on two
cores, the same load before and after) the ngspice wall time per macro and corner fell
1.8-2.2 times, 4092 s to 2123 s in all. The single-core wall times say the same where a
run had its core to itself; the reduced runs of the second half met the most contention
(conv ss ordered: 556 s of wall for 259 s of CPU), so compare their CPU times.

Run: `p5.py 4,6,7 deck:red_<macro>_<corner>_<set>:<folder> ...` (the script below: the twelve decks the before fixture run wrote, each run again by ngspice under `/usr/bin/time` and `taskset -c <core>`, three at a time), commit d195c23, 2026-12-21 00:47 UTC.

Run: `settings.py ci_conv_tt conv tt 0.04 klu`, commit 1017b96, 2026-12-21 00:19 UTC.

Run: `settings.py ci_conv_ss conv ss 0.04 klu`, commit c28ddd0, 2026-12-21 00:15 UTC.

Run: `settings.py ci_conv_ff conv ff 0.04 klu`, commit 1017b96, 2026-12-21 00:25 UTC.

Run: `settings.py ci_dio_tt dio tt 0.04 klu`, commit 1017b96, 2026-12-21 00:18 UTC.

Run: `settings.py ci_dio_ss dio ss 0.04 klu`, commit c28ddd0, 2026-12-21 00:13 UTC.

Run: `settings.py ci_dio_ff dio ff 0.04 klu`, commit 1017b96, 2026-12-21 00:24 UTC.

Run: `settings.py c2_conv_tt conv tt 0.04 klu`, commit 1017b96, 2026-12-21 01:22 UTC.

Run: `settings.py c2_conv_ss conv ss 0.04 klu`, commit 1017b96, 2026-12-21 01:12 UTC.

Run: `settings.py c2_conv_ff conv ff 0.04 klu`, commit 1017b96, 2026-12-21 01:16 UTC.

Run: `settings.py c2_dio_tt dio tt 0.04 klu`, commit 1017b96, 2026-12-21 01:17 UTC.

Run: `settings.py c2_dio_ss dio ss 0.04 klu`, commit 1017b96, 2026-12-21 01:05 UTC.

Run: `settings.py c2_dio_ff dio ff 0.04 klu`, commit 1017b96, 2026-12-21 01:16 UTC.

## The fixture on CI's two cores, before and after

The bench tests of tests/test_macro.py alone (`-k "bench_matches_model or
glitch_over_the_limit"`), with a 15-line pytest plugin that prints each fixture's set-up
time (appendix), under `taskset -c 2,3`, while cores 4-7 held the runs of this page and
another session's work:

| | commit | what the fixture runs | fixture set-up (s) | tests |
|---|---|---|---|---|
| before | d195c23 (an export of it) | `benches`: the twelve reduced runs (ordered, random x 2 macros x 3 corners) | 2131.9 | 13 passed |
| after | 1017b96 | `bench_runs` (`benches` reads its six): the six merged runs, then the missing-reset copy and its intact twin on the 10-cycle set | 1196.0 | 7 passed |

1.78 times less. Inside the fixtures (ngspice wall times from each run's deck and log file
times; two runs at a time on the two cores): the twelve reduced runs 4092 s, the six merged
runs 2123 s and the missing-reset pair 121 + 108 s.

Run: `taskset -c 2,3 python -m pytest -p fixtimer -q tests/test_macro.py -k "bench_matches_model or glitch_over_the_limit"` (before), commit d195c23, 2026-12-20 23:53 UTC.

Run: `taskset -c 2,3 python -m pytest -p fixtimer -q tests/test_macro.py -k "bench_matches_model or glitch_over_the_limit"` (after), commit 1017b96, 2026-12-21 00:30 UTC.

## The gap: a register bit whose reset is missing

A copy of the conventional macro's extraction with the register flop of A0 (the first bit
of the scan chain, the one farthest from SO) given VDD on its RN pin instead of the reset
net (one instance line changed, as tests/test_macro.py's `missing_reset` fixture makes it),
at tt:

| vector set | cycles | samples compared | mismatches | verdict |
|---|---|---|---|---|
| reduced ordered (`vectors(reduced=True)`; Sparse, 20 ps) | 26 | 1518 | 0: none | passes |
| reduced random (`random_vectors`, 40 cycles after the two resets; Sparse, 20 ps) | 42 | 2574 | 0: none | passes |
| merged (`ci_vectors`; KLU, 40 ps) | 48 | 2970 | 4: cycle 25 E SO: model 0 spice 1 (1.197 V); cycle 25 H SO: model 0 spice 1 (1.200 V); cycle 26 E WL[12]: model 0 spice 1 (1.200 V); cycle 26 H WL[12]: model 0 spice 1 (1.200 V) | fails |

The reduced sets pass the faulty copy: after each of their resets EN is 0, so the address
bits the reset should have cleared reach no word line, and the next cycle loads the
register again before any scan shift. The merged set loads all ones (address 31, EN = 1),
lets RN fall while CLK is high in that cycle, and shifts the register out for
len(flops) + 3 cycles: the A0 bit that stayed 1 reaches SO after five shifts (cycle 25)
and then selects a word line (cycle 26). The test (`test_macro_bench_catches_missing_reset`)
runs a 10-cycle set written for it (`reset_scan_set`: the same all-ones load, reset and
six shifts) on the copy and on the intact extraction side by side with the merged runs:
in the after fixture run above, 462 samples each, the copy 4 mismatches (cycle 8 SO,
cycle 9 WL[0]), the intact extraction none.

Run: `settings.py fault_<set> conv tt <step ns> <options> <set> <the copy>` (the script below; the three runs side by side, one per core, cores 5-7), commit c28ddd0, 2026-12-21 00:11 UTC. As the first settings runs, these started shortly before c28ddd0 was committed; their three decks are byte-equal to the ones c28ddd0 writes (checked the same way).

## A looser reltol with KLU and 40 ps: faster, not kept (issue 48, second part)

With KLU and the 40 ps step, an `.options` card `reltol=1e-3` (after the header's 1e-4)
saved far more than it did alone at 20 ps with Sparse (first table): on one core, the
conventional macro's merged run at tt took 193 s of CPU against 310 s (the deck of the CI
run below, run again by ngspice as it was and with the card changed), at ff 223 s against
349 s (run.py below, each on a core of its own). The waves moved little, except at the
glitch: the six merged runs with `klu reltol=0.001` (run.py) against the same runs in a
whole CI run of 4168333 (`ci_options = "klu"`), both on the extractions of 4168333:

| macro | corner | samples compared | mismatches | logic values differing | largest difference at a sample (mV) | glitch, base / reltol 1e-3 (mV) | CLK->WL rise mean (ps) | CLK->WL fall mean (ps) | largest difference of one edge's interpolated crossing (ps) | energy per cycle (pJ) |
|---|---|---|---|---|---|---|---|---|---|---|
| uts_dec5to32_conv | tt | 2970 / 2970 | 0 / 0 | 0 | 0.37 | 15.28 / 13.04 | 369.3 / 386.4 | 387.9 / 402.4 | 6.9 (67 edges) | 2.2158 / 2.2268 |
| uts_dec5to32_conv | ss | 2970 / 2970 | 0 / 0 | 0 | 2.04 | 37.15 / 36.23 | 566.0 / 587.5 | 608.4 / 621.3 | 2.9 (67 edges) | 1.7405 / 1.7428 |
| uts_dec5to32_conv | ff | 2970 / 2970 | 0 / 0 | 0 | 0.39 | 20.92 / 11.26 | 247.1 / 262.5 | 257.7 / 271.3 | 8.0 (67 edges) | 2.7809 / 2.7936 |
| uts_dec5to32_dio | tt | 2970 / 2970 | 0 / 0 | 0 | 1.72 | 16.58 / 15.62 | 412.8 / 405.8 | 446.7 / 450.7 | 3.7 (67 edges) | 2.2220 / 2.2217 |
| uts_dec5to32_dio | ss | 2970 / 2970 | 0 / 0 | 0 | 3.56 | 19.90 / 19.97 | 640.7 / 633.2 | 695.7 / 714.5 | 1.4 (67 edges) | 1.7434 / 1.7456 |
| uts_dec5to32_dio | ff | 2970 / 2970 | 0 / 0 | 0 | 0.12 | 25.58 / 16.43 | 277.1 / 284.6 | 297.4 / 322.6 | 6.3 (67 edges) | 2.7883 / 2.7902 |

At ff the glitch reading fell to about half of the base's (11.3 against 20.9 mV, 16.4
against 25.6 mV) and of the full bench's (23 and 28 mV at 5 ps, reports/macro.md), a
factor of 2 that the bench must not make. Two milder cards on uts_dec5to32_conv at ff
kept most of the loss: `reltol=5e-4`, 234 s of CPU, glitch 17.1 mV (uts_dec5to32_dio:
271 s, 17.3 mV); `reltol=1e-3 trtol=3`, 245 s, glitch 16.8 mV. Not kept: `ci_options`
stays `klu`, with the header's reltol 1e-4.

Run: `run.py <variant> <corner> "klu reltol=0.001"` (the script below; the three runs of
each macro one after the other, the conventional ones under `taskset -c 0`, the
diode-stacked ones under `taskset -c 1`), the macro bench code of 4168333 (unchanged in
6531544), 2026-12-21 05:40-06:00 UTC; `run.py conv ff "klu reltol=0.0005"`, `run.py conv
ff "klu reltol=0.001 trtol=3"`, `run.py conv ff klu`, `run.py dio ff "klu
reltol=0.0005"`, same code, 2026-12-21 05:55-06:08 UTC; the base: `bash .ci/run` (a fresh
clone, empty HOME, `taskset -c 2,3`), commit 4168333, 2026-12-21 05:05 UTC, its six
merged runs' waves (build/test_macro/bench/<variant>_<corner>_ci); the table: `compare.py
"klu reltol=0.001" conv,dio tt,ss,ff` (below).

## The missing-reset pair with the merged run's settings

Since issue 48's second part the missing-reset copy and its intact twin (10 cycles of
reset_scan_set) run with the merged run's solver and step (KLU, 40 ps) instead of the
reduced sets' Sparse and 20 ps: the copy fails as before (462 samples; 4 mismatches:
cycle 8 SO at 1.198 and 1.200 V, cycle 9 WL[0]), the twin matches (462 samples), 161 s of
CPU for the two side by side on two cores (against 228 s inside the CI run of 4168333
above, two runs at a time on its two cores).

Run: `mr.py` (`tests/test_macro.py`'s `_missing_reset` and the last two of `_bench_jobs()`
through `_planted_bench`, two processes under `taskset -c 2,3`), commit 6531544 with the
change of 16ce5f5, 2026-12-21 06:10 UTC.

## The scripts

Kept outside the repository for these runs (they need a home under scripts/, which this change may not touch); each run above names its script and arguments. The first runs of settings.py (the eight settings, the three fault runs, the two merged runs of c28ddd0) ran it before its run stamp and CPU-time lines were added; the deck, model and comparison it runs are the same. compare.py takes the base run's name and the others'.

### fixtimer.py (pytest plugin, `PYTHONPATH` holding its folder)

```python
"""pytest plugin (outside the repo): wall time of each fixture's setup, printed at the end."""
import time
import pytest

_times = []

@pytest.hookimpl(hookwrapper=True)
def pytest_fixture_setup(fixturedef, request):
    t0 = time.time()
    yield
    _times.append((fixturedef.argname, fixturedef.scope, time.time() - t0))

def pytest_terminal_summary(terminalreporter):
    for name, scope, dt in _times:
        if dt > 1:
            terminalreporter.write_line(f"FIXTURE {name} ({scope}): {dt:.1f} s")
```

### settings.py

```python
"""One merged-set (ci_vectors) run of one (variant, corner) with given solver settings:
ngspice wall time, samples vs model, sampled voltages, glitch, delays. Outside the repo."""
import json, sys, time
from pathlib import Path
import numpy as np
from uvtspcslice.benches import macro_bench as mb
from uvtspcslice.macro import MacroSpec
from uvtspcslice.sim import CORNERS

from uvtspcslice import runstamp
st = runstamp.stamp(runstamp.command())
name, variant, corner, tstep_ns, options = sys.argv[1:6]
vset = sys.argv[6] if len(sys.argv) > 6 else "ci"
net = Path(sys.argv[7]) if len(sys.argv) > 7 else Path(f"/tmp/mb/pex/{variant}/uts_dec5to32_{variant}.pex.spice")
ms = MacroSpec(5, variant)
out = Path("/tmp/mb/settings") / name
out.mkdir(parents=True, exist_ok=True)
wall = {}
orig = mb.run_deck
def timed(*a, **k):
    import resource
    c0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    t0 = time.time()
    r = orig(*a, **k)
    wall["ngspice"] = time.time() - t0
    c1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall["cpu"] = (c1.ru_utime - c0.ru_utime) + (c1.ru_stime - c0.ru_stime)
    return r
mb.run_deck = timed
if vset == "ci":
    vecs = mb.ci_vectors(ms)
elif vset == "ordered":
    vecs = mb.vectors(ms, True)
elif vset == "random":
    vecs = mb.random_vectors(ms, 40)
elif vset == "short":
    import importlib.util
    spec_ = importlib.util.spec_from_file_location("shortset", "/tmp/mb/shortset.py")
    m = importlib.util.module_from_spec(spec_); spec_.loader.exec_module(m)
    vecs = m.short(ms)
P = mb.PERIOD
d, figs = mb.spice_run(ms, net, corner, vecs, out / "run", P, idle=mb.IDLE_REDUCED,
                       tstep=float(tstep_ns) * 1e-9, options=options)
md = mb.model_run(ms, vecs, out / "run", Path(f"/tmp/mb/uts_dec5to32_{variant}.v"), P)
v = CORNERS[corner].vdd
n, bad = mb.compare_samples(md, d, len(vecs), P, v, 3)
r = mb.MacroResult(ms.name, corner, len(vecs), n, bad, energy_per_cycle=figs["energy"], leakage=figs["leak"])
mb.word_line_figures(r, d, len(vecs), ms.words, P, v, 3)
# every sample's voltage, and per-cycle CLK->WL delays of each switching line
t = d["time"]
cols = ["SO"] + [f"WL_{i}" for i in range(ms.words)]
samp = {f"{k} {ph} {c}": float(np.interp(tt, t, d[c])) for k, ph, tt in mb.samples(len(vecs), P) if k >= 3 for c in cols}
np.savez_compressed(out / "wave.npz", **{k: d[k] for k in ["time", "CLK"] + cols})
res = {"run": runstamp.line(st), "name": name, "variant": variant, "corner": corner, "tstep_ns": float(tstep_ns), "options": options,
       "vector_set": vset, "cycles": len(vecs), "ngspice_s": wall["ngspice"], "ngspice_cpu_s": wall["cpu"], "compared": n, "mismatches": bad,
       "ok": r.ok, "delay_rise": r.delay_rise, "delay_rise_max": r.delay_rise_max, "delay_fall": r.delay_fall,
       "glitch": r.glitch, "glitch_at": r.glitch_at, "energy": r.energy_per_cycle, "leak": r.leakage,
       "problems": r.problems, "samples": samp}
(out / "result.json").write_text(json.dumps(res, indent=1))
print(name, json.dumps({k: v for k, v in res.items() if k != "samples"}))
```

### compare.py (the differences of the settings table)

```python
"""Compare settings runs against a base run: logic values at every sample, largest |dV| at
the samples, glitch difference, CLK->WL delay differences (each switching line, each cycle)."""
import json, sys
from pathlib import Path
import numpy as np
from uvtspcslice.benches import macro_bench as mb
from uvtspcslice.sim import CORNERS, logic_bit
from uvtspcslice.spec import spec

root = Path("/tmp/mb/settings")

def delays(name, n, words=32, skip=3):
    w = np.load(root / name / "wave.npz")
    t = w["time"]; P = mb.PERIOD
    r = json.loads((root / name / "result.json").read_text())
    v = CORNERS[r["corner"]].vdd
    half = float(spec("thresholds.delay_pct")) / 100 * v
    out = {}
    for k in range(skip, n):
        tr = k * P + P / 2 + mb.CLK_SLEW / 2
        m = (t >= tr - P / 40) & (t <= tr + P - P / 20)
        for i in range(words):
            y = w[f"WL_{i}"][m]; tt = t[m]
            if y[0] < half and y[-1] > half:
                j = int(np.argmax(y > half))
            elif y[0] > half and y[-1] < half:
                j = int(np.argmax(y < half))
            else:
                continue
            kind = "rise" if y[0] < half else "fall"
            x = tt[j - 1] + (half - y[j - 1]) * (tt[j] - tt[j - 1]) / (y[j] - y[j - 1])
            out[(k, i, kind)] = (tt[j] - tr, x - tr)
    return out

def load(name):
    return json.loads((root / name / "result.json").read_text())

base = sys.argv[1]
b = load(base)
v = CORNERS[b["corner"]].vdd
db = delays(base, b["cycles"])
print(f"base {base}: ngspice {b['ngspice_s']:.0f} s, ok {b['ok']} compared {b['compared']}, glitch {b['glitch']*1e3:.2f} mV at {b['glitch_at']}, "
      f"rise {b['delay_rise']*1e3:.1f}/{b['delay_rise_max']*1e3:.1f} ps, fall {b['delay_fall']*1e3:.1f} ps")
rows = []
for name in sys.argv[2:]:
    r = load(name)
    logic_diff = [k for k in b["samples"] if logic_bit(b["samples"][k], v) != logic_bit(r["samples"][k], v)]
    dv = max(abs(b["samples"][k] - r["samples"][k]) for k in b["samples"])
    dr = delays(name, r["cycles"])
    common = set(db) & set(dr)
    dd = max(abs(db[k][0] - dr[k][0]) for k in common) * 1e12
    ddi = max(abs(db[k][1] - dr[k][1]) for k in common) * 1e12
    only = len(set(db) ^ set(dr))
    row = dict(name=name, tstep=r["tstep_ns"], options=r["options"], ngspice_s=r["ngspice_s"], ok=r["ok"],
               compared=r["compared"], logic_diff=len(logic_diff), max_dv=dv,
               glitch_mv=r["glitch"] * 1e3, dglitch_mv=(r["glitch"] - b["glitch"]) * 1e3, glitch_at=r["glitch_at"],
               d_rise_mean_ps=(r["delay_rise"] - b["delay_rise"]) * 1e3, d_rise_max_ps=(r["delay_rise_max"] - b["delay_rise_max"]) * 1e3,
               d_fall_mean_ps=(r["delay_fall"] - b["delay_fall"]) * 1e3, max_edge_delay_diff_ps=dd, max_edge_delay_diff_interp_ps=ddi, edges=len(common), edges_unmatched=only,
               speedup=b["ngspice_s"] / r["ngspice_s"])
    rows.append(row)
    print(json.dumps(row))
```

### p5.py

```python
"""Part 5: each ngspice run alone on one core (taskset -c <core>), a pool of workers one per
given core. Jobs: 'deck:<name>:<dir>' (an existing bench.sp + .spiceinit, run again as it
is) or 'ci:<name>:<variant>:<corner>:<tstep_ns>:<options>' (settings.py)."""
import json, os, shutil, subprocess, sys, threading, time, queue
from pathlib import Path
cores = [int(c) for c in sys.argv[1].split(",")]
jobs = sys.argv[2:]
out = Path("/tmp/mb/p5"); out.mkdir(exist_ok=True)
q = queue.Queue()
for j in jobs:
    q.put(j)
res = {}
def worker(core):
    while True:
        try:
            j = q.get_nowait()
        except queue.Empty:
            return
        kind, name, *rest = j.split(":")
        if kind == "deck":
            d = out / name
            shutil.rmtree(d, ignore_errors=True); d.mkdir()
            src = Path(rest[0])
            for f in ("bench.sp", ".spiceinit"):
                shutil.copy(src / f, d / f)
            t0 = time.time()
            from uvtspcslice import pdk     # the environment run_deck gives ngspice (OMP_NUM_THREADS=1, passive wait)
            p = subprocess.run(["/usr/bin/time", "-f", "%e %U %S", "-o", "time.txt", "taskset", "-c", str(core),
                                pdk.tool("ngspice"), "-b", "bench.sp"], cwd=d,
                               env=pdk.tool_env(), capture_output=True, text=True)
            dt = time.time() - t0
            e, u, sy = (float(x) for x in (d / "time.txt").read_text().split()[-3:])
            (d / "bench.log").write_text(p.stdout + p.stderr)
            bad = [l for l in (p.stdout + p.stderr).splitlines() if l.lower().startswith(("error", "fatal")) or "timestep too small" in l.lower()]
            res[name] = {"core": core, "wall_s": dt, "time_wall_s": e, "cpu_s": u + sy, "rc": p.returncode, "errors": bad[:3],
                         "rows": [l for l in p.stdout.splitlines() if "Data Rows" in l]}
        else:
            v, c, ts, opt = rest
            t0 = time.time()
            p = subprocess.run(["taskset", "-c", str(core), sys.executable, "/tmp/mb/settings.py", name, v, c, ts, opt],
                               capture_output=True, text=True, cwd="/tmp/mb")
            r = json.loads((Path("/tmp/mb/settings") / name / "result.json").read_text()) if p.returncode == 0 else {}
            res[name] = {"core": core, "wall_s": r.get("ngspice_s"), "cpu_s": r.get("ngspice_cpu_s"),
                         "total_s": time.time() - t0, "rc": p.returncode,
                         "ok": r.get("ok"), "compared": r.get("compared"), "err": p.stderr[-500:] if p.returncode else ""}
        print(name, json.dumps(res[name]), flush=True)
        (out / f"{name}.json").write_text(json.dumps(res[name]))
ts = [threading.Thread(target=worker, args=(c,)) for c in cores]
[t.start() for t in ts]; [t.join() for t in ts]
```

### run.py (issue 48, second part: one merged run with given `.options` settings)

```python
"""Rerun the merged ci bench of one (variant, corner) with ci_options + reltol=0.001."""
import sys, json, time, resource
sys.path.insert(0, "/work/main/src"); sys.path.insert(0, "/work/main")
from pathlib import Path
from uvtspcslice.benches import macro_bench
from uvtspcslice.macro import MacroSpec
real = macro_bench.spec
opt = sys.argv[3]
macro_bench.spec = lambda k: opt if k == "macro_bench.ci_options" else real(k)
v, c = sys.argv[1], sys.argv[2]
ms = MacroSpec(5, v)
clone = Path("/tmp/ci_head_0504/main/build")
net = clone / "macro" / ms.name / "pex" / f"{ms.name}.pex.spice"
model = clone / "test_macro" / "model" / f"{ms.name}.v"
print(model)
t = time.time()
r = macro_bench.run(ms, c, model, net, reduced=True, vector_set="ci", run_dir=Path(f"/tmp/mbv/{v}_{c}_{opt.replace(' ','_')}"))
ru = resource.getrusage(resource.RUSAGE_CHILDREN)
print(v, c, opt, f"wall {time.time()-t:.0f} cpu {ru.ru_utime+ru.ru_stime:.0f}", json.dumps(r.__dict__)[:600])
```

### compare.py (issue 48, second part: the table of the looser reltol)

```python
"""Compare the merged ci run of each (variant, corner): base (ci_options "klu", the whole
CI run of 4168333: its wave.txt) against a candidate (/tmp/mbv/<v>_<c>_<opt>/wave.txt): logic value of
every sample, largest |dV| at a sample, glitch and delay figures of result.json, and each
switching word line's interpolated CLK->WL 50 % crossing."""
import json, sys
from pathlib import Path
import numpy as np
sys.path.insert(0, "/work/main/src")
from uvtspcslice.benches import macro_bench as mb
from uvtspcslice.macro import MacroSpec
from uvtspcslice.sim import CORNERS, logic_bit, read_wrdata
from uvtspcslice.spec import spec

opt = sys.argv[1]
cols = ["CLK", "SO"] + [f"WL_{i}" for i in range(32)]

def delays(d, n, v, P, skip=3):
    t = d["time"]; half = float(spec("thresholds.delay_pct")) / 100 * v
    out = {}
    for k in range(skip, n):
        tr = k * P + P / 2 + mb.CLK_SLEW / 2
        m = (t >= tr - P / 40) & (t <= tr + P - P / 20)
        for i in range(32):
            y = d[f"WL_{i}"][m]; tt = t[m]
            if (y[0] < half) == (y[-1] < half):
                continue
            j = int(np.argmax(y > half)) if y[0] < half else int(np.argmax(y < half))
            x = tt[j - 1] + (half - y[j - 1]) * (tt[j] - tt[j - 1]) / (y[j] - y[j - 1])
            out[(k, i)] = x - tr
    return out

for v in sys.argv[2].split(","):
    for c in sys.argv[3].split(","):
        bdir = Path(f"/tmp/ci_head_0504/main/build/test_macro/bench/{v}_{c}_ci/bench")
        cdir = Path(f"/tmp/mbv/{v}_{c}_{opt.replace(' ', '_')}")
        if not (cdir / "result.json").exists():
            print(v, c, "candidate missing"); continue
        a, b = read_wrdata(bdir / "wave.txt", cols), read_wrdata(cdir / "wave.txt", cols)
        ra, rb = json.loads((bdir / "result.json").read_text()), json.loads((cdir / "result.json").read_text())
        n, P, vdd = ra["cycles"], mb.PERIOD, CORNERS[c].vdd
        ld, dv = 0, 0.0
        for k, ph, tt in mb.samples(n, P):
            if k < 3: continue
            for col in cols[1:]:
                x, y = float(np.interp(tt, a["time"], a[col])), float(np.interp(tt, b["time"], b[col]))
                ld += logic_bit(x, vdd) != logic_bit(y, vdd); dv = max(dv, abs(x - y))
        da, db = delays(a, n, vdd, P), delays(b, n, vdd, P)
        common = set(da) & set(db)
        dd = max(abs(da[k] - db[k]) for k in common) * 1e12
        print(f"| {v} | {c} | {ra['compared']} / {rb['compared']} | {len(ra['mismatches'])} / {len(rb['mismatches'])} | {ld} | {dv*1e3:.2f} | "
              f"{ra['glitch']*1e3:.2f} / {rb['glitch']*1e3:.2f} | {ra['delay_rise']*1e3:.1f} / {rb['delay_rise']*1e3:.1f} | "
              f"{ra['delay_fall']*1e3:.1f} / {rb['delay_fall']*1e3:.1f} | {dd:.1f} ({len(common)} edges, {len(set(da) ^ set(db))} unmatched) | "
              f"{ra['energy_per_cycle']:.4f} / {rb['energy_per_cycle']:.4f} |")
```

### mr.py (issue 48, second part: the missing-reset pair)

```python
import sys, time, resource
sys.path.insert(0, "/work/main/src"); sys.path.insert(0, "/work/main")
from concurrent.futures import ProcessPoolExecutor
import tests.test_macro as T
jobs = T._bench_jobs()[-2:]
T._missing_reset(T.RUN / "missing_reset")
t = time.time()
with ProcessPoolExecutor(2) as ex:
    res = list(ex.map(T._planted_bench, [j[0] for j in jobs]))
ru = resource.getrusage(resource.RUSAGE_CHILDREN)
for k, r in res:
    print(k, r.compared, r.ok, r.mismatches[:5])
print(f"wall {time.time()-t:.0f} cpu {ru.ru_utime+ru.ru_stime:.0f}")
```
