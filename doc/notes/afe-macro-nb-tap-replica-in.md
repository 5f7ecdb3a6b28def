# afe macro: frontend nb tap on replica_in

With the power-down frontend in the macro, the macro's LVS failed with nb unmatched: it carried two cap_cmim top plates, and vss and pd each lacked a device terminal. Every leaf matched on its own.

## Cause

layout/afe.tcl tapped the frontend's nb at its label, stacking vias from Metal2 up to Metal4 there. In the redrawn frontend, replica_in's Metal3 track runs right under that label, so the tap's Metal3 pad joined nb and replica_in. The replica's input then sat on nb, with its dummy photodiode capacitor and clamp.

We found it by tracing the macro's metal nets in KLayout: the point under replica_in's label was on nb's net in the macro and on its own net in the frontend alone.

## Fix

The tap moves 1 um along nb's Metal2 track, where the frontend has no Metal3 within 0.5 um. The macro then matches its schematic and is free of DRC errors.

A second, unrelated clash was found on the way: the frontend and the bias both held a generator cell named sg13_lv_nmos_WUJXXB with different contents, and the macro reads every leaf's GDS into one Magic session, where the first definition wins. layout/bias.tcl now renames each generated cell after its device (bias_*), as the comparator, sense and loop scripts already did.
