# Generator and extraction traps met drawing the comparator

The comparator is drawn as separate generator cells, one for each unit of one or two fingers, with the kit's standard cells read from the kit's GDS. The first drawings failed in four ways.

- The generator names a cell by a short hash of its parameter values and draws into a cell of that name if one already exists. The latch PMOS units (w 4 um) and the pair units (w 8 um) hashed alike, so the pair was drawn over the latch cells and the tail over a pair cell. Magic then extracted devices of 70 nm width and a short between most nets. layout/comparator.tcl and layout/sense.tcl rename each cell after its device as soon as it is made, so no later device can land in it.
- A Via1 of 0.19 um drawn by the script produced no cut, which left q and qb unconnected at the NAND pins. Every via is drawn 0.2 um wide.
- The fn riser first ended at the fn strap of the pair, 4.8 um below the fp strap, so fp reached the pair and fn did not in the same way. Both risers now run to the same height.
- The kit's DRC deck reported 24 M2.d errors (minimum Metal2 area of 0.144 um2) on the 0.3 um square via pads. The Metal2 pads are now 0.3 by 0.5 um.

With these, the kit's DRC deck reports no errors on either block and LVS matches.
