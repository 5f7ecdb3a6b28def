# Start-up slowed by the booster's gate couplings

Once M1's gate was coupled from bst (1 pF, 20 kohm from vdd) beside M2's own coupling (1 pF, 20 kohm from gb), the trim bench at ss_cold gave startup_ns up to 215 ns (sample 6), against 200 ns. The differential output still crept by about 1 mV between 250 and 400 ns.

Both couplings sit inside the booster loop, whose gain A is near 5, and a high-pass inside a loop settles about 1 + A times slower than on its own. Two 20 ns couplings gave a slowest mode near 120 ns, against about 60 ns on the first cut (one coupling, A near 2). The signal and replica stages settle alike, so only their mismatch reaches the differential output, but at 1 mV it is twice the quarter-step tolerance.

M1's bias resistor loads R_B through its coupling, so it stays at 20 kohm and the coupling capacitor was made 0.6 pF (12 ns). M2's bias resistor is 5 kohm (5 ns), and gb's capacitor went from 0.5 to 2 pF so that the two stages do not couple through the smaller resistors. Runs of sample 6 alone at ss_cold gave 171 ns with both resistors at 10 kohm and 91 ns at 5 kohm, which cost 5 % of bandwidth through the load on R_B. As built, the trim bench at ss_cold gives startup_ns = 141 to 162 ns over its 8 samples.
