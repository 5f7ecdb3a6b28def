# Long tracks coupled in to replica_in in the first frontend layout

The first clean extraction of the frontend had 9.6 fF between in and replica_in and 7.2 fF between g2 and replica_g2, with 37 fF of wiring on in and 48 fF on replica_in. The replica is meant to see none of the signal, and the wiring on in adds to the 325 fF at the input.

The four low-pass capacitor parts were in one row about 90 um wide above the resistors, and the coupling capacitors to its right. The in and replica_in tracks ran side by side for about 90 um to reach them, and their risers were 1 um apart.

The low-pass parts now sit in a 2 by 2 block, so the risers start about 47 um from the left edge instead of about 90 um. The tracks are ordered so that nb separates in from replica_in and gb separates g2 from replica_g2, and the vss riser stands between the signal's and the replica's. The extraction then gave 2.9 fF between in and replica_in, 1.35 fF between g2 and replica_g2, and 29 fF of wiring on in.
