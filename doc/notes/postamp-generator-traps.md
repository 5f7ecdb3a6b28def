# Kit generator traps met drawing postamp

The pair is drawn as runs of the kit's sg13_lv_nmos cell that share their end terminals, A runs with gate contacts on top and B runs below. Three things in the generator broke the first attempts.

- A cell with one contact row is centred on its whole outline, so its diffusion sits 0.095 um off the origin, down for a top row and up for a bottom row. The A and B runs did not line up, and Magic extracted slivers of gate (w 0.165 um, l 0) and put the B gates on tail. layout/postamp.tcl places such a cell 0.095 um the other way (pad_shift).
- With conn_gates and the default gate vias, the Metal2 of the gate row lies within 0.21 um of the Metal2 on the drain and source strips (M2.b, several hundred errors in Magic's rules). The pair and the tail are drawn with viagate 0 and join their gates in Metal1, on the outer half of the contact row, because the inner half is 0.16 um from the strips (M1.b).
- Magic's rules do not let device layers of two cells overlap, as the shared terminals of adjacent runs do. The runs are flattened into the top cell, and the generator's labels are erased before the block's own labels are placed.

Magic also writes rppd without EXTBlock, and LVS then finds no resistor. The script gives the top cell a MASKHINTS_EXTBLOCK property over each resistor's outline (0.18 um around it, as in the frontend), so Magic writes EXTBlock itself. With these, the kit's DRC deck reports no errors and LVS matches.
