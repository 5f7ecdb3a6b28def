# Kit generator traps met drawing the buffer

Each sink row is one cell of the kit's generator with conn_gates, so its two dummy fingers had their gates on nb and both terminals on vss. LVS kept them as a fifth device (gate on nb, source and drain on vss), because it drops a dummy only when every terminal is on one net. The script now cuts the contact row between each dummy and its neighbour and ties the dummy's gate to the end terminal in Metal1.

With gate contacts on one side only, the generator's guard ring lies 0.22 um from the gates on the other side. The kit's deck asks 0.30 um between pSD and an NFET gate (pSD.j, 36 errors, one a finger). The script erases that side of the ring and paints it again 0.1 um further out, with the ring's sides reaching down to it.

The Metal2 pads of the via stacks at the nb gate rows and the ring ties were 0.3 um square, under the 0.144 um² minimum area (M2.d). They are 0.4 um square now.
