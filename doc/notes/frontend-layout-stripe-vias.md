# Generator vias shorted every finger of the drawn frontend

The first extraction of the drawn frontend failed LVS with in, out and vss shorted to the substrate. Every transistor came out with all its terminals on one net.

The kit's MOS generator puts a Via1 column and a Metal2 stripe on every source and drain by default (viasrc and viadrn 100), and a via row on the gate contacts (viagate 100). The script's Metal2 straps, meant to join only the even or only the odd stripes, ran across all of those Metal2 stripes and joined every terminal.

The script now asks for viasrc 0, viadrn 0 and viagate 0 and places its own Via1 only on the stripes of the net that each strap carries. The next extraction matched the schematic.
