# The uvtspcslice slice

All numbers live in one module, `src/uvtspcslice/slice.py`; design-rule values are read
there from the PDKMaster technology of `c4m-pdk-ihpsg13g2` (`ihp.tech`), and
`slice.check_slice()` re-derives the band edges from those rules (a test runs it).

![two abutting rows, N and FS](img/slice.png)

*Two rows as a placer builds them (bottom row N, top row FS, sharing the VDD rail):
uts_tap, uts_or2_conv_x1, uts_fill2, uts_tiehi, uts_tap.*

## Numbers (um)

| item | value | why |
|---|---|---|
| row height | 3.78 | sg13g2_stdcell `CoreSite` height: our cells share rows with the kit's |
| site width, Metal1 track pitch | 0.48 | `CoreSite` width; ORFS `make_tracks Metal1 -x_pitch 0.48 -x_offset 0` |
| VSS rail (Metal1) | y -0.22 .. 0.22, full width | same as sg13g2_stdcell, so rails abut across our and kit cells |
| VDD rail (Metal1) | y 3.56 .. 4.00, full width | same |
| p+ substrate tie (Activ in pSD) | y -0.15 .. 0.15, full width, Cont at x = 0.24 + 0.48k | Cont 0.16 + 2 x 0.07 Activ enclosure; shared with the flipped row below |
| n+ well tie (Activ in NWell, no pSD) | y 3.63 .. 3.93, full width, Cont at x = 0.24 + 0.48k | same, shared with the flipped row above |
| NWell | y 1.75 .. 4.17, x -0.24 .. W+0.24 | bottom edge: NMOS band top + NW.d (0.31) = PMOS band bottom - NW.c (0.31) |
| pSD (bottom) | y -0.18 .. 0.18, x -0.07 .. W+0.07 | pSD.c1 0.03 around the p+ tie; 1-site cells widen it to 0.18 past the edges (pSD.k 0.25 um2) |
| pSD (top) | y 1.76 .. 3.60, x -0.07 .. W+0.07 | pSD.i 0.30 below the lowest PMOS gate; pSD.d1 0.03 below the n+ tie |
| NMOS band (gate Activ) | y 0.48 .. 1.44 (W <= 0.96) | pSD.j 0.30 above the tie pSD; NW.d 0.31 below NWell |
| PMOS band (gate Activ) | y 2.06 .. 3.30 (W <= 1.24) | NW.c 0.31 above the NWell edge; pSD.i 0.30 below the top pSD edge |
| gate contacts next to full-width devices | centre y 1.66 .. 1.84 | Cnt.e 0.14 from Activ on both sides |
| keep-out from left/right edges | Activ 0.11, GatPoly 0.10, Metal1 0.09 | sg13g2_stdcell's closest shapes are Activ 0.11, GatPoly 0.105, Metal1 0.105 from their edges, so any pair abuts (Act.b 0.21, Gat.b 0.18, M1.b 0.18) |
| signal pins | Metal1 shapes, each spanning a track x = 0.48k (k >= 1) (tests/test_slice.py); most are bars 0.24 wide centred on the track. Tallest shape of the pin: 1 um or more on 60 of the 92 signal pins of lib/uvtspcslice.lef, 0.26 um at the least (uts_dffe_* D, uts_sdffr_* D and SI: a 0.26 um high bar across the track) | an on-track access point for the router |
| prBoundary | 189/4, (0, 0) .. (W, 3.78) | the kit cells' boundary layer |

Rows alternate N and FS (`SITE CoreSite ... SYMMETRY Y`; cells `SYMMETRY X Y`).

## Tap policy

* **Every cell is tapped, none is tapless.** Each cell, fillers included, carries the p+ tie
  under VSS and the n+ tie under VDD across its full width, with one contact per site. In
  a row of our cells the ties are continuous by abutment and no device is more than
  1.9 um from a tie contact (half the 3.78 um height across the row, half the 0.48 um
  contact pitch along it: the square root of 1.89^2 + 0.24^2).
* The kit's latch-up rules: LU.a / LU.b allow at most **20 um** from any P+/N+ Activ to a
  tie; LU.c / LU.d allow an abutted tie to run at most **6 um** beyond a contact. A tie run
  without contacts was measured with the kit deck (uts_tap, then N contact-free fill sites,
  then uts_tap): 24 sites (11.52 um) pass, 25 sites (12.0 um) give LU.d and LU.d1. With one
  contact per site in every cell, a row of our cells can never reach either limit, so
  **no tap cells need to be inserted**; the tap-to-tap distance rule is met by construction.
  (The test suite keeps this measurement: in one kit DRC run, 25 fill sites with their
  contacts stripped must give LU.d/LU.d1 and 24 must pass; tests/test_drc.py.)
