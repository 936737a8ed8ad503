# Conveyor B layout

Conveyor B is drawn by one Magic script, `layout/conveyor_b.tcl`. It reads the subcircuits conveyor_b, follower and zmirror from `circuits/`, flattens them and draws every device at the W and L of its schematic line. When you resize a device, add units or change a compensation capacitor in those netlists, you only need to build the layout again. The extracted netlist (capacitance only) replaces the schematic of conveyor B in every bench of the filter, while conveyor A keeps the follower and zmirror schematics.

![Conveyor B layout](conveyor_b.png)

## Building

You build the layout with `make layout`, which runs Magic in batch and writes `build/layout/conveyor_b.gds`. `make test`, `make signoff` and `make sim` build it first. `make layout-plot` redraws the picture above with KLayout. The script takes about 1 s and prints each matched array as it places it.

To check the layout alone, run `signoff extract signoff/conveyor_b.toml conveyor_b` (LVS match and extraction in a few seconds) or `signoff run signoff/conveyor_b.toml` for DRC, LVS, extraction, the Z gain row at three corners and the planted fault (about 1 min 40 s on one core).

## Floorplan

The blocks are placed from the top down in signal-flow order: the follower, the n2 mirror, the top level of the conveyor (quarter mirrors and test pair with its tail), then the n3 mirror. Each block has a PMOS row above an NMOS row, and its MIM capacitors have a row of their own below it, each centred under the devices on its nets. In every row the plain devices come first from the left edge and the matched arrays follow, so the signal devices of all blocks are stacked near the left edge.

Every device is drawn as one finger with its gate contact below the channel. A device wider than 8 um is split into equal parallel fingers, which LVS merges. A gate longer than 0.5 um ends 0.13 um below the channel and reaches its contact through a poly neck as wide as the contact. Each NMOS row has a substrate tap strip to VSS along its top. Each PMOS row sits in an n-well with a tap strip to VDDA, the ungated supply. VSS is the only net that taps the substrate, and the script stops on an NMOS whose body is on another net.

A PMOS whose body is not on VDDA is placed at the left end of its row in an n-well of its own. Its well has its own tap strip and strap, and the body net is routed from there like any other terminal. In conveyor B this applies to the NMOS gate-line buffer XNF of each Z mirror, whose body is on its source (xz2_gn and xz3_gn). Wells on different nets are kept 1.4 um apart, against the kit's minimum of 1.27 um.

The units of a matched array are not split into fingers, so a row can be taller than the tap strip above it reaches. A row whose diffusion lies more than 14 um from its top strip (the quarter mirrors, with units of W 16 um) gets a second tap strip below its gate contacts, because the kit's latch-up rules require every diffusion to be within 15 um of a tap.

## Routing

Each terminal is taken down on its own metal2 stub into the channel below its row. Each net of the row has a metal3 track in the channel that spans only its own terminals, and nets that do not overlap along the channel share a track. A via is placed only where a stub meets the track of its own net.

A net that appears in more than one channel gets one vertical metal4 trunk, with a via3 on each of its tracks. The trunk is placed where the net's tracks need the least extension, which is usually over one of its own stubs. Trunks keep 0.8 um apart where they share channels and never cross a MIM capacitor. Every port of conveyor_b is labelled on metal3 in the top cell, on the first track of its net.

The top plate of each MIM is contacted on metal4 along its lower edge only and is taken down through via3 and via2 to its stub. Magic extracts metal4 over the plate as a capacitance in parallel with the MIM (35 fF for a 20 um square when metal4 covers it, read from an extraction of one capacitor alone), so the rest of the plate is left uncovered. The bottom plate is brought out on a metal3 tab.

## Matched arrays

The arrays are built from the instance names, so added units join their array. Dummies have drain, gate and source on their own rail (VSS for NMOS, VDDA for PMOS), and LVS drops them as shorted devices.

| Array | Order, left to right |
|---|---|
| Z mirror legs, NMOS and PMOS halves of XZ2 and XZ3 | dummy, 4, 2, 4, input, U, 1, 4, 2, 4, dummy |
| Follower input pairs (XN1 and XN2, XP1 and XP2) | dummy, A, B, B, A, dummy |
| Follower output units and copy (XON and XCN0, XOP and XCP0) | dummy, O, O, C, O, O, dummy |
| Quarter mirrors (XRND and XRPD with XRNO, XRNQ, XRPO, XRPQ) | dummy, D, D, O, Q, D, D, dummy |
| Test tail units | dummy, 4, 2, 4, 1, U, 4, 2, 4, dummy |

