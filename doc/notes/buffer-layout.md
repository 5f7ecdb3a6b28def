# Buffer layout

The buffer is drawn by layout/buffer.tcl. The followers (xfp, xfn) lie in one row of 10 um fingers between two rows of sink fingers (xsp, xsn, 5 um at l = 0.5 um), each sink row in its own guard ring. Every row holds units of two fingers that share a drain or source strip, in the order A B B A B A A B, where A is the p side and B the n side. Both sides have the same centroid in each row, and the order read backwards is the other side's, so the whole block turned by 180 degrees about its centre maps every p device, strap, riser and via onto its n twin. The extracted wiring capacitances of outp and outn are equal to the last digit.

- Followers: runs of the kit's cell flattened into one row as in the post-amplifier, inp gate contacts on top, inn below, a dummy finger at each end with every terminal on vdd. Metal2 straps carry outp, vdd and outn across the row.
- Sinks: one cell of 18 fingers a row, with a dummy finger at each end. Both rows have all active gates on nb, and Metal2 straps sort the drains into outp and outn. The upper row has its gate contacts at the top and the lower row at the bottom, so each output strap has the same neighbours in the two rows taken together.
- Risers: Metal3 at mirrored places, outp and outn through all three rows, vss over the ring ties and nb over the first active gate of each sink row.

| Port | Layer | Place |
|---|---|---|
| inp | Metal1 | upper gate line of the followers |
| inn | Metal1 | lower gate line of the followers |
| outp, outn | Metal3 | output risers |
| vdd | Metal2 | middle strap of the follower row |
| vss | Metal3 | left vss riser |
| nb | Metal3 | left nb riser |

The block is 424 um², with 58 fF of extracted wiring in all.
