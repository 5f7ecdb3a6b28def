# A deck node named like a drawn cell

Once the sense gates became a drawn leaf named sense, the ac, levels, noise and model benches failed at every corner with a singular matrix at xdut.xfront_g1 and no operating point.

## Cause

signoff rewrites a probe such as xdut.xfront.g1 into xdut.xfront_g1 for every deck instance that it takes for an extracted cell, and it recognises such an instance by the cell's name anywhere on the instance line after the first field. The decks drove afe's sense port from a node that was also called sense, so the afe instance xdut was taken for a sense cell, and the probes into the frontend were pointed at nodes that do not exist. The model bench failed for a second reason: with the comparator extracted, $SIGNOFF_NETLIST no longer carried the kit cells sg13g2_buf_1, sg13g2_inv_1 and sg13g2_nand2_1, which afe still uses for its bit and gate drivers.

## Fix

- The decks' node on afe's sense port is now sense_on, so no deck node shares a listed cell's name.
- The model bench lists the three kit cells in its `cell` key beside the drawn leaves.

ac at tt then gave 53.7 dBohm and 3.43 GHz, and the model bench at tt a bandwidth error of 4.2 % (`signoff sim signoff/ponrxtia.toml ac model --corner tt`, every leaf extracted).
