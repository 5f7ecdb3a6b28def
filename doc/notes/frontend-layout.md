# Frontend layout

The frontend block (signal input stage and its replica) is drawn by layout/frontend.tcl, which `make layout` runs in Magic to write build/layout/frontend.gds. Every device comes from the kit's generators, and every size is a variable at the top of the script, so a resize of the signal path is a change of numbers there. The placement and the wiring follow from those sizes.

## Floorplan

The transistors sit in two rows of 5 um fingers, with Metal2 channels between the rows:

- a bottom channel with vss
- the input sinks M5
- a channel with in, nb, replica_in and vss
- the common gates M1, then the boosters M2
- a channel with out, vss, bst, g2, gb, replica_g2, replica_bst and replica_out
- the resistors R_D and M4 above their transistors, the two 20 kohm gate resistors (four 9.5 um segments in series each) and the 2.5 kohm low-pass resistor
- a top channel with vdd and outr, and above it the 2 pF low-pass capacitor in four equal parts

The coupling capacitors and the 250 fF dummy sit in a column on the right. Each of their connections rises on its own Metal3 column, and the vss riser stands between the signal's and the replica's. Substrate ties run along both ends of the transistor rows, and their Metal1 joins the three vss tracks.

Devices reach their channel through Metal2 straps and Metal3 verticals, and gates through Metal1 stubs. Out1 (net out) is only the two inner straps of M1, one track between them and the two R_D halves above.

## Matching

Each matched pair is split into four chunks in the order A B B A (A the signal, B the replica), at one pitch:

| Pair | Chunks (fingers or width) | Centroids |
|---|---|---|
| M1 | 4, 4, 4, 4 fingers | equal |
| M2 | 2, 2, 2, 2 fingers | equal |
| M5 | 8, 7, 8, 7 fingers | equal, with a 2.1 um gap before the last chunk |
| R_D | four rppd of 1 um by 2.4 um | equal |
| M4 | four rppd of 1 um by 3 um | equal |

With 15 fingers a side, M5 cannot be split symmetrically, so the last chunk is moved right until both centroids coincide (checked from the chunk positions that the script places: 19.831 and 19.830 um). Each transistor row ends in a 2-finger dummy on each side, and each resistor group in a dummy of its own size, all tied to vss. The gate resistors, the coupling capacitors, the dummy capacitor and the low-pass are not interdigitated.

Source and drain contacts cover half of each finger (diffcov 50). This halves the Metal1 side wall between the stripes of in and out.

## Results

`signoff run signoff/frontend.toml` ends in SIGNOFF PASS: zero DRC errors in the kit's KLayout deck, an LVS match, and the block row met on the extracted netlist. The block is 85 um by 85 um (7318 um2 by the sign-off's count). The extraction gives 193.3 fF of wiring capacitance in all (frontend.wiring_fF). Out has 8.4 fF, of which 3.3 fF goes to in, 2.9 fF to vss, 1.3 fF to replica_out and 0.5 fF to bst. In has 22.9 fF.

The row is the input stage's -3 dB bandwidth to out1 from the block bench (benches/frontend_block.sp), where the bias block feeds the stage, the post-amplifier loads out and outr, and a 250 fF photodiode drives in:

| Corner | Schematic (GHz) | Extracted (GHz) |
|---|---|---|
| tt | 5.22 | 4.69 |
| ss_hot | 4.79 | 4.28 |
| ff_cold | 5.75 | 5.19 |

The limit is 4.0 GHz. The transimpedance to out1 at 100 MHz is 50.2 dBohm at tt, both on the schematic and extracted. No mismatch run was made on the extracted block.
