# Critical charge of the storage nodes (use case 2)

How much charge a particle strike must deposit on a storage node before the cell's output
is wrong: for every storage node of the ten flip-flops, the two OR4s, the decoder macros'
dynamic nodes and, as the reference, the kit's static sg13g2_dfrbp_1. The figures are in
`reports/qcrit.md` (`make qcrit`, also part of `make bench`); this page says how they are
measured and what they show.

## Which nodes

`src/uvtspcslice/storage.py` lists them by the names of the schematics (written apart from the layout), with
the clock phases in which each stores and whether it is dynamic (held by its own
capacitance) or static (held by a loop):

| cells | node | stores while | kind |
|---|---|---|---|
| every TSPC flop | N1 (stage 1) | CLK high | dynamic |
| | N2 (precharged stage 2) | CLK high | dynamic |
| | QB (stage 3, the n-latch) | CLK low | dynamic |
| `uts_dffe_*` | Q (recirculated into stage 1 while E = 0) | both | static |
| OR2, OR4 | DN (precharged) | CLK high | dynamic |
| | X (latched output) | CLK low | dynamic |
| predecoder | DN0..3, YN0..3 | as the OR gates | dynamic |
| domino AND2 | DN | CLK high | dynamic |
| sg13g2_dfrbp_1 | net6, net4 (master) / net5, net2 (slave) | CLK high / CLK low | static |

A test (tests/test_qcrit.py) derives the nets that can store from each schematic and fails
on one the list leaves out: a net driven by a clocked stage (a channel-connected group with
the clock, or a net derived from the clock alone, on a gate) or by a stage in a feedback
loop, read by a gate that is not diode-connected or leaving the cell as an output. It finds
exactly the listed nodes in every clocked cell and in the kit flop (its clkneg and clkpos
are clock-derived, so not storage).

## The strike

A double-exponential current I(t) = Q/(tf - tr) (exp(-t/tf) - exp(-t/tr)), the form of
Messenger's junction-collection model, tr = 5 ps and tf = 50 ps, with tf = 150 ps as a
sensitivity column (spec `[qcrit]`; the reference set gives no time constants: these are
the project's choice, in the range bulk-CMOS single-event circuit studies use). It is
written as a PWL of the exact curve whose points are ngspice breakpoints, scaled to carry
exactly Q, and every run checks the charge each source delivered (ngspice's integral of its
current) against the closed form within 1 %. A node at 1 loses the charge (an n-diffusion
strike), a node at 0 gains it (a p-diffusion strike).

It lands at the node's net in the Magic-extracted netlist. Magic names unlabelled nets by
position (`a_541_96#`); `verify/netmatch.py` matches the schematic's devices to the
extracted ones (model, width, length, terminals) to name them. Inside the macro the struck
nets are those of one row's OR4 (word 21: its DN and X) and of the predecoder line into
that OR4's input A (its DN and YN), with the macro's own loads and clock tree.

## Cases, upset, bisection

The clock runs at 500 MHz with rising edges at 1, 3, 5 ns. The struck phase is the second
cycle's high phase (from 3 ns) or the low phase after it (from 4 ns): the inputs take their
values 0.1 of the period after the phase's opening edge, the strike comes 0.25 of the
period after it, and the output is read at the phase's end (4 % of the period before the
next edge). Each input setting is a case: for a flop, the state loaded at the opening edge
and every data-pin vector inside the phase (N1 floats at 0 while CLK is high only when D
falls after the edge, so both must be tried); for a TSPC gate, each input vector; in the
macro, the struck row's own address (the row selected) and that address with one bit of
the predecoder's tile flipped. A run without a strike first reads every node's level at
the strike time and checks every output against the Verilog model in Icarus on the same
events; a node that stores in that phase at a logic level is a case.

