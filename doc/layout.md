# Conveyor B layout

Conveyor B is drawn by one Magic script, `layout/conveyor_b.tcl`. It reads the subcircuits conveyor_b, follower and zmirror from `circuits/`, flattens them and draws every device at the W and L of its schematic line. When you resize a device, add units or change a compensation capacitor in those netlists, you only need to build the layout again. The extracted netlist (capacitance only) replaces the schematic of conveyor B in every bench of the filter, while conveyor A keeps the follower and zmirror schematics.

![Conveyor B layout](conveyor_b.png)

## Building

You build the layout with `make layout`, which runs Magic in batch and writes `build/layout/conveyor_b.gds`. `make test`, `make signoff` and `make sim` build it first. `make layout-plot` redraws the picture above with KLayout. The script takes about 1 s and prints each matched array as it places it.

To check the layout alone, run `signoff extract signoff/conveyor_b.toml conveyor_b` (LVS match and extraction in a few seconds) or `signoff run signoff/conveyor_b.toml` for DRC, LVS, extraction, the Z gain row at three corners and the planted fault (about 1 min 40 s on one core).

## Floorplan

Devices are placed in rows, one block and one well type a row: the follower, the top level of the conveyor (quarter mirrors and test pair with its tail), then the n2 and n3 mirrors, PMOS rows above NMOS rows. The MIM capacitors have their own row at the bottom, away from the metal3 tracks.

Every device is drawn as one finger with its gate contact below the channel. A device wider than 8 um is split into equal parallel fingers, which LVS merges. Each NMOS row has a substrate tap strip to VSS along its top. Each PMOS row sits in one n-well with a tap strip to VDDA, the ungated supply. VSS is the only net that taps the substrate.

Each terminal is taken down on its own metal2 stub into the channel below its row. The channel holds one metal3 track for each net of the row, and a via is placed only where a stub meets the track of its own net. Nets that appear in more than one channel are joined by metal2 trunks on the left edge. Every port of conveyor_b is labelled on metal3 in the top cell, on the first track of its net.

The top plate of each MIM is on metal4 and is taken down through via3 and via2 to its stub. The bottom plate is brought out on a metal3 tab.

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

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | no violation |
| LVS | 193 devices and 33 ports match |
| Area (bounding box) | 69,732 um² |
| Wiring capacitance | 3,289 fF, of which 1,529 fF on VSS and 749 fF on VDDA |
| Z gain ratio error, worst of n = 2 to 8 | 0.50 % (tt), 0.21 % (ss_cold), 0.89 % (ff_hot) |
| Planted fault (one leg-4 unit wired to leg 2) | caught by LVS |

The filter's response bench at tt gives these figures with the extracted conveyor B and with its schematic, on the same revision:

| Figure | Extracted | Schematic |
|---|---|---|
| f0 ratio error | 0.35 % | 1.41 % |
| Q error | 5.37 % | 4.86 % |
| Attenuation at 10 f0, n = 8 | 39.5 dB | 37.1 dB |
| f0 at n = 8 | 198.1 kHz | 194.9 kHz |

The loop bench at tt reads a worst phase margin of 63.2° with the extracted conveyor B. The other benches of the filter have not been run on it yet.

## Differences from the schematic

The extracted X node carries about 250 fF of wiring, and GN and GP each see about 90 fF and 73 fF more to X than their Miller capacitors. Part of that is a plate-to-plate capacitance that Magic extracts in parallel with every MIM device (35 fF for a 20 um square, 4.4 % of its value, read from an extraction of one capacitor alone). Because the Miller current at X is copied into the Z outputs, this extra capacitance adds lead in the loop. No run has yet separated how much of the higher f0 at n = 8 and the higher Q above it accounts for.

The input pairs are simulated as fingers of W 1 um (NMOS) and W 2 um (PMOS). A response run with the input pairs and the wide devices drawn whole gave the same f0 at n = 8 (198.0 kHz), so the finger split is not what moves it.
