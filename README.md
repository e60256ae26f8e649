# uvtspcslice

An open library of true-single-phase-clock (TSPC) dynamic cells for IHP SG13G2, on a
3.78 um slice that shares rows with `sg13g2_stdcell`, and (next) the decoder macro
built from them. Circuits follow the reference papers in `../shared/references/`
(leakage-reduced TSPC OR gate, footed-diode domino AND2); their figures are context,
never targets.

## Set-up, build, test

On a machine of the `chip` kind (Debian 13 with the EDA tools listed below):

```sh
make         # set-up (venv + pinned packages, tool check) and build: GDS + views
make test    # set-up, then every check with its planted-fault tests (~4 min on 8 cores)
```

Both commands run `setup/setup.sh` first; it is idempotent (a few seconds when done).
It creates `.venv` (Python 3.11) from `setup/requirements.lock` (exact pins of
PDKMaster 0.12.1, c4m-flexcell 0.4.7, c4m-pdk-ihpsg13g2 0.1.3, klayout 0.30.12, numpy,
pytest, and their dependencies), installs this package in it, runs `pip check`, and
checks that the tools below are present, naming any that is missing. It installs the
Debian package `python3.11-venv` only if the venv module is missing. `.ci/run` runs
`make test`.

All packages named in the developers' guide are served by PyPI; no substitute was
needed.

### Machine

The `chip` machine kind brings, and the checks use: `ngspice` 45, `magic` 8.3,
`iverilog`/`vvp` 13, `klayout` 0.30, the kit Python `/opt/eda/bin/python` (klayout +
docopt, runs the kit's `run_drc.py`/`run_lvs.py`; override with `PYTHON_EXE`), and the
kit `ihp-sg13g2` under `PDK_ROOT` (default `/opt/pdk`). The project forces
`PDK=ihp-sg13g2` for every tool it runs (the shell's default `sky130A` breaks ngspice).

## What is here

| cell | function | size |
|---|---|---|
| `uts_or2_conv_x1` | TSPC OR2, conventional: X = A\|B at CLK rise, held while CLK low | 8 sites (3.84 x 3.78 um) |
| `uts_or2_dio_x1` | TSPC OR2, diode-stacked (TLP/TLN diode pair, TS1/TS2 stack) | 11 sites (5.28 x 3.78 um) |
| `uts_tiehi`, `uts_tielo` | constant 1 / 0 | 3 sites |
| `uts_tap` | strong substrate and well tie | 2 sites |
| `uts_fill1/2/4/8` | filler with contacted ties | 1/2/4/8 sites |

Names: `uts_<function>[_<variant>]_x<drive>`, variant `conv` (conventional TSPC) or
`dio` (diode-stacked). A cell's name is its GDS top cell (`build/gds/<cell>.gds`), its
schematic (`netlists/<cell>.sp`, subckt of the same name, pins `VDD`/`VSS`), and its
Verilog module (`lib/uvtspcslice.v`).

* `docs/slice.md`: the slice's numbers, the tap policy, and which drawing path each
  cell takes (all cells: our klayout.db generator with PDKMaster rules; flexcell cannot
  build a 3.78 um row).
* `docs/or2.md`: the two OR2 circuits, and why the diode-stacked one is wired as it is.
* `reports/cells.md`: per cell, size, kit DRC items, kit LVS verdict, extracted
  simulation vs model at tt and ss, XOR against the kit (`make report`).
* `reports/bench*.md`: wall time of each check stage (`make bench`).

## Checks

| make target | what | fails when |
|---|---|---|
| `make drc` | kit `run_drc.py --no_density`, one run: each cell between two `uts_tap`, and an abutment array holding every ordered pair of cells (ours and four kit cells), rows N/FS | any `<item>` in the lyrdb |
| `make lvs` | kit `run_lvs.py --run_mode=deep` against `netlists/<cell>.sp` | the log lacks "Netlists match" (the script exits 0 on a mismatch) |
| `make sim` | Magic extraction (`ext2spice cthresh 0`), ngspice at tt (1.20 V, 25 C) and ss (1.08 V, 125 C), 500 MHz, every input pair, vs `lib/uvtspcslice.v` in Icarus | any sample differs |
| `make dc` | tie output levels (tt, ss; unloaded and 1 uA); tap and fill connectivity | a level more than 50 mV off its rail; a well or tie off its rail |
| `make xor` | Activ/GatPoly/Metal1 XOR against every sg13g2_stdcell cell, 4 orientations | an empty XOR |
| `make test` | all of the above, plus planted faults: M1 spacing cut and contact-free tie run (DRC), removed gate contact and cut dynamic node (LVS), CLK/A swapped in the model (simulation), a renamed kit cell (XOR), stripped tap contacts, a tie judged as its opposite | a check misses a fault or passes a good cell wrongly |

Command line: `.venv/bin/python -m uvtspcslice build|views|png|drc|lvs|sim|dc|xor|check|report [cells...]`.
Generated files go to `build/` (never committed); `lib/` holds the committed views.
