# TSPC OR2: conventional and diode-stacked

Both cells compute `X = A | B` at the rising edge of `CLK` and hold it while `CLK` is
low. Data inputs must be stable from the setup time before the rising edge until the
falling edge (while `CLK` is high the dynamic node can only fall). Schematics are
written apart from the layout: `netlists/uts_or2_conv_x1.sp`, `netlists/uts_or2_dio_x1.sp`.

## uts_or2_conv_x1 (8 transistors, 8 sites)

* Dynamic stage: precharge PMOS `MP1` (CLK) charges DN while CLK is low; inputs `MN1`
  (A), `MN2` (B) with a footer each (`MN3A`, `MN3B`, CLK). The footer is split so the
  NMOS diffusion is one unbroken chain with DN in its middle; each branch is a
  two-high stack, as with one shared footer.
* n-latch: `MP2` (gate DN) pulls X up; `MN4` (CLK) and `MN5` (DN) pull it down while
  CLK is high. The clock device sits next to X, so in precharge (DN high, CLK low) X is
  isolated from the stack node NL and keeps its charge.

![uts_or2_conv_x1](img/uts_or2_conv_x1.png)

## uts_or2_dio_x1 (11 transistors, 11 sites)

The reference paper's Fig. 7 names the elements: precharge PMOS TPP, a diode pair
TLP/TLN between the precharge side and the footer, a stacked NMOS pair TS1/TS2, and
the latch stage. The figure itself is not in the project's copy of the paper, so the
connections are inferred and checked against the text (node NN "approx 786 mV" in
precharge at a 1.0 V supply is VDD minus an NMOS threshold: NN is the common source
of the input devices).

* `TPP` precharges DN; `TA`, `TB` connect DN to NN.
* Diode pair between NN and the footer node NF: `TLN` is a diode-connected NMOS
  (G = D = NN), `TLP` a diode-connected PMOS (S = NN, G = D = NF, body VDD). `TEN`
  (CLK) foots NF.
* `TS1`/`TS2` (CLK) form a stacked two-high path from NN to VSS.
* Latch as in the conventional cell, with `MN4`/`MN5` 0.4 um wide (0.8 in the
  conventional cell and in the predecoder's stages). At the rising edge the latch pulls
  X down until DN has discharged, and DN discharges late here: NN sits at VDD minus a
  threshold after precharge (through a high input) and must first be emptied through
  the TS1/TS2 stack. With 0.8 um latch devices X dipped to 0.23 V at tt in the decoder
  macro, a 0.6 V pulse on an unselected word line (docs/macro.md).

Why the stacked pair is clocked: with the diode pair in the evaluation path, DN stops
about one threshold above ground unless something with a full gate swing completes
the discharge. Three arrangements were simulated at schematic level when the topology
was chosen (500 MHz clock, 5 fF load, all four input pairs; decks not kept in the tree):

| TS1 gate | result |
|---|---|
| X (output feedback), TS1 from NN | ss, 1.08 V: X never rose for A\|B = 1 at -40, 0, 25 and 60 C (DN did not fall through the diode far enough to flip the latch); correct at 125 C. fs: wrong at 25 C and below |
| NN, TS1 from DN | DN settled at 0.25-1.0 V for A\|B = 1 depending on corner: TS1 is then diode-connected too |
| CLK (this cell) | correct at tt, ss, ff, sf, fs from -40 to 125 C |

So TS1/TS2 are clocked: they make the evaluation full swing; the diode pair adds a
second discharge path and, while CLK is low, stacks a diode on the off footer.

What the pair costs and buys in SG13G2 at 1.2 V (area, delay, energy, leakage per
input state) is measured by the characterization and the diode-sizing sweep; the
paper's 90/45 nm figures are context only.

![uts_or2_dio_x1](img/uts_or2_dio_x1.png)

## Runs

Figures from src/uvtspcslice/cells/or_tspc.py and netlists/uts_or2_*.sp (the layout generator and the schematics it matches): Run: `make gds`, commit 69b77ec, 2026-12-18 21:18 UTC.

Figures set in spec/uvtspcslice.toml, not measured.

Figures of the references are theirs (other nodes), quoted for comparison.

Figures of the TS1-gate table and the 0.23 V / 0.6 V pulse: from decks not kept; run not named yet.
