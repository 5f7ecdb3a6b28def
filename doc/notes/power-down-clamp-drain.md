# Input clamp drawn in one-finger chunks

The first layout of the power-down clamps split each 8 um clamp into two one-finger chunks in the order A B B A, with a dummy at each end of the row, as the sinks beside them are drawn. Every chunk then had a drain of its own at the end of its diffusion, 2.72 um2 of drain on in against 1.52 um2 for one device with two fingers about a shared drain. The row also ran 9.9 um past the sinks and 7.0 um past M2's row, which moved the riser column right and stretched every track in the channels above and below the sinks. The wiring on in rose from 17.1 to 19.5 fF, most of it to vss and to replica_in.

On the extracted frontend the block's out1 bandwidth fell by 1.5 % at tt and 1.7 % at ss_hot, and the receiver's by 1.26 % and 1.28 % (ac bench outside signoff, other leaves schematic).

Each clamp is now one device of two 4 um fingers about one drain, signal then replica, without dummies. The row ends 1.0 um past M2's, the wiring on in is 18.4 fF, and the receiver's bandwidth is 0.80 % below the frontend without power-down at tt and 0.82 % at ss_hot.
