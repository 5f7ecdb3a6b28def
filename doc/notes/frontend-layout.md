# Frontend layout

The frontend block (signal input stage and its replica) is drawn by layout/frontend.tcl, which `make layout` runs in Magic to write build/layout/frontend.gds. Every device comes from the kit's generators, and every size is a variable at the top of the script, so a resize of the signal path is a change of numbers there. The placement and the wiring follow from those sizes.

## Floorplan

The transistors sit in two rows of 5 um fingers, with Metal2 channels between the rows. From the bottom:

- the coupling capacitors of M2's gate (xcouple, both sides) and the 250 fF dummy, below the rows
- a channel with vss
- the input sinks M5, then the two power-down clamps
- a channel with in, sink, nb, replica_in, vss and pd
- the common gates M1, then the boosters M2
- a channel with out, vss, g1, bst, g2, gb, replica_g2, replica_bst, replica_g1 and replica_out
- a resistor row: R_D above M1, the low-pass resistor, M4 above M2, M2's gate resistors, M1's bias resistors, the two 0.6 pF couplings of M1's gate and the four switches of the bias resistors
- a top channel with outr, vss, vdd (1 um wide), pd, g1_supply and replica_g1_supply
- the ripple resistor, then the 1.86 pF low-pass capacitor in four 17.6 um parts, the 0.5 pF ripple capacitor and the 0.14 pF capacitor to vss

Devices reach their channel through Metal2 straps and Metal3 verticals, and gates through Metal1 stubs. The bias resistor of M1 (38 um) is three segments in series, so that one end drops to g1 and the other rises to vdd. M2's gate resistor is two segments with both ends on the channel below.

M1's couplings stand in the resistor row, just above the channel that carries g1 and bst, because every fF on those two nets costs about 21 MHz of bandwidth (see the note on booster-node capacitance). Their top plates (bst) land on an island below each plate, their bottom plates (g1) from inside. g1 and bst have empty pitches on their outer sides in the channel, so they neighbour only each other.

The couplings of M2's gate sit below the rows, signal left and replica right of a column of Metal3 risers that stands just right of the transistor rows, with the vss riser between the two sides. The 250 fF dummy is below the replica's coupling.

The four low-pass parts share one bottom plate (ripple), joined in Metal5, and one top plate (outr), joined in TopMetal1. The ripple resistor (6 um by 0.65 um) lies between the top channel and the last low-pass column. Its vdd pad drops about 1 um to the vdd track through three vias, and its other pad stacks straight up to the low-pass bottom plate through three via stacks. A Metal5 band carries ripple on to the ripple capacitor's top plate. The ripple capacitor's bottom plate is joined in Metal5 to that of the 0.14 pF capacitor, whose top plate is joined in TopMetal1 to the low-pass top plate.

The clamps stand right of the sinks, signal then replica, each one device of two 4 um fingers about a shared drain and without dummies, so that row A ends only 1 um past M2's row and the tracks on in grow little. The switches of M1's bias resistors (two NMOS, then two PMOS in one well) stand in their own guard rings at the top of the resistor row, right of M1's couplings, and every terminal rises to the top channel. pd reaches the clamps' gates through one Metal3 vertical at the right edge, from the top channel down to the channel above the sinks.

Substrate ties run along both ends of the transistor rows. The left one's Metal1 joins the vss tracks of all four channels.

## Ports and labels

Every port and every probed inner net is labelled in the top cell:

| Net | Layer | Where |
|---|---|---|
| in, sink, nb, replica_in | Metal2 | channel above M5, left end (sink at 6.57, 9.5) |
| out, gb, bst, g1, g2, replica_bst, replica_g1, replica_g2, replica_out | Metal2 | channel above M1 and M2 |
| outr, vdd | Metal2 | top channel |
| pd | Metal3 | right edge, on the vertical that joins the top channel to the channel above M5 (106.2, 59.65) |
| vss | Metal2 | bottom channel |
| ripple | Metal5 | band between the ripple resistor and the ripple capacitor |

## Matching

Each matched pair is split into four chunks in the order A B B A (A the signal, B the replica), at one pitch:

| Pair | Chunks (fingers or size) | Centroids |
|---|---|---|
| M1 | 3, 2, 3, 2 fingers | equal, with a gap before the last chunk |
| M2 | 2, 2, 2, 2 fingers | equal |
| M5 | 4, 3, 4, 3 fingers | equal, with a gap before the last chunk |
| R_D | four rppd of 1 um by 2.35 um | equal |
| M4 | four rppd of 1 um by 21 um | equal |

With an odd finger count a side, the last chunk is moved right until both centroids coincide. From the chunk positions that the script places, the finger-weighted centroids are 8.315 um for both sides of M1 and 12.825 and 12.824 um for M5. Each transistor row ends in a 2-finger dummy on each side, and each resistor group in a dummy of its own size, all tied to vss.

The couplings of M1's gate, its bias resistors and M2's gate resistors are placed as pairs side by side, signal on the left, each pair at one height and in one orientation. M2's couplings stand at one height on either side of the riser column. None of these is interdigitated.

Source and drain contacts cover half of each finger (diffcov 50). This halves the Metal1 side wall between the stripes of in and out.

## Results

`signoff run signoff/frontend.toml` on this branch gives zero DRC errors in the kit's KLayout deck, an LVS match and SIGNOFF PASS. The block is 16262 um2 by the sign-off's count and the extraction gives 289.5 fF of wiring capacitance in all (frontend.wiring_fF), of which 18.4 fF is on in.

The row is the input stage's -3 dB bandwidth to out1 from the block bench (benches/frontend_block.sp), where the bias block feeds the stage, the post-amplifier loads out and outr, a 250 fF photodiode drives in, pd is low and sink is tied to nb:

| Corner | Schematic (GHz) | Extracted (GHz) |
|---|---|---|
| tt | 5.73 | 4.59 |
| ss_hot | 5.19 | 4.13 |
| ff_cold | 6.35 | 5.12 |

The transimpedance at 100 MHz is 50.23 dBohm at tt and 51.02 dBohm at ss_hot on the schematic. The schematic column is `signoff sim signoff/frontend.toml block --schematic`. The power-down rows of the same configuration are in the power-down note. No mismatch run and no supply bench were run on the extracted block.
