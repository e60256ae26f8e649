# uts_tap

strong substrate and well tie, two contacts each.

Size: 0.96 x 3.78 um (2 sites of CoreSite), 3.63 um2. Schematic: [netlists/uts_tap.sp](../../netlists/uts_tap.sp). Views: `lib/uvtspcslice.lef`, `lib/uvtspcslice__*.lib`, `lib/uvtspcslice.v`.

![uts_tap](../img/uts_tap.png)

No timing arcs.

## Runs

Run: `python -m uvtspcslice views` (this page), commit 67bef66, 2026-12-19 02:03 UTC.
