# rppd without EXTBlock in the frontend GDS

The first matching extraction of the frontend still had no rppd: the sign-off reported each resistor body without EXTBlock (111/0), so R_D, M4, the gate resistors and the low-pass resistor were missing from the layout side.

Magic's GDS output has an EXTBlock rule for rppd, but it wrote nothing for these generated resistors. The tech file also takes EXTBlock from the cell property MASKHINTS_EXTBLOCK, whose coordinates are read in the current units (microns here, not internal units; a first try in internal units gave no shapes at all).

The script now records each resistor's outline grown by 0.18 um and sets it as MASKHINTS_EXTBLOCK on the top cell before writing the GDS. All 17 resistor pieces then carried EXTBlock, and the rppd count matched the schematic.