* **Rows mixing our cells with sg13g2_stdcell:** kit cells carry the same two ties under the
  same rails, so a mixed row is tied everywhere and needs no tap cells either (the ORFS
  ihp-sg13g2 platform inserts none). The DRC abutment array places every cell of ours next
  to every other and next to sg13g2_inv_1, sg13g2_or2_1, sg13g2_dfrbp_1 and sg13g2_fill_1, in
  N and FS rows, and must report zero items.
* `uts_tap` (2 sites) is a stronger tie: both ties grow into the cell and get a second
  contact each. It is for macro edges and for places where a low-resistance body
  connection matters (ground-bounce benches), not for latch-up.
* **LVS of the taps and fills** (no devices, so not matchable alone): in rows with
  uts_tiehi and uts_tielo, whose bulks show where the well and substrate go
  (`verify/lvs_row.py`, `netlists/row_tapfill.sp`): one row of every tap and fill size,
  and per tap/fill cell a row where the tie cells are drawn without their tie contacts,
  so that cell's contacts alone must tie the NWell to VDD and the substrate to VSS.
  The kit LVS cannot see a rail open: the contacted tie diffusion under each rail runs
  through every cell and joins the two pieces of a cut rail (a 0.10 um cut in the middle
  of uts_fill2's VDD rail matches in both rows). So each row's Metal1 is read as well:
  each rail one piece from end to end, no Metal1 joining the rails; an open or a bridge
  is named by rail, cell and position, and fails the row.

## Which drawing path each cell takes

flexcell's stock IHP canvas is 5.31 um high on a 0.80 um grid; a 3.78 um / 0.48 um canvas
either refuses to fit a row (`w_size="min"`) or builds cells that fail DRC and LVS
(`"max"`), see `../shared/notes/toolchain.md`. So every cell is drawn by our own
generator, `src/uvtspcslice/layout.py`, on klayout.db: the slice, the diffusion chains
(`Canvas.chain`: series/shared transistor sticks with contacts placed by rule), gate
contacts and Metal1 are placed by each cell's own stick description in
`src/uvtspcslice/cells/`. PDKMaster supplies the technology: rule values (`slice.rules()`),
layer numbers (`ihp.gds_layers`) and device names; the kit's sg13g2 layer names are used
throughout.

| cell | path |
|---|---|
| uts_tap, uts_fill1/2/4/8 | klayout.db (slice only + tie contacts) |
| uts_tiehi, uts_tielo | klayout.db chains (2 devices) |
| uts_or2_conv_x1, uts_or2_dio_x1 | klayout.db chains, Metal1 + GatPoly routed by the cell's stick description |
| uts_or4_conv_x1, uts_or4_dio_x1, uts_and2_conv_x1, uts_and2_dio_x1 | klayout.db chains, Metal1 + GatPoly routed by the cell's stick description |
| uts_wldrv_x2, uts_wldrv_x4, uts_clkbuf_x4 | klayout.db chains (fingered inverter stages, `cells/drivers.py`) |
| uts_predec2to4_conv_x1, uts_predec2to4_dio_x1 | a tile: the library's own inverter and OR2 drawings pasted side by side (`Canvas.paste`), joined by Metal3 buses through Via1/Metal2/Via2 stacks on their Metal1 pin bars (docs/predecoder.md) |

Tiles are the only cells that use Metal2 and Metal3; their LEF lists those shapes in the PORT of the pin they join (views/lef.py: CLK, A0 and A1 of the predecoders hold their Via1/Metal2/Via2 stacks and Metal3 bus beside their Metal1 bars).

## Runs

Figures from src/uvtspcslice/slice.py, src/uvtspcslice/layout.py and src/uvtspcslice/cells/physical.py, with the kit rules slice.py reads (the layout generator): Run: `make gds`, commit 69b77ec, 2026-12-18 21:18 UTC.

Figures of the latch-up spacing (24 sites, 11.52 um; 25 sites, 12.0 um): Run: `.venv/bin/python -m pytest tests/test_drc.py -k planted_faults`, commit 5899627, 2026-12-19 00:44 UTC.

Figures from lib/uvtspcslice.lef (the signal pins' shapes): Run: `python -m uvtspcslice views`, commit 69b77ec, 2026-12-18 22:13 UTC.
