# Traps met drawing trim_dac

The trim DAC was first drawn as a 15 by 5 array of unit sinks inside a ring of dummy units and a substrate ring, with the switch pairs and the kit's inverters in bands to the right and the local PMOS mirror with the nb sink above the array. The first complete drawing gave one LVS mismatch and eleven DRC errors, all outside the array.

## LVS: one inverter's well left floating

The vdd riser on Metal3 ended at the mirror's Metal4 bar, which lies below the rail of the topmost inverter. That inverter's well and its PMOS source formed a net of their own. The riser now runs to whichever of the two is higher.

## pSD.i and pSD.j: the generator's guard rings

We first drew the PMOS diode, its copy and the nb sink with the generator's guard ring (guard 1). The ring sits so close to the gate that the generator cuts the PMOS's pSD short of the 0.3 um that pSD.i asks past a PFET gate (four errors), and puts the ring's pSD within 0.3 um of the nb sink's gate when the gate contact is on top (pSD.j, one error).

- The three devices are now drawn without guard rings.
- The PMOS pair shares one NWell with an ntap strip above it, and their sources reach that strip on Metal1.
- The nb sink's source runs down on Metal1 to the array's substrate ring, which also ties its substrate.

## Metal2 at the generator's gate vias

With viagate set, the generator draws small Metal2 tabs (0.28 by 0.045 um) beside each gate via. A 0.4 um wide Metal2 drop from the gate strap left 0.1 um notches to them (M2.b, five errors). The drops are now 1.4 um wide and cover the tabs, and the diode's drain-to-gate tie covers them as well.

The nb sink's drain via sat on a Metal2 riser only 0.2 um wide, so the via had no endcap (M2.c1). The riser is now 0.3 um wide.

With these changes the kit's DRC deck reports no errors and LVS matches.