In the Z mirror arrays the unit leg U is at the centre, the legs of 2 and 4 are symmetric about it, and the single units of leg 1 and of the input diode sit on either side. A linear gradient then leaves only the leg-1 unit one pitch off the centre. The input pairs are drawn as two fingers of half the schematic width each.

## Results

DRC, LVS, the Z gain at each corner and the planted fault come from `signoff run signoff/conveyor_b.toml` in the CI run of revision 2cc067e, and the net table from `make wiring` on the layout of revision 6a07ef4, which is the same layout.

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | no violation |
| LVS | 231 devices and 39 ports match |
| Area (bounding box) | 58,600 um² (188.0 um × 311.7 um) |
| Wiring capacitance | 2,955 fF |
| Z gain ratio error, worst of n = 2 to 8 | 0.033 %, 0.062 % and 0.133 % at tt, ss_cold and ff_hot |
| Planted fault (one leg-4 unit wired to leg 2) | caught by LVS |

`make wiring` extracts the layout and prints the wiring capacitance of each signal net, to VSS and to every other net (`scripts/wiring_table.py`). The table below compares it with an older script, which routed every net shared by two channels to a metal2 trunk on the left edge of the cell and kept the capacitors in one row at the bottom (68,108 um² and 3,135 fF in all). Its figures were taken on the schematic decks of that time, before the quarter mirrors, the follower and the Z mirror buffers were resized.

| Net | Older script (fF) | Now (fF) | Now, to VSS (fF) |
|---|---|---|---|
| X | 145.4 | 22.6 | 4.8 |
| gp | 112.3 | 105.4 | 31.1 |
| gn | 108.8 | 84.4 | 19.5 |
| cp | 93.5 | 47.2 | 5.6 |
| cn | 122.2 | 45.2 | 9.7 |
| inp3 | 80.4 | 35.3 | 5.1 |
| inn3 | 102.6 | 37.1 | 12.0 |
| zp2 | 80.4 | 68.3 | 19.5 |
| zn2 | 81.7 | 65.0 | 9.6 |
| xz2_gp | 89.3 | 37.3 | 10.7 |
| xz2_gn | 82.6 | 44.4 | 18.9 |
| xz3_gp | 89.0 | 39.5 | 9.5 |
| xz3_gn | 82.4 | 44.2 | 18.6 |
| DN2 | 56.1 | 11.3 | 6.6 |
| DP2 | 75.8 | 32.6 | 15.5 |
| DN3 | 58.6 | 12.2 | 8.8 |
| DP3 | 102.3 | 32.5 | 20.6 |
| ZBP | 109.7 | 60.8 | 7.6 |
| ZOUT | 28.9 | 19.2 | 2.6 |
| X to gp | 28.4 | 0.3 | |
| X to gn | 45.9 | 0.3 | |

The gate lines gp and gn run to the compensation capacitors of the follower and to the 2 pF gate-line capacitors that conveyor B adds, so they carry more wiring than before. X no longer meets a capacitor, since the compensation capacitors return to VSS. The wire load estimates of conveyor A (`circuits/conveyor_a.spice`) are the totals of this table for the same nets (gp 105 fF, gn 84 fF, X 23 fF, cp 47 fF, cn 45 fF, ZBP 61 fF for Z, DN2 and DP2 for DN and DP), taken whole because conveyor A is not drawn. The Z mirror gate lines (xz2_gn and the others) are long because each one runs along its common-centroid array.

The filter's response bench at tt in the CI run of revision 2cc067e gave these figures with conveyor B extracted.

| Figure | Extracted |
|---|---|
| f0 ratio error | 0.37 % |
| Q error | 2.01 % |
| Attenuation at 10 f0, n = 8 | 40.5 dB |
| f0 at n = 8 | 199.5 kHz |
| Q error, 20 mismatch samples | 8.15 % worst, none over 10 % |

## Differences from the schematic

The extracted netlist carries the input pairs and every device wider than 8 um as the fingers that are drawn. On an earlier revision, a response run with the input pairs and the wide devices drawn whole gave the same f0 at n = 8, so the finger split is not what moves it. That run was not repeated on this revision.
