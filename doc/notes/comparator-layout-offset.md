# Systematic offset of the drawn comparator

The schematic comparator trips within one search step of zero with no mismatch (0.008 mV at tt). The first layout that passed DRC and LVS tripped at -0.43 mV at tt. Removing every extracted capacitor brought it back to 0.008 mV, so the cause was wiring, not the devices.

Removing one pair of capacitors at a time from the extracted netlist gave the sensitivities. fp and fn move the trip point by about 1 mV for each fF of difference, lp and ln by about 0.9 mV per fF. The imbalances found, and what we changed:

- tail_gate rose only on the p side, beside the fp and lp risers (3.6 fF to fp against 0.2 fF to fn). It now rises on both sides, the n-side riser joined at the top only.
- The latch PMOS top gate line (ln) ran 0.3 um from the pair's bottom gate line (inn), 1.1 fF that lp did not see. An n-well contact row now lies between the latch and the pair, and another between the pair and the tail's gate line, which also coupled 0.6 fF into inp only.
- The latch NMOS bottom gate line (lp) lay 0.3 um from the substrate contacts, the top one (ln) 1 um from the well contacts. The row moved up so both are 1 um from their ties.
- In the latch PMOS row (A B B A), the dummies at both ends faced the A units' outer strips, which are fp, so fp carried 0.7 fF more to vdd than fn. These two dummies were removed. The pair's dummies face tail strips and stay.

The trip point with no mismatch is now -0.055 mV at tt, against a sigma of about 0.9 mV. fp still carries 0.3 fF more to vdd than fn and 0.12 fF more to tail, and lp 0.1 fF less in all than ln. We did not find the rest of the fp excess. A two-row cross-quad drawn as a mirror image about the centre line, p and n swapped, would remove these edge effects together.
