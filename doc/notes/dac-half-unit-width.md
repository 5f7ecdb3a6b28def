# DAC half unit drawn at half width

The half-weight unit was first a 1.2 um by 2 um device beside the 2.4 um by 2 um units. The same DC sweep of the cell alone gave it 0.47 of a unit at tt and 0.44 at ss_cold, again from the narrow-width effect, and the gap moved with the corner.

It is now two unit devices in series on the unit gate. The stack carries 0.48 to 0.49 of a unit at all four corners, and the dac bench gives half_lsb = 0.485 at tt.
