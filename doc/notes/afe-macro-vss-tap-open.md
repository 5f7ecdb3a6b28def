# afe macro: frontend vss tap open

The first drawn macro matched the schematic in LVS, yet signoff's lvs check failed with "the device at (42.75, 50.36) reaches the rest of its net only through the well or substrate". The point lies on a dummy of the frontend's booster row.

## Cause

The frontend's vss label is on Metal2, but its tap was moved up the Metal1 vss column. The tap's via stack started from the label's layer, so it had no Via1 and the column never reached the supply strap. The frontend's vss then met the macro's vss only through the substrate taps. Magic merges the two through the substrate, so netgen still matched.

## Fix

A tap can now start from another metal of the port's wire. The frontend's vss tap starts from Metal1, and the frontend's substrate taps sit on the macro's vss net. The lvs check passes.
