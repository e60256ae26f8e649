# Static drivers: word-line drivers and the clock buffer

| cell | function | fingers (Wn / Wp per finger) | sized for |
|---|---|---|---|
| `uts_wldrv_x2` | Y = !A | 2 (0.74 / 1.10 um) | a 25 fF word line: 32 bit cells (two access gates of about 0.4 fF each) plus 32 x 1.5 um of Metal wire at about 0.2 fF/um |
| `uts_wldrv_x4` | Y = !A | 4 (0.74 / 1.10 um) | a 50 fF word line: 64 bit cells, same assumptions |
| `uts_clkbuf_x4` | Y = A | 1 + 4 (0.74 / 1.00 um) | 50-80 fF of clock load; the decoder macro's clock trunk CLKR uses four in parallel: the tiler counts 10 fF a row gate and 80 fF a buffer (`macro.py`), while the typical Liberty's pins on CLKR (32 uts_or4 CLK, 6 uts_sdffr CLK, the 3 CLKB inverters' A) add up to 397 fF conventional and 334 fF diode-stacked before wire, 99 / 83 fF a buffer |

The decoder's last stage is a TSPC OR whose output is low for the selected row
(active-low select); the word driver inverts it into an active-high word line.

A static CMOS driver has no dynamic node and no precharge/evaluate stack, so the
diode-stacked technique (a diode pair and a stacked NMOS pair around the dynamic
node) does not apply: there is one variant of each driver. Their datasheets compare
them, after extraction in one bench, with sg13g2_inv_2, sg13g2_inv_4 and sg13g2_buf_4
driving the same load from the same 500 MHz square wave.

Layout: the gates of all fingers are tied by a GatPoly bridge in the middle band, the
outputs by vertical Metal1 joined under the bridge; the input contact sits on track 1,
left of the first finger, so the output can take a full-height pin on track 3.

## Runs

Figures from src/uvtspcslice/cells/drivers.py (the layout generator): Run: `make gds`, commit 69b77ec, 2026-12-18 21:18 UTC.

Figures from lib/uvtspcslice__typ_1p20V_25C.lib (the pin capacitances on CLKR: uts_or4 and uts_sdffr CLK, uts_wldrv_x4 A): Run: `python -m uvtspcslice views`, commit 69b77ec, 2026-12-18 22:13 UTC.

Figures set in spec/uvtspcslice.toml, not measured.

Figures of the tiler's buffer count (10 fF a row gate, 80 fF a buffer): constants of src/uvtspcslice/macro.py, not measured.

Figures of the word line's make-up (0.4 fF a gate, 1.5 um, 0.2 fF/um, 80 fF): the sizing's assumptions, stated in the text, not measured.