Upset: an output (Q, X, every word line and SO) differs from the model at that sample.
Qcrit is bisected between 0 and 25.6 fC in 8 rounds (0.1 fC), all cases of a cell in one
ngspice run a round (one instance of the extracted cell per case); the least charge seen
to upset is reported, the least over the input settings for each (node, value, phase).
`> 25.6`: the bound does not upset (a node whose loss or gain cannot change the output in
that state, such as N1 at 1 while CLK is high, where N2 has already fallen).

## Layout

Spacing: the least distance between the node's source/drain diffusion and the diffusion of
another storage node of the same cell, from the layout with klayout.db
(`verify/spacing.py`: devices extracted by KLayout's MOS4 extractor, nets named by
comparing with the schematic, exact Euclidean polygon distance). C: the extracted
capacitance on the node's net (Magic's wire and coupling capacitors; the devices' own
gate and junction charge is in their models).

## Results

See `reports/qcrit.md` for every row.

Least Qcrit per cell at tt (25 C), ss (125 C), tt at 110 C (dynamic nodes) and tt with
tf = 150 ps, in fC (the full table, with each node's value, phase, capacitance, spacing and
the setting that gave the least, is `reports/qcrit.md`):

| cell | tt | ss | tt 110 C | tt, tf 150 ps | weakest node |
|---|---|---|---|---|---|
| uts_dff_conv_x1 / dio | 2.8 / 2.9 | 2.9 / 3.1 | 2.6 / 2.7 | 3.5 / 3.7 | N1 at 0, CLK high, D fallen after the edge |
| uts_dffr_conv_x1 / dio | 3.6 / 3.9 | 3.5 / 3.7 | 3.5 / 3.7 | 4.3 / 4.5 | N2 at 1 / N1 at 0, QB at 0 |
| uts_dffs_conv_x1 / dio | 3.8 / 4.0 | 4.2 / 4.6 | 3.6 / 3.8 | 4.9 / 5.3 | N1 at 0 (its keeper lifts N2 at 1 to 7.6 / 8.1 fC) |
| uts_dffe_conv_x1 / dio | 3.5 / 3.5 | 3.3 / 3.3 | 3.4 / 3.5 | 4.0 / 4.0 | N2 at 1, QB at 0 (Q, in the E loop: above 25.6) |
| uts_sdffr_conv_x1 / dio | 3.6 / 3.9 | 3.6 / 3.7 | 3.5 / 3.8 | 4.3 / 4.5 | N2 at 1 / QB at 0 |
| uts_or4_conv_x1 / dio (5 fF on X) | 2.9 / 2.9 | 2.7 / 2.6 | 2.9 / 2.9 | 3.1 / 3.1 | X, CLK low |
| uts_dec5to32_conv / dio (inside the macro) | 5.1 / 5.0 | 5.1 / 3.7 | 4.9 / 4.7 | 5.5 / 6.0 | conv: the predecoder's DN1 at 1; dio: the selected row's OR4 DN at 1 (at tf 150 ps the predecoder's DN1) |
| sg13g2_dfrbp_1 (kit, static) | 11.5 | 9.2 | - | 16.9 | master net6 / slave net2 |

* The TSPC flops hold 2.8-4.0 fC at tt, the kit's static master-slave flop 11.5 fC: a
  dynamic node has only its own capacitance (1-2 fF) and, while it floats, no restoring
  current, so the charge to move it past the next stage's threshold is about C x V_M plus
  what the reading stage's delay lets leak. The static flop's loops restore.
* The weakest state of every plain TSPC flop is N1 at 0 while CLK is high, reached only
  when D falls after the rising edge (the p-stage then floats N1 low); a strike lifting it
  discharges N2 and flips Q for the rest of the cycle. N1 at 1 cannot be upset (N2 has
  already fallen), nor can the E loop's Q (above 25.6 fC).
* Diode-stacked against conventional: within 0-8 % for the flops (the diode pair adds
  capacitance to N2: 1.90 against 1.17 fF in uts_dff), equal for the OR4. Inside the macro
  the diode-stacked row's DN at 1 is the weaker one (5.0 against 6.1 fC at tt, 3.7 against
  5.6 at ss); the conventional macro's least is its predecoder's DN1 at 1 (5.1 fC at tt).
