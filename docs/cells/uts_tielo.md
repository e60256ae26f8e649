# uts_tielo

constant 0.

Size: 1.44 x 3.78 um (3 sites of CoreSite), 5.44 um2. Schematic: [netlists/uts_tielo.sp](../../netlists/uts_tielo.sp). Views: `lib/uvtspcslice.lef`, `lib/uvtspcslice__*.lib`, `lib/uvtspcslice.v`.

![uts_tielo](../img/uts_tielo.png)

No timing arcs.

## Runs

Run: `python -m uvtspcslice views` (this page), commit 00fb568, 2026-12-20 14:38 UTC.

Run: `python -m uvtspcslice views` (the characterization at tt, ss, ff), commit 00fb568, 2026-12-20 14:38 UTC.
