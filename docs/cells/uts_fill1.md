# uts_fill1

filler, 1 site(s), with contacted ties.

Size: 0.48 x 3.78 um (1 sites of CoreSite), 1.81 um2. Schematic: [netlists/uts_fill1.sp](../../netlists/uts_fill1.sp). Views: `lib/uvtspcslice.lef`, `lib/uvtspcslice__*.lib`, `lib/uvtspcslice.v`.

![uts_fill1](../img/uts_fill1.png)

No timing arcs.

## Runs

Run: `python -m uvtspcslice views` (this page), commit 67bef66, 2026-12-19 02:03 UTC.