* 110 C lowers the TSPC nodes' Qcrit by 0 to 0.3 fC (60 of the 64 nodes with a figure in
  both columns), two by 0.5 fC, and raises two by 0.1 fC. The slower tail (150 ps) raises
  every TSPC node's Qcrit by 6-47 % (most by 13-29 %) and the kit flop's by 36-79 %: the
  restoring current has longer to act.
* Inside the macro the row OR4's X drives one word driver (1 fF of wire) and holds 6.2-6.5
  fC, against 2.9 fC for the OR4 alone with its 5 fF bench load on a bare output; the
  predecoder lines (24-27 fF of wire) are not upset by 25.6 fC, their precharged DN at 1 by
  5.1 (conv) and 5.5 fC (dio).
* Spacing: N2 and QB of the conventional dff, dffr, dffe and sdffr share a 0.21 um gap,
  the closest pair of two storage nodes in the TSPC cells (a single track could upset
  both); in the diode-stacked flops and uts_dffs_conv_x1 the closest two storage
  diffusions are 0.64 um (uts_dffe_dio_x1's QB and Q) to 1.67 um apart; the kit flop's
  net4 and net5 are 0.13 um apart (one gate).
* At ss the diode-stacked macro's unselected row DN is still at 0.39 V a quarter period into
  evaluation (not a logic 0), so it has no Qcrit for a stored 0 there; the table marks it.

## The planted fault: TS1's gate cut

`tests/cases/ts1_cut.py` (a deliberate test bug, applied by the tests to a copy) draws uts_or4_dio_x1 from its generator and removes the 0.18 x 0.13 um
GatPoly bridge that joins TS1's gate to TS2's gate column (and through it to CLK), leaving
TS1's gate floating; every other layer is unchanged. The kit LVS reports a mismatch (the
device's gate is no longer CLK). Re-extracted and run through the same bench, the stacked pair no longer pulls NN to VSS while CLK is high:
with an input high DN no longer falls to 0, so X never rises, and the bench's reference run
(no strike) differs from the model in every setting with an input high, 15 of the 16 input
settings at tt, each of which it refuses; the bench stops there. On the one setting it takes
(every input low) DN never holds a 0, so that row of the table disappears, while DN at 1,
which the cut does not touch, stays within its tolerance of the committed row; the check
against the committed table fails (tests/test_qcrit.py).

## Checks

CI (tests/test_qcrit.py, tests/test_qcrit_latch.py) runs the reduced set: the committed
rows of uts_dff_conv_x1 and uts_dff_dio_x1 at tt, the macro's row-OR4 DN (diode-stacked
macro, the row selected, CLK high) and the diode-stacked OR4's DN, each by a bracket of two
runs: the committed Qcrit less its tolerance (the larger of 5 % and 0.2 fC) must not upset,
plus it must. The bench's own code is checked on an inverter latch written for the test against an
independent estimate, C V_M + I_restore tf, which it must lie between 1x and 2x of (a bench
injecting twice or half the charge falls outside). Every Qcrit must be at least
`qcrit.floor_fc` (1 fC): a node a cut or a floating device leaves unheld falls below it.
The whole table is regenerated only by `make qcrit`, outside CI: reports/unmet.md says why.

## Runs

Figures from reports/qcrit.md: Run: `python -m uvtspcslice qcrit` (src/uvtspcslice/benches/qcrit.py), commit 34c935e, 2026-12-19 01:39 UTC.

Figures from src/uvtspcslice/cells/or_tspc.py (the layout generator; the GatPoly bridge tests/cases/ts1_cut.py removes): Run: `make gds`, commit 69b77ec, 2026-12-18 21:18 UTC.

Figures set in spec/uvtspcslice.toml, not measured.

Figures of the TS1 cut (15 of 16 settings refused; DN at 1 within its tolerance): Run: `.venv/bin/python -m pytest tests/test_qcrit.py -k ts1`, commit 9f7b6e5, 2026-12-19 01:04 UTC.
